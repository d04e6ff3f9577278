* extracted core with a PMOS dummy as long as neither dummy of small_block.toml
.subckt fukrel_core VDD VSS PG NG
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=16 w=5
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=3 w=5
.ends
