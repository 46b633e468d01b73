cell: off_grid
kind: mirror
device: nfet_01v8_lvt
w: 1.003
l: 0.5
fingers: 2
ratio: [2, 1]
pattern: "ABA"
dummies: 1
ring: ptap
