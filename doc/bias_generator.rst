Bias generator
==============

The bias generator sums a PTAT current from a beta multiplier and a CTAT
current from the gate-source voltage of an nfet across a resistor, and mirrors
the sum into the reference unit of the sink row, a gate-bias branch and a
replica. Low-pass filters on the reference unit's gate line and on vg1 keep
the noise of those branches out of M2 and the gate of M1. All resistors are
0.35 x 100 um segments of res_xhigh_po_0p35, drawn alike in three arrays, so
that their ratios track. A segment is 733.7 kOhm at tt and 27 C by hand from the kit's
model with its temperature coefficients restored, and the 100 um case of the
single-resistor run in tests/test_resistor_temperature.py reads the same
within 1 Ohm. The netlist is spice/bias_generator.spice, and the block around
it is described in doc/envelope_detector.rst. The layout is drawn from the
library's primitives and signed off alone (Layout).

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
     - gate bias of M1, filtered, taken to rf_in through RB
   * - sink_gate
     - the reference unit's gate through a low-pass, the gate line of M2 and
       of the replica's sink
   * - env_ref
     - replica of the DC level of env

Circuit
-------

Each pfet mirror unit carries 5 nA to 6 nA. The PTAT units are 4/2, and the
CTAT units that carry current out of the loop are 8/4, the same W/L at four
times the area, for the output mismatch that doc/envelope_detector.rst
explains under Mismatch. Each output of about 41 nA holds eight units, one
PTAT and seven CTAT.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - current at tt, 27 C
   * - beta multiplier
     - nfet 2/2 diode, eight nfet 2/2 units with four segments (2.93 MOhm)
       in their common source, two rows of four pfet units, the row on the
       8-unit side diode-connected
     - 2 x 24 nA
   * - CTAT loop
     - eight nfet 10/1 units sensing the top of 23 segments (16.9 MOhm),
       eight PTAT pfet units as their load, nfet 1/1 into a diode of four
       pfet 4/2 units, four pfet 8/4 units driving the resistor, pfet 10/10 as a
       capacitor on the sense drain
     - 20 nA in the resistor, 48 nA in the sense stage, 29 nA in the 1/1
       nfet
   * - Miller compensation
     - 30 x 30 um cap_mim_m3_1 (about 1.9 pF) in series with two segments
       (1.47 MOhm) from the sense drain to the top of the CTAT resistor
     - none
   * - summed reference
     - one PTAT and seven CTAT pfet units into the nfet 1/4 reference unit,
       diode-connected on reference_gate
     - 41 nA
   * - sink line filter
     - 8 segments (5.87 MOhm) from reference_gate to sink_gate and two
       stacked MiM sites (2.95 pF) on sink_gate, 17.4 us at tt and 27 C
     - none
   * - gate bias
     - one PTAT and seven CTAT pfet units into one M1 unit (nfet 3.64/0.5,
       body on its source, diode-connected) over the level element, an nfet
       0.42/8 with its gate on vg1 over 4 segments (2.93 MOhm), and two
       stacked MiM sites on vg1
     - 41 nA
   * - replica
     - one M1 unit from vdd, gate on vg1, body and source on env_ref, sunk by
       one M2 unit on the filtered sink_gate
     - 40 nA
   * - start-up
     - pfet 0.42/8 from vdd into the nfet gate of the core, its gate on a
       node held by an nfet 5/5 capacitor, charged by one PTAT pfet unit and
       discharged by an nfet 0.42/2 with its gate on vss
     - below 1 pA at the operating point

CG on sink_gate and CV on vg1 are two stacked MiM sites each (Row primitives,
Stacked banks), each site a cap_mim_m3_1 under a cap_mim_m3_2 with the
filtered net on the middle plate. Each site of CG is a 19 x 20 um
cap_mim_m3_1 under a 17.36 x 20 um cap_mim_m3_2, which hold 771.7 fF and
705.7 fF by the kit's model at tt. Each site of CV is a 13.5 x 17.5 um
cap_mim_m3_1 under an 11.86 x 17.5 um cap_mim_m3_2, which hold 481.8 fF and
424.0 fF, 1.81 pF for the two sites. These values come from an ac run of the
units alone at commit 7d4692f, in a deck that is not kept. The currents of the
beta multiplier, the CTAT resistor and the summed reference are the 27 C row
of the weights run below. Those of the sense stage, the 1/1 nfet, the gate
bias and the replica come from an operating point of the same netlist at tt
and 27 C with the restore, in a deck that is not kept.

The CTAT loop holds the top of its resistor at the gate-source voltage of the
sense nfets, each of which carries one PTAT unit. The 1/1 nfet and the pfet
diode fold the error into the four output units. Its output units sit in
series with nothing but the resistor, because a pfet diode above a follower
left no headroom at 1.2 V and -40 C.

The level element of the gate-bias branch is an nfet 0.42/8 with its gate on
vg1 and four segments in its source. The nfet carries the branch's current,
so it holds vg1 at its gate-source voltage above the segments' drop, and level
lies one gate-bias unit below vg1. The replica's gate-source voltage below
vg1 gives env_ref, which is therefore the segments' drop plus the level nfet's
gate-source voltage less that of an M1 unit (Results). Level element compares
the nfet with other elements.

The loop has 53 dB to 64 dB of gain (Loop stability) and three slow nodes,
the sense drain, the pfet diode and the top of the resistor. The Miller
capacitor makes the sense drain dominant and moves the pole at the top of the
resistor out. That pole splitting needs the sense stage's gm to exceed the
output side's, so the sense stage runs eight units, more than twice the
current of the output units. The two segments in series with the capacitor
exceed 1/gm of the sense stage, which the study under Results gives as
0.52 MOhm at ff_hot and 125 C to 1.20 MOhm at ss_cold and -40 C, and so place
its zero in the left half plane. The four-unit diode raises the pole of
ctat_gate, which carries the gates of the four diode units and eighteen 8/4
units. The 8/4
units put four times their gate capacitance on that node, which took the
phase margin from 74 to 81.5 degrees down to 58.7 to 67.5 degrees on the
netlist of 0.35 x 50 um segments. The present netlist has 61.0 to
71.2 degrees (Loop stability).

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
holds another split. The table goes to build/bias_work/weights.txt, and
the one below is the run at commit 09173b3.

