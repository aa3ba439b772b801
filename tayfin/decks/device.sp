* Tayfin characterisation: ${title}
${models}
.temp ${temp}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* bias and small-signal drive on each terminal
Vg g 0 dc 0 ac 0
Vd d 0 dc 0 ac 0
Vb b 0 dc 0 ac 0
Vs s 0 dc 0
${device}

.control
set wr_singlescale
set appendwrite
option numdgt=15

foreach vsb ${vsb}
  alter vb dc = -$$vsb
  foreach vds ${vds}
    alter vd dc = $$vds

    * drain current on the coarse and the fine grid
    dc vg 0 ${vgs_stop} ${coarse_step}
    wrdata coarse.txt i(vd)
    destroy all
    dc vg 0 ${vgs_stop} ${fine_step}
    wrdata fine.txt i(vd)
    destroy all

    * two-port admittances, one drive at a time
    foreach vgs ${vgs}
      alter vg dc = $$vgs
      alter vg ac = 1
      ac lin 1 ${frequency} ${frequency}
      wrdata gate.txt i(vg) i(vd) i(vb)
      destroy all
      alter vg ac = 0
      alter vd ac = 1
      ac lin 1 ${frequency} ${frequency}
      wrdata drain.txt i(vg) i(vd)
      destroy all
      alter vd ac = 0
      alter vb ac = 1
      ac lin 1 ${frequency} ${frequency}
      wrdata bulk.txt i(vd)
      destroy all
      alter vb ac = 0
    end
  end
end

op
write run.raw
.endc

.end
