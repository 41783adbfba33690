Bias generator
==============

The bias generator sums a PTAT current from a beta multiplier and a CTAT
current from the gate-source voltage of an nfet across a resistor, and mirrors
the sum into the reference unit of the sink row, a gate-bias branch and a
replica. Low-pass filters on the reference unit's gate line and on vg1 keep
the noise of those branches out of M2 and the gate of M1. All resistors are
0.35 x 50 um segments of res_xhigh_po_0p35 from one array, so that the ratios
of the three resistors track. The netlist is
spice/bias_generator.spice, and the block around it is described in
doc/envelope_detector.rst. The layout is drawn from the library's primitives
and signed off alone (Layout).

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

Each pfet mirror unit carries about 5 nA. The PTAT units are 4/2, and the
CTAT units that carry current out of the loop are 8/4, the same W/L at four
times the area, for the output mismatch that doc/envelope_detector.rst
explains under Mismatch. Each 40 nA output holds eight units, one PTAT and
seven CTAT.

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
       pfet 4/2 units, four pfet 8/4 units driving the resistor, pfet 10/10 as a
       capacitor on the sense drain
     - 20 nA in the resistor, 40 nA in the sense stage, 20 nA in the 1/1
       nfet
   * - Miller compensation
     - 30 x 30 um cap_mim_m3_1 (about 1.9 pF) in series with four segments
       (1.5 MOhm) from the sense drain to the top of the CTAT resistor
     - none
   * - summed reference
     - one PTAT and seven CTAT pfet units into the nfet 1/4 reference unit,
       diode-connected on reference_gate
     - 40 nA
   * - sink line filter
     - 26 segments (9.6 MOhm) from reference_gate to sink_gate and a
       30 x 30 um cap_mim_m3_1 (1.82 pF) on sink_gate, 17.4 us at tt and 27 C
     - none
   * - gate bias
     - one PTAT and seven CTAT pfet units into one M1 unit (nfet 3.64/0.5,
       body on its source, diode-connected) over 20 segments (7.4 MOhm), a
       30 x 30 um cap_mim_m3_1 on vg1
     - 40 nA
   * - replica
     - one M1 unit from vdd, gate on vg1, body and source on env_ref, sunk by
       one M2 unit on the filtered sink_gate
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
unit run at the same current density. Level element compares it with
other elements.

The loop has 52 dB to 64 dB of gain (Loop stability) and three slow nodes,
the sense drain, the pfet diode and the top of the resistor. The Miller
capacitor makes the sense drain dominant and moves the pole at the top of the
resistor out. That pole splitting needs the sense stage's gm to exceed the
output side's, so the sense stage runs eight units, twice the current of the
output units. The four segments in series with the capacitor exceed 1/gm of
the sense stage, which the study under Results gives as 0.59 MOhm at ff_hot
and 125 C to 1.35 MOhm at ss_cold and -40 C, and so place its zero in the
left half plane. The four-unit diode raises the pole of ctat_gate, which
carries the gates of the four diode units and eighteen 8/4 units. The 8/4
units put four times their gate capacitance on that node, which took the
phase margin from 74 to 81.5 degrees down to 58.7 to 67.5 degrees (Loop
stability).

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
     - -15.7%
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
     - 40.6 nA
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

``python3 -m sizing.bias study`` runs benches/bias_supply.sp,
benches/bias_loop.py and benches/bias_startup.sp at every corner of
signoff/wake.limits.toml, each with the restore. It writes
build/bias_work/study.txt and keeps each run under build/bias_work/supply,
build/bias_work/loop and build/bias_work/startup. A corner sets the process,
res and cap models, and the supply sweep runs from 1.2 V to 1.95 V in 10 mV
steps at -40 C, 27 C and 125 C at each one. The detector figure is the current
of an 11-unit 1/4 nfet row on sink_gate with its drain at 0.3 V. The total is
the generator's supply current plus the detector row's current, summed at each
point of the sweep, and the table gives its highest value.

