# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_52
kind: device
device: pfet_01v8_lvt
w: 3.015
l: 1.845
fingers: 2
ratio: [2]
pattern: "AA"
dummies: 0
ring: double
cascode:
  w: 1.785
  l: 1.105
  gate: g
