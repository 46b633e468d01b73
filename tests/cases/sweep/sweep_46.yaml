# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_46
kind: mirror
device: nfet_01v8_lvt
w: 0.55
l: 0.81
fingers: 2
ratio: [3, 8]
pattern: "auto"
dummies: 0
ring: ptap
