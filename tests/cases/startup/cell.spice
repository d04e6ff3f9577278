* Stand-in for fukrel_iref whose OUT0 follows the parameters of each case
.subckt fukrel_iref vdd vss t5 t4 t3 t2 t1 t0 out0 out1 out2 out3

* nets that the benches' nodesets name
Rpg pg vss 1meg
Rng ng vss 1meg

* code from the trim inputs, exact once the supply is up
Bcode code vss v=(32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/max(v(vdd), 0.6)

* settling node, charged through an RC once the supply passes the threshold
Bon on vss v=1/(1 + exp(-(v(vdd) - {threshold})/5m))
Rsettle on settle 1k
Csettle settle vss {tau/1k}

* OUT0 proportional to the base and the code, 10 uA at code_at_target and 27 C
Bout0 out0 vss i={10u/(111 + code_at_target)}*(111 + v(code))
+ *(1 + {slope}*(temper - 27) + {curve}*(temper - 27)^2)*(temper > 50 ? {hot_scale} : 1)
+ *(v(settle)*(1 + {drift}*(1 - exp(-time/1u))) + {bump}*exp(-((time - 30u)/1u)^2))

* other legs
Rout1 out1 vss 1meg
Rout2 out2 vss 1meg
Rout3 out3 vss 1meg
.ends
