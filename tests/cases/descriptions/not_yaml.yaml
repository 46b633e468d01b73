cell: not_yaml
kind: mirror
device: [nfet_01v8_lvt
w: 1.0
