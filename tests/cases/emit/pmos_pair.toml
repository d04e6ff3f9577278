# Trial sizing of the PMOS pair at the areas of the MN1-branch trial
# Hand-written from the analysis of the other core variants. The pair, MP1 and MP2, is PMOS of the area of the
# trial's NMOS pair, and the NMOS mirror has the area of its PMOS mirror. It has no start-up branch.

[core]
variant = "pmos_pair"
k = 16

# matched unit devices, one finger each
[nmos_unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 4.0

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 4.0

[ma_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 5.0
l = 4.0

[series_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.0
l = 0.5

[units]
mp1 = 4
mp2 = 16
ma = 4
mn1 = 4
mn2 = 1
mn3 = 4
nmos_dummies = 6
pmos_dummies = 6
series_dummies = 2

[resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
l = 24.0
segments = 3
dummies = 2

[compensation]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 15.0
devices = 4
