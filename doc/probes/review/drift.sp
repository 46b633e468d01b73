* held memory gate coupled to a boosted dummy gate whose low level rises by pull-up leakage
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD side=2.5 wd=4 lpu=0.35
vdd vdd 0 {vdd}
vprecharge precharge 0 pwl(0 0 1n 0 1.1n {vdd})
vdischarge discharge 0 pwl(0 {vdd} 1.5n {vdd} 1.6n -0.4 4.6n -0.4 4.7n {vdd})
vfar far 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xpullup boost precharge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l={lpu}
xpulldown 0 discharge boost vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* held gate: 125 fF, precharged to 0.5 V through an ideal switch that opens before the dummy turns on
cg held 0 125f
vpre pre 0 0.5
sw1 pre held ctl 0 swmod
vctl ctl 0 pwl(0 1 0.5n 1 0.6n 0)
.model swmod sw vt=0.5 vh=0.1 ron=100 roff=1e15
xdummy held boost held vdd sky130_fd_pr__pfet_01v8_lvt w={wd} l=0.35
.control
set num_threads=1
foreach w 1 4
  foreach l 0.35 1
    alterparam wd=$w
    alterparam lpu=$l
    reset
    tran 5p 27.2n
    meas tran g0 find v(held) at=5.3n
    meas tran g1 find v(held) at=27.2n
    meas tran b0 find v(boost) at=5.3n
    meas tran b1 find v(boost) at=27.2n
    let dg = (g1-g0)*1000
    let db = (b1-b0)*1000
    echo row drift wd $w lpu $l dboost_mV $&db dheld_mV $&dg
    destroy all
  end
end
.endc
.end
