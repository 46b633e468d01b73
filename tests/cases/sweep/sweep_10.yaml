# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_10
kind: mirror
device: nfet_01v8_lvt
w: 0.42
l: 0.35
fingers: 2
ratio: [1, 4, 2]
pattern: "BBCACBB"
dummies: 2
ring: ptap
