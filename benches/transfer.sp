si_memory transfer: five held levels from -8 uA to +8 uA, gain, offset and supply current

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input steered make-before-break between the pin and a dump near the node voltage
vlevel level 0 PWL(0 -8 149.9n -8 150n -4 199.9n -4 200n 0 249.9n 0 250n 4 299.9n 4 300n 8)
vsteer steer 0 PULSE(0 1 3n 0.4n 0.4n 21n 50n)
binput 0 iin I = v(level) * 1u * v(steer)
bdump 0 dump I = v(level) * 1u * (1 - v(steer))
vdumped dump 0 {vdump}
cpin iin 0 {cpin}

* load: a second cell without its drive, held in its sample phase, on its own supply
vload vddl 0 {vdd}
irefl ibiasl 0 {vref}
vmeas iout liin 0
vloaddump lout 0 {vdump}

* cell and load, the cell driven by its clocks
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 50n)
vphi1a phi1a 0 PULSE(0 {vdd} 3n 0.2n 0.2n 20.8n 50n)
vphi2 phi2 0 PULSE(0 {vdd} 28n 0.2n 0.2n 21.8n 50n)
xload liin lout ibiasl lgate lgate vss vss vddl vss si_memory_load

* load's input and gate switches: the level that the cell's own drive gave its input switch in its last sample
* phase, tracked while phi1a is high; a load at one level for every corner moved the gain by up to 0.001 at ss,
* 1.1 V, -40 C
* the first sample phase comes before phi2 has set the drive's latch, so it is not boosted and is not tracked;
* the level starts at 1.28 vdd, the middle of what the drive reaches over the corners
vtrack track 0 PULSE(0 1 53n 0.2n 0.2n 20.8n 50n)
esense sense 0 xdut.gin 0 1
strack sense held track 0 tracking
.model tracking sw vt=0.5 ron=100 roff=1e12
cheld held 0 1p
.ic v(held)={1.28 * vdd}
eheld lgate 0 held 0 1
* end of cell and load

.option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-15
.control
set num_threads=1
tran 0.05n 350n 0 1n

* end of the last output phase of each level, 1.2 ns before the output switch opens
meas tran out1 find i(vmeas) at=148.8n
meas tran out2 find i(vmeas) at=198.8n
meas tran out3 find i(vmeas) at=248.8n
meas tran out4 find i(vmeas) at=298.8n
meas tran out5 find i(vmeas) at=348.8n
meas tran charge integ i(vsupply) from=100n to=350n
meas tran pin_low min v(iin) from=50n to=350n
meas tran pin_high max v(iin) from=50n to=350n
meas tran bias_low min v(ibias) from=50n to=350n

* least-squares line through the five levels, -8 to 8 uA
let slope = (-8 * out1 - 4 * out2 + 4 * out4 + 8 * out5) / 160u
let gain = abs(slope)
let offset_na = (out1 + out2 + out3 + out4 + out5) / 5 * 1e9
let supply_ua = -charge / 250n * 1e6
echo "gain = $&gain"
echo "offset_na = $&offset_na"
echo "supply_ua = $&supply_ua"
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"
echo "ibias_min = $&bias_low"
.endc
.end
