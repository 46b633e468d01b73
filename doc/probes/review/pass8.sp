* drop an 8/0.35 pfet switch needs to pass 8 uA out of the memory node (12 uA memory current)
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param vdd=VDD vn=0.45 vg=-0.3
vdd vdd 0 {vdd}
vs s 0 {vn}
vd d 0 0
vg g 0 {vg}
xsw d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.control
set num_threads=1
foreach n 0.35 0.45 0.55
  foreach gl -0.4 -0.3
    alterparam vn=$n
    alterparam vg=$gl
    reset
    dc vd -0.6 $n 0.002
    let id = abs(i(vd))
    meas dc vat when id=8e-6 fall=1
    let idmax = id[0]
    if vat > -0.6
      let drop = $n - vat
    else
      let drop = 999
    end
    echo row8 $n $gl $&drop $&idmax
    destroy all
  end
end
.endc
.end
