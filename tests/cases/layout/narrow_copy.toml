# Small replica core with mp1 below mp2
# Turned pair units, upright PMOS units, an even number of resistor segments
# and rows of the pair array that cannot be of equal length.

[core]
variant = "replica_degenerated_diode"
k = 3.0

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.0
l = 2.0

[ma_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 4.0
l = 1.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 4.0
l = 2.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 0.5

[units]
mn1 = 1
mn2 = 6
ma = 1
mp1 = 1
mp2 = 2
mp3 = 3
nmos_dummies = 4
pmos_dummies = 2
series_dummies = 4

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 3.0
segments = 2
dummies = 4

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.0
l = 6.0
devices = 2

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