.. list-table::
   :header-rows: 1

   * - corner
     - reference
     - detector
     - bias, highest
     - total, highest
     - env_ref
   * - tt
     - 37.6 to 40.7 nA
     - 408 to 434 nA
     - 302 nA
     - 722 nA
     - 223 to 358 mV
   * - ss_cold
     - 34.4 to 36.1 nA
     - 364 to 377 nA
     - 272 nA
     - 647 nA
     - 229 to 366 mV
   * - ff_hot
     - 42.3 to 47.2 nA
     - 468 to 511 nA
     - 345 nA
     - 827 nA
     - 217 to 351 mV
   * - ff_hot_low
     - 42.3 to 47.2 nA
     - 468 to 511 nA
     - 345 nA
     - 827 nA
     - 217 to 351 mV
   * - ss_hot_lowrc
     - 47.0 to 50.5 nA
     - 496 to 526 nA
     - 364 nA
     - 874 nA
     - 240 to 374 mV
   * - ff_cold_highrc
     - 30.8 to 33.6 nA
     - 342 to 366 nA
     - 258 nA
     - 610 nA
     - 207 to 343 mV

The detector current stays within 308 nA to 572 nA at every corner,
temperature and supply. The highest total is 874 nA, at ss_hot_lowrc and
125 C, which leaves 12% to the 1000 nA row. ff_hot and ff_hot_low differ only
in their supply, which the sweep covers, so their rows agree. The headroom
above vg1 is at least 286 mV.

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
     - 40.32 nA
     - 86 us
     - 631 nA
   * - tt
     - 1 ms
     - 40.32 nA
     - 627 us
     - 2 nA
   * - ss_cold
     - 1 us
     - 35.31 nA
     - 155 us
     - 13 nA
   * - ss_cold
     - 1 ms
     - 35.31 nA
     - 1042 us
     - 2 nA
   * - ff_hot
     - 1 us
     - 43.57 nA
     - 59 us
     - 1231 nA
   * - ff_hot
     - 1 ms
     - 43.57 nA
     - 435 us
     - 1 nA
   * - ff_hot_low
     - 1 us
     - 42.25 nA
     - 66 us
     - 140 nA
   * - ff_hot_low
     - 1 ms
     - 42.25 nA
     - 621 us
     - below 0.5 nA
   * - ss_hot_lowrc
     - 1 us
     - 46.97 nA
     - 66 us
     - 89 nA
   * - ss_hot_lowrc
     - 1 ms
     - 46.97 nA
     - 658 us
     - below 0.5 nA
   * - ff_cold_highrc
     - 1 us
     - 33.57 nA
     - 135 us
     - 925 nA
   * - ff_cold_highrc
     - 1 ms
     - 33.57 nA
     - 720 us
     - 5 nA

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
corners.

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
     - 40.2 to 45.9 nA
     - 436.9 to 488.6 nA
     - 334 nA
     - 785 nA
     - 207 to 341 mV
   * - sf
     - high
     - 29.3 to 32.6 nA
     - 318.3 to 346.8 nA
     - 249 nA
     - 578 nA
     - 197 to 334 mV
   * - fs
     - low
     - 49.0 to 51.9 nA
     - 528.7 to 554.3 nA
     - 375 nA
     - 918 nA
     - 250 to 383 mV
   * - fs
     - high
     - 36.0 to 37.3 nA
     - 383.1 to 399.7 nA
     - 280 nA
     - 680 nA
     - 239 to 376 mV

These crossings come closer to the current rows than any corner of the lock.
The total reaches 918 nA at fs with low resistors and 125 C, 8% under
1000 nA. The detector current falls to 318.3 nA at sf with high resistors and
125 C, 3.3% above 308 nA, and rises to 554.3 nA at fs with low resistors and
27 C, 3.1% under 572 nA. The headroom above vg1 falls to 262 mV at fs with low
resistors and -40 C.

Level element
-------------

