* mim_array

.subckt mim_array env vss shield
Xunit0 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit1 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit2 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit3 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit4 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit5 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit6 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit7 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit8 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit9 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit10 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit11 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit12 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit13 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit14 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
Xunit15 env vss sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
.ends
