* envelope_detector
.include ../sizing/sizes.spice

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
Xbias vdd vss vg1 sink_gate env_ref bias_generator

* M1, source follower with its body on env
Xm1_0 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_1 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_2 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_3 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_4 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_5 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_6 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_7 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_8 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_9 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_10 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}

* M2, sink row on the filtered gate line
Xm2_0 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_1 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_2 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_3 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_4 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_5 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_6 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_7 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_8 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_9 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_10 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}

* CF, envelope filter
Xcf0 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf1 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf2 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf3 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf4 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf5 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf6 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf7 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf8 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf9 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf10 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf11 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf12 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf13 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf14 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf15 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}

* RB, gate bias from vg1
* Four segments, about 1.5 MOhm, put the corner of RB with the benches' 10 pF
* coupling capacitor near 11 kHz, below the envelope band.
Xrb0 vg1 rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb1 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb2 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb3 rb_3 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

* CR, filter of env_ref
Xcr0 env_ref vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcr1 env_ref vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcr2 env_ref vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends envelope_detector
