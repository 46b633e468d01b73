# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_30
kind: mirror
device: nfet_01v8_lvt
w: 3.2
l: 0.43
fingers: 1
ratio: [4, 7, 2]
pattern: "BBABCABACBABB"
dummies: 1
ring: ptap
cascode:
  w: 2.27
  l: 0.49
  gate: vcas
