v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -70 90 -70 {}
L 4 -90 70 90 70 {}
L 4 -90 -70 -90 70 {}
L 4 90 -70 90 70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 7 -110 0 -90 0 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 90 30 110 30 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -112.5 -2.5 -107.5 2.5 {name=TRIM[5:0] dir=in sim_pinnumber=3}
B 5 107.5 -32.5 112.5 -27.5 {name=OUT0 dir=out sim_pinnumber=4}
B 5 107.5 -12.5 112.5 -7.5 {name=OUT1 dir=out sim_pinnumber=5}
B 5 107.5 7.5 112.5 12.5 {name=OUT2 dir=out sim_pinnumber=6}
B 5 107.5 27.5 112.5 32.5 {name=OUT3 dir=out sim_pinnumber=7}
T {VDD} 0 -67.5 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 55 0 0 0.2 0.2 {layer=7 hcenter=true vcenter=true}
T {TRIM[5:0]} -85 0 0 0 0.2 0.2 {layer=7 vcenter=true}
T {OUT0} 85 -30 0 1 0.2 0.2 {layer=7 vcenter=true}
T {OUT1} 85 -10 0 1 0.2 0.2 {layer=7 vcenter=true}
T {OUT2} 85 10 0 1 0.2 0.2 {layer=7 vcenter=true}
T {OUT3} 85 30 0 1 0.2 0.2 {layer=7 vcenter=true}
T {@symname} -85 -50 0 0 0.25 0.25 {}
T {@name} 95 -85 0 0 0.2 0.2 {}
