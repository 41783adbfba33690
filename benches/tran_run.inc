* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point
.include $ROOT/benches/operating_point.inc

* pairs of 8 us, carrier on first
* The including deck sets pairs, the number of pairs that the run lasts.
* ngspice's own step control let the step grow to 1 ns, so it is capped at
* 330 ps, 3.5 steps a carrier period. A cap near 2.5 steps a period samples
* the carrier at two phases only, and 460 ps read the envelope 10% high.
let stop_time = pairs * 8e-6
tran 1n $&stop_time 0 330p
.include $ROOT/benches/tran_windows.inc
