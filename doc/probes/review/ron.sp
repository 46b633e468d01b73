* on-resistance of an 8/0.35 pfet switch in the supply well, terminals near the memory node
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD vn=0.45 vg=-0.3
vdd vdd 0 {vdd}
vs s 0 {vn}
vd d 0 {vn-0.005}
vg g 0 {vg}
xsw d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.control
set num_threads=1
foreach n 0.35 0.45 0.55
  foreach gl -0.4 -0.3 -0.2
    alterparam vn=$n
    alterparam vg=$gl
    reset
    op
    let ron = 0.005/abs(i(vd))
    echo ronrow $n $gl $&ron
  end
end
.endc
.end
