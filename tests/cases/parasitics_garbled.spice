* Extracted netlist cut short inside a capacitor line, for tests/test_parasitics.py
.subckt ctle inp inn outp outn ibias vdd vss
X0 outn__label5xt16 inp__label2xt3 s1__label0xt43 vss__label7xt0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 outn__label5xn1 vss 10f
C1 outp vss 12f
C2 s1 vss 60f
C3 s2 vss 50f
C4 outn__label5xn3 outp__la