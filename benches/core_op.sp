* fukrel_core operating point, line, headroom, start-up leakage and restart

.param vdd_run={vdd}
.param ramp=0
.param force_pg=0 force_ng=0 force_xd=0
.param pg_value=0 ng_value=0 xd_value=0

* supply, stepped or ramped over 10 us
Vdd vdd 0 dc {vdd_run} pwl(0 {vdd_run*(1-ramp)} 10u {vdd_run})

xdut vdd 0 pg ng fukrel_core

* copy load: a PMOS unit with its series unit into an NMOS unit diode
xcopy_p cs pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
xcopy_s cd 0 cs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
Vcopy cd cm 0
xcopy_n cm cm 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1

* initial-state forcing through 1 kohm, released smoothly from 1 us to 1.5 us
Vrelease hold 0 pwl(0 1 1u 1 1.5u 0)
Bforce_pg 0 pg i=force_pg*v(hold)*1m*(pg_value - v(pg))
Bforce_ng 0 ng i=force_ng*v(hold)*1m*(ng_value - v(ng))
Bforce_xd 0 xdut.xd i=force_xd*v(hold)*1m*(xd_value - v(xdut.xd))

* replicas biased from the core's own nets
Brep_xd rep_xd 0 v=v(xdut.xd)
Brep_ng rep_ng 0 v=v(ng)
Brep_ns rep_ns 0 v=v(xdut.ns)
Brep_pg rep_pg 0 v=v(pg)
Brep_ps1 rep_ps1 0 v=v(xdut.ps1)
Brep_ps2 rep_ps2 0 v=v(xdut.ps2)
Brep_su rep_su 0 v=v(xdut.su)
xrep_mn1 rep_xd rep_ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
xrep_mn2 rep_ng rep_ng rep_ns 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
xrep_ma rep_pg rep_xd 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
xrep_mp1 rep_ps1 rep_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
xrep_mp2 rep_ps2 rep_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
xrep_mp3 rep_pg rep_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1
Vrep_su rep_su_d vdd 0
xrep_su rep_su_d rep_su rep_xd 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1

.nodeset v(pg)=0.6 v(ng)=0.5 v(xdut.xd)=0.5 v(xdut.su)=0

.control
set num_threads=1

* operating point at the run's supply
op
let i_nominal = i(vcopy)
let vdd_nominal = v(vdd)
set i_nominal = "$&i_nominal"
set vdd_nominal = "$&vdd_nominal"
let copy_current_ua = i_nominal*1e6
echo "copy_current_ua = $&copy_current_ua"

