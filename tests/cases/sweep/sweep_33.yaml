# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_33
kind: device
device: nfet_01v8_lvt
w: 3.82
l: 0.845
fingers: 2
ratio: [4]
pattern: "AAAA"
dummies: 0
ring: ptap
