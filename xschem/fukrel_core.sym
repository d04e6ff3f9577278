# fukrel_core symbol
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 87.5 -22.5 92.5 -17.5 {name=PG dir=out sim_pinnumber=3}
B 5 87.5 17.5 92.5 22.5 {name=NG dir=out sim_pinnumber=4}
T {VDD} 0 -37.5 0 0 0.2 0.2 {layer=7 hcenter=true}
T {VSS} 0 25 0 0 0.2 0.2 {layer=7 hcenter=true vcenter=true}
T {PG} 65 -20 0 1 0.2 0.2 {layer=7 vcenter=true}
T {NG} 65 20 0 1 0.2 0.2 {layer=7 vcenter=true}
T {@symname} -65 -5 0 0 0.25 0.25 {vcenter=true}
T {@name} 75 -60 0 0 0.2 0.2 {}
