# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_12
kind: mirror
device: nfet_01v8_lvt
w: 3.85
l: 1.485
fingers: 3
ratio: [4, 1]
pattern: "AABAA"
dummies: 2
ring: ptap
