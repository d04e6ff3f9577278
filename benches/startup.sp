* fukrel_iref start-up time on a 10 us supply ramp at the held trim code

.param vdd_run={vdd}

* supply, ramped from zero over 10 us in the transient
Vdd vdd 0 dc {vdd_run} pwl(0 0 10u {vdd_run})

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

* circuit temperature, read back after the search moves it
Btemp tsense 0 v=temper

.nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5

.control
set num_threads=1
save i(vout0) v(tsense)

* start every operating point with gmin stepping: a plain first Newton step can throw a node far enough
* that the voltage term of a res_xhigh_po body overflows, which prints an error even where the solve recovers
option noopiter

* note the run's temperature and supply
op
let run_temp = v(tsense)
set run_temp = "$&run_temp"
let run_vdd = @vdd[dc]
set run_vdd = "$&run_vdd"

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
set out0_held = 0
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
      set out0_held = "$&out0"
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

* find the operating point of the intended state at the run's temperature and supply
option temp=$run_temp
alter @vdd[dc] = $run_vdd
op
let out0_dc = -i(vout0)
set out0_dc = "$&out0_dc"
let out0_dc_ua = out0_dc*1e6
echo "out0_dc_ua = $&out0_dc_ua"

* A DC point far below the search's current is not the intended state, so no figure is printed.
if out0_dc < 0.5*$out0_held
  echo "no intended state at the held code: OUT0 is $out0_dc A at DC against $out0_held A in the search"
else

  * ramp the supply and read OUT0 at 60 us
  option noinit
  tran 100n 60u 0 100n
  let out0 = -i(vout0)
  meas tran out0_end find out0 at=60u
  let out0_end_ua = out0_end*1e6
  echo "out0_end_ua = $&out0_end_ua"

  * take the last entry into 1 % of the final value, or 60 us for an end more than 2 % off the DC point
  let offset = abs(out0_end - $out0_dc)/abs($out0_dc)
  if offset > 0.02
    let t_start_us = 60
  else
    let deviation = abs(out0 - out0_end)/abs(out0_end)
    meas tran t_enter when deviation=0.01 cross=last
    let t_start_us = t_enter*1e6
  end
  echo "t_start_us = $&t_start_us"
end
.endc

.end
