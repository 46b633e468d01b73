# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_20
kind: mirror
device: nfet_01v8_lvt
w: 3.27
l: 0.86
fingers: 3
ratio: [8, 8, 2]
pattern: "BBAABACABBACABAABB"
dummies: 2
ring: ptap