The level element carries the gate-bias branch's 40 nA from level to vss, and
env_ref follows the voltage across it. The study set the present string and
the string of ten 0.35 x 100 um segments that is to replace it against
elements with fewer segments or none. ``python3 -m sizing.level`` writes a
copy of the generator for each candidate into build/level_study, together with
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

The nfet 1/20 over four segments beats the 10-segment string on the level,
its drift and the spread, with 4 segments in place of 10. Its env_ref stays
within 283.9 mV to 352.9 mV against 207.1 mV to 373.8 mV, rises by 31.5 mV
from -40 C to 125 C against the string's fall of 123.9 mV, and env spreads by
3.29 mV at tt against 5.74 mV. It is the
recommended level element, and these lines take the place of the Xrlevel
lines::

   Xlevel_gate0 level vg1 level_source vss sky130_fd_pr__nfet_01v8 w=1 l=20
   Xrlevel0 level_source rlevel_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
   Xrlevel1 rlevel_1 rlevel_2 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
   Xrlevel2 rlevel_2 rlevel_3 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100
   Xrlevel3 rlevel_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

Two 1/20 units over five segments hold env_ref flatter, 3.1 mV higher at
125 C than at -40 C, for one segment more and a spread of 3.86 mV.

``signoff sim build/level_study/gated_1x20_resistor_4x100/wake.toml dc supply
ac startup loop_block loop bias_supply bias_startup --schematic -j 2`` met
every row that these benches feed on the recommended copy. The highest total
is 888.6 nA at ss_hot_lowrc and 125 C, the detector current at tt stays within
408.9 nA to 434.6 nA, the bandwidth within 184.6 kHz to 606.0 kHz, and the
start-up at ss_cold settles in 252.7 us and 1,137 us. The loop margins move by
less than 0.1 degree. The least rejection at env minus env_ref is 20.6 dB, at
ss_hot_lowrc with -40 C and 1.95 V, against 20.3 dB with the string as drawn.
``signoff sim build/level_study/gated_1x20_resistor_4x100/wake.toml noise
--schematic -j 2`` gives 89.0 uV at env and 107.1 uV at env minus env_ref at
tt, against 94.3 uV and 107.3 uV for the 10-segment string. The tran,
tran_noisy and supply_dip benches, the crossed corners and the layout were not
run with the candidate.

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
are the loop table of ``python3 -m sizing.bias study``.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at DC
     - unity gain
     - phase margin
     - phase at -180 degrees
     - gain margin
   * - tt
     - 60.2 dB
     - 34.6 kHz
     - 58.7 degrees
     - 163 kHz
     - 19.4 dB
   * - ss_cold
     - 63.4 dB
     - 32.3 kHz
     - 67.5 degrees
     - 210 kHz
     - 20.0 dB
   * - ff_hot
     - 52.9 dB
     - 29.9 kHz
     - 59.4 degrees
     - 173 kHz
     - 23.3 dB
   * - ff_hot_low
     - 52.5 dB
     - 29.4 kHz
     - 60.7 degrees
     - 205 kHz
     - 25.6 dB
   * - ss_hot_lowrc
     - 54.1 dB
     - 33.3 kHz
     - 60.0 degrees
     - 229 kHz
     - 25.3 dB
   * - ff_cold_highrc
     - 63.2 dB
     - 31.2 kHz
     - 63.3 degrees
     - 142 kHz
     - 17.4 dB

signoff runs the same bench on the cell's extracted netlist, where the margin
is 0.9 to 3.2 degrees lower than on the schematic (Extracted against schematic).

