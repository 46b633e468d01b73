two step turn on: pfet discharge then kick
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.1 side=6.92 low=0 pulldown_width=16

* supplies and phases
vdd vdd 0 {vdd}
vmid mid 0 0.6
vprecharge precharge 0 pwl(0 0 1n 0 1.1n {vdd})
* the pull-down gate is back at vdd before the kick so it stays off once the node is below ground
vdischarge discharge 0 pwl(0 {vdd} 1.5n {vdd} 1.6n {low} 4.6n {low} 4.7n {vdd})
vfar far 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* boosted gate node
xpullup boost precharge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown 0 discharge boost vdd sky130_fd_pr__pfet_01v8_lvt w={pulldown_width} l=0.35 ad={pulldown_width*0.29} pd={2*pulldown_width+0.58} as={pulldown_width*0.29} ps={2*pulldown_width+0.58}
xswitch mid boost mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.control
set num_threads=1
* capacitor sweep
foreach size 4.85 6.92 8.51 9.0 9.4 9.85 11.03 12.1 14.0
  alterparam side=$size
  reset
  tran 5p 25n
  let cmim = @c.xkick.c1[capacitance]
  meas tran discharged find v(boost) at=4.6n
  meas tran before_kick find v(boost) at=4.95n
  meas tran kicked find v(boost) at=6n
  meas tran lowest min v(boost) from=5n to=25n
  meas tran held find v(boost) at=25n

  * time past 1.8 V gate to well
  meas tran supply find v(vdd) at=1n
  let limit = supply - 1.8
  let overstress = 0
  meas tran tbelow when v(boost)=$&limit fall=1
  meas tran tabove when v(boost)=$&limit rise=1
  if tbelow > 0
    let overstress = 25n - tbelow
  end
  if tabove > 0
    let overstress = tabove - tbelow
  end
  echo row $size $&cmim $&discharged $&before_kick $&kicked $&lowest $&held $&overstress
  destroy all
end
.endc
.end
