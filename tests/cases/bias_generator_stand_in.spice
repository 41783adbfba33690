* bias_generator stand-in for the generator's own supply and start-up decks
* The supply current follows the supply through a first-order lag, so that
* it leaves the 5% band at a known time, and after 1 ns it is scaled by 1
* plus its shift. sink_gate follows the supply to half of it through a lag
* of its own, which sets the 11-unit row's current. env_ref sits at 250 mV
* and vg1 300 mV below the supply. bias_na, bias_tau, bias_shift and
* sink_tau come from the test.

.subckt bias_generator vdd vss vg1 sink_gate env_ref

* supply current, bias_na at the operating point
Ebias_drive bias_drive vss vdd vss 1
Rbias_lag bias_drive bias_lag 1meg
Cbias_lag bias_lag vss {bias_tau / 1meg}
Bbias vdd vss i = {bias_na} * 1n * v(bias_lag, vss) / {vdd} * (1 + {bias_shift} * u(time - 1n))

* sink gate at half the supply
Esink_drive sink_drive vss vdd vss 0.5
Rsink_lag sink_drive sink_gate 1meg
Csink_lag sink_gate vss {sink_tau / 1meg}

* ports, and a res_xhigh_po body for the decks' restore
Bvg1 vg1 vss v = v(vdd, vss) - 0.3
Venv_ref env_ref vss 0.25
Xlevel env_ref vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50
.ends bias_generator
