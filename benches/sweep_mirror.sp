sweep_06 ratio at 10 uA, output held at the input voltage

.param vdd=1.2
vsupply vdd 0 {vdd}
vground vss 0 0

iref vdd iin 10u
xdut iin iout vss sweep_06

* output held at the input node voltage
eforce hold 0 iin 0 1
vprobe hold iout 0

.control
op
let ratio = i(vprobe) / 10u
echo "ratio = $&ratio"
.endc
.end
