leakage into a negative boosted node
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.1 level=-0.8

vdd vdd 0 {vdd}
vmid mid 0 0.6
* each device alone on the boosted level
vup up 0 {level}
vdown down 0 {level}
vgate gate 0 {level}
xpullup up vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown 0 vdd down vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xswitch mid gate mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

.control
set num_threads=1
op
print i(vup) i(vdown) i(vgate)
.endc
.end
