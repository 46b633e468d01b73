* written by alkmirrorkit.sizing.model (`make model`) on commit 4a9f2f9; do not edit
* si_memory_fit: the Verilog-A model of models/si_memory.va with parameters fitted in 3 rounds to the drawn si_memory's
* extracted netlist at tt (signoff extract signoff/sweep.toml si_memory), in benches/transfer.sp
* and benches/settle.sp; the stored noise is benches/noise.sp's at zero input on the schematic with the
* drive held, at tt. Figures of the extracted cell, then of this model:
*   gain = 1.01204, model 1.01204
*   offset_na = -1684.74, model -1684.69
*   supply_ua = 42.3523, model 42.3525
*   iin_min = 0.324315, model 0.324315
*   iin_max = 0.657418, model 0.657418
*   ibias_min = 0.630858, model 0.630858
*   error_pct = 0.319794, model 0.319575
*   stored noise = 77.72 nA
.subckt si_memory iin iout ibias phi1 phi1a phi2 vdd vss
nmem iin iout ibias phi1 phi1a phi2 vdd vss si_memory_fit
.ends si_memory
.model si_memory_fit si_memory_va gain=1.01305 offset=-1.695e-06 tau=3.63708e-09 rin=20817.9 v0=0.490866 vsg=0.566642 ratio=15.941 noise=7.77196e-08
