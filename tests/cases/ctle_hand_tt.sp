CTLE hand sizing run at tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ctle.spice
.temp 27

* supply, reference and input
VDD vdd 0 1.8
IREF vdd ibias 100u
VINP inp 0 dc 1.2 ac 0.5
VINN inn 0 dc 1.2 ac -0.5

* loads
CLP outp 0 50f
CLN outn 0 50f

XDUT inp inn outp outn ibias vdd 0 ctle

.control
set num_threads=1
op

* name the kit devices inside the block
let pair_id = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let pair_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let pair_gmb = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let pair_gds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
let pair_vgs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vgs]
let pair_vds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let pair_vsb = -@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vbs]
let pair_vdsat = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_cgdo = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let pair_cdd = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cdd]
let pair_capbd = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbd]
let pair_cdrain = pair_cgdo + pair_cdd + pair_capbd
let pair_capbs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbs]
let tail_id = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
let tail_gm = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]
let tail_gds = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds]
let tail_vds = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_capbd = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[capbd]
let diode_vds = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]
let supply_current = -i(vdd)
let output_cm = v(outp)

* print the operating point
print pair_id pair_gm pair_gmb pair_gds pair_vgs pair_vds pair_vsb pair_vdsat
print pair_cgdo pair_cdd pair_capbd pair_cdrain pair_capbs
print tail_id tail_gm tail_gds tail_vds tail_vdsat tail_capbd diode_vds
print supply_current output_cm

* sweep the differential gain from 1 kHz
ac dec 50 1k 20g
let vdm = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ctle_hand_tt_ac.txt vdm
.endc
.end
