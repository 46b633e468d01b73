# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_17
kind: mirror
device: nfet_01v8_lvt
w: 2.875
l: 1.765
fingers: 4
ratio: [8, 7]
pattern: "BABAAABBBAAABAB"
dummies: 1
ring: ptap
