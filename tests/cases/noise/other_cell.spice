* a netlist that holds fukrel_core alone
.subckt fukrel_core VDD VSS PG NG
XR0 ns VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.55
.ends
