# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_32
kind: mirror
device: nfet_01v8_lvt
w: 0.42
l: 0.83
fingers: 2
ratio: [8, 6]
pattern: "BAABABAABABAAB"
dummies: 1
ring: ptap
cascode:
  w: 3.0
  l: 2.0
  gate: vbias
