# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_39
kind: pair
device: nfet_01v8_lvt
w: 0.42
l: 1.345
fingers: 4
ratio: [8, 2]
pattern: "auto"
dummies: 1
ring: ptap
