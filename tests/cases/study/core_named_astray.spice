* core with an MN1 unit on the nets of MN2, against small_block.toml
.subckt fukrel_core VDD VSS PG NG
XMN1_0_0 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
.ends
