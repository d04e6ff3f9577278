* Behavioural stand-in for fukrel_iref
* OUT0 sinks {unit}*({base} + code + steps added at two codes)*(1 + {line}*(VDD - 1.2 V)), and
* OUTk sinks ratiok times as much. Every value is a global .param of the test's deck.
.subckt fukrel_iref VDD VSS T5 T4 T3 T2 T1 T0 OUT0 OUT1 OUT2 OUT3

* decode the trim inputs
Bcode code VSS v=(v(T5) > 0.5*v(VDD) ? 32 : 0) + (v(T4) > 0.5*v(VDD) ? 16 : 0) + (v(T3) > 0.5*v(VDD) ? 8 : 0)
+ + (v(T2) > 0.5*v(VDD) ? 4 : 0) + (v(T1) > 0.5*v(VDD) ? 2 : 0) + (v(T0) > 0.5*v(VDD) ? 1 : 0)
Bunits units VSS v={base} + v(code) + (v(code) > {kink1_code} - 0.5 ? {kink1_size} : 0)
+ + (v(code) > {kink2_code} - 0.5 ? {kink2_size} : 0)

* output legs and the block's own draw
Bout0 OUT0 VSS i={unit}*v(units)*(1 + {line}*(v(VDD) - 1.2))
Bout1 OUT1 VSS i={ratio1}*{unit}*v(units)*(1 + {line}*(v(VDD) - 1.2))
Bout2 OUT2 VSS i={ratio2}*{unit}*v(units)*(1 + {line}*(v(VDD) - 1.2))
Bout3 OUT3 VSS i={ratio3}*{unit}*v(units)*(1 + {line}*(v(VDD) - 1.2))
Bquiescent VDD VSS i={iq}

* inner nets that the bench reads
Vdx dx VSS {dx}
Vos0 os VSS {os0}
Vos1 os1 VSS {os1}
Vos2 os2 VSS {os2}
Vos3 os3 VSS {os3}
Rpg PG VSS 1meg
Rng NG VSS 1meg
.ends
