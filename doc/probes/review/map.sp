* discharge-gate level map: booster low level against the level on the pull-down gate
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD side=2.5 low=0
vdd vdd 0 {vdd}
vmid mid 0 0.6
vprecharge precharge 0 pwl(0 0 1n 0 1.1n {vdd})
vdischarge discharge 0 pwl(0 {vdd} 1.5n {vdd} 1.6n {low} 4.6n {low} 4.7n {vdd})
vfar far 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xpullup boost precharge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown 0 discharge boost vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xswitch mid boost mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.control
set num_threads=1
foreach lev 0 -0.2 -0.4
  alterparam low=$lev
  reset
  tran 5p 27.2n
  meas tran idc find i(vdd) at=1.05n
  meas tran dis find v(boost) at=4.6n
  meas tran lowest min v(boost) from=5n to=27.2n
  meas tran held find v(boost) at=27.2n
  echo maprow $lev $&dis $&lowest $&held $&idc
  destroy all
end
.endc
.end
