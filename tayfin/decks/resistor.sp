* Tayfin resistor mismatch: ${title}
${models}
.temp ${temp}
.option seed=${seed} reltol=1e-6 abstol=1e-13

* pairs, each resistor fed by its own current
${devices}

${saves}

.control
option numdgt=15
op
write run.raw
.endc

.end
