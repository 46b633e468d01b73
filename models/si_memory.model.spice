* written by alkmirrorkit.sizing.model (`make model`) on commit 6243133; do not edit
* si_memory_fit: the Verilog-A model of models/si_memory.va with parameters fitted in 3 rounds to the drawn si_memory's
* extracted netlist at tt (signoff extract signoff/sweep.toml si_memory), in benches/transfer.sp
* and benches/settle.sp; the stored noise is benches/noise.sp's at zero input on the schematic with the
* drive held, at tt. Figures of the extracted cell, then of this model:
*   gain = 1.0212, model 1.02121
*   offset_na = -1754.83, model -1754.88
*   supply_ua = 41.8979, model 41.8978
*   iin_min = 0.328252, model 0.328253
*   iin_max = 0.660344, model 0.660344
*   ibias_min = 0.624511, model 0.624511
*   error_pct = 0.333969, model 0.333738
*   stored noise = 77.3 nA
.subckt si_memory iin iout ibias phi1 phi1a phi2 vdd vss
nmem iin iout ibias phi1 phi1a phi2 vdd vss si_memory_fit
.ends si_memory
.model si_memory_fit si_memory_va gain=1.02226 offset=-1.76564e-06 tau=3.659e-09 rin=20754.6 v0=0.494298 vsg=0.573021 ratio=15.9764 noise=7.72986e-08
