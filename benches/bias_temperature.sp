bias generator branch currents over temperature

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss vg1 sink_gate env_ref bias_generator

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* branch currents, one block a temperature
* The PTAT current is read at the 1-unit nfet and the CTAT current at one of
* the four output units of its loop, since the branches have no port.
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  set temp = $celsius
  .include $ROOT/benches/operating_point.inc
  let ptat_na = @m.xdut.xptat_unit.msky130_fd_pr__nfet_01v8[id] * 1e9
  let ctat_na = 4 * abs(@m.xdut.xctat_out0.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let reference_na = @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] * 1e9
  echo "temp = $celsius"
  echo "ptat_na = $&ptat_na"
  echo "ctat_na = $&ctat_na"
  echo "reference_na = $&reference_na"
end
.endc
.end
