envelope detector noise

* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor. Vseries sits in series with
* the gate and is the input of every noise run.
Vsupply vdd 0 {vdd}
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0
Rsource source coupled 50
Ccouple coupled series 10p
Vseries series rf_in 0 ac 1
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point
.include $ROOT/benches/operating_point.inc

* spectra as frequency, output and input density
set wr_singlescale
set wr_vecnames
.endc
.end
