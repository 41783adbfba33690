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
     - eight nfet 10/1 units sensing the top of 45 segments (16.6 MOhm),
       eight PTAT pfet units as their load, nfet 1/1 into a diode of four
       pfet units, four pfet units driving the resistor, pfet 10/10 as a
       capacitor on the sense drain
     - 20 nA in the resistor, 40 nA in the sense stage, 20 nA in the 1/1
       nfet
   * - Miller compensation
     - 30 x 30 um cap_mim_m3_1 (about 1.9 pF) in series with four segments
       (1.5 MOhm) from the sense drain to the top of the CTAT resistor
     - none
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
sense nfets, each of which carries one PTAT unit. The 1/1 nfet and the pfet
diode fold the error into the four output units. Its output units sit in
series with nothing but the resistor, because a pfet diode above a follower
left no headroom at 1.2 V and -40 C.

The level element of the gate-bias branch is a resistor, so env_ref moves with
the resistor's corner and coefficient and stays between 0.21 V and 0.37 V.
env_ref equals the voltage across it, since the replica and the gate-bias
unit run at the same current density.

The loop has 52 dB to 64 dB of gain and three slow nodes, the sense drain, the
pfet diode and the top of the resistor. The Miller capacitor makes the sense
drain dominant and moves the pole at the top of the resistor out. That pole
splitting needs the sense stage's gm to exceed the output side's, so the sense
stage runs eight units, twice the current of the output units. The four
segments in series with the capacitor exceed 1/gm of the sense stage (0.59 MOhm
at ff_hot to 1.35 MOhm at ss_cold) and so place its zero in the left half
plane. The four-unit diode raises the pole of ctat_gate, which carries the
gates of 22 pfet units.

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
     - -15.6%
     - +5.9%
     - 40.1 nA
   * - 1
     - 7
     - -4.3%
     - +0.7%
     - 40.4 nA
   * - 2
     - 6
     - -4.5%
     - +6.9%
     - 40.7 nA
   * - 8
     - 0
     - -34.2%
     - +71.1%
     - 42.2 nA

The restored resistor falls by 22% from 27 C to 125 C, so the PTAT branch
rises by 71% there, while the CTAT branch alone falls by 16% at 125 C. One
PTAT unit to seven CTAT units gives -4.3% to +0.7%.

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
     - 37.6 to 40.6 nA
     - 407 to 433 nA
     - 295 nA
     - 735 nA
     - 222 to 356 mV
   * - ss_cold
     - 34.4 to 36.0 nA
     - 372 to 386 nA
     - 265 nA
     - 705 nA
     - 229 to 364 mV
   * - ff_hot
     - 42.2 to 47.1 nA
     - 457 to 501 nA
     - 336 nA
     - 776 nA
     - 217 to 349 mV
   * - ff_hot_low
     - 42.2 to 47.1 nA
     - 457 to 501 nA
     - 336 nA
     - 776 nA
     - 217 to 349 mV
   * - ss_hot_lowrc
     - 46.9 to 50.4 nA
     - 506 to 537 nA
     - 354 nA
     - 794 nA
     - 239 to 371 mV
   * - ff_cold_highrc
     - 30.8 to 33.5 nA
     - 334 to 357 nA
     - 251 nA
     - 691 nA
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
     - in the 5% band from
     - start-up current at the end
     - start-up current, peak
   * - ss_cold
     - 1 us
     - 35.22 nA
     - 35.22 nA
     - 0.00%
     - 64 us
     - below 0.1 pA
     - 13 nA
   * - ss_cold
     - 1 ms
     - 35.22 nA
     - 35.22 nA
     - 0.00%
     - 957 us
     - below 0.1 pA
     - 2 nA
   * - ff_hot
     - 1 us
     - 43.52 nA
     - 43.52 nA
     - 0.00%
     - 22 us
     - below 0.1 pA
     - 1232 nA
   * - ff_hot
     - 1 ms
     - 43.52 nA
     - 43.52 nA
     - 0.00%
     - 420 us
     - below 0.1 pA
     - 1 nA

