* envelope_detector as an extracted netlist would give it, flat, with the
* generator's nets named after its instance, the 1/1 nfet listed source
* first and its gate on a second piece of xbias_ctat_drive

.subckt envelope_detector vdd vdd_det vss rf_in env env_ref
X0 xbias_ctat_drive xbias_ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 vss xbias_ctat_drive__2 xbias_ctat_gate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29
+ ps=2.58 w=1 l=1
X2 xbias_ctat_gate xbias_ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X3 vdd xbias_ctat_drive vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X4 xbias_ctat_drive xbias_ctat_top vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X5 xbias_ctat_top xbias_ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X6 env xbias_sink_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X7 vdd_det rf_in env env sky130_fd_pr__nfet_01v8 ad=1.06 pd=7.86 as=1.06 ps=7.86 w=3.64 l=0.5
R0 xbias_ctat_drive xbias_ctat_drive__2 12.5
C0 xbias_ctat_drive vss 1.2f
.ends
