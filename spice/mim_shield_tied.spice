* mim_shield_tied

.subckt mim_shield_tied ct cb
Xunit0 ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xunit1 ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xunit2 ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xunit3 ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
