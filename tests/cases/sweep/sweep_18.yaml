# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_18
kind: mirror
device: nfet_01v8_lvt
w: 1.22
l: 1.535
fingers: 1
ratio: [3, 6, 4]
pattern: "BCACBBABBCACB"
dummies: 2
ring: ptap
