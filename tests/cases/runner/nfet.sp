vdrain d 0 {vdd}
vgate g 0 0.6
xdevice d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.control
op
let id = -i(vdrain)
print id
.endc
