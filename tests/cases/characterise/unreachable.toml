# a current that a small PMOS cannot carry below 1.8 V
[[group]]
device = "pfet_01v8_lvt"
l = 4.0
finger_width = 1.0
nf = 1

[bias]
vds = 0.6
currents = [1e-3]
temperatures = [27]
corners = ["ss"]
