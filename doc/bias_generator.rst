Bias generator
==============

The bias generator sums a PTAT current from a beta multiplier and a CTAT
current from the gate-source voltage of an nfet across a resistor, and mirrors
the sum into the reference unit of the sink row, a gate-bias branch and a
replica. All resistors are 0.35 x 50 um segments of res_xhigh_po_0p35 from
one array, so that the ratios of the three resistors track. The netlist is
spice/bias_generator.spice. This page covers the schematic only, since the
layout is not drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - vdd
     - supply, 1.2 V to 1.95 V
   * - vss
     - ground
   * - vg1
     - gate bias of M1, taken to rf_in through RB
   * - sink_gate
     - gate of the reference unit, mirrored 1:11 by M2
   * - env_ref
     - replica of the DC level of env

Circuit
-------

The pfet mirror unit is 4/2 and carries about 5 nA. Each 40 nA output holds
eight such units, split between the PTAT and the CTAT gate.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - current at tt, 27 C
   * - beta multiplier
     - nfet 2/2 diode, eight nfet 2/2 units with nine segments (3.3 MOhm) in
       their common source, two rows of four pfet units, the row on the
       8-unit side diode-connected
     - 2 x 21 nA
   * - CTAT loop
     - nfet 10/1 sensing the top of 45 segments (16.6 MOhm), one PTAT pfet
       unit as its load, nfet 1/1 into a diode of one pfet unit, four pfet
       units driving the resistor, pfet 10/10 as a capacitor on the sense
       drain
     - 20 nA in the resistor, 5 nA in each of the two inner legs
   * - summed reference
     - one PTAT and seven CTAT pfet units into the nfet 1/4 reference unit
     - 40 nA
   * - gate bias
     - one PTAT and seven CTAT pfet units into one M1 unit (nfet 3.64/0.5,
       body on its source, diode-connected) over 20 segments (7.4 MOhm)
     - 40 nA
   * - replica
     - one M1 unit from vdd, gate on vg1, body and source on env_ref, sunk by
       one nfet 1/4 unit on sink_gate
     - 40 nA
   * - start-up
     - pfet 0.42/8 from vdd into the nfet gate of the core, its gate on a
       node held by an nfet 5/5 capacitor, charged by one PTAT pfet unit and
       discharged by an nfet 0.42/2 with its gate on vss
     - below 1 pA at the operating point

The CTAT loop holds the top of its resistor at the gate-source voltage of the
10/1 nfet, which carries one PTAT unit. The 1/1 nfet and the pfet diode fold
the error into the four output units. Its output units sit in series with
nothing but the resistor, because a pfet diode above a follower left no
headroom at 1.2 V and -40 C.

The level element of the gate-bias branch is a resistor, so env_ref moves with
the resistor's corner and coefficient and stays between 0.21 V and 0.37 V.
env_ref equals the voltage across it, since the replica and the gate-bias
unit run at the same current density.

The start-up node starts at 0 V with the supply, which turns the injecting
pfet on. Once the core runs, its PTAT unit charges the node to vdd and the
injector turns off. The leak returns the node to 0 V when the core has no
current, so the zero-current state is no DC solution either.

Weights
-------

``python3 -m sizing.bias weights`` sweeps the PTAT and CTAT branches at tt from
-40 C to 125 C in 5 C steps with benches/bias_temperature.sp, the
coefficients of res_xhigh_po restored. It tries every split of the eight
output units and keeps the one whose sum moves least against its 27 C value.
The run fails when the best split moves by more than 10%, or when the netlist
holds another split. The table goes to build/bias_work/weights.txt.

.. list-table::
   :header-rows: 1

   * - PTAT units
     - CTAT units
     - lowest
     - highest
     - sum at 27 C
   * - 0
     - 8
     - -15.5%
     - +5.8%
     - 40.2 nA
   * - 1
     - 7
     - -4.2%
     - +0.6%
     - 40.4 nA
   * - 2
     - 6
     - -4.5%
     - +7.0%
     - 40.7 nA
   * - 8
     - 0
     - -34.2%
     - +71.1%
     - 42.2 nA

