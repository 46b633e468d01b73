# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_16
kind: mirror
device: nfet_01v8_lvt
w: 1.415
l: 0.535
fingers: 3
ratio: [4, 7]
pattern: "BABBABABBAB"
dummies: 2
ring: ptap
