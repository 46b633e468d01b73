# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_29
kind: mirror
device: pfet_01v8_lvt
w: 3.82
l: 0.62
fingers: 3
ratio: [1, 4]
pattern: "BBABB"
dummies: 1
ring: double
cascode:
  w: 0.42
  l: 0.35
  gate: vcas
