* fukrel_iref trim search, trim steps, line, leg ratios, quiescent current and output headroom

.param vdd_run={vdd}

* supply, and ground through its own source
Vdd vdd 0 {vdd_run}
Vss vss 0 0

* trim code, decoded to levels that follow the supply
* The half step keeps floor() off its edges at the integer codes of the sweep.
Vcode code 0 0
Btrim5 t5 0 v=v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Btrim4 t4 0 v=v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Btrim3 t3 0 v=v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Btrim2 t2 0 v=v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Btrim1 t1 0 v=v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Btrim0 t0 0 v=v(vdd)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

xdut vdd vss t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref

* outputs held at 0.6 V
Vo0 o0 0 0.6
Vo1 o1 0 0.6
Vo2 o2 0 0.6
Vo3 o3 0 0.6

* run temperature
Btemper tsense 0 v=temper

* one mirror unit for each output leg, biased from the block's own nets, drain at 0.4 V
* The sizes are those of [mirror_unit] in sizing/fukrel_iref.toml. The diffusion lengths sa and sb match the
* emitted schematic, because the stress they set moves VDSAT by about 5 mV.
Brep_dx rep_dx 0 v=v(xdut.dx)
Brep_os0 rep_os0 0 v=v(xdut.os)
Brep_os1 rep_os1 0 v=v(xdut.os1)
Brep_os2 rep_os2 0 v=v(xdut.os2)
Brep_os3 rep_os3 0 v=v(xdut.os3)
Vrep_d rep_d 0 0.4
xrep_mno0 rep_d rep_dx rep_os0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 sa=0.29 sb=0.29
xrep_mno1 rep_d rep_dx rep_os1 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 sa=0.29 sb=0.29
xrep_mno2 rep_d rep_dx rep_os2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 sa=0.29 sb=0.29
xrep_mno3 rep_d rep_dx rep_os3 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 sa=0.29 sb=0.29

.nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5

.control
set num_threads=1
set target = 10e-6

* tighten the solution, because the default reltol leaves steps between codes off by a tenth
option reltol=1e-5

* start every operating point with gmin stepping: a plain first Newton step can throw a node far enough
* that the voltage term of a res_xhigh_po body overflows, which prints an error even where the solve recovers
option noopiter

* read the run temperature before the search moves it
* Each analysis is checked by counting its points in its own plot, because a failed one leaves the script running.
op
let op_points = 0
let op_points = length(v(tsense))
if op_points ne 1
  echo "Error: the first operating point failed"
  quit 1
end
let run_temp = v(tsense)
set run_temp = "$&run_temp"
echo "run_temp_c = $run_temp"

* every code at 27 C and the run's supply
option temp=27
dc vcode 0 63 1
let sweep_points = 0
let sweep_points = length(v(code))
if sweep_points ne 64
  echo "Error: the code sweep ended after $&sweep_points of 64 codes"
  quit 1
end
let out0 = -i(vo0)
if minimum(out0) le 0
  echo "Error: OUT0 sinks no current at some code"
  quit 1
end
let index = 0
while index lt 64
  let value = out0[index]
  echo "sweep $&index $&value"
  let index = index + 1
end

* successive approximation from TRIM[5], keeping a bit while OUT0 stays at or below the target
let code = 0
let bit = 32
while bit ge 1
  let trial = code + bit
  if out0[trial] le $target
    let code = trial
  end
  let bit = bit/2
end
let search_code = code

* the found code and its neighbours, nearest the target kept, the found code first on a tie
let best = code
let best_error = abs(out0[code] - $target)
if code gt 0
  let lower = code - 1
  if abs(out0[lower] - $target) lt best_error
    let best = lower
    let best_error = abs(out0[lower] - $target)
  end
end
if code lt 63
  let upper = code + 1
  if abs(out0[upper] - $target) lt best_error
    let best = upper
    let best_error = abs(out0[upper] - $target)
  end
end
set held = "$&best"
let trim_code = best
let trim_error_pct = (out0[best] - $target)/$target*100
echo "search_code = $&search_code"
echo "trim_code = $&trim_code"
echo "trim_error_pct = $&trim_error_pct"

* largest step between neighbouring codes, either sign, as a share of the lower code's OUT0
let steps = abs(out0[1,63] - out0[0,62])/out0[0,62]*100
let trim_lsb_pct = maximum(steps)
echo "trim_lsb_pct = $&trim_lsb_pct"

* line at the held code and the run's temperature
option temp=$run_temp
alter vcode dc=$held
dc vdd 1.1 1.3 0.1
let line_points = 0
let line_points = length(v(vdd))
if line_points ne 3
  echo "Error: the supply sweep ended after $&line_points of 3 points"
  quit 1
end
let line_out0 = -i(vo0)
if minimum(line_out0) le 0
  echo "Error: OUT0 sinks no current at the held code"
  quit 1
end
let line_pct_per_v = (line_out0[2] - line_out0[0])/line_out0[1]/0.2*100
echo "line_pct_per_v = $&line_pct_per_v"

* leg ratios and quiescent current at 1.2 V, the sweep's middle point
* The legs sink current from the loads, so what the block draws beyond them leaves through VSS.
let out_ua = vector(4)
let out_ua[0] = -i(vo0)[1]*1e6
let out_ua[1] = -i(vo1)[1]*1e6
let out_ua[2] = -i(vo2)[1]*1e6
let out_ua[3] = -i(vo3)[1]*1e6
let out0_ua = out_ua[0]
let leg_ratio_1 = out_ua[1]/out_ua[0]
let leg_ratio_2 = out_ua[2]/out_ua[0]
let leg_ratio_3 = out_ua[3]/out_ua[0]
let supply_ua = -i(vdd)[1]*1e6
let iq_ua = i(vss)[1]*1e6 - out_ua[0] - out_ua[1] - out_ua[2] - out_ua[3]
echo "out0_ua = $&out0_ua"
echo "leg_ratio_1 = $&leg_ratio_1"
echo "leg_ratio_2 = $&leg_ratio_2"
echo "leg_ratio_3 = $&leg_ratio_3"
echo "supply_ua = $&supply_ua"
echo "iq_ua = $&iq_ua"

* output headroom with every output at 0.4 V, at the run's supply
alter vo0 dc=0.4
alter vo1 dc=0.4
alter vo2 dc=0.4
alter vo3 dc=0.4
op
let op_points = 0
let op_points = length(v(rep_dx))
if op_points ne 1
  echo "Error: the headroom operating point failed"
  quit 1
end
let margins = vector(4)
let margins[0] = @m.xrep_mno0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_mno0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[1] = @m.xrep_mno1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_mno1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[2] = @m.xrep_mno2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_mno2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins[3] = @m.xrep_mno3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_mno3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins_mv = margins*1000
let mno0_margin_mv = margins_mv[0]
let mno1_margin_mv = margins_mv[1]
let mno2_margin_mv = margins_mv[2]
let mno3_margin_mv = margins_mv[3]
echo "mno0_margin_mv = $&mno0_margin_mv"
echo "mno1_margin_mv = $&mno1_margin_mv"
echo "mno2_margin_mv = $&mno2_margin_mv"
echo "mno3_margin_mv = $&mno3_margin_mv"
let mno_margin_mv = minimum(margins_mv)
echo "mno_margin_mv = $&mno_margin_mv"
.endc

.end
