* bias_generator as the loop study left it, the base of the attempt patches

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
Xrptat0 ptat_source rptat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat1 rptat_1 rptat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat2 rptat_2 rptat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat3 rptat_3 rptat_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat4 rptat_4 rptat_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat5 rptat_5 rptat_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat6 rptat_6 rptat_7 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat7 rptat_7 rptat_8 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrptat8 rptat_8 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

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
* the output side, and four segments in series with the capacitor put its
* zero in the left half plane. With one unit and no resistor the loop
* oscillated at ss_cold.
Xctat_miller ctat_drive ctat_miller sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrmiller0 ctat_miller rmiller_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrmiller1 rmiller_1 rmiller_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrmiller2 rmiller_2 rmiller_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrmiller3 rmiller_3 ctat_top vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

* ctat output
Xctat_out0 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_out1 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_out2 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xctat_out3 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xrctat0 ctat_top rctat_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat1 rctat_1 rctat_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat2 rctat_2 rctat_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat3 rctat_3 rctat_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat4 rctat_4 rctat_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat5 rctat_5 rctat_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat6 rctat_6 rctat_7 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat7 rctat_7 rctat_8 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat8 rctat_8 rctat_9 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat9 rctat_9 rctat_10 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat10 rctat_10 rctat_11 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat11 rctat_11 rctat_12 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat12 rctat_12 rctat_13 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat13 rctat_13 rctat_14 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat14 rctat_14 rctat_15 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat15 rctat_15 rctat_16 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat16 rctat_16 rctat_17 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat17 rctat_17 rctat_18 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat18 rctat_18 rctat_19 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat19 rctat_19 rctat_20 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat20 rctat_20 rctat_21 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat21 rctat_21 rctat_22 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat22 rctat_22 rctat_23 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat23 rctat_23 rctat_24 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat24 rctat_24 rctat_25 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat25 rctat_25 rctat_26 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat26 rctat_26 rctat_27 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat27 rctat_27 rctat_28 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat28 rctat_28 rctat_29 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat29 rctat_29 rctat_30 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat30 rctat_30 rctat_31 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat31 rctat_31 rctat_32 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat32 rctat_32 rctat_33 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat33 rctat_33 rctat_34 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat34 rctat_34 rctat_35 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat35 rctat_35 rctat_36 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat36 rctat_36 rctat_37 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat37 rctat_37 rctat_38 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat38 rctat_38 rctat_39 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat39 rctat_39 rctat_40 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat40 rctat_40 rctat_41 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat41 rctat_41 rctat_42 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat42 rctat_42 rctat_43 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat43 rctat_43 rctat_44 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrctat44 rctat_44 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

* summed reference
Xsum_ptat0 sink_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat0 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat1 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat2 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat3 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat4 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat5 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xsum_ctat6 sink_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xreference sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* gate bias
Xgate_ptat0 vg1 ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat0 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat1 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat2 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat3 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat4 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat5 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_ctat6 vg1 ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xgate_unit vg1 vg1 level level sky130_fd_pr__nfet_01v8 w=3.64 l=0.5
Xrlevel0 level rlevel_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel1 rlevel_1 rlevel_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel2 rlevel_2 rlevel_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel3 rlevel_3 rlevel_4 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel4 rlevel_4 rlevel_5 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel5 rlevel_5 rlevel_6 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel6 rlevel_6 rlevel_7 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel7 rlevel_7 rlevel_8 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel8 rlevel_8 rlevel_9 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel9 rlevel_9 rlevel_10 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel10 rlevel_10 rlevel_11 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel11 rlevel_11 rlevel_12 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel12 rlevel_12 rlevel_13 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel13 rlevel_13 rlevel_14 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel14 rlevel_14 rlevel_15 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel15 rlevel_15 rlevel_16 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel16 rlevel_16 rlevel_17 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel17 rlevel_17 rlevel_18 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel18 rlevel_18 rlevel_19 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
Xrlevel19 rlevel_19 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50

* replica
Xreplica vdd vg1 env_ref env_ref sky130_fd_pr__nfet_01v8 w=3.64 l=0.5
Xreplica_sink env_ref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4

* start-up
Xstartup_inject ptat_bias startup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
Xstartup_charge startup ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xstartup_hold vss startup vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
Xstartup_leak startup vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends bias_generator
