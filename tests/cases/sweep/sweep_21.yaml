# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_21
kind: mirror
device: nfet_01v8_lvt
w: 2.255
l: 1.87
fingers: 2
ratio: [7, 2]
pattern: "AABAAABAA"
dummies: 2
ring: ptap
