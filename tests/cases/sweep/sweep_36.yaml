# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_36
kind: mirror
device: pfet_01v8_lvt
w: 3.97
l: 0.485
fingers: 1
ratio: [8, 1, 4]
pattern: "CCAAAABAAAACC"
dummies: 0
ring: ntap
