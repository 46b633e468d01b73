* turn-off order: pull-up switched on at, or before, the rise of the far plate
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD side=2.5 tpu=10n
vdd vdd 0 {vdd}
vmid mid 0 0.6
vprecharge precharge 0 pwl(0 0 1n 0 1.1n {vdd} {tpu} {vdd} {tpu+0.1n} 0)
vdischarge discharge 0 pwl(0 {vdd} 1.5n {vdd} 1.6n -0.4 4.6n -0.4 4.7n {vdd})
vfar far 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 10n 0 10.2n {vdd})
xpullup boost precharge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown 0 discharge boost vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xswitch mid boost mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.control
set num_threads=1
foreach t 10.3n 10n 9.5n 8n
  alterparam tpu=$t
  reset
  tran 2p 14n
  meas tran vmax max v(boost) from=9n to=14n
  let over = vmax - 1.3
  echo row turnoff $t vmax $&vmax
  destroy all
end
.endc
.end
