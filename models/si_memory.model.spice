* written by alkmirrorkit.characterisation.model (`make model`) on commit 4a84307; do not edit
* si_memory_fit: the Verilog-A model of models/si_memory.va with parameters fitted in 3 rounds to the drawn si_memory's
* extracted netlist at tt (signoff extract signoff/sweep.toml si_memory), in benches/transfer.sp
* and benches/settle.sp; the stored noise is benches/noise.sp's at zero input on the schematic with the
* drive held, at tt. Figures of the extracted cell, then of this model:
*   gain = 1.02101, model 1.02102
*   offset_na = -1742.42, model -1742.45
*   supply_ua = 41.8621, model 41.862
*   iin_min = 0.326527, model 0.326518
*   iin_max = 0.660116, model 0.66011
*   ibias_min = 0.624546, model 0.624546
*   error_pct = 0.333969, model 0.333694
*   stored noise = 77.3 nA
.subckt si_memory iin iout ibias phi1 phi1a phi2 vdd vss
nmem iin iout ibias phi1 phi1a phi2 vdd vss si_memory_fit
.ends si_memory
.model si_memory_fit si_memory_va gain=1.02193 offset=-1.75206e-06 tau=3.65998e-09 rin=20423.8 v0=0.492885 vsg=0.572986 ratio=15.9619 noise=7.72986e-08
