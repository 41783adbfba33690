envelope detector start-up from a dead supply

* ramp is the supply's rise time, settle the run after it and band the
* relative error within which both currents count as settled
.param ramp = 1u
.param settle = 1m
.param band = 0.05
.csparam ramp = {ramp}
.csparam settle = {settle}
.csparam band = {band}

* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor, quiet here.
* The ramp holds a breakpoint at each tenth, where ngspice restarts its
* step. With its two ends alone, under signoff's ngspice settings at
* 819464e, one step of 60 ns in the middle of the 1 us ramp at
* ff_cold_highrc put sink_gate at -16 V, from where the resistor bodies ran
* away to -200 kV.
Vsupply vdd 0 dc {vdd} pwl(0 0 {1*ramp/10} {1*vdd/10} {2*ramp/10} {2*vdd/10} {3*ramp/10} {3*vdd/10} {4*ramp/10} {4*vdd/10} {5*ramp/10} {5*vdd/10} {6*ramp/10} {6*vdd/10} {7*ramp/10} {7*vdd/10} {8*ramp/10} {8*vdd/10} {9*ramp/10} {9*vdd/10}
+ {ramp} {vdd})
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0
Rsource source coupled 50
Ccouple coupled rf_in 10p
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

* Gear integration, because the trapezoidal rule rang on the supply current
* by about 5% from one step to the next at ff_cold_highrc, which moved the
* last crossing of the band from 237 us to 441 us with no change in the
* circuit.
.option method=gear

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point at the full supply
.include $ROOT/benches/operating_point.inc
let dc_det_na = i(vdetector) * 1e9
let dc_total_na = -i(vsupply) * 1e9
echo "dc_det_na = $&dc_det_na"
echo "dc_total_na = $&dc_total_na"
set dc_det = $&dc_det_na
set dc_total = $&dc_total_na

* ramp from all nodes at 0
* uic skips the operating point, so every node starts at 0 V and the dead
* state of the block is the starting state rather than a solution to avoid.
* Steps of at most 1 us leave the ramp to the breakpoints of the source; the
* 1 us ramp at tt settled 0.5 us later with steps of 20 ns.
let stop = ramp + settle
let from = stop - settle / 10
set stop = $&stop
set from = $&from
save vsupply#branch vdetector#branch
tran 1u $stop uic
let det = i(vdetector) * 1e9
let total = -i(vsupply) * 1e9

* mean error over the last tenth
meas tran det_na avg det from=$from to=$stop
meas tran total_na avg total from=$from to=$stop
let det_error_pct = (det_na / $dc_det - 1) * 100
let total_error_pct = (total_na / $dc_total - 1) * 100
echo "det_error_pct = $&det_error_pct"
echo "total_error_pct = $&total_error_pct"

* last crossing of the band, from the start of the ramp
let det_outside = abs(det / $dc_det - 1) - band
let total_outside = abs(total / $dc_total - 1) - band
meas tran det_settled_s when det_outside=0 cross=last
meas tran total_settled_s when total_outside=0 cross=last
let settled_us = det_settled_s * 1e6
if total_settled_s > det_settled_s
  let settled_us = total_settled_s * 1e6
end
echo "settled_us = $&settled_us"
.endc
.end