.. list-table::
   :header-rows: 1

   * - PTAT units
     - CTAT units
     - lowest
     - highest
     - sum at 27 C
   * - 0
     - 8
     - -14.5%
     - +5.4%
     - 39.8 nA
   * - 1
     - 7
     - -2.0%
     - +0.0%
     - 40.8 nA
   * - 2
     - 6
     - -5.9%
     - +9.9%
     - 41.7 nA
   * - 8
     - 0
     - -34.1%
     - +71.1%
     - 47.6 nA

The restored resistor falls by 22% from 27 C to 125 C, so the PTAT branch
rises by 71% there, while the CTAT branch alone falls by 15% at 125 C. One
PTAT unit to seven CTAT units gives -2.0% to +0.0%.

The PTAT resistor of four segments has the length of eight 50 um segments,
one fewer than the nine of the earlier netlist, and raises the PTAT branch
from 21.1 nA to 23.8 nA at 27 C. On a copy of the netlist with a fifth PTAT
segment the same run picks two PTAT and six CTAT units (-3.6% to +4.9%), one
to seven moves by -5.9% to +1.4%, and the run fails on the netlist's split.

Results
-------

``python3 -m sizing.bias study`` runs benches/bias_supply.sp,
benches/bias_loop.py and benches/bias_startup.sp at every corner of
signoff/wake.limits.toml, each with the restore. It writes
build/bias_work/study.txt and keeps each run under build/bias_work/supply,
build/bias_work/loop and build/bias_work/startup. A corner sets the process,
res and cap models, and the supply sweep runs from 1.2 V to 1.95 V in 10 mV
steps at -40 C, 27 C and 125 C at each one. The detector figure is the current
of an 11-unit 1/4 nfet row on sink_gate with its drain at 0.3 V. The total is
the generator's supply current plus the detector row's current, summed at each
point of the sweep, and the table gives its highest value. The tables below
are the run at commit 09173b3.

.. list-table::
   :header-rows: 1

   * - corner
     - reference
     - detector
     - bias, highest
     - total, highest
     - env_ref
   * - tt
     - 38.9 to 40.9 nA
     - 421 to 438 nA
     - 325 nA
     - 760 nA
     - 294 to 333 mV
   * - ss_cold
     - 35.2 to 36.6 nA
     - 365 to 387 nA
     - 292 nA
     - 679 nA
     - 306 to 346 mV
   * - ff_hot
     - 43.7 to 47.2 nA
     - 484 to 515 nA
     - 372 nA
     - 871 nA
     - 283 to 322 mV
   * - ff_hot_low
     - 43.7 to 47.2 nA
     - 484 to 515 nA
     - 372 nA
     - 871 nA
     - 283 to 322 mV
   * - ss_hot_lowrc
     - 48.3 to 50.7 nA
     - 510 to 530 nA
     - 390 nA
     - 915 nA
     - 317 to 357 mV
   * - ff_cold_highrc
     - 32.0 to 33.7 nA
     - 354 to 370 nA
     - 278 nA
     - 644 nA
     - 274 to 312 mV

The detector current stays within 308 nA to 572 nA at every corner,
temperature and supply, and comes closest to a bound at ss_hot_lowrc and
27 C, 530.0 nA. The highest total is 915 nA, at ss_hot_lowrc and 125 C, which
leaves 8.5% to the 1000 nA row. ff_hot and ff_hot_low differ only in their
supply, which the sweep covers, so their rows agree. The headroom above vg1 is
at least 331 mV, at ss_hot_lowrc and -40 C.

The start-up bench ramps the supply from 0 V with uic, so every node starts at
0 V, and compares the mean over the last tenth of the run with the operating
point. At every corner and with both ramps the reference ends within 0.01% of
its operating point, and the injector's current over the last tenth of the run
is below 0.1 pA.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - operating point
     - in the 5% band from
     - start-up current, peak
   * - tt
     - 1 us
     - 40.69 nA
     - 100 us
     - 632 nA
   * - tt
     - 1 ms
     - 40.69 nA
     - 640 us
     - 2 nA
   * - ss_cold
     - 1 us
     - 35.20 nA
     - 170 us
     - 13 nA
   * - ss_cold
     - 1 ms
     - 35.20 nA
     - 1056 us
     - 2 nA
   * - ff_hot
     - 1 us
     - 45.11 nA
     - 69 us
     - 1231 nA
   * - ff_hot
     - 1 ms
     - 45.11 nA
     - 447 us
     - 1 nA
   * - ff_hot_low
     - 1 us
     - 43.72 nA
     - 76 us
     - 140 nA
   * - ff_hot_low
     - 1 ms
     - 43.72 nA
     - 631 us
     - below 0.5 nA
   * - ss_hot_lowrc
     - 1 us
     - 48.32 nA
     - 75 us
     - 89 nA
   * - ss_hot_lowrc
     - 1 ms
     - 48.32 nA
     - 669 us
     - below 0.5 nA
   * - ff_cold_highrc
     - 1 us
     - 33.55 nA
     - 159 us
     - 925 nA
   * - ff_cold_highrc
     - 1 ms
     - 33.55 nA
     - 735 us
     - 4 nA

The band column is the time from the start of the ramp after which the
reference stays within 5% of its operating point. The start-up current is the
injector's drain current at its peak during the ramp.

Crossed corners
---------------

