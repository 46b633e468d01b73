# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_01
kind: mirror
device: nfet_01v8_lvt
w: 0.42
l: 1.475
fingers: 1
ratio: [6, 4, 6]
pattern: "ACCABCABBACBACCA"
dummies: 0
ring: ptap
