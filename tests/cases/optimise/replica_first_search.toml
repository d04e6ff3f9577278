# First recorded search point of the replica core, least noise inside 20000 um2, kept as a test input
# The core study reads 50.6 degrees of phase margin on it at tt, 27 C, 1.2 V.
# fukrel_iref sizing
# Written by `fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 20000 --generations 80 --population 8 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/replica_noise.toml` at commit 60e5698da4ed. It misses a constraint of the search in the block model.
# Do not edit by hand.

[tool]
made_by = "fukrel size --base sizing/fukrel_core.toml --objective noise --area-cap 20000 --generations 80 --population 8 --seed 7 --strategy best1bin --bound dac_unit=6:9 --bound base=110:130 --bound code=16:30 --out sizing/attempts/replica_noise.toml"
commit = "60e5698da4ed"
seed = 7
generations = 80
evaluations = 15307
local_steps = 31
seconds = 212
dropped_no_state = 5608
dropped_missing_table = 0
dropped_failed_solve = 2913

[core]
variant = "replica_degenerated_diode"
k = 6.190476190476191

[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.0
l = 4.0

[ma_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.0
l = 4.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 20.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 0.5

[units]
mn1 = 7
mn2 = 65
ma = 2
mp1 = 2
mp2 = 3
mp3 = 8
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 8.65
segments = 6
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
devices = 10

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
base = 114
code = 24

[dac_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 16.0

[mirror_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 2.0

[mirror]
mnx = 13
mno = 11
mnx_segments = 15
mno_segments = 18

[mirror_resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 8.75
