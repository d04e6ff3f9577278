* CTAT variant of the fukrel core
.subckt fukrel_core_ctat VDD VSS PG NG

* pmos mirror and series switches
XMP1 ps1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMS1 xd VSS ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMP2_0 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_1 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_2 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP2_3 ps2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMS2_0 NG VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_1 NG VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_2 NG VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMS2_3 NG VSS ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XMP3_0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
XMP3_3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1

* degenerated diode, pair device and replica load
XMN1 xd NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_0 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_1 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_2 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_3 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_4 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_5 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_6 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_7 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_8 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_9 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_10 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_11 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_12 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_13 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_14 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMN2_15 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_0 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_1 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_2 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
XMA_3 PG xd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1

* degeneration resistor
XR1 ns rm VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2
XR2 rm VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2

* CTAT resistors from the equalised drains, four segments on xd for one on NG
XRC0 NG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XRC1 xd rc1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XRC2 rc1 rc2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XRC3 rc2 rc3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XRC4 rc3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=30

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