The loop was found in the attempts below, made on the netlist as it stood
before the 8/4 CTAT units and the filters. That netlist is kept as
sizing/attempts/loop_study.spice. ``python3 -m sizing.bias attempts`` applies
each patch of sizing/attempts to a copy of it and runs the loop bench and
benches/bias_startup.sp on it at ss_cold, and benches/bias_supply.sp at
ss_hot_lowrc, where the netlist draws its highest bias current. The last two
rows are loop_study.spice as it stands and the present netlist. It writes
build/bias_work/attempts.txt and keeps each copy and its runs under
build/bias_work/attempts. The operating point at ss_cold is 35.24 nA for the
first three rows, 35.22 nA for the next three and 35.31 nA for the netlist.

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
     - as 5, with the CTAT output units in 8/4 and the filters of sink_gate and vg1
     - 67.5 degrees
     - 35.31 nA
     - 35.31 nA
     - 364 nA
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
``signoff sim signoff/wake.toml dc --schematic --corner tt --samples 2``
with its seed set to 70039, the two lines of
benches/operating_point.inc that set the search removed, the rails check
left to print without ending the run, and ``print all`` and ``show m`` added
after the operating point.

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
     - 471 to 511 us
     - 1,800 to 1,920 us
     - 71 to 72 us
     - 66 to 67 us
   * - 0 V
     - 100 us
     - 333 to 353 us
     - 2,852 to 2,998 us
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
core creeps up for hundreds of microseconds before it takes over. Under seed
70039 on the schematic the node was at 0.27 V at the end of a 10 us dip to
0 V and at 0.41 V after the return, and under seed 70008 on the extracted
block at 0.40 V and 0.58 V, where the wiring adds coupling to vdd. These
figures are the same decks run for 3 ms and 20 ms with the node saved, in
ngspice's default mode. The
leak that clears the node draws next to nothing at -40 C. No row of the
specification judges a dip, and the start-up rows start from a dead supply.

The recovery figure was held at these two points against the saved
waveforms, where the last sample outside the band fell at 535.9 us and
1,758.5 us after the return against 536.9 us and 1,759.5 us that the bench
printed for the same decks in the same mode, one time step apart.

Layout
------

layout/bias_generator.tcl draws the cell from the library's primitives and
reads the sizes of the gate-bias unit, the replica and the reference unit from
sizing/sizes.tcl. ``make build/gds/bias_generator.gds`` builds it and prints
its area and that of its parts. The resistor arrays stand side by side along
the top of the cell with the MiM banks over them, the transistor groups fill
two shelves below, and a p-tap ring on vss surrounds the whole.

The three arrays use the 0.35 x 50 um segment in one orientation with a
dummy at each end, so that the ratios of the PTAT, CTAT, level and Miller
resistors track. The three 30 x 30 um banks stand side by side over the upper
part of the arrays, each with its met2 shield on vss beneath it.

.. list-table::
   :header-rows: 1

   * - array
     - segments
     - resistors, from first to last
     - bank over it
   * - miller
     - 49
     - Miller resistor (4) from ctat_miller to ctat_top, CTAT resistor (45)
       from ctat_top to vss
     - Miller capacitor, ctat_drive over ctat_miller
   * - gate
     - 26
     - sink line filter from reference_gate to sink_gate
     - Xcgate, sink_gate over vss
   * - level
     - 29
     - PTAT resistor (9) from ptat_source to vss, level resistor (20) from vss
       to level
     - Xcvg1, vg1 over vss

The Miller bank's bottom plate is the only one off vss, and it drops on met3
straight onto the ctat_miller track of its own array.

Below the banks, over the lower part of the arrays, a band of horizontal met4
lines carries every net, one line a net. Each track, ring, shield and bus
reaches its line on a vertical met3 stub, which may cross any row, since the
rows use met2 and below. A bank's bus comes down on a met4 strap from its own
top plate and turns to met3 only 1.2 um below the bottom plate, the kit's
spacing from a bottom plate to other met3. The ports are labelled on their
met4 lines in the schematic's order.

The start-up node's line lies at the band's lower edge beside vss, and its
stubs keep 1 um from those of every other net but vss. In an earlier shelf
floorplan its stubs ran beside ctat_gate's, the extracted coupling to
ctat_gate was 9.1 fF, and the extracted generator took 369 us to settle after
the 1 us ramp at ss_cold. The 1 um brings that coupling to 2.1 fF.

