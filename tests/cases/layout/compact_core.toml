# Replica core of the compact floorplan
# The core of the sizing that the compact floorplan was made for: 33 compensation
# devices, a turned PMOS mirror of 28 units and a pair array of 88. The drawn cell
# must stay within the tolerance of the area model.

[core]
variant = "replica_degenerated_diode"
k = 15.416666666666666

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 2.0

[ma_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 8.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 16.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 0.5

[units]
mn1 = 8
mn2 = 74
ma = 4
mp1 = 5
mp2 = 3
mp3 = 14
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 15.55
segments = 3
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
devices = 33

[startup]
model = "sky130_fd_pr__nfet_03v3_nvt"
w = 1.0
l = 0.9

[startup_pullup]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 20.0
devices = 2

[startup_cutoff]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 4
