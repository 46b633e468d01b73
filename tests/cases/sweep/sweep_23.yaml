# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_23
kind: mirror
device: nfet_01v8_lvt
w: 0.635
l: 1.02
fingers: 4
ratio: [3, 4, 4]
pattern: "ABBCCACCBBA"
dummies: 2
ring: ptap
