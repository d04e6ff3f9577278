* fukrel_iref in the form Magic extracts, with renamed instances and inner nets
.subckt fukrel_core VDD VSS PG NG
X13 net_40_025_81_065 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.55
X15 ns net_38_135_63_515 VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.55
X56 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.55
X118 net_40_025_81_065 net_38_135_63_515 VSS sky130_fd_pr__res_xhigh_po_1p41 l=15.55
X2 ns NG NG VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
.ends

.subckt fukrel_iref VDD VSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT0 OUT1 OUT2 OUT3
X0 VDD VSS PG NG fukrel_core
X7 net_12_5_3 VSS VSS sky130_fd_pr__res_xhigh_po w = 2.85
+ l = 4.55
X9 OUT0 dx net_9_1_2 VSS sky130_fd_pr__nfet_01v8_lvt ad='int((nf+1)/2) * W/nf * 0.29' w=5 l=1
X21 net_9_1_2 net_12_5_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=4.55
.ends
