# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_35
kind: device
device: pfet_01v8_lvt
w: 0.42
l: 0.35
fingers: 2
ratio: [4]
pattern: "AAAA"
dummies: 2
ring: double
