# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_34
kind: device
device: pfet_01v8_lvt
w: 2.855
l: 0.67
fingers: 4
ratio: [2]
pattern: "AA"
dummies: 0
ring: ntap
