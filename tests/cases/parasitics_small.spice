* Small extracted netlist for tests/test_parasitics.py, in the form signoff extract writes
.subckt ctle inp inn outp outn ibias vdd vss
X0 outn__label5xt16 inp__label2xt3 s1__label0xt43 vss__label7xt0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 outp__label4xt9 inn__label3xt7 s2__label1xt12 vss__label7xt0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 outn__label5xn1 vss 10f
C1 outp vss 12f
C2 outn outp 2f
C3 s1__label0xn4 s2__label1xn2 100f
C4 s1 vss 60f
C5 s2 vss 50f
C6 s1__a s1__b 500f
Cw7 outn__label5xn8 s1__label0xn9 1.5e-15
.ends
