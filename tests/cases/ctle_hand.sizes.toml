# CTLE sizes, SKY130
#
# First cut from the hand sizing (document "CTLE hand sizing").
# This file is the one place a size is written: the schematic generator
# and the layout script both read it. MOS widths are per finger, in um.

kit = "sky130"
cell = "ctle"
origin = "hand sizing"

# input pair, ABBA row of four units
[device.M1]
model = "sky130_fd_pr__nfet_01v8"
w = 6.0
l = 0.25
fingers = 16

[device.M2]
model = "sky130_fd_pr__nfet_01v8"
w = 6.0
l = 0.25
fingers = 16

# one dummy finger at each end of the pair row
[device.MD1]
model = "sky130_fd_pr__nfet_01v8"
w = 6.0
l = 0.25
fingers = 2

# tails and bias diode, one row
[device.M3]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 28

[device.M4]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 28

[device.M5]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

# one dummy finger at each end of the tail row
[device.MD2]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

# loads, with a dummy strip at each end
[device.RD1]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 12.3
units = 2

[device.RD2]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 12.3
units = 2

[device.RDD]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 12.3
units = 2

# degeneration
[device.RS]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 5.7
units = 1

[device.CS]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 12.5
l = 12.5
units = 4

# drawing of the rows
[layout]
pair_unit_fingers = 8
tail_unit_fingers = 2
