* extracted core with only the NMOS groups of small_block.toml
.subckt fukrel_core VDD VSS PG NG
X0 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
X1 ns NG NG VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
X2 VSS xd PG VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=5
.ends
