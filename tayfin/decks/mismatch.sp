* Tayfin mismatch: ${title}
${models}
.temp ${temp}
.option seed=${seed} reltol=1e-6 abstol=${abstol}

* bias shared by every pair
Vg g 0 dc 0
Vd d 0 dc ${vds_pair}
Vb b 0 dc 0

* pairs, each side behind its own ammeter
${devices}

${saves}

.control
option numdgt=15
dc vg 0 ${vgs_stop} ${step}
write pair.raw
alter vd dc = ${vds_tail}
dc vg 0 ${vgs_stop} ${step}
write tail.raw
write run.raw
.endc

.end
