common-centroid pair current balance at a common gate

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vtail tail 0 {vdd}
Vgate gate_a 0 {vdd - 0.65}
Vtie gate_a gate_b 0
Vdrain_a drive_a 0 {vdd / 2}
Vsense_a drain_a drive_a 0
Vdrain_b drive_b 0 {vdd / 2}
Vsense_b drain_b drive_b 0
Xdut gate_a gate_b tail drain_a drain_b vdd pair_common_centroid

.control
op
let current_na = i(vsense_a) * 1e9
let balance_pct = 100 * (i(vsense_a) / i(vsense_b) - 1)
echo "current_na = $&current_na"
echo "balance_pct = $&balance_pct"
.endc
.end
