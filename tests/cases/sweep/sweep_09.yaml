# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_09
kind: mirror
device: nfet_01v8_lvt
w: 3.81
l: 1.715
fingers: 1
ratio: [3, 6]
pattern: "BABBABBAB"
dummies: 0
ring: ptap
