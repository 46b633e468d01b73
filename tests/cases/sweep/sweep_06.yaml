# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_06
kind: mirror
device: nfet_01v8_lvt
w: 3.415
l: 1.12
fingers: 1
ratio: [8, 3]
pattern: "AAAABBBAAAA"
dummies: 1
ring: ptap
