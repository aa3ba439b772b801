* Tayfin small-signal check: ${title}
${models}
.temp ${temp}
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

* bias, with a triangle of ${swing} V on the gate and then on the drain
Vg g 0 dc ${vgs} pwl(0 ${vgs} ${t1} ${vgs_top} ${t2} ${vgs})
Vd d 0 dc ${vds} pwl(0 ${vds} ${t2} ${vds} ${t3} ${vds_top} ${t4} ${vds})
Vb b 0 dc 0
Vs s 0 dc 0
${device}

.control
set wr_singlescale
option numdgt=15

* conductances from DC steps either side of the bias
dc vg ${vgs_low} ${vgs_high} ${step}
wrdata gate_step.txt i(vd)
destroy all
dc vd ${vds_low} ${vds_high} ${step}
wrdata drain_step.txt i(vd)
destroy all
dc vb -${step} ${step} ${step}
wrdata bulk_step.txt i(vd)
destroy all

* charge currents on a slow triangle
tran ${tran_step} ${tran_stop} 0 ${tran_step}
linearize i(vg)
wrdata ramp.txt i(vg)
write run.raw
.endc

.end