The transistor groups sit each inside its own tap ring. A packer in the
script places them on the two shelves, each group as close to its neighbours
as their kinds allow: 0.3 um between p-tap rings or a p-tap ring and an
n-well, 1.3 um between n-wells and 4.2 um from a deep n-well pocket to an
n-well. The gate-bias unit, whose body is on level, and the replica, whose
body is on env_ref, each sit in a deep n-well pocket drawn by
``wake::guard_ring -type deep`` with its n-well ring on vdd. The two pockets
share their middle n-tap side, so their deep n-wells merge.

.. list-table::
   :header-rows: 1

   * - group
     - primitive
     - devices
   * - gate_unit, replica
     - ``wake::device`` in a deep n-well pocket
     - one M1 unit each
   * - reference
     - ``wake::pair``
     - the reference unit and the replica's sink, nfet 1/4
   * - ptat
     - ``wake::pair``
     - the beta multiplier's nfet 2/2 diode and its eight wide units
   * - ctat_sense, ctat_gain
     - ``wake::device``
     - eight nfet 10/1 units, the nfet 1/1
   * - startup_hold, startup_leak
     - ``wake::device``
     - the nfet 5/5 capacitor without dummies, the nfet 0.42/2 held off
   * - ptat_mirror
     - ``wake::mirror_row``
     - the pfet diode and its outputs to ptat_bias and to the sense drain
   * - ptat_copy, ctat_diode
     - ``wake::pair``
     - the PTAT units to reference_gate and vg1, the four-unit diode with the
       start-up's PTAT unit
   * - ctat_outputs
     - ``wake::mirror_row -reference 0 -counts {4 7 7}``
     - the eighteen 8/4 CTAT units to ctat_top, reference_gate and vg1
   * - ctat_hold, startup_inject
     - ``wake::device``
     - the pfet 10/10 capacitor without dummies, the pfet 0.42/8 injector

layout/bias_generator.rings names 22 ring sets, the two pockets, a ring for
each group and each array, and the vss ring around all of them. ``make
check-rings`` passes on the cell. The fault replica_pocket_deleted of
signoff/wake.toml removes the replica's pocket, and the check reports that
its n-tap ring on vdd is missing.

Area
~~~~

The build prints 101.97 x 100.50 um, 10,248 um2 inside the outer edge of the
vss ring. signoff's LVS reports 10,299 um2, the bounding box of the GDS.

.. list-table::
   :header-rows: 1

   * - part
     - drawn
     - estimate of the plan
   * - resistor arrays
     - 5,559 um2 for 104 segments inside their rings, 5,761 um2 with the gaps
       that the banks' width needs
     - about 5,300 um2 at the plan's 51 um2 a segment
   * - MiM banks and the met4 band
     - over the arrays
     - over the arrays
   * - transistor groups and pockets
     - 3,385 um2 and 336 um2 inside their rings, on shelves of 4,163 um2
     - about 3,000 um2 for the whole block's rows, pockets, rings and routing
   * - vss ring and its spacing
     - 324 um2
     -

The plan's estimate for the generator's parts comes to about 8,300 um2, and
the cell exceeds it by 1,950 um2. The arrays and the groups inside their own
rings already take 9,482 um2, so no packing of the present groups brings the
cell near 9,000 um2. That would need rows that share a ring side, or a closer
ring inside each row, both options that the library does not have. For the
block's area row of 15,000 um2 the cell leaves 4,752 um2 to the detector core,
in which CF alone takes 3,245 um2.

Extraction
~~~~~~~~~~