The corners of the lock pair ss and ff with one resistor and capacitor corner
each. ``python3 -m sizing.bias crossings`` runs benches/bias_supply.sp, with
the restore, at sf and fs crossed with res and cap both low and both high,
over the same supply and temperature sweep as the study. It writes
build/bias_work/crossings.txt. No row of the specification covers these
corners. The table below is the run at commit 7d4692f.

.. list-table::
   :header-rows: 1

   * - process
     - res and cap
     - reference
     - detector
     - bias, highest
     - total, highest
     - env_ref
   * - sf
     - low
     - 41.7 to 45.9 nA
     - 453.1 to 488.5 nA
     - 361 nA
     - 830 nA
     - 278 to 316 mV
   * - sf
     - high
     - 30.5 to 32.6 nA
     - 331.1 to 349.9 nA
     - 270 nA
     - 613 nA
     - 268 to 306 mV
   * - fs
     - low
     - 50.3 to 52.2 nA
     - 536.7 to 558.2 nA
     - 401 nA
     - 959 nA
     - 321 to 362 mV
   * - fs
     - high
     - 36.2 to 38.1 nA
     - 381.8 to 411.5 nA
     - 301 nA
     - 712 nA
     - 311 to 351 mV

These crossings come closer to the current rows than any corner of the lock.
fs with low resistors and capacitors comes closest to the detector's upper
bound, with 558.2 nA at 27 C, 13.8 nA or 2.4% under 572 nA, and 558.0 nA at
125 C. Its total reaches 959 nA at 125 C, 4.1% under 1000 nA. The detector
current falls to 331.1 nA at sf with high resistors and 125 C, 7.5% above
308 nA, and the run reports no figure as unmet. The headroom above vg1 falls
to 313 mV at fs with low resistors and -40 C.

The netlist of commit 2fa76ca, with 22 CTAT segments and RG of 14 segments,
passed the upper bound at fs with low resistors, with 580.1 nA and a total of
986 nA, and the netlist of 0.35 x 50 um segments reached 554.3 nA and 918 nA.
On a copy of the generator with the ten-segment level string and a fifth PTAT
segment the same crossing reaches 531.4 nA and 860 nA, but sf with high
resistors falls to 298.0 nA at 125 C, under 308 nA.

Level element
-------------

The level element carries the gate-bias branch's 40 nA from level to vss, and
env_ref follows the voltage across it. The study set the string of the time,
20 segments of 0.35 x 50 um, and the string of ten 0.35 x 100 um segments
that was to replace it against elements with fewer segments or none.
``python3 -m sizing.level`` writes a copy of the generator for each candidate,
with the drawn element's nfet and segments taken out, into build/level_study,
together with
the block's schematic and a copy of signoff/wake.toml that names both. It runs
benches/bias_level.sp on each copy at every corner of the lock, with the
restore, and writes build/level_study/levels.txt. The bench takes the
operating point at the corner's supply and then sweeps the supply from 1.2 V
to 1.95 V, at -40 C, 27 C and 125 C.

.. list-table::
   :header-rows: 1

   * - candidate
     - segments of res_xhigh_po_0p35, 0.35 um wide
     - env_ref at tt, 27 C
     - env_ref at every corner, supply and temperature
     - drift at tt, -40 C to 125 C
     - least headroom above vg1
     - sigma of env at tt
     - sigma of env, largest of the six corners
   * - the string as drawn
     - 20 x 50 um
     - 303.3 mV
     - 207.1 to 373.6 mV
     - -123.9 mV
     - 286.2 mV
     - 5.70 mV
     - 6.37 mV at ss_cold
   * - the string of 0.35 x 100 um segments
     - 10 x 100 um
     - 303.4 mV
     - 207.1 to 373.8 mV
     - -123.9 mV
     - 286.1 mV
     - 5.74 mV
     - 6.40 mV at ss_cold
   * - nfet_01v8 diode, 40 units of 5/2
     - none
     - 311.6 mV
     - 128.5 to 439.0 mV
     - -257.9 mV
     - 213.5 mV
     - 3.48 mV
     - 3.56 mV at ff_hot
   * - nfet_01v8_lvt diode, 4 units of 5/4
     - none
     - 310.4 mV
     - 184.1 to 401.7 mV
     - -158.1 mV
     - 251.2 mV
     - 3.38 mV
     - 3.52 mV at ff_hot
   * - pfet_01v8_lvt diode, 12 units of 5/4, source and well on level
     - none
     - 287.3 mV
     - 44.4 to 525.8 mV
     - -341.6 mV
     - 126.7 mV
     - 3.52 mV
     - 3.57 mV at ss_hot_lowrc
   * - segments over an nfet_01v8_lvt diode of 4 units of 5/4
     - 4 x 100 um
     - 426.9 mV
     - 262.6 to 546.3 mV
     - -208.6 mV
     - 110.7 mV
     - 3.82 mV
     - 4.07 mV at ff_hot
   * - segments over an nfet_01v8_lvt diode of 10 units of 5/4
     - 2 x 100 um
     - 338.4 mV
     - 185.3 to 448.4 mV
     - -196.8 mV
     - 205.6 mV
     - 3.46 mV
     - 3.68 mV at ff_hot
   * - nfet_01v8 1/20, gate on vg1, over segments
     - 4 x 100 um
     - 313.2 mV
     - 283.9 to 352.9 mV
     - +31.5 mV
     - 337.4 mV
     - 3.29 mV
     - 3.49 mV at ff_hot
   * - two nfet_01v8 units of 1/20, gate on vg1, over segments
     - 5 x 100 um
     - 312.2 mV
     - 291.0 to 334.9 mV
     - +3.1 mV
     - 327.5 mV
     - 3.86 mV
     - 4.18 mV at ss_cold
   * - nfet_01v8 0.42/8, gate on vg1, over segments
     - 4 x 100 um
     - 308.6 mV
     - 274.2 to 353.2 mV
     - +25.4 mV
     - 330.6 mV
     - 4.38 mV
     - 4.53 mV at ff_hot

