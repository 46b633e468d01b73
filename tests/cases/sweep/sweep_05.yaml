# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_05
kind: mirror
device: nfet_01v8_lvt
w: 3.295
l: 2.0
fingers: 4
ratio: [7, 6, 8]
pattern: "CABCCBAACBABCAABCCBAC"
dummies: 0
ring: ptap
