# long devices for the hand checks of the device tables
[[group]]
device = ["nfet_01v8_lvt", "pfet_01v8_lvt"]
l = 6.0
finger_width = 6.0
nf = 1

[bias]
vds = 0.6
currents = [2e-11, 1e-8, 5e-6]
temperatures = [27]
corners = ["tt"]
