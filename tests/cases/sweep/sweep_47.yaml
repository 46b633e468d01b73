# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_47
kind: mirror
device: pfet_01v8_lvt
w: 2.84
l: 0.62
fingers: 3
ratio: [2, 7]
pattern: "auto"
dummies: 2
ring: double
cascode:
  w: 2.705
  l: 0.7
  gate: vcas
