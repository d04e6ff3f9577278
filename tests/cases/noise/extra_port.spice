* fukrel_iref with a substrate port that the bench does not drive
.subckt fukrel_iref VDD VSS TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT0 OUT1 OUT2 OUT3 VSUBS
XR0 OUT0 VSS VSUBS sky130_fd_pr__res_xhigh_po_2p85 l=4.55
.ends
