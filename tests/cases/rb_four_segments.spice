* RB as four segments, as the block held it before the noise study
.subckt rb_case vg1 rf_in vss
Xrb0 vg1 rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb1 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb2 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrb3 rb_3 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
.ends rb_case
