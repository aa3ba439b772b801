* Reference amplifier with a 10 mV input offset
.subckt ctle inp inn outp outn ibias vdd vss
.param gain=3.7 offset=0.01

* offset source in series with inp
VOS inp_offset inp {offset}

* split differential output about a mid-supply node
EP outp mid inp_offset inn {gain/2}
EN mid outn inp_offset inn {gain/2}
RMID1 vdd mid 10k
RMID2 mid vss 10k

* bias input
RB ibias vss 5000
.ends
