* device_off

.subckt device_off leak vss
X0 leak vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends
