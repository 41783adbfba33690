* carrier and noise source
* The carrier reaches rf_in from an ideal source through the modelled
* off-chip network at baseband, a 50 Ohm source behind the 10 pF coupling
* capacitor. Its peak is the 2 mV of Low-Power RFED Wake-Up Receiver Design,
* section 3.1, after 18 dB of passive gain.
* The noise source sits in series with the gate, and the including deck sets
* noise_on.
.param carrier_peak = 15.9m
.param carrier_hz = 868meg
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
