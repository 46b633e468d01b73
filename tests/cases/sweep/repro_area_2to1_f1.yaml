cell: repro_area_2to1_f1
kind: mirror
device: nfet_01v8_lvt
w: 2.0
l: 1.0
fingers: 1
ratio: [2, 1]
pattern: "ABA"
dummies: 1
ring: ptap
