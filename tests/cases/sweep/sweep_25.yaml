# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_25
kind: mirror
device: pfet_01v8_lvt
w: 2.78
l: 1.95
fingers: 2
ratio: [2, 3]
pattern: "BABAB"
dummies: 2
ring: ntap
