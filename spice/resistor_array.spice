* resistor_array

.subckt resistor_array ptat common ctat vss
Xptat0 ptat ptat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xptat1 ptat_1 ptat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xptat2 ptat_2 ptat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xptat3 ptat_3 common vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xctat0 common ctat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xctat1 ctat_1 ctat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xctat2 ctat_2 ctat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
Xctat3 ctat_3 ctat vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=17
.ends
