envelope detector 868 MHz OOK transient

* The carrier reaches rf_in from an ideal source through the modelled
* off-chip network at baseband, a 50 Ohm source behind the 10 pF coupling
* capacitor. Its peak is the 2 mV of Low-Power RFED Wake-Up Receiver Design,
* section 3.1, after 18 dB of passive gain.
* The noise source sits in series with the gate and stays at zero in the
* first run.
.param carrier_peak = 15.9m
.param carrier_hz = 868meg
.param noise_on = 0
.include $ROOT/benches/noise_source.inc

* accuracy
* reltol is ten times below ngspice's default, because at the default the
* Newton tolerance on env (0.3 mV) is a fifth of the step itself and moved
* it by 0.6%.
.option reltol = 1e-4

Vsupply vdd 0 {vdd}
Vdetector vdd vdd_det 0
Vground vss 0 0
* The keying edges sit half a nanosecond off the noise source's step grid,
* since two breakpoints a rounding error apart stopped the run with a time
* step too small.
Vkey key 0 pulse(0 1 0.5n 1n 1n 3.999u 8u)
Bcarrier source 0 v = {carrier_peak} * v(key) * sin(2 * pi * {carrier_hz} * time)
Rsource source coupled 50
Ccouple coupled gate_drive 10p
* With the noise off, its step is longer than the run, so that the source
* sets no breakpoints.
Vnoise gate_drive rf_in dc 0 trrandom(2 {noise_on > 0 ? noise_step : 1m} 0 {noise_on * noise_amplitude} 0)
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc

* noiseless run
* Four pairs of 8 us, carrier on first. ngspice's own step control let the
* step grow to 1 ns, so it is capped at 330 ps, 3.5 steps a carrier period.
* A cap near 2.5 steps a period samples the carrier at two phases only, and
* 460 ps read the envelope 10% high.
tran 1n 32u 0 330p
.include $ROOT/benches/tran_windows.inc
let envelope_mv = envelope_mean * 1000
echo "envelope_mv = $&envelope_mv"

* carrier at the gate and residue at env
* Both are read over the last 100 ns of the last carrier-on half-period.
meas tran gate_swing pp v(rf_in) from=27.9u to=28u
meas tran env_swing pp v(env) from=27.9u to=28u
let gate_mv = gate_swing / 2 * 1000
let residue_uv = env_swing / 2 * 1e6
let carrier_us = time[length(time) - 1] * 1e6
echo "gate_mv = $&gate_mv"
echo "residue_uv = $&residue_uv"
echo "carrier_us = $&carrier_us"

* noisy run
* A reset drops the restore, so it is included again.
alterparam noise_on = 1
reset
.include $ROOT/benches/xhigh_restore.inc
tran 1n 32u 0 330p
.include $ROOT/benches/tran_windows.inc
let envelope_noisy_mv = envelope_mean * 1000
echo "envelope_noisy_mv = $&envelope_noisy_mv"
.endc
.end
