# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_08
kind: mirror
device: nfet_01v8_lvt
w: 1.11
l: 0.81
fingers: 4
ratio: [6, 2, 4]
pattern: "ABCACAACACBA"
dummies: 0
ring: ptap