The env_ref, drift and headroom columns come from ``python3 -m sizing.level``
at b642f50. The drift is env_ref at 125 C less env_ref at -40 C, both at
1.8 V, and the least headroom falls at ss_hot_lowrc and -40 C for every
candidate.
The two sigma columns are the 40 samples of ``signoff sim
build/level_study/CANDIDATE/wake.toml dc --schematic --samples 40 --corner
tt,ss_cold,ff_hot,ff_hot_low,ss_hot_lowrc,ff_cold_highrc -j 2`` on the copies
of that commit, where the output_sigma row reads tt.

Each diode falls with temperature, like the restored resistor, so segments in
series with a diode add the two slopes. Every diode candidate drifts further
than the string, spans a wider range over the corners and leaves less
headroom. The segments over a 4-unit diode raise env_ref to 427 mV at tt. A
diode does shrink the spread of env, to 3.38 mV to 3.82 mV at tt, because an
error of the branch's current moves it by the slope factor times UT times that
relative error, where the string moves by the same fraction of its 300 mV.

A gated candidate puts an nfet with its gate on vg1 where the diode was, over
segments in its source. The nfet must carry the branch's 40 nA, so it sets
vg1, and level lies one gate-bias unit below. env is then the nfet's
gate-source voltage plus the segments' drop less the gate-source voltage of
M1, and the gate-bias unit's mismatch drops out of env. The nfet runs at a
higher gate-source voltage than the unit and falls less with temperature, so
the difference rises with temperature and offsets the segments' fall.

Two 1/20 units over five segments hold env_ref flatter, 3.1 mV higher at
125 C than at -40 C, for one segment more and a spread of 3.86 mV.

The study recommended the nfet 1/20 over four segments, which did best on the
level, its drift and the spread. The netlist takes the nfet 0.42/8 over four
segments instead, because the 1/20 device with its dummies is 64.7 um long and
fits no shelf of the generator, while the 0.42/8 device takes 28.7 x 4.9 um
and stands under the arrays. Both beat the 10-segment string on the level,
its drift and the spread of env. The 0.42/8 candidate keeps env_ref within
274.2 mV to 353.2 mV against 207.1 mV to 373.8 mV, rises by 25.4 mV from
-40 C to 125 C against the string's fall of 123.9 mV, and spreads env by
4.38 mV at tt against 5.74 mV. The 1/20 device, with six times the gate
area, spreads it by 3.29 mV, and both stay well inside the 10 mV of the
output_sigma row.

The table's figures belong to the generator of b642f50, on segments of
0.35 x 50 um. On the present netlist, whose element is the 0.42/8 candidate,
``python3 -m sizing.level gated_0p42x8_resistor_4x100`` at commit 7d4692f
gives 301.8 mV at level and 310.0 mV at env_ref at tt and 27 C, env_ref
within 273.9 mV to 357.3 mV, a drift of +29.9 mV and a least headroom of
331.4 mV at ss_hot_lowrc and -40 C. Its copy holds the same devices as the
netlist, and its figures agree with those of ``python3 -m sizing.bias study``
under Results, env_ref within 274 mV to 357 mV and at least 331 mV of
headroom. The table's range and headroom for the candidate lie within 4.1 mV
of these, and its drift is 4.5 mV smaller. The 40-sample spread of env on the
present netlist is under Mismatch in the envelope detector notes.

At b642f50, ``signoff sim build/level_study/gated_1x20_resistor_4x100/wake.toml
dc supply ac startup loop_block loop bias_supply bias_startup --schematic -j 2``
met every row that these benches feed on the 1/20 copy. The highest total
is 888.6 nA at ss_hot_lowrc and 125 C, the detector current at tt stays within
408.9 nA to 434.6 nA, the bandwidth within 184.6 kHz to 606.0 kHz, and the
start-up at ss_cold settles in 252.7 us and 1,137 us. The loop margins move by
less than 0.1 degree. The least rejection at env minus env_ref is 20.6 dB, at
ss_hot_lowrc with -40 C and 1.95 V, against 20.3 dB with the string as drawn.
``signoff sim build/level_study/gated_1x20_resistor_4x100/wake.toml noise
--schematic -j 2`` gives 89.0 uV at env and 107.1 uV at env minus env_ref at
tt, against 94.3 uV and 107.3 uV for the 10-segment string. The tran,
tran_noisy and supply_dip benches, the crossed corners and the layout were not
run with that copy. The 0.42/8 element's own figures are those of this
note's sections on the present netlist.

Loop stability
--------------

The CTAT loop is broken at the gate of the 1/1 nfet Xctat_gain. The gate takes
the DC level of ctat_drive through a buffered low-pass copy and carries the ac
source. The loop inverts, so the loop gain is minus the response at ctat_drive
over the drive at the gate. benches/bias_loop.py writes and runs the testbench
from benches/bias_loop.sp, with the resistor restore, from 0.1 Hz to 1 GHz at
50 points a decade. It is the loop bench of signoff/wake.toml, whose row
loop_phase_margin needs at least 45 degrees at every corner of the lock.

Signoff hands the bench the netlist of the cell, which is the schematic today
and an extracted, renumbered and flat netlist once the layout exists. The
bench therefore works on a copy of that netlist and finds the nfet by its nets
rather than its name, as the one nfet_01v8 whose gate is on ctat_drive and
whose drain or source is on ctat_gate. It fails unless there is exactly one.
Pieces of a net named NET__*, as an RC extraction names them, count as the
net, so the layout must label ctat_drive and ctat_gate. In the copy the gate
moves to a new port, loop_gate, and ctat_drive and ctat_gate become ports, so
that the ideal sources, resistor and capacitor of the break stay in the
testbench.

