bias generator CTAT loop inside the envelope detector, broken at the gate of its 1/1 nfet

* benches/bias_loop.py writes the run deck from this one as from
* benches/bias_loop.sp, so the loop carries the core's load on the generator.
* It brings ctat_drive, ctat_gate and loop_gate out through the generator's
* instance, or finds them flat in an extracted netlist.
* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor, quiet here.
Vsupply vdd 0 {vdd}
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0
Rsource source coupled 50
Ccouple coupled rf_in 10p
Xdut vdd vdd_det vss rf_in env env_ref ctat_drive ctat_gate loop_gate envelope_detector

* break
* The gate follows ctat_drive through a buffer and a low-pass near 0.16 nHz,
* so the operating point is that of the closed loop, and in the ac run it
* carries the drive alone.
Edrive_copy drive_copy 0 ctat_drive 0 1
Rdrive_level drive_copy drive_level 1g
Cdrive_level drive_level 0 1
Vloop loop_gate drive_level dc 0 ac 1

* load of the moved gate
Egate_copy gate_copy 0 ctat_gate 0 1
Xtwin gate_copy ctat_drive vss vss loop_twin

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* loop gain
.include $ROOT/benches/operating_point.inc
ac dec 50 0.1 1g
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ctat_drive) v(loop_gate)
.endc
.end
