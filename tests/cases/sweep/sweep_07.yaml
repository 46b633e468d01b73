# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_07
kind: mirror
device: nfet_01v8_lvt
w: 3.285
l: 0.58
fingers: 1
ratio: [2, 8, 4]
pattern: "CBABCBBBBCBABC"
dummies: 1
ring: ptap