A gate draws no DC current, so the break leaves the operating point as it is.
It would take the gate's capacitance off ctat_drive, so the testbench adds
loop_twin, a copy of the same device line with its gate on ctat_drive and its
drain on a buffered copy of ctat_gate, which keeps that load where the closed
loop has it.

Where the gain crosses unity more than once, or the phase passes -180 degrees
more than once, the smallest margin counts. The bench fails when the loop does
not invert at the lowest frequency, when its gain does not cross unity within
the sweep, or when the ac output is missing or unreadable. The figures below
are the loop table of ``python3 -m sizing.bias study`` at commit 09173b3.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at DC
     - unity gain
     - phase margin
     - phase at -180 degrees
     - gain margin
   * - tt
     - 60.3 dB
     - 34.9 kHz
     - 61.7 degrees
     - 191 kHz
     - 20.5 dB
   * - ss_cold
     - 63.5 dB
     - 32.6 kHz
     - 71.2 degrees
     - 244 kHz
     - 20.3 dB
   * - ff_hot
     - 53.1 dB
     - 30.4 kHz
     - 61.0 degrees
     - 210 kHz
     - 25.2 dB
   * - ff_hot_low
     - 52.7 dB
     - 29.9 kHz
     - 62.2 degrees
     - 254 kHz
     - 27.6 dB
   * - ss_hot_lowrc
     - 54.3 dB
     - 33.7 kHz
     - 61.6 degrees
     - 283 kHz
     - 27.1 dB
   * - ff_cold_highrc
     - 63.3 dB
     - 31.6 kHz
     - 67.0 degrees
     - 161 kHz
     - 17.8 dB

signoff runs the same bench on the cell's extracted netlist, where the margin
is 1.6 to 3.9 degrees lower than on the schematic (Extracted against
schematic).

The loop was found in the attempts below, made on the netlist as it stood
before the 8/4 CTAT units and the filters. That netlist is kept as
sizing/attempts/loop_study.spice. ``python3 -m sizing.bias attempts`` applies
each patch of sizing/attempts to a copy of it and runs the loop bench and
benches/bias_startup.sp on it at ss_cold, and benches/bias_supply.sp at
ss_hot_lowrc, where the netlist draws its highest bias current. The last two
rows are loop_study.spice as it stands and the present netlist. It writes
build/bias_work/attempts.txt and keeps each copy and its runs under
build/bias_work/attempts. The operating point at ss_cold is 35.24 nA for the
first three rows, 35.22 nA for the next three and 35.20 nA for the netlist.
The table is the run at commit 7d4692f.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - phase margin at ss_cold
     - end of the 1 us run
     - end of the 1 ms run
     - bias at ss_hot_lowrc
     - patch
   * - none
     - one sense unit, one diode unit and the pfet 10/10 on the sense drain
     - -42.1 degrees
     - 16.44 nA
     - 13.79 nA
     - 265 nA
     - before
   * - 1
     - 30 x 30 um MiM from the sense drain to vss in place of the pfet
     - 11.2 degrees
     - 2.70 nA
     - 35.24 nA
     - 265 nA
     - attempt_1
   * - 2
     - 40 x 40 um MiM from the sense drain to the top of the resistor, no pfet capacitor
     - -96.4 degrees
     - 2.70 nA
     - 2.86 nA
     - 265 nA
     - attempt_2
   * - 3
     - as 2, with eight sense units and a four-unit diode
     - 36.2 degrees
     - 35.22 nA
     - 35.22 nA
     - 354 nA
     - attempt_3
   * - 4
     - as 3, with sixteen sense units and the pfet capacitor
     - 57.5 degrees
     - 35.22 nA
     - 35.22 nA
     - 439 nA
     - attempt_4
   * - 5
     - as 3, with the pfet capacitor, a 30 x 30 um MiM and four segments in series with it
     - 81.5 degrees
     - 35.22 nA
     - 35.22 nA
     - 354 nA
     - none, loop_study.spice
   * - the netlist
     - as 5, with the CTAT output units in 8/4, the filters of sink_gate and
       vg1 and the resistors in 0.35 x 100 um segments
     - 71.2 degrees
     - 35.20 nA
     - 35.20 nA
     - 390 nA
     - none, spice/bias_generator.spice

With one sense unit the output side's gm is four times the sense stage's, so
above the capacitor's zero the loop gain stays near 4 and crosses unity beyond
the pole of ctat_gate. That is why the Miller capacitor alone (attempt 2)
fails. Attempt 4 settles but raises the bias current at ss_hot_lowrc to
439 nA and the total there to 960 nA, against 876 nA for attempt 5.

Start-up
--------

From a dead supply the core has one way up, through the injector (Circuit),
and the start-up rows of the block hold both ramps at every corner. The
benches take their operating point from the dead state as well (envelope
detector notes, Operating point), because ngspice's default search found
other solutions of the model equations for a few mismatch samples. This
section shows what those solutions hold and how the running block comes back
from a dip of its supply.

False operating points
~~~~~~~~~~~~~~~~~~~~~~

The figures below are seed 70039 on the schematic at tt in ngspice's default
mode, where the seed was found. They come from the dc bench's sample deck of
``signoff sim signoff/wake.toml dc --schematic --corner tt --samples 2`` with
its seed set to 70039, the two lines of benches/operating_point.inc that set
the search removed, the rails check left to print without ending the run, and
``print all`` and ``show m`` added after the operating point. They belong to
the netlist of commit b450849, whose CTAT resistor was 45 segments of
0.35 x 50 um, and were not taken again on the present netlist, whose CTAT
resistor of 23 segments of 0.35 x 100 um has no Xrctat35 and no nodes
rctat_35 and rctat_36.

