# CTLE sizes, sky130: the sizer's block of main at d3c5e4a
#
# Copied from design/sky130/ctle.sizes.toml of main at d3c5e4a, written by tayfin size --kit sky130
# when the sizer judged the layout view only, with its tables, search and prediction tables left
# out. Its extracted block met peaking (7.29 dB at ff_0) while its schematic gave 5.90 dB there.

kit = "sky130"
cell = "ctle"
origin = "tayfin size --kit sky130"

[device.M1]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 96

[device.M2]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 96

[device.MD1]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[device.M3]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 36

[device.M4]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 36

[device.M5]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

[device.MD2]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

[device.RD1]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 16.8
units = 4

[device.RD2]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 16.8
units = 4

[device.RDD]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 16.8
units = 2

[device.RS]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 9.8
units = 1

[device.CS]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 12.25
l = 12.25
units = 2

# drawing of the rows: two ABBA units a side, tail units of two fingers
[layout]
pair_unit_fingers = 48
tail_unit_fingers = 2
