* envelope_detector stand-in of plain resistors, with no res_xhigh_po body
* for the noise bench to inject

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
Rdetector vdd_det env 1meg
Rgate vdd rf_in 1meg
Rsink env vss 1meg
Rreplica vdd env_ref 1meg
Rreplica_sink env_ref vss 1meg
.ends envelope_detector
