* fukrel_iref whose only res_xhigh_po segments are dummies
.subckt fukrel_iref VDD VSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT0 OUT1 OUT2 OUT3
XRD0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=4.55
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=4.55
.ends
