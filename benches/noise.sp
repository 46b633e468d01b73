si_memory noise: the cell held in its sample phase with its switches at its own drive's level, stored current noise at -8 uA, 0 and +8 uA of input

.param vdump = 0.5
.param vref = 2.468u
.param cpin = 20f

* cell under test and its reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref ibias 0 {vref}

* input straight into the pin, which the closed input switch ties to the cell node
iinput 0 iin DC 0 AC 1
cpin iin 0 {cpin}

* output switch open, output pin at the dump level
vout iout 0 {vdump}

* cell clocked in the transient, held in its sample phase at DC
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 DC {vdd} PULSE(0 {vdd} 3n 0.2n 0.2n 21.8n 50n)
vphi1a phi1a 0 DC {vdd} PULSE(0 {vdd} 3n 0.2n 0.2n 20.8n 50n)
vphi2 phi2 0 DC 0 PULSE(0 {vdd} 28n 0.2n 0.2n 21.8n 50n)
* end of cell

* input and gate switch gates, left to the drive in the transient and then held at the level it reached
* without a clock the drive leaves the gate switch near vdd, where it may not conduct at all
vholdin holdin 0 0
rholdin holdin xdut.gin 1e12 noisy=0
vholdsw holdsw 0 0
rholdsw holdsw xdut.gsw 1e12 noisy=0

.option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-15

.control
set num_threads=1

* each analysis opens a plot of its own, so what is kept across them is declared first, in the constant plot
let low_gm = 0
let zero_gm = 0
let high_gm = 0
let pin_low = 10
let pin_high = -10
let bias_low = 10
let low_gate_uv = 0
let zero_gate_uv = 0
let high_gate_uv = 0
let vh_held_in = 0
let vh_held_sw = 0
let gm = vector(3)
let sweep = 0

* the drive's level 12 ns into the fourth sample phase, where the booster bench reads it
tran 0.05n 175n 0 0.25n
meas tran in_level find v(xdut.gin) at=165n
meas tran sw_level find v(xdut.gsw) at=165n
let vh_held_in[0] = in_level
let vh_held_sw[0] = sw_level
let boosted = v(vdd)[0] + 0.1
if vh_held_in < boosted or vh_held_sw < boosted
  echo "error: switch gates at $&vh_held_in V and $&vh_held_sw V, not boosted past $&boosted V"
  quit 1
end

alter vholdin dc = $&vh_held_in
alter vholdsw dc = $&vh_held_sw
alter rholdin = 1m
alter rholdsw = 1m

* transconductance from a 100 nA step about -8 uA, 0 and +8 uA, and the pins at those six inputs
* three short sweeps in place of one across the range, because the drive's dummy node floats at DC and every
* point of a sweep needs gmin stepping
foreach centre -8u 0 8u
  let start = $centre - 50n
  let stop = $centre + 50n
  dc iinput $&start $&stop 100n
  let gm[sweep] = 100n / (v(xdut.ng)[1] - v(xdut.ng)[0])
  if vecmin(v(iin)) < pin_low
    let pin_low[0] = vecmin(v(iin))
  end
  if vecmax(v(iin)) > pin_high
    let pin_high[0] = vecmax(v(iin))
  end
  if vecmin(v(ibias)) < bias_low
    let bias_low[0] = vecmin(v(ibias))
  end
  let sweep[0] = sweep + 1
end
let low_gm[0] = gm[0]
let zero_gm[0] = gm[1]
let high_gm[0] = gm[2]

* noise at the memory gate from 1 kHz to 100 GHz at each level
alter iinput dc = -8u
noise v(xdut.ng) iinput dec 20 1k 100g
let low_gate_uv[0] = onoise_total * 1e6
alter iinput dc = 0
noise v(xdut.ng) iinput dec 20 1k 100g
let zero_gate_uv[0] = onoise_total * 1e6
alter iinput dc = 8u
noise v(xdut.ng) iinput dec 20 1k 100g
let high_gate_uv[0] = onoise_total * 1e6

* stored current noise, the largest of the three levels against the 8 uA sine's rms
let noise_low_na = low_gate_uv * low_gm * 1e3
let noise_zero_na = zero_gate_uv * zero_gm * 1e3
let noise_high_na = high_gate_uv * high_gm * 1e3
let noise_na = noise_low_na
if noise_zero_na > noise_na
  let noise_na = noise_zero_na
end
if noise_high_na > noise_na
  let noise_na = noise_high_na
end
let dynamic_range_db = 20 * log10(8u / sqrt(2) / (noise_na * 1e-9))

* a trnoise source steps every 50 ns and is interpolated between steps, and the cell keeps its value 24 ns
* into the step, where the variance is 0.52^2 + 0.48^2 of the source's own
let trnoise_na = noise_na / sqrt(0.52 * 0.52 + 0.48 * 0.48)
let gm_zero_us = zero_gm * 1e6

echo "noise_na = $&noise_na"
echo "dynamic_range_db = $&dynamic_range_db"
echo "trnoise_na = $&trnoise_na"
echo "noise_low_na = $&noise_low_na"
echo "noise_zero_na = $&noise_zero_na"
echo "noise_high_na = $&noise_high_na"
echo "gm_zero_us = $&gm_zero_us"
echo "iin_min = $&pin_low"
echo "iin_max = $&pin_high"
echo "ibias_min = $&bias_low"
echo "vh_held_in = $&vh_held_in"
echo "vh_held_sw = $&vh_held_sw"
.endc
.end
