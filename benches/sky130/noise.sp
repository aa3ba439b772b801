CTLE noise bench

* instantiate the block
Xdut inp inn outp outn ibias vdd vss ctle

* feed supply and reference current
* Ibias is an ideal source and so noiseless in ngspice. The mirror's diode M5 is part of the
* block and keeps its own noise.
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

* keep the densities in V/sqrt(Hz)
* A start-up file with sqrnoise set would square every noise vector and so every figure.
unset sqrnoise

* sweep the band at 50 points a decade
noise v(outp,outn) Vdiff dec 50 1e6 2e9

* write the input-referred density beside the log
setplot noise1
wrdata noise_density.txt inoise_spectrum

* take the density at 100 MHz, point 100 of the grid
let vn_in_100meg_nv = inoise_spectrum[100] * 1e9
print vn_in_100meg_nv

* integrate the density from 1 MHz to 2 GHz
* ngspice's inoise_total is in Vrms, but it refers each step with the gain at the step's upper
* frequency, which is off wherever the gain moves within a step (0.7 % low on the block at
* 50 points a decade), so the density is integrated here instead.
* The decade grid stops at 1.995 GHz, so the last 4.7 MHz are added at the last point's density.
let power = inoise_spectrum^2
let band = integ(power)
let last = length(frequency) - 1
let vn_in_mvrms = sqrt(band[last] + power[last] * (2e9 - frequency[last])) * 1e3
print vn_in_mvrms
.endc

.end
