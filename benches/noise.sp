si_memory noise: the cell held in its sample phase, stored current noise at -8 uA, 0 and +8 uA of input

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

* cell held in its sample phase
xdut iin iout ibias phi1 phi1a phi2 vdd vss si_memory
vphi1 phi1 0 {vdd}
vphi1a phi1a 0 {vdd}
vphi2 phi2 0 0
* end of cell

.control
set num_threads=1

* each analysis opens a plot of its own, so what is kept across them is declared first, in the constant plot
let low_gm = 0
let zero_gm = 0
let high_gm = 0
let pin_low = 0
let pin_high = 0
let bias_low = 0
let low_gate_uv = 0
let zero_gate_uv = 0
let high_gate_uv = 0

op
let gate = v(xdut.gsw)
let boosted = v(vdd) + 0.1

* without a clock the cell's own drive leaves the gate switch near vdd, where it may not conduct at all
if gate < boosted
  echo "error: gate switch gate at $&gate V, under $&boosted V; the memory gate does not follow the cell node"
  quit 1
end

* transconductance from the 100 nA steps about -8 uA, 0 and +8 uA (points 0, 80 and 160)
dc iinput -8.05u 8.05u 100n
if length(v(xdut.ng)) <> 162
  echo "error: the input sweep has $&length(v(xdut.ng)) points, not 162"
  quit 1
end
let low_gm[0] = 100n / (v(xdut.ng)[1] - v(xdut.ng)[0])
let zero_gm[0] = 100n / (v(xdut.ng)[81] - v(xdut.ng)[80])
let high_gm[0] = 100n / (v(xdut.ng)[161] - v(xdut.ng)[160])
let pin_low[0] = vecmin(v(iin))
let pin_high[0] = vecmax(v(iin))
let bias_low[0] = vecmin(v(ibias))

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
.endc
.end
