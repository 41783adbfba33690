bias generator start-up from a dead supply

* ramp is the supply's rise time and settle the time allowed after it
.param ramp = 1u
.param settle = 1m
.csparam ramp = {ramp}
.csparam settle = {settle}
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vground vss 0 0
Vdetector detector_drain 0 0.3
Xdut vdd vss vg1 sink_gate env_ref bias_generator
Xdetector detector_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=11

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py
save all @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup_inject.msky130_fd_pr__pfet_01v8[id]

* operating point at the full supply
.include $ROOT/benches/operating_point.inc
let dc_reference_na = @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] * 1e9
let dc_detector_na = -i(vdetector) * 1e9
let dc_bias_na = -i(vsupply) * 1e9
echo "dc_reference_na = $&dc_reference_na"
echo "dc_detector_na = $&dc_detector_na"
echo "dc_bias_na = $&dc_bias_na"
set dc_reference = $&dc_reference_na
set dc_detector = $&dc_detector_na

* ramp from all nodes at 0
* uic skips the operating point, so every node starts at 0 V and the dead
* state of the core is the starting state rather than a solution to avoid.
let stop = ramp + settle
let step = ramp / 50
if step > 1u
  let step = 1u
end
set stop = $&stop
set step = $&step
let from = stop - settle / 10
set from = $&from
tran $step $stop uic
let reference = @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] * 1e9
let detector = -i(vdetector) * 1e9
let bias = -i(vsupply) * 1e9
let startup = abs(@m.xdut.xstartup_inject.msky130_fd_pr__pfet_01v8[id]) * 1e9
meas tran reference_na avg reference from=$from to=$stop
meas tran detector_na avg detector from=$from to=$stop
meas tran bias_na avg bias from=$from to=$stop
meas tran startup_na avg startup from=$from to=$stop
meas tran startup_peak_na max startup
let reference_error = reference_na / $dc_reference - 1
let detector_error = detector_na / $dc_detector - 1
echo "reference_na = $&reference_na"
echo "detector_na = $&detector_na"
echo "bias_na = $&bias_na"
echo "startup_na = $&startup_na"
echo "startup_peak_na = $&startup_peak_na"
echo "reference_error = $&reference_error"
echo "detector_error = $&detector_error"

* last entry into the 5% band
let near = abs(reference / $dc_reference - 1) - 0.05
meas tran settled_s when near=0 fall=last
echo "settled_s = $&settled_s"
.endc
.end
