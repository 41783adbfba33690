* device_capacitor_bare

.subckt device_capacitor_bare hold vdd
X0 vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5
X1 vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5
.ends
