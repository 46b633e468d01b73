* the switch drive at fixed ideal levels in the sample phase, for static analyses, which the cell's own drive
* cannot boost without a clock
.param vh = {1.32 * vdd}
.subckt held_drive phi1 phi1a phi2 gin gsw gdum gout vdd vss
vgin gin vss {vh}
vgsw gsw vss {vh}
vgdum gdum vss 0
vgout gout vss 0
.ends
