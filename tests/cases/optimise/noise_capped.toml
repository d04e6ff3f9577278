# Noise-capped sizing of the earlier search
# It is kept as a test input: the core study reads -34.9 degrees of phase margin on it at tt, 27 C, 1.2 V.
# Made by `fukrel noisebound --objective noise --area-cap 10000 --iterations 200 --population 15` at commit 90df6386e2c5. It meets every constraint of the search. Do not edit by hand.

[tool]
made_by = "fukrel noisebound --objective noise --area-cap 10000 --iterations 200 --population 15"

[core]
variant = "replica_degenerated_diode"
k = 14

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10
l = 4

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 10
l = 8

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 10
l = 0.5

[units]
mn1 = 2
mn2 = 84
ma = 8
mp1 = 1
mp2 = 3
mp3 = 4
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 2.1
segments = 3
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10
l = 15
devices = 4

[startup]
model = "sky130_fd_pr__nfet_03v3_nvt"
w = 1
l = 0.9

[startup_pullup]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1
l = 20
devices = 2

[startup_cutoff]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10
l = 1
nf = 4

[dac]
base = 119
code = 32

[dac_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1
l = 16

[mirror_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10
l = 1

[mirror]
mnx = 11
mno = 4
mnx_segments = 2
mno_segments = 6

[mirror_resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 2.1
