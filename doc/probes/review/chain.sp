* two-stage booster: stage A (ground-gated discharge, then kick) makes the boosted level
* that gates the pull-down of stage B, the switch-gate booster of the change (14 fF)
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD sidea=8 sideb=2.5
vdd vdd 0 {vdd}
vmid mid 0 0.6
* stage A
vpua pua 0 pwl(0 0 1n 0 1.1n {vdd} 8.2n {vdd} 8.3n 0)
vdisa disa 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 4.6n 0 4.7n {vdd})
vfara fara 0 pwl(0 {vdd} 4.8n {vdd} 5.0n 0 8.0n 0 8.2n {vdd})
xpua na pua vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpda 0 disa na vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 pd=16.58 as=2.32 ps=16.58
xca na fara sky130_fd_pr__cap_mim_m3_1 w={sidea} l={sidea}
* stage B, its pull-down gated by stage A
vpub pub 0 pwl(0 0 1n 0 1.1n {vdd})
vfarb farb 0 pwl(0 {vdd} 8.6n {vdd} 8.8n 0)
xpub nb pub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpdb 0 na nb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 pd=32.58 as=4.64 ps=32.58
xsw mid nb mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
xcb nb farb sky130_fd_pr__cap_mim_m3_1 w={sideb} l={sideb}
.control
set num_threads=1
foreach s 4 6 8 10 12 14
  alterparam sidea=$s
  reset
  tran 5p 30.8n
  let ca = @c.xca.c1[capacitance]
  meas tran alow min v(na) from=4.8n to=8.0n
  meas tran bdis find v(nb) at=8.0n
  meas tran blow min v(nb) from=8.6n to=30.8n
  meas tran bheld find v(nb) at=30.7n
  echo chain $s $&ca $&alow $&bdis $&blow $&bheld
  destroy all
end
.endc
.end
