# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_41
kind: array
device: pfet_01v8_lvt
w: 2.835
l: 0.505
fingers: 4
ratio: [18, 18]
pattern:
  - "BBAABAABAABB"
  - "AABBABBABBAA"
  - "BBAABAABAABB"
dummies: 0
ring: ntap
