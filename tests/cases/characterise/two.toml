# one NMOS and one split-drain PMOS
[[group]]
device = "nfet_01v8_lvt"
l = 4.0
finger_width = 5.0
nf = 1

[[group]]
device = "pfet_01v8_lvt"
l = 4.0
finger_width = 5.0
nf = 2
drains = "split"

[bias]
vds = 0.6
currents = [5e-6]
temperatures = [-40, 27]
corners = ["tt"]
