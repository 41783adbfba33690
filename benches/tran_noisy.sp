envelope detector 868 MHz OOK transient with noise at the gate

.param noise_on = 1
.include $ROOT/benches/tran_circuit.inc

.control
* four pairs, to average the noise
let pairs = 4
.include $ROOT/benches/tran_run.inc
let envelope_noisy_mv = envelope_mean * 1000
echo "envelope_noisy_mv = $&envelope_noisy_mv"
.endc
.end
