* Reference CTLE of ideal elements with unequal loads, for the common-mode bench
.subckt ctle inp inn outp outn ibias vdd vss
.param gm=0.02 rt=2000 rs=400 cs=1.3263e-12 rd1=500 rd2=520 cpar=2.96e-14 rbias=5000

* ideal pair on resistive tails, outp in phase with inp
G1 outn s1 inp s1 {gm}
G2 outp s2 inn s2 {gm}
RT1 s1 vss {rt}
RT2 s2 vss {rt}

* degeneration
RS s1 s2 {rs}
CS s1 s2 {cs}

* loads, RD2 set apart from RD1 by the test, so a common-mode input leaves a differential output
RD1 vdd outn {rd1}
RD2 vdd outp {rd2}
CP1 outn vss {cpar}
CP2 outp vss {cpar}

* bias input
RB ibias vss {rbias}
.ends
