envelope detector recovery from a supply dip

* level is the supply's floor during the dip and width the time spent there
* A dip to 0 V at ss_cold leaves the start-up node near 0.5 V, so the block
* can take more than 1.5 ms to start again, and the run lasts 5 ms after it.
.param level = 0
.param width = 10u
.param start = 20u
.param edge = 1u
.param settle = 5m
.param band = 0.05
.csparam start = {start}
.csparam edge = {edge}
.csparam width = {width}
.csparam settle = {settle}
.csparam band = {band}

* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor, quiet here.
Vsupply vdd 0 dc {vdd} pwl(0 {vdd} {start} {vdd} {start + edge} {level}
+ {start + edge + width} {level} {start + 2 * edge + width} {vdd})
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0
Rsource source coupled 50
Ccouple coupled rf_in 10p
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

* as in the start-up bench
.option method=gear

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* running state at the full supply
.include $ROOT/benches/operating_point.inc
let dc_det_na = i(vdetector) * 1e9
let dc_total_na = -i(vsupply) * 1e9
echo "dc_det_na = $&dc_det_na"
echo "dc_total_na = $&dc_total_na"
set dc_det = $&dc_det_na
set dc_total = $&dc_total_na

* dip from the running state
* The transient starts from the same operating point, found by the same
* settings, so the block is running when the supply falls.
let back = start + 2 * edge + width
let stop = back + settle
let from = stop - settle / 10
set back = $&back
set stop = $&stop
set from = $&from
save vsupply#branch vdetector#branch env env_ref
tran 1u $stop
let det = i(vdetector) * 1e9
let total = -i(vsupply) * 1e9

* mean error over the last tenth
meas tran det_na avg det from=$from to=$stop
meas tran total_na avg total from=$from to=$stop
meas tran env_end avg env from=$from to=$stop
let det_error_pct = (det_na / $dc_det - 1) * 100
let total_error_pct = (total_na / $dc_total - 1) * 100
let env_end_mv = env_end * 1000
echo "det_error_pct = $&det_error_pct"
echo "total_error_pct = $&total_error_pct"
echo "env_end_mv = $&env_end_mv"

* last time outside the band, from the supply's return
* A shallow dip may never leave the band, where a crossing measure would
* fail the run, so the last time outside is read from the vectors instead.
let det_outside = abs(det / $dc_det - 1) gt band
let total_outside = abs(total / $dc_total - 1) gt band
let last_out = vecmax(time * ((det_outside + total_outside) gt 0))
let recovered_us = (last_out - $back) * 1e6
if recovered_us < 0
  let recovered_us = 0
end
echo "recovered_us = $&recovered_us"
.endc
.end
