envelope detector operating point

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
let env_mv = v(env) * 1000
let env_ref_mv = v(env_ref) * 1000
let offset_mv = env_mv - env_ref_mv
let det_na = i(vdetector) * 1e9
let total_na = -i(vsupply) * 1e9
echo "env_mv = $&env_mv"
echo "env_ref_mv = $&env_ref_mv"
echo "offset_mv = $&offset_mv"
echo "det_na = $&det_na"
echo "total_na = $&total_na"

* parts of env under mismatch
* env is the gate-bias branch's level, its current times the level resistor,
* plus the VGS of the gate-bias unit less that of M1.
let level_mv = v(xdut.xbias.level) * 1000
let follower_mv = env_mv - level_mv
echo "level_mv = $&level_mv"
echo "follower_mv = $&follower_mv"
.endc
.end
