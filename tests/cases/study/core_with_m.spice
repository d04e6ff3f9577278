* core with a multiplier on a unit
.subckt fukrel_core VDD VSS PG NG
XMN1 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 m=2
XMN2 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
.ends
