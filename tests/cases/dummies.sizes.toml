# Small CTLE sizes for tests/test_dummies.py: two fingers of each transistor, two dummy loads,
# one unit of each other resistor and of CS

kit = "sky130"
cell = "ctle"
origin = "tests/test_dummies.py"

[device.M1]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[device.M2]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[device.MD1]
model = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 0.15
fingers = 2

[device.M3]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

[device.M4]
model = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 0.5
fingers = 2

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
l = 16.4
units = 1

[device.RD2]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 16.4
units = 1

[device.RDD]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 16.4
units = 2

[device.RS]
model = "sky130_fd_pr__res_high_po_5p73"
w = 5.73
l = 6.4
units = 1

[device.CS]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 17.0
l = 17.0
units = 1
