# Configuration of the signoff sim caller's tests: the ac bench on the block's schematic at two
# corners, with a peaking row set past the block so that it misses
kind = "analog"
kit = "sky130"
name = "ctle_probe"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 1.2, cload = 50e-15, ibias = 100e-6, vid = 0.2}

[[corner]]
name = "ss_0"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"
params = {vcm = 1.2, cload = 50e-15, ibias = 100e-6, vid = 0.2}

[[cell]]
name = "ctle"
schematic = "build/netlist/ctle.spice"
ports = "inp inn outp outn ibias vdd vss"

[[bench]]
name = "ac"
deck = "benches/sky130/ac.sp"

[[bench]]
name = "ignored"
deck = "tests/cases/signoff_sim/ignored_line.sp"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = -6
unit = "dB"
about = "differential gain at 1 kHz"

[[spec]]
name = "peaking_past"
figure = "ac.peaking_db"
min = 20
unit = "dB"

[[spec]]
name = "ignored_gain"
figure = "ignored.dc_gain_db"
min = -6
unit = "dB"
