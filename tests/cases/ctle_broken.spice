* CTLE netlist cut short, for the hand sizing test
.subckt ctle inp inn outp outn ibias vdd vss
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8 L=0.25 W=96 nf=16
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8 L=0.25 W=96 nf=16
XM3 s1 ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=112 nf=28
XM4 s2 ibias vss vss sky130_fd_pr__nfet_01v8 L=0
