* mirror_row_counts

.subckt mirror_row_counts bias out_a out_b out_c vdd
Xa0 out_a bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xa1 out_a bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb0 out_b bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb1 out_b bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xb2 out_b bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Xc0 out_c bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
