# sizing cut off inside a table

[core]
variant = "replica_degenerated_diode"
k = 

[nmos_unit
model = "sky130_fd_pr__nfet_01v8_lvt"
