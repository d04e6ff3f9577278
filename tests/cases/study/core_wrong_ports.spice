* core without its NG port
.subckt fukrel_core VDD VSS PG
XMN1 xd ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
.ends
