* Tayfin VIP3 check: ${title}
${models}
.temp ${temp}
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

* one tone on the gate, drain held
Vg g 0 dc ${vgs} sin(${vgs} ${amplitude} ${frequency})
Vd d 0 dc ${vds}
Vb b 0 dc 0
Vs s 0 dc 0
${device}

.control
set wr_singlescale
option numdgt=15
tran ${step} ${stop} 0 ${step}
linearize i(vd)
wrdata tone.txt i(vd)
write run.raw
.endc

.end
