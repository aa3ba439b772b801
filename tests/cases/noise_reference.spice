* Reference CTLE of noisy resistors and noiseless gain
.subckt ctle inp inn outp outn ibias vdd vss
.param rp=1000 rn=2000 rshape=4000 cshape=1e-12 gain=3 shape=6 rfilter=1e5 cfilter=5e-14

* one resistor in series with each input; the E inputs draw no current
RP inp sensep {rp}
RN inn sensen {rn}

* shaped source, the noise of RSHAPE low-passed by CSHAPE
RSHAPE shaped vss {rshape}
CSHAPE shaped vss {cshape}

* each output from its own side, the shaped source on outp only
EP outp_gain outp_shaped sensep vss {gain}
ES outp_shaped vss shaped vss {shape}
EN outn_gain vss sensen vss {gain}

* filter both outputs twice, the second time with the bench's load
* The filters are noiseless, so the input-referred density keeps its closed form while the gain
* falls by about 70 dB across the band, which a referral at the wrong frequency would show.
RFP1 outp_gain outp_filtered {rfilter} noisy=0
CFP outp_filtered vss {cfilter}
RFP2 outp_filtered outp {rfilter} noisy=0
RFN1 outn_gain outn_filtered {rfilter} noisy=0
CFN outn_filtered vss {cfilter}
RFN2 outn_filtered outn {rfilter} noisy=0

* hold the bias input with a noiseless source
VB ibias vss 0.6
.ends
