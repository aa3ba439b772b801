* Small extracted netlist for tests/test_dummies.py, in the form signoff extract writes, on the
* sizes of dummies.sizes.toml: every dummy on vss, one finger of each active device and one
* load with its ends the other way round
.subckt ctle inp inn outp outn ibias vdd vss
X0 outn__label5xt1 inp__label2xt1 s1__label0xt1 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 s1__label0xt2 inp__label2xt2 outn__label5xt2 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 outp__label4xt1 inn__label3xt1 s2__label1xt1 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 s2__label1xt2 inn__label3xt2 outp__label4xt2 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 vss__label7xt1 vss__label7xt2 vss__label7xt1 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X5 vss__label7xt3 vss__label7xt4 vss__label7xt3 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X6 s1__label0xt3 ibias__label6xt1 vss__label7xt5 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X7 vss__label7xt6 ibias__label6xt2 s1__label0xt4 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X8 s2__label1xt3 ibias__label6xt3 vss__label7xt7 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X9 vss__label7xt8 ibias__label6xt4 s2__label1xt4 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X10 ibias__label6xt5 ibias__label6xt6 vss__label7xt9 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X11 vss__label7xt10 ibias__label6xt7 ibias__label6xt8 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X12 vss__label7xt11 vss__label7xt12 vss__label7xt11 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=0 ps=0 w=8 l=0.5
X13 vss__label7xt13 vss__label7xt14 vss__label7xt13 vss__label7xt0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=0 ps=0 w=8 l=0.5
X14 vdd__label8xt1 outn__label5xt3 vss__label7xt0 sky130_fd_pr__res_high_po_5p73 l=16.4
X15 outp__label4xt3 vdd__label8xt2 vss__label7xt0 sky130_fd_pr__res_high_po_5p73 l=16.4
X16 vss__label7xt15 vss__label7xt16 vss__label7xt0 sky130_fd_pr__res_high_po_5p73 l=16.4
X17 vss__label7xt17 vss__label7xt18 vss__label7xt0 sky130_fd_pr__res_high_po_5p73 l=16.4
X18 s1__label0xt5 s2__label1xt5 vss__label7xt0 sky130_fd_pr__res_high_po_5p73 l=6.4
X19 s1__label0xt6 s2__label1xt6 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
R0 s1__label0xt1 s1__label0xt2 0.52
R1 vss__label7xt1 vss__label7xt3 1.3
C0 outp__label4xt1 vss__label7xt0 1.5f
C1 s1__label0xt5 s2__label1xt5 0.2f
.ends
