* four switch gates boosted from three capacitive nodes; every device is one finger, so its drain and source
* are row ends 0.265 um long (licon.11 + licon.1 + licon.5a)
.subckt clock_booster phi1 phi1a phi2 gin gsw gdum gout vdd vss
* latch: set in the output phase, cleared in the sample phase
xl1 q phi1 qb vdd vss booster_nor2_slow
xl2 qb phi2 q vdd vss booster_nor2_slow
* t is high in the gap before the sample phase only
xt t qb phi2 vdd vss booster_nor2_slow
* the drive gates' pull-ups are narrow, so that their rising edges couple less into the boosted gates
xin inb t phi1 vdd vss booster_nor2
xsw swb t phi1a vdd vss booster_nor2
xi3 phi2 outb vdd vss booster_inv_out
xi4 t tb vdd vss booster_inv_slow
* x1: the input and gate switch drivers run from x1, which sits at vdd while they are off
xdin inb gin x1 vss booster_xinv
xdsw swb gsw x1 vss booster_xinv_sw
xp1 x1 gin vdd x1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.53 as=0.53 pd=2.53 ps=2.53
xi5 inb kin vdd vss booster_inv
xk1 kin k1 vdd vss booster_kickdrive_fast
xc1 x1 k1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=4.425 l=4.425
* xd: kicked as the sample phase starts; the dummy is the complement of the gate switch's own gate
xddum gsw gdum xd vss booster_xinv_dummy
xspd pd tb t xd vss booster_shifter
xpd xd pd vdd xd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.6625 as=0.6625 pd=3.03 ps=3.03
xkd pd kd vdd vss booster_gapdrive
xcd xd kd sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xrd xd vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
* x2: the output switch driver runs from x2
xdout outb gout x2 vss booster_xinv
xp2 x2 gout vdd x2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.06 as=1.06 pd=4.53 ps=4.53
xk2 gout k2 vdd vss booster_kickdrive
xc2 x2 k2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xr2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=3.795 l=3.795
.ends

.subckt booster_xinv in out x vss
xp out in x x sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.265 as=0.265 pd=1.53 ps=1.53
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=1.53 ps=1.53
.ends

.subckt booster_xinv_sw in out x vss
xp out in x x sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.265 as=0.265 pd=1.53 ps=1.53
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=1.53 ps=1.53
.ends

* the dummy follows its node through a long pull-up, which leaks little while the gate switch is on
.subckt booster_xinv_dummy in out x vss
xp out in x x sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_shifter out in inb x vss
xn1 outb in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.265 as=0.265 pd=1.53 ps=1.53
xn2 out inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.3975 as=0.3975 pd=2.03 ps=2.03
xp1 outb out x x sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xp2 out outb x x sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_kickdrive in out vdd vss
xap mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xan mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.265 as=0.265 pd=1.53 ps=1.53
xbn out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_kickdrive_fast in out vdd vss
xap mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4452 as=0.4452 pd=2.21 ps=2.21
xan mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.53 as=0.53 pd=2.53 ps=2.53
xbn out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_gapdrive in out vdd vss
xa in mid vdd vss booster_inv
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.53 as=0.53 pd=2.53 ps=2.53
xbn out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_inv_out in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_inv_slow in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_nor2 out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xna out a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xnb out b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends

.subckt booster_nor2_slow out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2226 as=0.2226 pd=1.37 ps=1.37
xna out a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
xnb out b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1113 as=0.1113 pd=0.95 ps=0.95
.ends
