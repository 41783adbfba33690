* envelope_detector stand-in for the start-up bench
* Each current follows the supply through a first-order lag of its own, so
* that it leaves the 5% band at a known time. After 1 ns it is scaled by 1
* plus its shift, which moves the settled current off the operating point.
* det_tau, other_tau, det_shift and other_shift come from the test.

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref

* detector current, 400 nA at the operating point
Edet_drive det_drive vss vdd vss 1
Rdet_lag det_drive det_lag 1meg
Cdet_lag det_lag vss {det_tau / 1meg}
Bdet vdd_det vss i = 400n * v(det_lag, vss) / {vdd} * (1 + {det_shift} * u(time - 1n))

* rest of the supply current, 200 nA at the operating point
Eother_drive other_drive vss vdd vss 1
Rother_lag other_drive other_lag 1meg
Cother_lag other_lag vss {other_tau / 1meg}
Bother vdd vss i = 200n * v(other_lag, vss) / {vdd} * (1 + {other_shift} * u(time - 1n))

* outputs, and a res_xhigh_po body for the bench's restore
Rgate rf_in vss 1meg
Renv env vss 1meg
Xlevel env_ref vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
.ends envelope_detector
