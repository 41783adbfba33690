* guard_ring_n_minimum

.subckt guard_ring_n_minimum gate drain source vss vdd
X0 drain gate source vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
