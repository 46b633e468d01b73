# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_26
kind: mirror
device: pfet_01v8_lvt
w: 1.125
l: 1.68
fingers: 4
ratio: [7, 6]
pattern: "AABABBABBABAA"
dummies: 2
ring: double
