# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_28
kind: mirror
device: pfet_01v8_lvt
w: 1.495
l: 1.45
fingers: 4
ratio: [7, 8, 2]
pattern: "CBBAAABBABBAAABBC"
dummies: 1
ring: ntap
cascode:
  w: 3.715
  l: 0.535
  gate: iin
