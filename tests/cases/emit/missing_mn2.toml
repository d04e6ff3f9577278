# Block sizing without the MN2 count

[core]
variant = "replica_degenerated_diode"
k = 8.571428571428571

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 5.0
l = 1.0

[ma_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 5.0
l = 4.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 16.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 0.5

[units]
mn1 = 7
ma = 1
mp1 = 6
mp2 = 3
mp3 = 15
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 4.45
segments = 7
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
devices = 11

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

[dac]
base = 113
code = 25

[dac_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 16.0

[mirror_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 20.0
l = 1.0

[mirror]
mnx = 5
mno = 3
mnx_segments = 14
mno_segments = 23

[mirror_resistor]
model = "sky130_fd_pr__res_xhigh_po_2p85"
w = 2.85
l = 1.35
