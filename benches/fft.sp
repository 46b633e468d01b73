si_memory fft: a full-scale tone in bin 3 of a 64-sample record at 20 MS/s, sampled at the end of each output phase

.param vh = {1.32 * vdd}
.param vdump = 0.5
.param vref = 2.5u
.param cpin = 20f

* cell under test, with its reference; the gate pins take ideal levels until the switch drive is in the cell
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}
xdut iin iout ibias gin gsw gdum gout vdd vss si_memory

* input steered make-before-break between the pin and a dump near the node voltage
* the tone is held through each period, as an upstream cell delivers it
blevel level 0 V = 8 * sin(2 * pi * 937.5k * floor(time / 50n) * 50n)
vsteer steer 0 PULSE(0 1 3n 0.4n 0.4n 21n 50n)
binput 0 iin I = v(level) * 1u * v(steer)
bdump 0 dump I = v(level) * 1u * (1 - v(steer))
vdumped dump 0 {vdump}
cpin iin 0 {cpin}

* clocks: the input and gate switches close at the start of the gap before the sample phase
vgin gin 0 PULSE(0 {vh} 0.2n 0.2n 0.2n 24.6n 50n)
vgsw gsw 0 PULSE(0 {vh} 0.2n 0.2n 0.2n 23.6n 50n)
vgdum gdum 0 PULSE({vh} 0 0.2n 0.2n 0.2n 23.6n 50n)
vgout gout 0 PULSE(0 {vh} 28n 0.2n 0.2n 21.8n 50n)

* load: a second cell in its sample phase, on its own supply
vload vddl 0 {vdd}
irefl ibiasl 0 {vref}
vmeas iout liin 0
xload liin lout ibiasl lgin lgsw lgdum lgout vddl vss si_memory
vloaddump lout 0 {vdump}
vlgin lgin 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 24.6n 50n)
vlgsw lgsw 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 23.6n 50n)
vlgdum lgdum 0 PULSE({vh} 0 25.2n 0.2n 0.2n 23.6n 50n)
vlgout lgout 0 PULSE(0 {vh} 3n 0.2n 0.2n 21.8n 50n)

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
let record = vector(64)

* four periods to settle, then one sample at the end of each output phase
tran 0.05n 3400n 0 0.25n
let index = 0
while index < 64
  let at = (index + 4) * 50n + 49.8n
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
