CTLE AC bench with a line ngspice ignores

* instantiate the block
Xdut inp inn outp outn ibias vdd vss ctle

* a resistor without its second node, which ngspice ignores with a warning
Rbad inp

* feed supply and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}

* drive differentially at vcm
Vcm cm 0 {vcm}
Vdiff diff 0 dc 0 ac 1
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* load the outputs
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.control
set num_threads=1

* measure supply current
op
let idd_ma = -vdd#branch * 1e3
print idd_ma

* sweep well past the bandwidth row
ac dec 100 1k 100G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_real = real(gain)

* take gain and sign at 1 kHz
meas ac dc_gain_db find gain_db at=1e3
meas ac gain_real_1k find gain_real at=1e3
let dc_sign = gain_real_1k / abs(gain_real_1k)
print dc_sign

* take peaking at 1 GHz
meas ac gain_1g_db find gain_db at=1e9
let peaking_db = gain_1g_db - dc_gain_db
print peaking_db

* find the gain maximum
meas ac gain_max_db max gain_db
meas ac peak_hz max_at gain_db
let peak_ghz = peak_hz / 1e9
print peak_ghz

* find the first 3 dB drop above the maximum
* A sweep that ends before the drop leaves bw_hz undefined, which voids the run.
let bw_level_db = gain_max_db - 3
meas ac bw_hz when gain_db=$&bw_level_db fall=1 from=$&peak_hz
let bw_ghz = bw_hz / 1e9
print bw_ghz

* add the reference channel, one pole with 8 dB loss at 1 GHz
let channel_fc = 1e9 / sqrt(10^0.8 - 1)
let channel_db = -10 * log10(1 + (real(frequency) / channel_fc)^2)
let total_db = gain_db + channel_db

* take the spread from 100 MHz to 1 GHz
meas ac total_max_db max total_db from=1e8 to=1e9
meas ac total_min_db min total_db from=1e8 to=1e9
let flat_db = total_max_db - total_min_db
print flat_db
.endc

.end
