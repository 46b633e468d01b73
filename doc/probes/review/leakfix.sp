* leakage of candidate pull-ups (node at -0.4 V, gate at vdd) and pull-downs (node at vdd, gate at vdd)
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD
vdd vdd 0 {vdd}
vn1 n1 0 -0.4
vn2 n2 0 -0.4
vn3 n3 0 -0.4
xpu1 n1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpu2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xpu3a m3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpu3b n3 vdd m3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
vh1 h1 0 {vdd}
vh2 h2 0 {vdd}
xpd1 0 vdd h1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
xpd2a m4 vdd h2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
xpd2b 0 vdd m4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
.control
set num_threads=1
op
let a = -i(vn1)*1e9
let b = -i(vn2)*1e9
let c = -i(vn3)*1e9
let d = -i(vh1)*1e9
let e = -i(vh2)*1e9
echo row pu_1_035_nA $&a pu_1_1_nA $&b pu_stack_nA $&c pd_16_035_nA $&d pd_stack_nA $&e
.endc
.end
