units probe
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.1
vg g 0 0
vsd sd 0 0.6
xum sd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
* w=8e-6 style stops with "could not find a valid modelname"
xcum top 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsi tsi 0 sky130_fd_pr__cap_mim_m3_1 w=6.92e-6 l=6.92e-6
vt top 0 1
vtsi tsi 0 1
.control
set num_threads=1
op
print @m.xum.msky130_fd_pr__pfet_01v8_lvt[w] @m.xum.msky130_fd_pr__pfet_01v8_lvt[l] @m.xum.msky130_fd_pr__pfet_01v8_lvt[id] @m.xum.msky130_fd_pr__pfet_01v8_lvt[vth]
print @c.xcum.c1[capacitance] @c.xcsi.c1[capacitance]
.endc
.end
