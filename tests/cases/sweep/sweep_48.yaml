# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_48
kind: mirror
device: nfet_01v8_lvt
w: 3.75
l: 0.775
fingers: 1
ratio: [2, 3, 4]
pattern: "auto"
dummies: 0
ring: ptap
