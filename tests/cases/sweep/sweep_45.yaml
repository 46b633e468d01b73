# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_45
kind: switch
device: pfet_01v8_lvt
w: 0.42
l: 0.35
fingers: 3
dummy_w: 0.42
dummies: 2
ring: ntap
