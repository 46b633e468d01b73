si_memory settling: full-scale steps both ways, first output against the output four periods later

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input steered make-before-break between the pin and a dump near the node voltage
vlevel level 0 PWL(0 -8 199.9n -8 200n 8 449.9n 8 450n -8)
vsteer steer 0 PULSE(0 1 3n 0.4n 0.4n 21n 50n)
binput 0 iin I = v(level) * 1u * v(steer)
bdump 0 dump I = v(level) * 1u * (1 - v(steer))
vdumped dump 0 {vdump}
cpin iin 0 {cpin}

* load: a second cell in its sample phase, on its own supply
vload vddl 0 {vdd}
irefl ibiasl 0 {vref}
vmeas iout liin 0
vloaddump lout 0 {vdump}

* cell and load, driven by their clocks
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 50n)
vphi1a phi1a 0 PULSE(0 {vdd} 3n 0.2n 0.2n 20.8n 50n)
vphi2 phi2 0 PULSE(0 {vdd} 28n 0.2n 0.2n 21.8n 50n)
xload liin lout ibiasl lphi1 lphi1a lphi2 vddl vss si_memory
vlphi1 lphi1 0 PULSE(0 {vdd} 28n 0.2n 0.2n 21.8n 50n)
vlphi1a lphi1a 0 PULSE(0 {vdd} 28n 0.2n 0.2n 20.8n 50n)
vlphi2 lphi2 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 50n)
* end of cell and load

.option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-15
.control
set num_threads=1
tran 0.05n 700n 0 0.25n

* first output after each step and the output four periods later, just before the load's gate switch opens
meas tran rise_first find i(vmeas) at=248.8n
meas tran rise_final find i(vmeas) at=448.8n
meas tran fall_first find i(vmeas) at=498.8n
meas tran fall_final find i(vmeas) at=698.8n
meas tran pin_low min v(iin) from=50n to=700n
meas tran pin_high max v(iin) from=50n to=700n
meas tran bias_low min v(ibias) from=50n to=700n

let rise_pct = abs(rise_first - rise_final) / 16u * 100
let fall_pct = abs(fall_first - fall_final) / 16u * 100
let error_pct = rise_pct
if fall_pct > rise_pct
  let error_pct = fall_pct
end
echo "error_pct = $&error_pct"
echo "rise_pct = $&rise_pct"
echo "fall_pct = $&fall_pct"
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"
echo "ibias_min = $&bias_low"
.endc
.end
