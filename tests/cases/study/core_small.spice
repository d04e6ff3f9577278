* core of four units, for the reader
.subckt fukrel_core VDD VSS PG NG
XMN1 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_0 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=4 nf=1
XMN2_1 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XR1 ns VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2
.ends
