* fukrel_core fragment with scale suffixes, as Magic writes a large merged diffusion
.subckt fukrel_core VDD VSS PG NG
X0 VSS xd VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=207.495 ps=1.48494k w=10 l=15
X1 NG NG ns VSS sky130_fd_pr__nfet_01v8_lvt ad=580m pd=4.58 as=0.58 ps=4580m w=2 l=2
.ends