signoff extracts the cell with its default "c" parasitics, and the loop,
bias_supply and bias_startup benches run on that netlist. Both of the cell's
own decks read source currents and ports only, because the extracted netlist
renumbers the devices, and the loop bench finds its nfet by its nets
(Loop stability). The resistor coefficients are restored inside signoff's
runs as on the schematic, since the restore finds every res_xhigh_po body in
whatever netlist it is given. A copy of the configuration that sets
``parasitics = "rc"`` on the cell gave the same figures with ``signoff sim``.
The loop bench read 56.90 degrees at tt against 56.89 degrees with "c", in
32 s against 4 s, and the start-up bench 296 us and 1,228 us at ss_cold with
either, in 92 s against 10 s. Nanoamperes
drop nothing across the wiring's resistance, so the cell keeps "c".

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/wake.toml loop bias_supply bias_startup -j 3`` ran the
three benches on the extracted netlist at every corner, and the same command
with ``--schematic`` on the schematic. Each cell gives the extracted figure
first. The detector current is the 11-unit row's over the supply sweep at
-40 C, 27 C and 125 C, the total is the highest over that sweep, and the
start-up time is the bias_startup bench's settled time for each ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin
     - detector current
     - total, highest
     - start-up, 1 us ramp
     - start-up, 1 ms ramp
   * - tt
     - 56.9 / 58.7 degrees
     - 408.8 to 433.8 / 407.7 to 433.8 nA
     - 725.4 / 722.4 nA
     - 141 / 135 us
     - 720 / 675 us
   * - ss_cold
     - 64.3 / 67.5 degrees
     - 373.5 to 386.3 / 364.1 to 377.3 nA
     - 658.2 / 646.5 nA
     - 296 / 238 us
     - 1,228 / 1,124 us
   * - ff_hot
     - 58.5 / 59.4 degrees
     - 459.3 to 501.8 / 467.6 to 511.4 nA
     - 820.6 / 827.3 nA
     - 88 / 84 us
     - 507 / 544 us
   * - ff_hot_low
     - 59.7 / 60.7 degrees
     - as ff_hot
     - as ff_hot
     - 96 / 91 us
     - 645 / 649 us
   * - ss_hot_lowrc
     - 58.8 / 60.0 degrees
     - 508.6 to 538.2 / 496.2 to 525.9 nA
     - 888.6 / 873.9 nA
     - 97 / 91 us
     - 659 / 681 us
   * - ff_cold_highrc
     - 60.9 / 63.3 degrees
     - 335.8 to 357.6 / 341.6 to 365.5 nA
     - 606.1 / 610.2 nA
     - 222 / 218 us
     - 855 / 798 us

Every row of the cell passes on both netlists. The wiring's capacitance lowers
the phase margin by 0.9 to 3.2 degrees and slows the start-up at ss_cold by
up to 104 us, still 204 us inside its row. The first drawn floorplan, with
the channel beside two columns, gave the same supply figures to the last
digit.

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
bin, is the consistent one. At tt the two netlists agree within 1 pA at -40 C
and 27 C. At 125 C the extracted current is 0.27% higher from the leakage of
the drawn source and drain junctions, which the schematic does not carry.

Open items
----------

The pfet 10/10 on the sense drain adds nothing to the margin once the Miller
capacitor is in place. The attempts command runs attempt 5 without it
(patch without_hold), which gives 85.0 degrees at ss_cold, settles with both
ramps and draws the same 354 nA at ss_hot_lowrc. Attempt 4 without it
(patch sixteen_without_hold) converged to a non-physical point in the supply
sweep at ss_hot_lowrc and 27 C, drawing 1.6 mA from the supply. The netlist
keeps the pfet until the supply sweep without it has run at every corner.

The cell leaves little of the block's area row to the detector core (Area).

The reference unit, M2 and M1 have sizes on the edges of the kit's model
bins, so a schematic and a netlist that write one size in different forms can
fall in different bins (Extracted against schematic). The block's schematic
gives M2 and the reference through the same parameters and is consistent with
itself, but its extracted netlist will fall in the other bin at ss and ff.

After a dip of the supply to 0 V at ss_cold the extracted block takes up to
3.0 ms to run again (Start-up, Supply dips), against 308 us from a dead
supply, because the start-up node keeps about half a volt. A path that empties
that node while the supply is down would shorten it. No row of the
specification asks for it, and the generator is unchanged.
