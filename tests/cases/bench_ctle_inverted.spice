* Inverted reference CTLE of ideal elements
.subckt ctle inp inn outp outn ibias vdd vss
.param gm=0.02 rd=500 rs=400 cs=1.3263e-12 cpar=2.96e-14 itail=1e-3 rbias=5000

* ideal pair, outp in phase with inn
G1 outp s1 inp s1 {gm}
G2 outn s2 inn s2 {gm}
I1 s1 vss {itail}
I2 s2 vss {itail}

* degeneration
RS s1 s2 {rs}
CS s1 s2 {cs}

* loads
RD1 vdd outn {rd}
RD2 vdd outp {rd}
CP1 outn vss {cpar}
CP2 outp vss {cpar}

* bias input
RB ibias vss {rbias}
.ends
