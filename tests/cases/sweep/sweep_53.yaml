# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_53
kind: device
device: nfet_01v8_lvt
w: 0.42
l: 4.0
fingers: 1
ratio: [1]
pattern: "A"
dummies: 2
ring: ptap
