* mirror_row
.include ../sizing/sizes.spice

.subckt mirror_row sink_gate sink replica_sink vss
Xreference sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w={reference_w} l={reference_l}
Xsink0 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink1 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink2 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink3 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink4 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink5 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink6 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink7 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink8 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink9 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xsink10 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
Xreplica replica_sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}
.ends
