# two groups, one repeated candidate
[[group]]
device = "nfet_01v8_lvt"
l = [0.5, 4.0]
finger_width = 5.0
nf = [1, 2]

[[group]]
device = "nfet_01v8_lvt"
l = 4.0
finger_width = 5.0
nf = 1
extension = [0.0, 0.25]
drains = ["shared", "split"]

