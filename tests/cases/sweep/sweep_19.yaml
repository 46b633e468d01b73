# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_19
kind: mirror
device: nfet_01v8_lvt
w: 0.645
l: 1.96
fingers: 4
ratio: [8, 3]
pattern: "BAAAABAAAAB"
dummies: 2
ring: ptap
