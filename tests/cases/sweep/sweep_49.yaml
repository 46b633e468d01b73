# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_49
kind: device
device: nfet_01v8_lvt
w: 0.81
l: 0.375
fingers: 2
ratio: [4]
pattern: "AAAA"
dummies: 1
ring: ptap
source: true
