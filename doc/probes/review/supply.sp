* one boosted gate at 20 MHz with lvt inverter drivers on vdd (far plate and pull-up gate);
* the pull-down gate is swung from vdd to -0.4 V by an ideal source whose rising-edge charge is reported apart
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD side=2.5 per=50n
vdd vdd 0 {vdd}
vmid mid 0 0.6
* inverter inputs (ideal clock ports); pull-up gate pu = not(a), far plate = not(b)
va a 0 pulse({vdd} 0 25n 0.1n 0.1n 24.8n {per})
vb b 0 pulse(0 {vdd} 28.5n 0.2n 0.2n 21n {per})
vdis dis 0 pulse({vdd} -0.4 25.2n 0.1n 0.1n 2.9n {per})
xinv1n pu a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xinv1p pu a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinv2n far b 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xinv2p far b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xpullup boost pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown 0 dis boost vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xswitch mid boost mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xkick boost far sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.control
set num_threads=1
tran 10p 150n
meas tran iavg avg i(vdd) from=50n to=150n
meas tran qdis integ i(vdis) from=78.2n to=78.8n
meas tran qfall integ i(vdis) from=75.2n to=75.8n
meas tran ileakoff find i(vdd) at=74n
meas tran ileakon find i(vdd) at=98n
meas tran vlow min v(boost) from=78.5n to=99n
meas tran vend find v(boost) at=99.4n
let ua = -iavg*1e6
let qfc = abs(qdis)*1e15
let loff = -ileakoff*1e6
let lon = -ileakon*1e6
let qf = abs(qfall)*1e15
echo sup qfall_fC $&qf
echo sup avg_uA $&ua disgate_fC $&qfc leak_off_uA $&loff leak_on_uA $&lon low $&vlow end $&vend
.endc
.end
