# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_42
kind: array
device: nfet_01v8_lvt
w: 0.42
l: 0.35
fingers: 1
ratio: [8, 8]
pattern:
  - "BABAABAB"
  - "ABABBABA"
dummies: 1
ring: ptap