.. list-table::
   :header-rows: 1

   * - node or branch
     - false point
   * - ctat_top
     - -2,010.6 V
   * - rctat_35, rctat_36
     - -10,915.6 V, +2,236.0 V
   * - ctat_gate, ctat_drive
     - 0.308 V, 1.800 V
   * - reference_gate, sink_gate
     - 1.730 V
   * - vg1, env
     - 1.7996 V, 999.8 mV
   * - CTAT output units, four
     - 688.8 uA at a drain-source voltage of 2,012 V
   * - M1 and M2, eleven units each
     - 333.1 uA
   * - CTAT diode and gain branch
     - 61.8 uA
   * - reference branch
     - 31.2 uA
   * - replica
     - 30.3 uA
   * - total supply current
     - 1,734.6 uA

The kit's res_xhigh_po body scales a segment's resistance by
1.1228 - 0.1228 sqrt(1 + (V / 54.7 V)^2) for a 0.35 x 50 um segment, where V
is the voltage across the body, and that factor turns negative above 497 V. Segment Xrctat35 holds 13,152 V and carries the string's current from
its lower end to its higher one. The point does not balance ctat_top either.
By its expression at the 252.5 V across it the first segment's body carries
1.27 mA, and the drop across its head resistor agrees within the digits that
``print all`` gives, while the output units bring 0.69 mA and nothing else on
the node carries direct current. ngspice accepted the point because its
convergence test weighs each node's change against the node's own voltage
and does not sum the currents at a node. The difference, 0.58 mA,
matches the 0.59 mA of the total that the branches of the table leave out.
The point has no counterpart in silicon.
benches/rails.inc now ends any run whose solution holds a node like these.

Supply dips
~~~~~~~~~~~

benches/supply_dip.sp starts from the operating point, lets the supply fall
in 1 us to a floor, holds it there for a width, brings it back in 1 us and
runs 5 ms more. It prints the detector and total currents over the last
0.5 ms against the operating point, and the time after the supply's return
at which both currents last left a band of 5% around it. No row reads the
bench. The table below holds floors of 0 V, 0.3 V, 0.6 V and 0.9 V and widths
of 10 us and 100 us at ss_cold (1.2 V, -40 C) and ff_hot (1.95 V, 125 C),
under seeds 70039, 70069 and 70279 on the schematic and 70008 and 70157 on
the extracted block. Each figure is the range over those seeds. The sample
decks came from ``signoff sim signoff/wake.toml supply_dip --corner
ss_cold,ff_hot --at level=0,0.3,0.6,0.9 --at width=10u,100u --samples 2``,
with and without ``--schematic``, and each seed from ``python3 -m
sizing.seeds`` on the first sample's deck in signoff's settings.

The table was first run on the generator of commit 19f6a11, with 45 CTAT
segments and RG of 26 segments of 0.35 x 50 um. The ss_cold figures of the
two rows at 0 V were run again on the present generator, with its level nfet,
at commit 7d4692f, with ``--corner ss_cold --at level=0`` in place of the two
corners and four floors. Every other figure of the table belongs to the
generator of 19f6a11 and was not run again.

.. list-table::
   :header-rows: 1

   * - floor
     - width
     - ss_cold, schematic
     - ss_cold, extracted
     - ff_hot, schematic
     - ff_hot, extracted
   * - 0 V
     - 10 us
     - 481 to 509 us
     - 1,646 to 2,053 us
     - 71 to 72 us
     - 66 to 67 us
   * - 0 V
     - 100 us
     - 340 to 352 us
     - 2,506 to 3,070 us
     - 85 us
     - 101 us
   * - 0.3 V
     - 10 us
     - 570 to 652 us
     - 376 to 392 us
     - 58 to 59 us
     - 62 us
   * - 0.3 V
     - 100 us
     - 952 to 1,068 us
     - 547 to 582 us
     - 71 us
     - 71 to 72 us
   * - 0.6 V
     - 10 us
     - 157 to 164 us
     - 149 to 150 us
     - 48 us
     - 57 us
   * - 0.6 V
     - 100 us
     - 243 to 256 us
     - 181 to 182 us
     - 31 to 32 us
     - 45 to 46 us
   * - 0.9 V
     - 10 us
     - 46 us
     - 45 us
     - 40 us
     - 55 us
   * - 0.9 V
     - 100 us
     - 109 us
     - 114 to 115 us
     - 30 to 31 us
     - 39 to 40 us

Every run ends with both currents within 0.0034% of the operating point, so
none of these samples holds a state inside the rails with a wrong current.
The false points above have no counterpart that a dip can reach.

Recovery is slow at ss_cold after a deep dip, and slowest on the extracted
block. While the supply is down the start-up node's hold capacitor drains
through the charging pfet toward the dead supply only to a few hundred
millivolts, and the supply's return couples the node up again. The injector
then sees a source-gate voltage near its threshold at ss and -40 C, and the
core creeps up for hundreds of microseconds before it takes over. On the
generator of 19f6a11, under seed 70039 on the schematic the node was at 0.27 V
at the end of a 10 us dip to 0 V and at 0.41 V after the return, and under
seed 70008 on the extracted block at 0.40 V and 0.58 V, where the wiring adds
coupling to vdd. These figures are the same decks run for 3 ms and 20 ms with
the node saved, in ngspice's default mode. The leak that clears the node draws
next to nothing at -40 C. No row of the specification judges a dip, and the
start-up rows start from a dead supply.

The recovery figure was held at these two points of the generator of 19f6a11
against the saved waveforms, where the last sample outside the band fell at
535.9 us and 1,758.5 us after the return against 536.9 us and 1,759.5 us that
the bench printed for the same decks in the same mode, one time step apart.

Layout
------

layout/bias_generator.tcl draws the cell from the library's primitives and
reads the sizes of the gate-bias unit, the replica and the reference unit from
sizing/sizes.tcl. ``make build/gds/bias_generator.gds`` builds it and prints
its area and that of its parts. The three resistor arrays stand side by side
at the left of the cell, the transistor groups fill a column of shelves right
of them, and a p-tap ring on vss surrounds the whole.

