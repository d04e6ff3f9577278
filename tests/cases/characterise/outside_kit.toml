# an nfet_03v3_nvt longer than the kit's bins
[[group]]
device = "nfet_03v3_nvt"
l = 4.0
finger_width = 5.0
nf = 1

[bias]
vds = 0.6
currents = [5e-6]
temperatures = [27]
corners = ["tt"]
