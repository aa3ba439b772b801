* Tayfin junctions: ${title}
${models}
.temp ${temp}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* every terminal of every instance on the bias through its own source, the drain 10 uV above
* it, bulk at 0
Vbias bias 0 dc 0
${devices}

.control
set wr_singlescale
set appendwrite
option numdgt=15

foreach bias ${biases}
  alter vbias dc = $$bias

  * every drain driven from its own source
${drains_on}
  ac lin 1 ${frequency} ${frequency}
  wrdata drain.txt ${drain_currents}
  destroy all
${drains_off}

  * then every source
${sources_on}
  ac lin 1 ${frequency} ${frequency}
  wrdata source.txt ${source_currents}
  destroy all
${sources_off}
end

op
write run.raw
.endc

.end
