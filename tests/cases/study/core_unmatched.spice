* extracted core with a device whose nets fit no group of small_block.toml
.subckt fukrel_core VDD VSS PG NG
X0 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
X1 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
X2 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
C0 PG VSS 12.5f
.ends
