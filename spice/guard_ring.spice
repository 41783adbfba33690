* guard_ring

.subckt guard_ring gate_a gate_b drain_a drain_b source body vdd vss
Xa0 drain_a gate_a source body sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xa1 drain_a gate_a source body sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb0 drain_b gate_b source body sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xb1 drain_b gate_b source body sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
