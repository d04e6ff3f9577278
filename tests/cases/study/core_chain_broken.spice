* extracted core whose three R segments do not join NS to VSS in series, against small_block.toml
.subckt fukrel_core VDD VSS PG NG
X0 ns net_40_775_57_635 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.45
X1 net_40_775_57_635 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.45
X2 net_42_665_64_085 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.45
.ends
