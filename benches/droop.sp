si_memory droop: a full-scale level held for 50 ns with the output phase on, at +8 uA and then -8 uA

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input steered make-before-break between the pin and a dump near the node voltage, on the stretched clock
* no input in the first period, whose sample phase has no output phase before it to close the input switch early
vlevel level 0 PWL(0 0 99.9n 0 100n 8 199.9n 8 200n -8)
vsteer steer 0 PULSE(0 1 3n 0.4n 0.4n 21n 100n)
binput 0 iin I = v(level) * 1u * v(steer)
bdump 0 dump I = v(level) * 1u * (1 - v(steer))
vdumped dump 0 {vdump}
cpin iin 0 {cpin}

* load: a second cell in its sample phase whenever the cell under test delivers, on its own supply
vload vddl 0 {vdd}
irefl ibiasl 0 {vref}
vmeas iout liin 0
vloaddump lout 0 {vdump}

* cell and load, driven by their clocks
* every period is 100 ns, and the output phase runs 72 ns in place of 22 ns
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 100n)
vphi1a phi1a 0 PULSE(0 {vdd} 3n 0.2n 0.2n 20.8n 100n)
vphi2 phi2 0 PULSE(0 {vdd} 28n 0.2n 0.2n 71.8n 100n)
xload liin lout ibiasl lphi1 lphi1a lphi2 vddl vss si_memory
vlphi1 lphi1 0 PULSE(0 {vdd} 28n 0.2n 0.2n 71.8n 100n)
vlphi1a lphi1a 0 PULSE(0 {vdd} 28n 0.2n 0.2n 70.8n 100n)
vlphi2 lphi2 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 100n)
* end of cell and load

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
tran 0.05n 400n 0 0.25n

* each level's last period, read where a normal output phase ends, 25 ns later and 50 ns later
meas tran high_start find i(vmeas) at=148.8n
meas tran high_middle find i(vmeas) at=173.8n
meas tran high_end find i(vmeas) at=198.8n
meas tran low_start find i(vmeas) at=348.8n
meas tran low_middle find i(vmeas) at=373.8n
meas tran low_end find i(vmeas) at=398.8n
meas tran pin_low min v(iin) from=50n to=400n
meas tran pin_high max v(iin) from=50n to=400n
meas tran bias_low min v(ibias) from=50n to=400n

* full scale is the 8 uA peak input, as in the dynamic range row
let high_pct = abs(high_end - high_start) / 8u * 100
let low_pct = abs(low_end - low_start) / 8u * 100
let droop_pct = high_pct
if low_pct > high_pct
  let droop_pct = low_pct
end

* the second half of the window alone, once the output's own settling has died away
let high_late_pct = abs(high_end - high_middle) / 8u * 100
let low_late_pct = abs(low_end - low_middle) / 8u * 100
let late_pct = high_late_pct
if low_late_pct > high_late_pct
  let late_pct = low_late_pct
end
echo "droop_pct = $&droop_pct"
echo "high_pct = $&high_pct"
echo "low_pct = $&low_pct"
echo "late_pct = $&late_pct"
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"
echo "ibias_min = $&bias_low"
.endc
.end
