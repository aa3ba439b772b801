CTLE offset bench

* instantiate the block
Xdut inp inn outp outn ibias vdd vss ctle

* feed supply and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}

* drive differentially at vcm
Vcm cm 0 {vcm}
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* load the outputs
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.control
set num_threads=1

* step the input 1 mV either side of zero
dc Vdiff -1m 1m 1m
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* take the gain of this sample
let diff_gain = (vout[2] - vout[0]) / (vin[2] - vin[0])
print diff_gain

* refer the output offset to the input
* The offset is divided by the gain, not searched for, so a badly unbalanced pair still gives a number.
let vos_mv = vout[1] / diff_gain * 1e3
print vos_mv
.endc

.end