The arrays use one segment, 0.35 x 100 um, with a dummy at each end, so that
the ratios of the PTAT, CTAT, level and Miller resistors track. Each string
has an even count of segments between its joints, so that every joint lies
at the lower edge of its array. The one exception is the CTAT resistor's end
on vss, at the upper edge, whose track climbs on met2 to its array's ring.

.. list-table::
   :header-rows: 1

   * - array
     - segments
     - resistors, from first to last
   * - miller
     - 25
     - Miller resistor (2) from ctat_miller to ctat_top, CTAT resistor (23)
       from ctat_top to vss
   * - gate
     - 8
     - sink line filter from reference_gate to sink_gate
   * - level
     - 8
     - level resistor (4) from level_source to vss, PTAT resistor (4) from vss
       to ptat_source

Two banks stand over the arrays. The Miller capacitor, a 30 x 30 um
cap_mim_m3_1 with its met2 shield on vss, stands lowest at the left, so that
its bottom plate drops on met3 straight onto the ctat_miller track. CG, two
stacked sites of 19 x 20 um side by side, stands over it, and its met4 strap
comes down right of the Miller bank. CV, two stacked sites of 13.5 x 17.5 um
one over the other, stands over the middle of the column right above the
band, with its strap straight down and a stub of its own from its outer
plates to vss. The stacked banks keep sink_gate and vg1 on their middle
plates between met3 and met5 on vss. CG's outer plates meet the miller
array's ring through a via stack under its edge tie.

A band of horizontal met4 lines, one line a net, crosses the lower part of
the arrays and of the column. Each track, ring, bus and shield reaches its
line on a vertical met3 stub, which may cross any row, since the rows use met2
and below. Stubs of one net may share a place, so that a net's stubs from
several rows form one trunk. The start-up node's line lies at the band's lower
edge beside vss, and its stubs keep 1 um from those of every other net but
vss. The ports are labelled on their met4 lines in the schematic's order.

The column keeps its middle free from met3 up. The first member of each shelf
stands at the column's left edge and joins its lines there, and the last
member of a shelf of two stands at the right edge and joins there. The
widest groups take several rows on one gate line. The eighteen CTAT output
units stand in three rows with 2, 2 and 2, 1, 3 and 2, and 1, 2 and 3 units
for ctat_top, reference_gate and vg1, and the PTAT mirror in two rows, each a
diode of two units with outputs of two and four.

The groups sit each inside its own tap ring, as close to their neighbours as
their kinds allow: 0.3 um between p-tap rings or a p-tap ring and an n-well,
and 4.2 um from a deep n-well pocket to an n-well. Two n-wells on vdd stand
0.01 um apart, since a primitive will not touch what the cell holds, and a
strip of n-well over the span they share merges them. The gate-bias unit,
whose body is on level, and the replica, whose body is on env_ref, each sit
in a deep n-well pocket drawn by ``wake::guard_ring -type deep`` with its
n-well ring on vdd. The two pockets share their middle n-tap side, so their
deep n-wells merge. The reference pair and the level element, the nfet 0.42/8
with its gate on vg1, stand one over the other under the arrays.

.. list-table::
   :header-rows: 1

   * - shelf, top down
     - left
     - right
   * - 1 to 3
     - ctat_outputs_a, ctat_outputs_b, ctat_outputs_c
     -
   * - 4
     - ptat_mirror_a
     - startup_hold
   * - 5
     - ptat_mirror_b
     - ctat_gain
   * - 6
     - ctat_diode
     - ptat_copy
   * - 7
     - startup_inject
     -
   * - 8
     - ctat_sense
     - ctat_hold
   * - 9
     - gate_unit and replica in their pockets
     - startup_leak
   * - 10
     - ptat
     -

layout/bias_generator.rings names 22 ring sets, the two pockets, a ring for
each group and each array, and the vss ring around all of them. ``make
check-rings`` passes on the cell. The fault replica_pocket_deleted of
signoff/wake.toml removes the replica's pocket, and the check reports that
its n-tap ring on vdd is missing.

Free region
~~~~~~~~~~~

The cell leaves two rectangles free from met3 to met5 for the banks of the
block, each 1.2 um clear of the generator's own met3, met4 and met5.
``wake::free_region`` checks them as it draws and stores them in the cell's
property free_region, which the block's layout reads from the built
bias_generator.mag. The bounds are in um from the cell's origin, as the build
at 2e68b39 stores them.

.. list-table::
   :header-rows: 1

   * - rectangle
     - over
     - bounds
     - size
   * - 1
     - the arrays, above CG
     - 0.00, 70.53 to 45.31, 107.28
     - 45.31 x 36.75 um, 1,665 um2
   * - 2
     - the middle of the column, above CV
     - 54.22, 53.13 to 80.23, 107.28
     - 26.01 x 54.15 um, 1,408 um2

Area
~~~~

The build prints 88.70 x 120.22 um, 10,664 um2 inside the outer edge of the
vss ring. signoff's LVS reports 10,716 um2, the bounding box of the GDS.

.. list-table::
   :header-rows: 1

   * - part
     - drawn
   * - resistor arrays, 41 segments and six dummies
     - 4,796 um2 inside their rings, 4,861 um2 with their gaps
   * - transistor groups and pockets
     - 3,958 um2 and 336 um2 inside their rings, in a column of
       41.67 x 114.65 um and a stack of two under the arrays
   * - Miller bank and CG over the arrays, CV over the column
     - 1,065 um2, 859 um2 and 608 um2
   * - free region, over the arrays and the column
     - 3,073 um2

The earlier cell, on 104 segments of 0.35 x 50 um with three m3_1 banks, took
10,248 um2 and left nothing free above met2. The present cell is 416 um2
larger on the ground, since the split rows add rings and dummies and the
column packs less closely than shelves under a wide array, but it leaves
3,073 um2 on met3 to met5 to the block. The longer segment sheds segment
ends and halves the bodies, yet the arrays' area follows the resistance that
they hold. The sink line filter's shorter string and the level element give
up 22 lengths of 50 um between them.

