* A netlist that holds another cell and no fukrel_iref
.subckt other_cell a b
R1 a b 1k
.ends