The restored resistor falls by 22% from 27 C to 125 C, so the PTAT branch
rises by 71% there, while the CTAT branch alone falls by 16% at 125 C. One
PTAT unit to seven CTAT units gives -4.2% to +0.6%.

Results
-------

``python3 -m sizing.bias study`` runs benches/bias_supply.sp at every corner
of signoff/wake.limits.toml and benches/bias_startup.sp at ss_cold and ff_hot,
each with the restore. It writes build/bias_work/study.txt and keeps each run
under build/bias_work/supply and build/bias_work/startup. A corner sets the
process, res and cap models, and the supply sweep runs from 1.2 V to 1.95 V in
10 mV steps at -40 C, 27 C and 125 C at each one. The detector figure is the
current of an 11-unit 1/4 nfet row on sink_gate with its drain at 0.3 V. The
total adds the generator's supply current to 440 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - reference
     - detector
     - bias, highest
     - total, highest
     - env_ref
   * - tt
     - 37.7 to 40.7 nA
     - 408 to 434 nA
     - 218 nA
     - 658 nA
     - 223 to 356 mV
   * - ss_cold
     - 34.5 to 36.1 nA
     - 373 to 386 nA
     - 197 nA
     - 637 nA
     - 229 to 364 mV
   * - ff_hot
     - 42.3 to 47.2 nA
     - 459 to 501 nA
     - 248 nA
     - 688 nA
     - 217 to 349 mV
   * - ff_hot_low
     - 42.3 to 47.2 nA
     - 459 to 501 nA
     - 248 nA
     - 688 nA
     - 217 to 349 mV
   * - ss_hot_lowrc
     - 47.0 to 50.4 nA
     - 508 to 538 nA
     - 265 nA
     - 705 nA
     - 239 to 372 mV
   * - ff_cold_highrc
     - 30.9 to 33.5 nA
     - 335 to 357 nA
     - 184 nA
     - 624 nA
     - 207 to 342 mV

The detector current stays within 308 nA to 572 nA and the total under
1000 nA at every corner, temperature and supply. ff_hot and ff_hot_low differ
only in their supply, which the sweep covers, so their rows agree. The
headroom above vg1 is at least 290 mV.

The start-up bench ramps the supply from 0 V with uic, so every node starts at
0 V, and compares the mean over the last tenth of the run with the operating
point.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - operating point
     - end of the run
     - error
   * - ss_cold
     - 1 us
     - 35.24 nA
     - 16.44 nA
     - -53%
   * - ss_cold
     - 1 ms
     - 35.24 nA
     - 13.79 nA
     - -61%
   * - ff_hot
     - 1 us
     - 43.63 nA
     - 43.63 nA
     - 0.00%
   * - ff_hot
     - 1 ms
     - 43.63 nA
     - 43.63 nA
     - 0.00%

Open items
----------

The generator does not settle at ss_cold. The beta multiplier starts, but the
CTAT loop oscillates with a period of tens of microseconds, and the reference
swings between 4 nA and 89 nA. The loop has three slow nodes, the sense drain,
the pfet diode and the top of the 16.6 MOhm resistor, and the 10/10 pfet
capacitor does not make the first one dominant. It needs compensation before
the start-up result can stand. The DC figures above are operating points and
do not depend on it.

The pfet capacitor on the sense drain is likely weakest exactly at ss_cold.
Its gate sits near the gate-source voltage of the 1/1 nfet, so at 1.2 V and
-40 C its source-gate voltage falls close to the pfet threshold and it
leaves inversion. One attempt replaced it with a 30 x 30 um cap_mim_m3_1 of
about 1.9 pF from the sense drain to vss. The ss_cold run with the 1 us ramp
then ended with the reference at 2.7 nA against 35.2 nA at the operating
point, worse than before, so the netlist keeps the pfet capacitor. That run
was startup_run of sizing/bias.py at ss_cold with the 1 us ramp, and its deck
and log stay under build/bias_work/startup/ss_cold_1us.

The start-up bench reads the injector's current as zero during the ramp,
while the start-up node is still low, so that probe is not trusted. The
operating-point figure below 1 pA comes from the DC runs.

The resistors take 74 segments of 0.35 x 50 um, about 27 MOhm in all, which
is a large share of the block's area budget.
