* guard_ring_n_pfet

.subckt guard_ring_n_pfet gate_a gate_b drain_a drain_b tail vdd
Xa0 drain_a gate_a tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xa1 drain_a gate_a tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xb0 drain_b gate_b tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xb1 drain_b gate_b tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
