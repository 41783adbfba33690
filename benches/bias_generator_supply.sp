bias generator over supply, read at its ports and sources

* The 11-unit row stands for M2 with its drain near the env level. Only
* source currents and ports are read, so that the deck runs unchanged on the
* extracted netlist, whose devices are renumbered.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vdetector detector_drain 0 0.3
Xdut vdd vss vg1 sink_gate env_ref bias_generator
Xdetector detector_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=11

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* operating point
.include $ROOT/benches/operating_point.inc

* sweep at each temperature
foreach celsius -40 27 125
  set temp = $celsius
  dc vsupply 1.2 1.95 0.01
  .include $ROOT/benches/rails.inc
  let detector = -i(vdetector) * 1e9
  let bias = -i(vsupply) * 1e9
  let total = bias + detector
  let env_ref = v(env_ref) * 1000
  let vg1_headroom = (v(vdd) - v(vg1)) * 1000
  echo "temp = $celsius"
  let det_min_na = vecmin(detector)
  echo "det_min_na = $&det_min_na"
  let det_max_na = vecmax(detector)
  echo "det_max_na = $&det_max_na"
  let bias_max_na = vecmax(bias)
  echo "bias_max_na = $&bias_max_na"
  let total_max_na = vecmax(total)
  echo "total_max_na = $&total_max_na"
  let env_ref_min_mv = vecmin(env_ref)
  echo "env_ref_min_mv = $&env_ref_min_mv"
  let env_ref_max_mv = vecmax(env_ref)
  echo "env_ref_max_mv = $&env_ref_max_mv"
  let vg1_headroom_min_mv = vecmin(vg1_headroom)
  echo "vg1_headroom_min_mv = $&vg1_headroom_min_mv"
end
.endc
.end
