* Replica variant of the fukrel core
.subckt fukrel_core_replica VDD VSS PG NG

* pmos mirror and series switches
XMP1_0 ps1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP1_1 ps1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP1_2 ps1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP1_3 ps1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMS1_0 NG VSS ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS1_1 NG VSS ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS1_2 NG VSS ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS1_3 NG VSS ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMP2_0 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_1 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_2 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_3 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMS2_0 xd VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_1 xd VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_2 xd VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_3 xd VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMP3_0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1

* nmos pair and replica load
XMN1_0 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN1_1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN1_2 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN1_3 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_0 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_1 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_2 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_3 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_4 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_5 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_6 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_7 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_8 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_9 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_10 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_11 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_12 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_13 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_14 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_15 xd NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_0 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_1 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_2 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_3 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1

* resistor
XR1 ns rm VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2
XR2 rm VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2

* compensation on xd
XMC_0 VSS xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=15 nf=1
XMC_1 VSS xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=15 nf=1
XMC_2 VSS xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=15 nf=1
XMC_3 VSS xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=15 nf=1

* start-up into xd
XMSU VDD su xd VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1
XMPU1 su VSS pu VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
XMPU2 pu VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
XMNC su NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=4
.ends
