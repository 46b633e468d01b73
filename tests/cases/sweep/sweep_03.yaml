# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_03
kind: mirror
device: nfet_01v8_lvt
w: 0.83
l: 0.35
fingers: 2
ratio: [3, 6, 2]
pattern: "BBACBABCABB"
dummies: 0
ring: ptap
