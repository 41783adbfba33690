envelope detector 868 MHz OOK transient

.param noise_on = 0
.include $ROOT/benches/tran_circuit.inc

.control
* two pairs
* No pair runs ahead as a lead-in. The first 3 us of each carrier-on
* half-period settle env before its window, and the slow drift that the
* carrier pumps into vg1 outlasts any lead-in worth its time.
let pairs = 2
.include $ROOT/benches/tran_run.inc
let envelope_mv = envelope_mean * 1000
echo "envelope_mv = $&envelope_mv"

* carrier at the gate and residue at env
* Both are read over the last 100 ns of the last carrier-on half-period.
let swing_end = (pairs - 1) * 8e-6 + 4e-6
let swing_start = swing_end - 100e-9
meas tran gate_swing pp v(rf_in) from=$&swing_start to=$&swing_end
meas tran env_swing pp v(env) from=$&swing_start to=$&swing_end
let gate_mv = gate_swing / 2 * 1000
let residue_uv = env_swing / 2 * 1e6
let carrier_us = time[length(time) - 1] * 1e6
echo "gate_mv = $&gate_mv"
echo "residue_uv = $&residue_uv"
echo "carrier_us = $&carrier_us"
.endc
.end
