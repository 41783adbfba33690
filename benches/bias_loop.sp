bias generator CTAT loop broken at the gate of its 1/1 nfet

* benches/bias_loop.py writes the run deck from this one. It moves the gate
* of the 1/1 nfet in the given netlist to the port loop_gate, brings
* ctat_drive and ctat_gate out as ports, and adds loop_twin, a copy of that
* nfet, which keeps the moved gate's load on ctat_drive.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss vg1 sink_gate env_ref ctat_drive ctat_gate loop_gate bias_generator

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
