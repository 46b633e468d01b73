# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_14
kind: mirror
device: nfet_01v8_lvt
w: 2.81
l: 1.555
fingers: 2
ratio: [6, 1, 2]
pattern: "AACABACAA"
dummies: 1
ring: ptap
