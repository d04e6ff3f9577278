# Candidate grid cut off in the middle of a string

[[group]]
device = "nfet_01v8_lvt
l = [0.5, 1.0
