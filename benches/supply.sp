envelope detector supply currents

* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor, quiet here.
Vsupply vdd 0 {vdd}
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0
Rsource source coupled 50
Ccouple coupled rf_in 10p
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point
.include $ROOT/benches/operating_point.inc

* supply sweep
* Vdetector hangs from vdd, so vsupply carries the detector current too and
* its own current is the total at each point. signoff sets the temperature.
dc vsupply 1.2 1.95 0.01
.include $ROOT/benches/rails.inc
let total = -i(vsupply) * 1e9
let detector = i(vdetector) * 1e9
let total_max_na = vecmax(total)
let det_min_na = vecmin(detector)
let det_max_na = vecmax(detector)
echo "total_max_na = $&total_max_na"
echo "det_min_na = $&det_min_na"
echo "det_max_na = $&det_max_na"
.endc
.end
