bias generator level over supply and temperature

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss vg1 sink_gate env_ref bias_generator

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point at the corner's supply, then the sweep
foreach celsius -40 27 125
  set temp = $celsius
  .include $ROOT/benches/operating_point.inc
  let level_mv = v(xdut.level) * 1000
  let env_ref_mv = v(env_ref) * 1000
  echo "temp = $celsius"
  echo "level_mv = $&level_mv"
  echo "env_ref_mv = $&env_ref_mv"
  dc vsupply 1.2 1.95 0.01
  .include $ROOT/benches/rails.inc
  let level = v(xdut.level) * 1000
  let reference = v(env_ref) * 1000
  let headroom = (v(vdd) - v(vg1)) * 1000
  let level_min_mv = vecmin(level)
  echo "level_min_mv = $&level_min_mv"
  let level_max_mv = vecmax(level)
  echo "level_max_mv = $&level_max_mv"
  let env_ref_min_mv = vecmin(reference)
  echo "env_ref_min_mv = $&env_ref_min_mv"
  let env_ref_max_mv = vecmax(reference)
  echo "env_ref_max_mv = $&env_ref_max_mv"
  let vg1_headroom_min_mv = vecmin(headroom)
  echo "vg1_headroom_min_mv = $&vg1_headroom_min_mv"
end
.endc
.end
