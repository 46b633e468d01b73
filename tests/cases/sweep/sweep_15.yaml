# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_15
kind: mirror
device: nfet_01v8_lvt
w: 2.53
l: 0.385
fingers: 1
ratio: [1, 4, 4]
pattern: "BCCBABCCB"
dummies: 1
ring: ptap
