# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_02
kind: mirror
device: nfet_01v8_lvt
w: 4.0
l: 1.41
fingers: 4
ratio: [3, 2, 8]
pattern: "ABCCCCACCCCBA"
dummies: 1
ring: ptap
