# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_31
kind: mirror
device: nfet_01v8_lvt
w: 0.51
l: 0.875
fingers: 3
ratio: [2, 6, 4]
pattern: "CBBCABBACBBC"
dummies: 2
ring: ptap
cascode:
  w: 1.02
  l: 0.45
  gate: iin
