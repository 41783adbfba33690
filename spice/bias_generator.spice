* bias_generator
.include ../sizing/sizes.spice

.subckt bias_generator vdd vss vg1 sink_gate env_ref

* beta multiplier, 1:8, body of the 8-unit side on vss
Xptat_mirror0 ptat_bias ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_mirror1 ptat_bias ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_mirror2 ptat_bias ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_mirror3 ptat_bias ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_diode0 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_diode1 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_diode2 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_diode3 ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xptat_unit ptat_bias ptat_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide0 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide1 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide2 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide3 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide4 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide5 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide6 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xptat_wide7 ptat_gate ptat_bias ptat_source vss sky130_fd_pr__nfet_01v8 w=2 l=2
Xrptat0 ptat_source rptat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrptat1 rptat_1 rptat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrptat2 rptat_2 rptat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrptat3 rptat_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

* ctat loop
Xctat_sense0 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense1 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense2 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense3 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense4 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense5 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense6 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense7 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xctat_sense_load0 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load1 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load2 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load3 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load4 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load5 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load6 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_sense_load7 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_gain ctat_gate ctat_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xctat_diode0 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_diode1 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_diode2 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_diode3 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_hold vdd ctat_drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10

* miller compensation
* The sense stage carries eight PTAT units so that its gm is twice that of
* the output side, and two segments in series with the capacitor put its
* zero in the left half plane. With one unit and no resistor the loop
* oscillated at ss_cold.
Xctat_miller ctat_drive ctat_miller sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrmiller0 ctat_miller rmiller_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrmiller1 rmiller_1 ctat_top vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

* ctat output
Xctat_out0 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xctat_out1 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xctat_out2 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xctat_out3 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xrctat0 ctat_top rctat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat1 rctat_1 rctat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat2 rctat_2 rctat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat3 rctat_3 rctat_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat4 rctat_4 rctat_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat5 rctat_5 rctat_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat6 rctat_6 rctat_7 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat7 rctat_7 rctat_8 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat8 rctat_8 rctat_9 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat9 rctat_9 rctat_10 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat10 rctat_10 rctat_11 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat11 rctat_11 rctat_12 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat12 rctat_12 rctat_13 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat13 rctat_13 rctat_14 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat14 rctat_14 rctat_15 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat15 rctat_15 rctat_16 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat16 rctat_16 rctat_17 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat17 rctat_17 rctat_18 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat18 rctat_18 rctat_19 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat19 rctat_19 rctat_20 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat20 rctat_20 rctat_21 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat21 rctat_21 rctat_22 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrctat22 rctat_22 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

* summed reference
Xsum_ptat0 reference_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat0 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat1 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat2 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat3 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat4 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat5 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xsum_ctat6 reference_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xreference reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w={reference_w} l={reference_l}

* sink gate filter
* The mirror multiplies the reference branch's noise by eleven, so the line
* to M2 and the replica's sink passes a low-pass of 17.4 us at tt and 27 C,
* 8 segments (5.87 MOhm) and two stacked MiM sites (2.95 pF).
Xrgate0 reference_gate rgate_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate1 rgate_1 rgate_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate2 rgate_2 rgate_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate3 rgate_3 rgate_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate4 rgate_4 rgate_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate5 rgate_5 rgate_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate6 rgate_6 rgate_7 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrgate7 rgate_7 sink_gate vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xcgate_lower0 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=20
Xcgate_upper0 vss sink_gate sky130_fd_pr__cap_mim_m3_2 w=17.36 l=20
Xcgate_lower1 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=19 l=20
Xcgate_upper1 vss sink_gate sky130_fd_pr__cap_mim_m3_2 w=17.36 l=20

* gate bias
Xgate_ptat0 vg1 ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat0 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat1 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat2 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat3 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat4 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat5 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_ctat6 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4
Xgate_unit vg1 vg1 level level sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
* level element
* An nfet with its gate on vg1 stands over four segments. Its gate-source
* voltage above the gate-bias unit's rises with temperature against the
* segments' falling coefficient, so env's level drifts less than over a
* string alone.
Xlevel_gate level vg1 level_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
Xrlevel0 level_source rlevel_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrlevel1 rlevel_1 rlevel_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrlevel2 rlevel_2 rlevel_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
Xrlevel3 rlevel_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

* vg1 filter
* near 17 kHz at tt and 27 C, against the 5.0 MOhm at vg1 of the level nfet's
* 1/gm and the four segments in its source
Xcvg1_lower0 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=17.5
Xcvg1_upper0 vss vg1 sky130_fd_pr__cap_mim_m3_2 w=11.86 l=17.5
Xcvg1_lower1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=17.5
Xcvg1_upper1 vss vg1 sky130_fd_pr__cap_mim_m3_2 w=11.86 l=17.5

* replica
Xreplica vdd vg1 env_ref env_ref sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}
Xreplica_sink env_ref sink_gate vss vss sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l}

* start-up
Xstartup_inject ptat_bias startup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
Xstartup_charge startup ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xstartup_hold vss startup vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
Xstartup_leak startup vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends bias_generator
