cell: repro_area_4to1
kind: mirror
device: nfet_01v8_lvt
w: 1.8
l: 1.18
fingers: 2
ratio: [4, 1]
pattern: "AABAA"
dummies: 1
ring: ptap
