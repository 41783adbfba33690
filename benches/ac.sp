envelope detector small-signal transfers

* The carrier path is the modelled off-chip network at baseband, a 50 Ohm
* source behind the 10 pF coupling capacitor. Vsource drives it for the
* bandwidth and Vsupply drives vdd and vdd_det for the supply rejection.
Vsupply vdd 0 {vdd} ac 0
Vdetector vdd vdd_det 0
Vground vss 0 0
Vsource source 0 0 ac 1
Rsource source coupled 50
Ccouple coupled rf_in 10p
Xdut vdd vdd_det vss rf_in env env_ref envelope_detector

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
setcs rails = $ROOT/benches/rails.py

* shunt on every node
* A MiM plate that a layout fault cuts off has no DC path, which leaves the
* matrix singular once gmin stepping ends, so the bandwidth row would give no
* value instead of failing. A shunt of 1e15 Ohm from every node to ground gives
* such a node a level and carries at most 2 fA inside the rails. The sweeps
* of the supply benches do without it, since it moved one point of the sweep
* at ss_cold onto a false solution.
option rshunt = 1e15

* operating point
.include $ROOT/benches/operating_point.inc

* bandwidth from rf_in to env
* The transfer is taken from the gate node. The high-pass of RB with the
* coupling capacitor still lifts the gate by 4% between 100 and 300 kHz,
* which would move a corner measured from the source. The reference is the
* lowest point of the sweep, inside the follower's flat part.
ac dec 100 1k 100meg
let follower = mag(v(env) / v(rf_in))
let passband = follower[0]
let half_power = passband / sqrt(2)
meas ac bandwidth_hz when follower = half_power fall = 1
let bandwidth_khz = bandwidth_hz / 1e3
let follower_gain_db = db(passband)
echo "bandwidth_khz = $&bandwidth_khz"
echo "follower_gain_db = $&follower_gain_db"

* supply rejection at 125 kHz
alter @vsource[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 125k 125k
let psrr_db = -db(v(env) / v(vdd))
let psrr_offset_db = -db((v(env) - v(env_ref)) / v(vdd))
echo "psrr_db = $&psrr_db"
echo "psrr_offset_db = $&psrr_offset_db"
.endc
.end
