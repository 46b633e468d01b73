# written by tests/cases/sweep/generate.py (seed 130); edit the generator, not this file
cell: sweep_44
kind: switch
device: nfet_01v8_lvt
w: 4.0
l: 1.41
fingers: 1
dummy_w: 2.0
dummies: 1
ring: ptap
