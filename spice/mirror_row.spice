* mirror_row

.subckt mirror_row sink_gate sink replica_sink vss
Xreference sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink0 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink1 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink2 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink3 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink4 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink5 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink6 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink7 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink8 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink9 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xsink10 sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Xreplica replica_sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
