# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_38
kind: pair
device: pfet_01v8_lvt
w: 3.465
l: 1.725
fingers: 1
ratio: [3, 8]
pattern: "BBBBAAABBBB"
dummies: 2
ring: double
