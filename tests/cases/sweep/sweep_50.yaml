# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_50
kind: device
device: pfet_01v8_lvt
w: 1.585
l: 2.0
fingers: 1
ratio: [3]
pattern: "AAA"
dummies: 1
ring: ntap
source: true
