# Small block sizing for the study's netlist reader, with units unlike the first study's

[core]
variant = "replica_degenerated_diode"
k = 4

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
mn1 = 1
mn2 = 4
ma = 1
mp1 = 1
mp2 = 1
mp3 = 2
nmos_dummies = 2
pmos_dummies = 2
series_dummies = 1

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 4.45
segments = 3
dummies = 1

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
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

[dac]
base = 5
code = 3

[dac_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 16.0

[mirror_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 20.0
l = 1.0

[mirror]
mnx = 1
mno = 1
mnx_segments = 2
mno_segments = 2

[mirror_resistor]
model = "sky130_fd_pr__res_xhigh_po_2p85"
w = 2.85
l = 1.35
