* mim_m3_2

.subckt mim_m3_2 ct cb shield
Xunit0 ct cb sky130_fd_pr__cap_mim_m3_2 w=10 l=10
Xunit1 ct cb sky130_fd_pr__cap_mim_m3_2 w=10 l=10
Xunit2 ct cb sky130_fd_pr__cap_mim_m3_2 w=10 l=10
Xunit3 ct cb sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends
