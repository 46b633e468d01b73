# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_27
kind: mirror
device: pfet_01v8_lvt
w: 0.42
l: 1.58
fingers: 2
ratio: [4, 2, 4]
pattern: "CACBAABCAC"
dummies: 0
ring: double
cascode:
  w: 1.9
  l: 0.66
  gate: vcas
