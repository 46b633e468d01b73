# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_43
kind: switch
device: nfet_01v8_lvt
w: 0.84
l: 0.35
fingers: 1
dummy_w: 0.48
dummies: 2
ring: ptap
