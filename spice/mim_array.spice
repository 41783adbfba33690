* mim_array
.include ../sizing/sizes.spice

.subckt mim_array env vss shield
Xunit0 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit1 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit2 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit3 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit4 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit5 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit6 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit7 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit8 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit9 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit10 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit11 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit12 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit13 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit14 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
Xunit15 env vss sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
.ends
