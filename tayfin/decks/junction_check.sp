* Tayfin junction check: ${title}
${models}
.temp ${temp}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* gate and source at ${bias} V, drain at ${drain} V, bulk at 0
Vd d 0 dc ${drain} ac 0
Vg g 0 dc ${bias}
Vs s 0 dc ${bias} ac 0
${device}

.control
set wr_singlescale
option numdgt=15

* drain driven, then source
alter vd ac = 1
ac lin 1 ${frequency} ${frequency}
wrdata drain.txt i(vd)
destroy all
alter vd ac = 0
alter vs ac = 1
ac lin 1 ${frequency} ${frequency}
wrdata source.txt i(vs)
destroy all

op
write run.raw
.endc

.end
