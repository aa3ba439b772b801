CTLE PRBS7 transient bench

* instantiate the block
Xdut inp inn outp outn ibias vdd vss ctle

* feed supply and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}

* drive PRBS7 at 2 Gb/s with levels of +-1 and 50 ps edges
* The points are one period from python3 -m tayfin.eye --pwl, each edge starting at its
* bit boundary, and r=0 repeats them from the start.
Vbits bits 0 PWL(
+ 0p 1  50p -1  3000p -1  3050p 1  3500p 1  3550p -1
+ 6000p -1  6050p 1  7000p 1  7050p -1  9000p -1  9050p 1
+ 9500p 1  9550p -1  10000p -1  10050p 1  10500p 1  10550p -1
+ 12000p -1  12050p 1  14000p 1  14050p -1  15000p -1  15050p 1
+ 15500p 1  15550p -1  17000p -1  17050p 1  17500p 1  17550p -1
+ 18000p -1  18050p 1  19000p 1  19050p -1  20000p -1  20050p 1
+ 21500p 1  21550p -1  22000p -1  22050p 1  22500p 1  22550p -1
+ 23000p -1  23050p 1  23500p 1  23550p -1  24500p -1  24550p 1
+ 27000p 1  27050p -1  27500p -1  27550p 1  28000p 1  28050p -1
+ 30000p -1  30050p 1  31500p 1  31550p -1  33000p -1  33050p 1
+ 33500p 1  33550p -1  34500p -1  34550p 1  35000p 1  35050p -1
+ 36000p -1  36050p 1  37000p 1  37050p -1  37500p -1  37550p 1
+ 38500p 1  38550p -1  39000p -1  39050p 1  39500p 1  39550p -1
+ 40000p -1  40050p 1  41000p 1  41050p -1  41500p -1  41550p 1
+ 43500p 1  43550p -1  44000p -1  44050p 1  45000p 1  45050p -1
+ 46500p -1  46550p 1  47500p 1  47550p -1  48000p -1  48050p 1
+ 48500p 1  48550p -1  49500p -1  49550p 1  50000p 1  50050p -1
+ 50500p -1  50550p 1  52000p 1  52050p -1  52500p -1  52550p 1
+ 54000p 1  54050p -1  55000p -1  55050p 1  56000p 1  56050p -1
+ 57000p -1  57050p 1  57500p 1  57550p -1  58000p -1  58050p 1
+ 58500p 1  58550p -1  59000p -1  59050p 1  59500p 1  59550p -1
+ 60000p -1  60050p 1  63500p 1
+ ) r=0

* split about vcm, each input swinging vid peak to peak
Vcm cm 0 {vcm}
Esrcp srcp cm bits 0 {vid/2}
Esrcn srcn cm bits 0 {-vid/2}

* pass each input through the reference channel, one pole with 8 dB loss at 1 GHz
* The buffers keep the block's input capacitance off the channel's pole.
.param channel_tau={sqrt(10**0.8-1)/(2*3.141592653589793*1e9)}
Rchp srcp chp 1k
Cchp chp 0 {channel_tau/1000}
Rchn srcn chn 1k
Cchn chn 0 {channel_tau/1000}
Einp inp 0 chp 0 1
Einn inn 0 chn 0 1

* load the outputs
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.control
set num_threads=1

* settle for 20 bits, then save one period of 127 bits
tran 5p 73.5n 10n 5p
let vout = v(outp) - v(outn)
wrdata eye_wave.txt vout
.endc

.end
