* envelope_detector
.include ../sizing/sizes.spice

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
Xbias vdd vss vg1 sink_gate env_ref bias_generator

* M1, source follower with its body on its source
Xm1_0 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_1 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_2 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_3 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_4 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_5 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_6 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_7 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_8 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_9 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xm1_10 vdd_det rf_in detect detect sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}

* M2, sink row on the filtered gate line
Xm2_0 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_1 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_2 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_3 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_4 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_5 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_6 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_7 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_8 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_9 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xm2_10 detect sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}

* CF, envelope filter on stacked sites
Xcf_lower0 detect vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf_upper0 vss detect sky130_fd_pr__cap_mim_m3_2 w={cf_upper_w} l={cf_l}
Xcf_lower1 detect vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xcf_upper1 vss detect sky130_fd_pr__cap_mim_m3_2 w={cf_upper_w} l={cf_l}

* post-filter to env
* M1's gate capacitance couples the carrier onto the detector node, about
* 290 uV peak on CF alone. About 11 kOhm and 0.4 pF, a pole near 37 MHz,
* take it below the residue row, and the small capacitor takes about a
* tenth off the envelope pole.
Xrp detect env vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=1.5
Xcp_lower0 env vss sky130_fd_pr__cap_mim_m3_1 w=22 l=4.54
Xcp_upper0 vss env sky130_fd_pr__cap_mim_m3_2 w=20.36 l=4.54

* RB, gate bias from vg1
* Two segments, about 0.73 MOhm at tt. With the benches' 10 pF coupling
* capacitor they filter the noise of vg1 at the gate above about 22 kHz. A
* longer RB filters the noise of vg1 at env but not at env_ref, so env minus
* env_ref grows with it while RB's own noise at the gate stays near a fifth
* of M1's.
Xrb0 vg1 rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb1 rb_1 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

* CR, filter of env_ref
Xcr_lower0 env_ref vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=25.8
Xcr_upper0 vss env_ref sky130_fd_pr__cap_mim_m3_2 w=18.76 l=25.8
Xcr_lower1 env_ref vss sky130_fd_pr__cap_mim_m3_1 w=20.4 l=25.8
Xcr_upper1 vss env_ref sky130_fd_pr__cap_mim_m3_2 w=18.76 l=25.8
.ends envelope_detector
