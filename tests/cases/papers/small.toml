# four nfet candidates
[[group]]
device = "nfet_01v8_lvt"
l = [0.5, 1.0]
finger_width = [1.0, 5.0]
nf = [1, 4]

[bias]
vds = 0.6
currents = [1e-6]
temperatures = [27]
corners = ["tt"]
