# Small replica core that breaks the rows rule
# An odd nmos_dummies cannot put one dummy at each end of every row.

[core]
variant = "replica_degenerated_diode"
k = 9.0

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 1.0

[ma_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.0
l = 4.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 4.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 0.5

[units]
mn1 = 2
mn2 = 6
ma = 2
mp1 = 3
mp2 = 1
mp3 = 2
nmos_dummies = 5
pmos_dummies = 4
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 2.0
segments = 3
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 2.0
devices = 3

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
