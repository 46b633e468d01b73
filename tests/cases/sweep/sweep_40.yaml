# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_40
kind: array
device: nfet_01v8_lvt
w: 0.97
l: 0.77
fingers: 1
ratio: [12, 12]
pattern:
  - "ABBAABBAABBA"
  - "BAABBAABBAAB"
dummies: 0
ring: ptap
