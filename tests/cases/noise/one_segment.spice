* fukrel_iref stand-in: one res_xhigh_po segment from OUT0 to VSS and a dummy, for the body noise check
.subckt fukrel_iref VDD VSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT0 OUT1 OUT2 OUT3
XR0 OUT0 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=4.55
XRD VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 L=4.55
.ends