* headroom of every saturated device
let margins = vector(6)
let margins[0] = abs(@m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[1] = abs(@m.xrep_mn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep_mn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[2] = abs(@m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[3] = abs(@m.xrep_mp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep_mp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[4] = abs(@m.xrep_mp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep_mp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[5] = abs(@m.xrep_mp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep_mp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins_mv = margins*1000
let margin_mn1_mv = margins_mv[0]
let margin_mn2_mv = margins_mv[1]
let margin_ma_mv = margins_mv[2]
let margin_mp1_mv = margins_mv[3]
let margin_mp2_mv = margins_mv[4]
let margin_mp3_mv = margins_mv[5]
echo "margin_mn1_mv = $&margin_mn1_mv"
echo "margin_mn2_mv = $&margin_mn2_mv"
echo "margin_ma_mv = $&margin_ma_mv"
echo "margin_mp1_mv = $&margin_mp1_mv"
echo "margin_mp2_mv = $&margin_mp2_mv"
echo "margin_mp3_mv = $&margin_mp3_mv"
let vds_margin_mv = minimum(margins_mv)
echo "vds_margin_mv = $&vds_margin_mv"

* line estimate from gds/ID and the core gain, for comparison with the swept figure
let n1 = @m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let n2 = @m.xrep_mn2.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xrep_mn2.msky130_fd_pr__nfet_01v8_lvt[gm]
let drop = v(xdut.ns)
let core_gain = n1/(n2 + drop - n1)
let shift = @m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[gds]/@m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[gm]
let shift = shift + @m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xrep_ma.msky130_fd_pr__nfet_01v8_lvt[gm]*abs(@m.xrep_mp2.msky130_fd_pr__pfet_01v8_lvt[gds]/@m.xrep_mp2.msky130_fd_pr__pfet_01v8_lvt[id])
let mn1_gds_per_id = @m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[gds]/@m.xrep_mn1.msky130_fd_pr__nfet_01v8_lvt[id]
let line_hand_pct_per_v = mn1_gds_per_id*shift*core_gain*100
echo "mn1_id_per_gm = $&n1"
echo "mn2_id_per_gm = $&n2"
echo "resistor_drop = $&drop"
echo "mn1_gds_per_id = $&mn1_gds_per_id"
echo "drain_shift_per_v = $&shift"
echo "core_gain = $&core_gain"
echo "line_hand_pct_per_v = $&line_hand_pct_per_v"

* start-up device share of the MN2 branch, four copy units
let startup_leak_pct = abs(i(vrep_su))/(4*i_nominal)*100
echo "startup_leak_pct = $&startup_leak_pct"

* line from 1.1 V to 1.3 V
alterparam vdd_run=1.1
reset
op
let i_low = i(vcopy)
set i_low = "$&i_low"
alterparam vdd_run=1.2
reset
op
let i_mid = i(vcopy)
set i_mid = "$&i_mid"
alterparam vdd_run=1.3
reset
op
let i_high = i(vcopy)
set i_high = "$&i_high"
let line_pct_per_v = ($i_high - $i_low)/$i_mid/0.2*100
echo "line_pct_per_v = $&line_pct_per_v"

* restart from every initial state at the run's supply
alterparam vdd_run=$vdd_nominal

* state 1: ramp from zero
alterparam ramp=1
alterparam force_pg=0
alterparam force_ng=0
alterparam force_xd=0
alterparam pg_value=0
alterparam ng_value=0
alterparam xd_value=0
reset
tran 20n 60u uic
meas tran settled_1 find i(vcopy) at=60u
set settled_1 = "$&settled_1"

* state 2: every node at VSS
alterparam ramp=0
alterparam force_pg=0
alterparam force_ng=0
alterparam force_xd=0
alterparam pg_value=0
alterparam ng_value=0
alterparam xd_value=0
reset
tran 20n 60u uic
meas tran settled_2 find i(vcopy) at=60u
set settled_2 = "$&settled_2"

* state 3: PG at VSS
alterparam ramp=0
alterparam force_pg=1
alterparam force_ng=0
alterparam force_xd=0
alterparam pg_value=0
alterparam ng_value=0
alterparam xd_value=0
reset
tran 20n 60u uic
meas tran settled_3 find i(vcopy) at=60u
set settled_3 = "$&settled_3"

* state 4: NG at VDD
alterparam ramp=0
alterparam force_pg=0
alterparam force_ng=1
alterparam force_xd=0
alterparam pg_value=0
alterparam ng_value=$vdd_nominal
alterparam xd_value=0
reset
tran 20n 60u uic
meas tran settled_4 find i(vcopy) at=60u
set settled_4 = "$&settled_4"

* state 5: second state of the plain replica core
alterparam ramp=0
alterparam force_pg=1
alterparam force_ng=1
alterparam force_xd=1
alterparam pg_value=0.07
alterparam ng_value=0.8
alterparam xd_value=1.0
reset
tran 20n 60u uic
meas tran settled_5 find i(vcopy) at=60u
set settled_5 = "$&settled_5"

let settled = vector(6)
let settled[0] = $i_nominal
let settled[1] = $settled_1
let settled[2] = $settled_2
let settled[3] = $settled_3
let settled[4] = $settled_4
let settled[5] = $settled_5
let restart_spread_pct = (maximum(settled) - minimum(settled))/$i_nominal*100
echo "restart_spread_pct = $&restart_spread_pct"

* box TC of the copy current from -40 C to 85 C at the run's supply, last because it moves the temperature
alterparam force_pg=0
alterparam force_ng=0
alterparam force_xd=0
reset
option temp=-40
op
let i_cold = i(vcopy)
set i_cold = "$&i_cold"
option temp=27
op
let i_room = i(vcopy)
set i_room = "$&i_room"
option temp=85
op
let i_hot = i(vcopy)
set i_hot = "$&i_hot"
let box = vector(3)
let box[0] = $i_cold
let box[1] = $i_room
let box[2] = $i_hot
let tc_ppm_per_c = (maximum(box) - minimum(box))/$i_room/125*1e6
echo "tc_ppm_per_c = $&tc_ppm_per_c"
.endc

.end
