# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_22
kind: mirror
device: nfet_01v8_lvt
w: 2.22
l: 0.63
fingers: 2
ratio: [2, 4, 4]
pattern: "CBACBBCABC"
dummies: 2
ring: ptap
