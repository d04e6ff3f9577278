# First fukrel_core sizing
# The core as it was laid out before the optimiser, kept as the base of the recorded replica
# searches and of the reference model's tests. The core that ships is in sizing/fukrel_iref.toml.

[core]
variant = "replica_degenerated_diode"
k = 4

# matched unit devices, one finger each
[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 5.0
l = 4.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.0
l = 4.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.0
l = 0.5

[units]
mn1 = 1
mn2 = 16
ma = 4
mp1 = 1
mp2 = 4
mp3 = 4
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 4.2
segments = 2
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
devices = 4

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
