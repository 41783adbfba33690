* envelope detector, ports only until the detector is sized
.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
.ends envelope_detector
