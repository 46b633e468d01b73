cell: nan_length
kind: mirror
device: nfet_01v8_lvt
w: 1.0
l: .nan
fingers: 2
ratio: [2, 1]
pattern: "ABA"
dummies: 1
ring: ptap
