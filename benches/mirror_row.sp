mirror row ratios at 40 nA a unit

Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vss sink_gate 40n
Esink sink_drive 0 sink_gate 0 1
Vsink sink_drive sink 0
Ereplica replica_drive 0 sink_gate 0 1
Vreplica replica_drive replica_sink 0
Xdut sink_gate sink replica_sink vss mirror_row

.control
op
let sink_ratio = i(vsink) / 40e-9
let replica_ratio = i(vreplica) / 40e-9
let gate_mv = v(sink_gate) * 1000
echo "sink_ratio = $&sink_ratio"
echo "replica_ratio = $&replica_ratio"
echo "gate_mv = $&gate_mv"
.endc
.end
