clock_booster from power-on: switch gate levels, highest node, junctions, dummy ripple, current and start-up

.param vnode = 0.5
.param ramp = 1u

* supply and clocks ramp up together from 0 V
vsupply vdd 0 PWL(0 0 {ramp} {vdd})
vground vss 0 0
vclock1 c1 0 PULSE(0 1 3n 0.2n 0.2n 21.8n 50n)
vclock1a c1a 0 PULSE(0 1 3n 0.2n 0.2n 20.8n 50n)
vclock2 c2 0 PULSE(0 1 28n 0.2n 0.2n 21.8n 50n)
bphi1 phi1 0 V = v(vdd) * v(c1)
bphi1a phi1a 0 V = v(vdd) * v(c1a)
bphi2 phi2 0 V = v(vdd) * v(c2)
xdut phi1 phi1a phi2 gin gsw gdum gout vdd vss clock_booster

* loads: the memory cell's switches, their channels at the memory node
xloadin node gin node vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xloadsw node gsw node vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.35
xloaddum node gdum node vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35
xloadout node gout node vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
vnodes node 0 {vnode}

.option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-15
.control
set num_threads=1
tran 0.02n 1800n 0 0.1n

* levels in the last period, mid-phase: the switches while on, and the dummy, apart, in the hold
meas tran in_level find v(gin) at=1765n
meas tran sw_level find v(gsw) at=1765n
meas tran dum_level find v(gdum) at=1740n
meas tran out_level find v(gout) at=1740n
let vh_min = in_level
if sw_level < vh_min
  let vh_min = sw_level
end
if out_level < vh_min
  let vh_min = out_level
end
let vh_ratio_min = vh_min / v(vdd)[length(v(vdd)) - 1]
let dummy_ratio = dum_level / sw_level

* the highest node over ground after the ramp; not the largest voltage across a device: the level
* shifters' pfets see more than 1.8 V at the 1.3 V, -40 C corners, as their inner node outb falls below
* ground on each edge with the well at xd
meas tran x1_peak max v(xdut.x1) from=1000n to=1800n
meas tran xd_peak max v(xdut.xd) from=1000n to=1800n
meas tran x2_peak max v(xdut.x2) from=1000n to=1800n
meas tran in_peak max v(gin) from=1000n to=1800n
meas tran sw_peak max v(gsw) from=1000n to=1800n
meas tran dum_peak max v(gdum) from=1000n to=1800n
meas tran out_peak max v(gout) from=1000n to=1800n
let vh_max = in_peak
if sw_peak > vh_max
  let vh_max = sw_peak
end
if dum_peak > vh_max
  let vh_max = dum_peak
end
if out_peak > vh_max
  let vh_max = out_peak
end
let gate_terminal_max = vh_max
if x1_peak > gate_terminal_max
  let gate_terminal_max = x1_peak
end
if xd_peak > gate_terminal_max
  let gate_terminal_max = xd_peak
end
if x2_peak > gate_terminal_max
  let gate_terminal_max = x2_peak
end

* p+ over its n-well: each node's precharge device at vdd, and each driver's output over its node
let junction1 = v(vdd) - v(xdut.x1)
let junction2 = v(vdd) - v(xdut.xd)
let junction3 = v(vdd) - v(xdut.x2)
let junction4 = v(gin) - v(xdut.x1)
let junction5 = v(gsw) - v(xdut.x1)
let junction6 = v(gdum) - v(xdut.xd)
let junction7 = v(gout) - v(xdut.x2)
let forward_ramp = 0
let forward_max = 0
let forward_ns = 0
let junction = 1
while junction <= 7
  let forward = junction$&junction
  meas tran ramp_peak max forward from=0 to=1000n
  meas tran peak max forward from=1050n to=1800n
  if ramp_peak > forward_ramp
    let forward_ramp = ramp_peak
  end
  if peak > forward_max
    let forward_max = peak
  end
  let over = forward gt 0.1
  let period = 25
  while period < 36
    let start = period * 50n
    let stop = start + 50n
    meas tran spent integ over from=$&start to=$&stop
    if spent * 1e9 > forward_ns
      let forward_ns = spent * 1e9
    end
    let period = period + 1
  end
  let junction = junction + 1
end

* dummy ripple over the hold of the last period, from 1 ns after the gate switch's real opening, when its gate
* falls through 0.5 V, to the end of the hold; the dummy's own rise takes that 1 ns
meas tran opening when v(gsw)=0.5 fall=last
let settled = opening + 1n
meas tran ripple_low min v(gdum) from=$&settled to=1799.8n
meas tran ripple_high max v(gdum) from=$&settled to=1799.8n
let ripple_mv = (ripple_high - ripple_low) * 1e3

* current over the last ten periods
meas tran charge integ i(vsupply) from=1300n to=1800n
let current_ua = -charge / 500n * 1e6

* start-up: periods after the ramp until the input switch level is within 2% of the final one, and stays there
let startup_periods = 30
let period = 35
while period >= 0
  let at = period * 50n + 15n
  meas tran level find v(gin) at=$&at
  if level > 0.98 * in_level
    let startup_periods = period - 20
  else
    let period = -1
  end
  let period = period - 1
end

echo "vh_min = $&vh_min"
echo "vh_ratio_min = $&vh_ratio_min"
echo "dummy_ratio = $&dummy_ratio"
echo "vh_max = $&vh_max"
echo "gate_terminal_max = $&gate_terminal_max"
echo "forward_ramp = $&forward_ramp"
echo "forward_max = $&forward_max"
echo "forward_ns = $&forward_ns"
echo "ripple_mv = $&ripple_mv"
echo "current_ua = $&current_ua"
echo "startup_periods = $&startup_periods"
echo "in_level = $&in_level"
echo "sw_level = $&sw_level"
echo "dum_level = $&dum_level"
echo "out_level = $&out_level"
.endc
.end
