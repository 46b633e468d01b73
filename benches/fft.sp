si_memory fft: a full-scale tone in bin 3 of a 64-sample record at 20 MS/s, sampled at the end of each output phase

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input steered make-before-break between the pin and a dump near the node voltage
* the tone is held through each period, as an upstream cell delivers it
blevel level 0 V = 8 * sin(2 * pi * 937.5k * floor(time / 50n) * 50n)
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

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
let record = vector(64)

* four periods to settle, then one sample at the end of each output phase, before the load's gate switch opens
tran 0.05n 3400n 0 0.25n
let index = 0
while index < 64
  let at = (index + 4) * 50n + 48.8n
  meas tran sample find i(vmeas) at=$&at
  let record[index] = sample
  let index = index + 1
end
print record > fft_clean.txt
meas tran pin_low min v(iin) from=50n to=3400n
meas tran pin_high max v(iin) from=50n to=3400n
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"
.endc
.end
