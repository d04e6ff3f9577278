* extracted core with a capacitor line that has no value
.subckt fukrel_core VDD VSS PG NG
X0 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=5
C0 PG VSS
.ends
