single kick from vdd
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.1 side=6.92

* supplies and phases
vdd vdd 0 {vdd}
vmid mid 0 0.6
vprecharge precharge 0 pwl(0 0 1n 0 1.1n {vdd})
vfar far 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

* boosted gate node
xpullup boost precharge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xswitch mid boost mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* switch gate alone on a slow ramp
vramp ramp 0 pwl(0 {vdd} 1n {vdd} 11n {vdd-2})
xprobe mid ramp mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35

.control
set num_threads=1
tran 5p 12n
meas tran vstart find v(boost) at=1.9n
meas tran vfinal find v(boost) at=3n
meas tran supply find v(vdd) at=1n
let cmim = @c.xkick.c1[capacitance]
let cnode = cmim*(vfinal-vstart+supply)/(vstart-vfinal)

* switch gate charge over the same swing
let tstart = 1n + (supply-vstart)/0.2e9
let tfinal = 1n + (supply-vfinal)/0.2e9
meas tran qgate integ i(vramp) from=$&tstart to=$&tfinal
let cgate = qgate/(vstart-vfinal)
let predicted = vstart - supply*cmim/(cmim+cgate)
let reviewer = supply*35e-15/(cmim+35e-15)
print cmim cnode cgate predicted reviewer

* switch gate capacitance against gate voltage
foreach level 0.8 0.6 0.4 0.25 0.1 0 -0.2 -0.4
  let tlevel = 1n + (supply-$level)/0.2e9
  meas tran ilevel find i(vramp) at=$&tlevel
  let clevel = ilevel/0.2e9
  echo cgate_at $level $&clevel
end
.endc
.end
