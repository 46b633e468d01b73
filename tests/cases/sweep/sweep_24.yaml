# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_24
kind: mirror
device: nfet_01v8_lvt
w: 2.045
l: 1.16
fingers: 2
ratio: [5, 6, 4]
pattern: "BCABBCAAACBBACB"
dummies: 1
ring: ptap
