* res_xhigh_po resistance over temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 0.1
XR a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4.2

.control
* take tc1 and tc2 from the body resistor of the model card
* The card gives tc1 = -1.47e-3 - 5e-7 rs, with rs = 2000 ohm/sq at tt.
set tc1 = -2.47e-3
set tc2 = 2.7e-6

* find the resistance at 27 C
set temp = 27
op
let r27 = -0.1 / i(v1)
set r27 = "$&r27"

* compare every temperature with the model card
foreach t -40 27 85
  set temp = $t
  op
  let r = -0.1 / i(v1)
  let dt = $t - 27
  let card = $r27 * (1 + $tc1 * dt + $tc2 * dt * dt)
  echo "temp $t C: simulated $&r ohm, model card $&card ohm"
end
.endc
.end
