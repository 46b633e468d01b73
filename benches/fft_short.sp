si_memory fft, short form: a full-scale tone in bin 3 of a 64-sample record at 20 MS/s, sampled at the end of each output phase

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* stored noise for the noisy run, in A; at 0 only the clean run is made
* the noise is a gaussian value held through each period and stepped 1 ps after the clock edges; trnoise,
* stepped on them, stopped the noisy run on a timestep too small at the first edge that met a step
* in the clean run the source holds 0 from time 0 on, with no step inside the run
.param inoise = 0
.param inoise_now = 0
.param noise_step = 1
.param noise_delay = 0
.csparam noise_amplitude = {inoise}

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input steered make-before-break between the pin and a dump near the node voltage
* the tone is held through each period, as an upstream cell delivers it, and so is the noise
blevel level 0 V = 8 * sin(2 * pi * 937.5k * floor(time / 50n) * 50n)
vwander wander 0 trrandom(2 {noise_step} {noise_delay} {inoise_now} 0)
vsteer steer 0 PULSE(0 1 3n 0.4n 0.4n 21n 50n)
binput 0 iin I = (v(level) * 1u + v(wander)) * v(steer)
bdump 0 dump I = (v(level) * 1u + v(wander)) * (1 - v(steer))
vdumped dump 0 {vdump}
cpin iin 0 {cpin}

* load: the cell's own parts in their sample phase, on their own supply, with the switch gates at fixed levels
* in place of the load's drive, which would double the simulated circuit
.subckt si_memory_load iin iout ibias gin gsw gdum gout vdd vss
Xmemory nd ng ncg vss si_memory_memory
Xgate_switch nd ng gsw gdum vss si_memory_gate_switch
Xinput_switch iin gin nd vss si_memory_input_switch
Xoutput_switch iout gout nd vss si_memory_output_switch
Xhold ng vss si_memory_hold
Xbias_mirror ibias xo ncg vdd si_memory_bias_mirror
Xbias_cascode nd pcg xo vdd si_memory_bias_cascode
Xpcg_source pcg ncg vss si_memory_pcg_source
Xpcg_diode pcg pcg vdd si_memory_pcg_diode
Xncg_diode ncg ncg ns vss si_memory_ncg_diode
Xncg_tail ns ncg vss si_memory_ncg_tail
.ends
.param vh = {1.32 * vdd}
vload vddl 0 {vdd}
irefl ibiasl 0 {vref}
vmeas iout liin 0
vloaddump lout 0 {vdump}
xload liin lout ibiasl lgin lgsw lgdum lgout vddl vss si_memory_load
vlgin lgin 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 24.6n 50n)
vlgsw lgsw 0 PULSE(0 {vh} 25.2n 0.2n 0.2n 23.6n 50n)
vlgdum lgdum 0 PULSE({vh} 0 25.2n 0.2n 0.2n 23.6n 50n)
vlgout lgout 0 PULSE(0 {vh} 3n 0.2n 0.2n 21.8n 50n)

* cell under test, driven by its clocks through its own drive
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 50n)
vphi1a phi1a 0 PULSE(0 {vdd} 3n 0.2n 0.2n 20.8n 50n)
vphi2 phi2 0 PULSE(0 {vdd} 28n 0.2n 0.2n 21.8n 50n)

* reltol is 1e-3 in place of the full bench's 1e-4; a looser chgtol or a longer maximum step moved THD by more
* than 0.5 dB at ss, 1.1 V, -40 C
.option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
let record = vector(64)

* two periods to settle, then one sample at the end of each output phase, before the load's gate switch opens
tran 0.05n 3300n 0 0.25n
let index = 0
while index < 64
  let at = (index + 2) * 50n + 48.8n
  meas tran sample find i(vmeas) at=$&at
  let record[index] = sample
  let index = index + 1
end
print record > fft_clean.txt
meas tran pin_low min v(iin) from=50n to=3300n
meas tran pin_high max v(iin) from=50n to=3300n
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"

* the same record again with the stored noise at the input
if noise_amplitude > 0
  alterparam inoise_now = $&noise_amplitude
  alterparam noise_step = 50n
  alterparam noise_delay = 1p
  reset
  tran 0.05n 3300n 0 0.25n
  let index = 0
  while index < 64
    let at = (index + 2) * 50n + 48.8n
    meas tran sample find i(vmeas) at=$&at
    let record[index] = sample
    let index = index + 1
  end
  print record > fft_noisy.txt
end
.endc
.end
