bias generator and detector mirror over supply

* The 11-unit row stands for M2 with its drain near the env level. Its
* current comes from Vdetector and the generator's from Vsupply, so the
* total is their sum at each point of the sweep.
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
save all @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup_inject.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat_unit.msky130_fd_pr__nfet_01v8[id] @m.xdut.xctat_out0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xctat_sense0.msky130_fd_pr__nfet_01v8[gm]
foreach celsius -40 27 125
  set temp = $celsius
  dc vsupply 1.2 1.95 0.01
  .include $ROOT/benches/rails.inc
  let reference = @m.xdut.xreference.msky130_fd_pr__nfet_01v8[id] * 1e9
  let detector = -i(vdetector) * 1e9
  let bias = -i(vsupply) * 1e9
  let total = bias + detector
  let startup = abs(@m.xdut.xstartup_inject.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let ptat = @m.xdut.xptat_unit.msky130_fd_pr__nfet_01v8[id] * 1e9
  let ctat = 4 * abs(@m.xdut.xctat_out0.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let sense = 8 * @m.xdut.xctat_sense0.msky130_fd_pr__nfet_01v8[gm] * 1e6
  let env_ref = v(env_ref) * 1000
  let vg1_headroom = (v(vdd) - v(vg1)) * 1000
  echo "temp = $celsius"
  let reference_min_na = vecmin(reference)
  echo "reference_min_na = $&reference_min_na"
  let reference_max_na = vecmax(reference)
  echo "reference_max_na = $&reference_max_na"
  let detector_min_na = vecmin(detector)
  echo "detector_min_na = $&detector_min_na"
  let detector_max_na = vecmax(detector)
  echo "detector_max_na = $&detector_max_na"
  let bias_max_na = vecmax(bias)
  echo "bias_max_na = $&bias_max_na"
  let total_max_na = vecmax(total)
  echo "total_max_na = $&total_max_na"
  let ptat_max_na = vecmax(ptat)
  echo "ptat_max_na = $&ptat_max_na"
  let ctat_max_na = vecmax(ctat)
  echo "ctat_max_na = $&ctat_max_na"
  let startup_max_na = vecmax(startup)
  echo "startup_max_na = $&startup_max_na"
  let sense_min_us = vecmin(sense)
  echo "sense_min_us = $&sense_min_us"
  let sense_max_us = vecmax(sense)
  echo "sense_max_us = $&sense_max_us"
  let env_ref_min_mv = vecmin(env_ref)
  echo "env_ref_min_mv = $&env_ref_min_mv"
  let env_ref_max_mv = vecmax(env_ref)
  echo "env_ref_max_mv = $&env_ref_max_mv"
  let vg1_headroom_min_mv = vecmin(vg1_headroom)
  echo "vg1_headroom_min_mv = $&vg1_headroom_min_mv"
end
.endc
.end
