* bias_generator as an extracted netlist would give it, renumbered and flat,
* with the 1/1 nfet listed source first and its gate on a second piece of
* ctat_drive

.subckt bias_generator vdd vss vg1 sink_gate env_ref
X0 ctat_drive ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 vss ctat_drive__2 ctat_gate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=1
X2 ctat_gate ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X3 vdd ctat_drive vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X4 ctat_drive ctat_top vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X5 ctat_top ctat_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
R0 ctat_drive ctat_drive__2 12.5
C0 ctat_drive vss 1.2f
.ends
