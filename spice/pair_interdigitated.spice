* pair_interdigitated

.subckt pair_interdigitated gate_a gate_b drain_a drain_b vss
Xa0 drain_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xa1 drain_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xa2 drain_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xa3 drain_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb0 drain_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb1 drain_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb2 drain_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb3 drain_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
