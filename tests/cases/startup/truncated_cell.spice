* Stand-in cell cut off before its output and its .ends
.subckt fukrel_iref vdd vss t5 t4 t3 t2 t1 t0 out0 out1 out2 out3

* nets that the benches' nodesets name
Rpg pg vss 1meg
Rng ng vss 1meg

* code from the trim inputs, exact once the supply is up
Bcode code vss v=(32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/max(v(vdd), 0.6)

* settling node, charged through an RC once the supply passes the threshold
Bon on vss v=1/(1 + exp(-(v(vdd) - {threshold})/5m))
