bias generator start-up from a dead supply, read at its sources

* ramp is the supply's rise time, settle the run after it and band the
* relative error within which both currents count as settled
.param ramp = 1u
.param settle = 1m
.param band = 0.05
.csparam ramp = {ramp}
.csparam settle = {settle}
.csparam band = {band}

* The 11-unit row on sink_gate stands for M2, and only source currents are
* read, so that the deck runs unchanged on the extracted netlist.
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vground vss 0 0
Vdetector detector_drain 0 0.3
Xdut vdd vss vg1 sink_gate env_ref bias_generator
Xdetector detector_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=11

* Gear integration, as the block's start-up bench uses
.option method=gear

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point at the full supply
.include $ROOT/benches/operating_point.inc
let dc_det_na = -i(vdetector) * 1e9
let dc_bias_na = -i(vsupply) * 1e9
echo "dc_det_na = $&dc_det_na"
echo "dc_bias_na = $&dc_bias_na"
set dc_det = $&dc_det_na
set dc_bias = $&dc_bias_na

* ramp from all nodes at 0
* uic skips the operating point, so that the dead state of the core is the
* starting state rather than a solution to avoid.
let stop = ramp + settle
let from = stop - settle / 10
set stop = $&stop
set from = $&from
save vsupply#branch vdetector#branch
tran 1u $stop uic
let det = -i(vdetector) * 1e9
let bias = -i(vsupply) * 1e9

* mean error over the last tenth
meas tran det_na avg det from=$from to=$stop
meas tran bias_na avg bias from=$from to=$stop
let det_error_pct = (det_na / $dc_det - 1) * 100
let bias_error_pct = (bias_na / $dc_bias - 1) * 100
echo "det_error_pct = $&det_error_pct"
echo "bias_error_pct = $&bias_error_pct"

* last crossing of the band, from the start of the ramp
let det_outside = abs(det / $dc_det - 1) - band
let bias_outside = abs(bias / $dc_bias - 1) - band
meas tran det_settled_s when det_outside=0 cross=last
meas tran bias_settled_s when bias_outside=0 cross=last
let settled_us = det_settled_s * 1e6
if bias_settled_s > det_settled_s
  let settled_us = bias_settled_s * 1e6
end
echo "settled_us = $&settled_us"
.endc
.end
