* pair_common_centroid

.subckt pair_common_centroid gate_a gate_b tail drain_a drain_b vdd
Xa0 drain_a gate_a tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xa1 drain_a gate_a tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xa2 drain_a gate_a tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xa3 drain_a gate_a tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb0 drain_b gate_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb1 drain_b gate_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb2 drain_b gate_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb3 drain_b gate_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
