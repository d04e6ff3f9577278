* fukrel_iref box TC of OUT0 from -40 C to 85 C at the held trim code

.param vdd_run={vdd}

Vdd vdd 0 {vdd_run}

* trim bits, each a fraction of the supply set by its own source
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Bt5 t5 0 v=v(b5)*v(vdd)
Bt4 t4 0 v=v(b4)*v(vdd)
Bt3 t3 0 v=v(b3)*v(vdd)
Bt2 t2 0 v=v(b2)*v(vdd)
Bt1 t1 0 v=v(b1)*v(vdd)
Bt0 t0 0 v=v(b0)*v(vdd)

xdut vdd 0 t5 t4 t3 t2 t1 t0 out0 out1 out2 out3 fukrel_iref

* outputs held at 0.6 V
Vout0 out0 0 0.6
Vout1 out1 0 0.6
Vout2 out2 0 0.6
Vout3 out3 0 0.6

* sheet resistance of res_xhigh_po at the run's corner, for the card's temperature coefficients
Vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

.nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5

.control
set num_threads=1
save i(vout0)

* start every operating point with gmin stepping: a plain first Newton step can throw a node far enough
* that the voltage term of a res_xhigh_po body overflows, which prints an error even where the solve recovers
option noopiter

* note the run's supply and sheet resistance
let run_vdd = @vdd[dc]
set run_vdd = "$&run_vdd"
let sheet = @vsheet[dc]
set sheet = "$&sheet"
echo sheet resistance of res_xhigh_po: $sheet ohm/sq

* search the code from the MSB at 27 C and 1.2 V
option temp=27
alter @vdd[dc] = 1.2
set code = 0
foreach bit 5 4 3 2 1 0
  alter @vb$bit[dc] = 1
  op
  let out0 = -i(vout0)
  let trial = $code + 2^$bit
  echo "search: code $&trial gives $&out0 A"
  if out0 <= 10e-6
    let code = trial
    set code = "$&code"
  else
    alter @vb$bit[dc] = 0
  end
end

* pick the nearest to 10 uA of the code and its two neighbours, the code itself on a tie
set held = $code
set error_least = 1
foreach offset 0 -1 1
  let candidate = $code + $offset
  set candidate = "$&candidate"
  if candidate >= 0 & candidate <= 63
    let rest = candidate
    foreach bit 5 4 3 2 1 0
      if rest >= 2^$bit
        alter @vb$bit[dc] = 1
        let rest = rest - 2^$bit
      else
        alter @vb$bit[dc] = 0
      end
    end
    op
    let out0 = -i(vout0)
    echo "neighbours: code $candidate gives $&out0 A"
    let error = abs(out0 - 10e-6)
    if error < $error_least
      set error_least = "$&error"
      set held = $candidate
    end
  end
end
echo "held_code = $held"

* set the held code
let rest = $held
foreach bit 5 4 3 2 1 0
  if rest >= 2^$bit
    alter @vb$bit[dc] = 1
    let rest = rest - 2^$bit
  else
    alter @vb$bit[dc] = 0
  end
end

* read OUT0 at the run's supply from -40 C to 85 C
alter @vdd[dc] = $run_vdd
option temp=-40
op
let out0_cold = -i(vout0)
set out0_cold = "$&out0_cold"
option temp=27
op
let out0_room = -i(vout0)
set out0_room = "$&out0_room"
option temp=85
op
let out0_hot = -i(vout0)
set out0_hot = "$&out0_hot"
let box = vector(3)
let box[0] = $out0_cold
let box[1] = $out0_room
let box[2] = $out0_hot
let box_ua = box*1e6
echo OUT0 from -40 C to 85 C: $&box_ua uA
let tc_ppm_per_c = (maximum(box) - minimum(box))/$out0_room/125*1e6
echo "tc_ppm_per_c = $&tc_ppm_per_c"

* divide by the body resistance of the model card, which ngspice leaves flat over temperature
* Every current of the block is set by res_xhigh_po, so to first order OUT0 scales as 1/R. A simulation
* with every segment lengthened by the card's ratio reads about 4 % higher than this estimate at tt.
let tc1 = -1.47e-3 - 5e-7*$sheet
let tc2 = 2.7e-6
let card_cold = 1 + tc1*(-67) + tc2*67^2
let card_hot = 1 + tc1*58 + tc2*58^2
let card = vector(3)
let card[0] = $out0_cold/card_cold
let card[1] = $out0_room
let card[2] = $out0_hot/card_hot
let tc_card_ppm_per_c = (maximum(card) - minimum(card))/$out0_room/125*1e6
echo "tc_card_ppm_per_c = $&tc_card_ppm_per_c"
.endc

.end
