# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_13
kind: mirror
device: nfet_01v8_lvt
w: 2.865
l: 0.94
fingers: 3
ratio: [5, 4]
pattern: "ABABABABA"
dummies: 1
ring: ptap
