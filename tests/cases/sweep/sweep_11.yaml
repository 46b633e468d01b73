# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_11
kind: mirror
device: nfet_01v8_lvt
w: 2.705
l: 1.12
fingers: 4
ratio: [4, 7]
pattern: "BBAABBBAABB"
dummies: 1
ring: ptap