The band column is the time from the start of the ramp after which the
reference stays within 5% of its operating point. The start-up current is the
injector's drain current, averaged over the last tenth of the run and at its
peak during the ramp. The table comes from ``python3 -m sizing.bias study``
on the committed netlist and bench, written to build/bias_work/study.txt. The same bench also settled
to the operating point with both ramps at tt, ff_hot_low, ss_hot_lowrc and
ff_cold_highrc. Those runs are under build/bias_work/loop/final/startup.

Loop stability
--------------

An ac run at the operating point breaks the CTAT loop at the gate of the 1/1
nfet. The gate takes the DC level of ctat_drive through a buffered low-pass
copy and carries the ac source, and the loop gain is the response at
ctat_drive over the drive at the gate. The testbench is
build/bias_work/loop/benches/bias_loop.sp, run with the model header and the
resistor restore of sizing/bias.py, and each corner's run is under
build/bias_work/loop/final. The ideal elements of the break live in that
testbench only.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at DC
     - unity gain
     - phase margin
   * - tt
     - 60.0 dB
     - 38.4 kHz
     - 74.1 degrees
   * - ss_cold
     - 63.7 dB
     - 36.9 kHz
     - 81.5 degrees
   * - ff_hot
     - 52.5 dB
     - 32.4 kHz
     - 74.6 degrees
   * - ff_hot_low
     - 52.1 dB
     - 31.9 kHz
     - 75.9 degrees
   * - ss_hot_lowrc
     - 53.8 dB
     - 36.4 kHz
     - 76.0 degrees
   * - ff_cold_highrc
     - 63.5 dB
     - 35.8 kHz
     - 76.0 degrees

At ss_cold the phase reaches -180 degrees at 302 kHz, where the gain is
-18 dB.

The netlist is the fifth of the attempts below. Each end-of-run figure is a
startup_run of sizing/bias.py at ss_cold on a copy of the netlist, kept under
build/bias_work/loop in the folder named in the last column, and each margin
is the loop-break run above on the same copy. The operating point was 35.24 nA
for the first three rows and 35.1 nA to 35.2 nA for the others.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - phase margin at ss_cold
     - end of the 1 us run
     - end of the 1 ms run
     - copy
   * - none
     - pfet 10/10 on the sense drain
     - -42 degrees
     - 16.44 nA
     - 13.79 nA
     - the study run before the change
   * - 1
     - 30 x 30 um MiM from the sense drain to vss in place of the pfet
     - 11 degrees
     - 2.70 nA
     - 35.24 nA
     - drive_mim
   * - 2
     - 40 x 40 um MiM from the sense drain to the top of the resistor, no pfet capacitor
     - -96 degrees
     - 2.70 nA
     - 2.86 nA
     - cc40_none
   * - 3
     - as 2, with eight sense units and a four-unit diode
     - 36 degrees
     - 35.12 nA
     - 35.12 nA
     - s8_d4_c40_False
   * - 4
     - as 3, with sixteen sense units and the pfet capacitor
     - 58 degrees
     - 35.11 nA
     - 35.11 nA
     - tran_s16_d4_c40
   * - 5, the netlist
     - as 3, with the pfet capacitor, a 30 x 30 um MiM and four segments in series with it
     - 81.5 degrees
     - 35.22 nA
     - 35.22 nA
     - final

With one sense unit the output side's gm is four times the sense stage's, so
above the capacitor's zero the loop gain stays near 4 and crosses unity beyond
the pole of ctat_gate. That is why the Miller capacitor alone (attempt 2)
fails. Attempt 4 settles but raises the highest bias current to 439 nA.

Open items
----------

The pfet 10/10 on the sense drain adds little once the Miller capacitor is in
place. A copy with sixteen sense units and no pfet capacitor converged to a
non-physical point in the supply sweep at ss_hot_lowrc and 27 C, with
ctat_top at -2.7 kV from 1.21 V upwards, so the netlist keeps the pfet.

The resistors take 78 segments of 0.35 x 50 um, about 29 MOhm in all, and
the Miller capacitor takes 900 um2 of MiM. Together they are a large share of
the block's area budget.
