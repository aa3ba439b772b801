* Reference CTLE of flat gain
.subckt ctle inp inn outp outn ibias vdd vss
.param gain=1 vocm=0.9

* split the differential output about a fixed common mode
VOCM ocm vss {vocm}
EP outp ocm inp inn {gain/2}
EN outn ocm inp inn {-gain/2}

* bias input
RB ibias vss 5000
.ends
