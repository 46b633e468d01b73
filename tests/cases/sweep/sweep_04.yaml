# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_04
kind: mirror
device: nfet_01v8_lvt
w: 0.945
l: 0.355
fingers: 4
ratio: [2, 6, 3]
pattern: "BCABBCBBACB"
dummies: 2
ring: ptap