Extraction
~~~~~~~~~~

signoff extracts the cell with its default "c" parasitics, and the loop,
bias_supply and bias_startup benches run on that netlist. Both of the cell's
own decks read source currents and ports only, because the extracted netlist
renumbers the devices, and the loop bench finds its nfet by its nets
(Loop stability). The resistor coefficients are restored inside signoff's
runs as on the schematic, since the restore finds every res_xhigh_po body in
whatever netlist it is given. A copy of the configuration that sets
``parasitics = "rc"`` on the cell gave, with ``signoff sim`` at commit 7d4692f,
the same figures as "c" under Extracted against schematic. The loop bench
read 59.0 degrees at tt with either, and the
start-up bench 318 us and 1,257 us at ss_cold with either. At commit 3d18420,
on two cores, the commands took 26 s against 4 s for the loop and 98 s
against 8 s for the start-up, extraction included. The runs at 7d4692f shared
their cores with other runs and were not timed. Nanoamperes drop nothing
across the wiring's resistance, so the cell keeps "c".

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/wake.toml loop bias_supply bias_startup -j 2`` at commit
09173b3 ran the three benches on the extracted netlist at every corner, and
the same command with ``--schematic`` on the schematic. Each cell gives the
extracted figure first. The detector current is the 11-unit row's over the
supply sweep at -40 C, 27 C and 125 C, the total is the highest over that
sweep, and the start-up time is the bias_startup bench's settled time for each
ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin
     - detector current
     - total, highest
     - start-up, 1 us ramp
     - start-up, 1 ms ramp
   * - tt
     - 59.0 / 61.7 degrees
     - 422.1 to 437.9 / 421.0 to 437.9 nA
     - 762.6 / 759.6 nA
     - 149 / 141 us
     - 739 / 679 us
   * - ss_cold
     - 67.3 / 71.2 degrees
     - 372.4 to 396.6 / 364.8 to 386.6 nA
     - 690.6 / 678.6 nA
     - 318 / 239 us
     - 1,257 / 1,124 us
   * - ff_hot
     - 59.4 / 61.0 degrees
     - 475.1 to 504.4 / 483.7 to 515.2 nA
     - 864.2 / 871.2 nA
     - 96 / 90 us
     - 530 / 557 us
   * - ff_hot_low
     - 60.5 / 62.2 degrees
     - as ff_hot
     - as ff_hot
     - 102 / 96 us
     - 655 / 658 us
   * - ss_hot_lowrc
     - 59.7 / 61.6 degrees
     - 523.1 to 542.4 / 510.4 to 530.0 nA
     - 930.3 / 915.3 nA
     - 103 / 96 us
     - 672 / 688 us
   * - ff_cold_highrc
     - 63.8 / 67.0 degrees
     - 348.2 to 361.6 / 354.3 to 369.6 nA
     - 639.9 / 644.2 nA
     - 216 / 228 us
     - 876 / 801 us

Every row of the cell passes on both netlists. The wiring's capacitance lowers
the phase margin by 1.6 to 3.9 degrees. It slows the start-up at ss_cold by
79 us after the 1 us ramp and by 133 us after the 1 ms ramp, which leaves
182 us and 243 us to the two rows. On the generator with the ten-segment
level string, at commit 3d18420, the margin fell by 1.1 to 3.2 degrees and
the start-up at ss_cold settled in 323 us and 1,261 us. The first drawn
floorplan of that generator, with the channel beside two columns, gave the
same supply figures to the last digit.

The detector current moves by up to 2.6% at the ss and ff corners, and the
cause is the kit's model bins rather than the layout. The reference unit's
size, 1/4, lies on the corner of four bins of the nfet model. ngspice picks
one bin for the size written as numbers, as the extracted netlist and the
bench's 11-unit row write it, and another for the size given through a
parameter, as the schematic takes it from sizing/sizes.spice. The two bins
agree at tt and differ by about 1 mV of gate voltage at 40 nA at ss and ff.
Copies of signoff's schematic deck with the sizes written as numbers matched
the extracted figures within 1 pA, once the extracted diffusions' junctions
were zeroed, so the extracted run, in which the reference and the row share a
bin, is the consistent one. At tt the two netlists agree within 2 pA at -40 C
and 27 C. At 125 C the extracted current is 0.26% higher from the leakage of
the drawn source and drain junctions, which the schematic does not carry.

Open items
----------

The pfet 10/10 on the sense drain adds nothing to the margin once the Miller
capacitor is in place. The attempts command runs attempt 5 without it
(patch without_hold), which gives 85.0 degrees at ss_cold, settles with both
ramps and draws the same 354 nA at ss_hot_lowrc. Attempt 4 without it (patch
sixteen_without_hold) gives 58.4 degrees against 57.5 degrees with it, settles
with both ramps and draws the same 439 nA at ss_hot_lowrc, 960 nA with the
detector row. The netlist keeps the pfet until the supply sweep without it has
run at every corner.

The cell leaves little of the block's area row to the detector core (Area).

The reference unit, M2 and M1 have sizes on the edges of the kit's model
bins, so a schematic and a netlist that write one size in different forms can
fall in different bins (Extracted against schematic). The block's schematic
gives M2 and the reference through the same parameters and is consistent with
itself, but its extracted netlist will fall in the other bin at ss and ff.

After a dip of the supply to 0 V at ss_cold the extracted block takes up to
3.1 ms to run again (Start-up, Supply dips), against 319 us from a dead
supply, because the start-up node keeps about half a volt. The 319 us is
``signoff sim signoff/wake.toml startup --corner ss_cold --at ramp=1u`` at
commit 7d4692f. A path that empties that node while the supply is down would
shorten it. No row of the specification asks for it, and the generator is
unchanged.
