* Tayfin fT check: ${title}
${models}
.temp ${temp}
.option reltol=1e-6 abstol=1e-15

* gate drive with the drain shorted for AC
Vg g 0 dc ${vgs} ac 1
Vd d 0 dc ${vds}
Vb b 0 dc 0
Vs s 0 dc 0
${device}

.control
set wr_singlescale
option numdgt=15
ac dec ${points} ${start} ${stop}
wrdata h21.txt i(vg) i(vd)
write run.raw
.endc

.end
