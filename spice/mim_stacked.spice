* mim_stacked

* Each site holds an m3_1 unit of 12 x 12 um with ct on its top plate and an
* m3_2 unit of 10.36 x 12 um above it, whose top plate is on cb.
.subckt mim_stacked ct cb
Xlower0 ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xupper0 cb ct sky130_fd_pr__cap_mim_m3_2 w=10.36 l=12
Xlower1 ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xupper1 cb ct sky130_fd_pr__cap_mim_m3_2 w=10.36 l=12
Xlower2 ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xupper2 cb ct sky130_fd_pr__cap_mim_m3_2 w=10.36 l=12
Xlower3 ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xupper3 cb ct sky130_fd_pr__cap_mim_m3_2 w=10.36 l=12
.ends
