# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_51
kind: device
device: nfet_01v8_lvt
w: 1.18
l: 1.09
fingers: 2
ratio: [3]
pattern: "AAA"
dummies: 0
ring: ptap
cascode:
  w: 3.235
  l: 0.385
  gate: vcg
