# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_37
kind: pair
device: nfet_01v8_lvt
w: 2.1
l: 1.45
fingers: 1
ratio: [5, 6]
pattern: "AABBBABBBAA"
dummies: 1
ring: ptap
