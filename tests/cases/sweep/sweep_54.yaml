# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_54
kind: device
device: pfet_01v8_lvt
w: 0.42
l: 2.0
fingers: 1
ratio: [1]
pattern: "A"
dummies: 1
ring: ntap
