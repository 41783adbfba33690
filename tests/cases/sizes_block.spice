* envelope_detector core as the sizing gives it, for the size checks
.subckt sizes_block vdd_det rf_in env sink_gate vss
Xm1_0 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_1 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w=3.64 l=0.5
Xm2_0 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_1 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xcf_lower0 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf_upper0 vss env sky130_fd_pr__cap_mim_m3_2 w=20.36 l={cf_l}
.ends
