Envelope detector
=================

The envelope detector turns the 868 MHz OOK carrier at its gate into a
baseband envelope at env. M1, eleven nfet_01v8 units in weak inversion with
their body on their source, is a source follower from vdd_det. M2, an
eleven-unit mirror of the bias generator's reference, sinks 440 nA from env,
and the MiM bank CF on env removes the carrier. Because the drain current of
M1 is exponential in its gate-source voltage while M2 holds it constant, the
mean of env rises with the square of the carrier amplitude. The bias generator
(doc/bias_generator.rst) sets the currents, the gate bias vg1 and env_ref, the
level of env without a carrier, taken from a one-unit replica of M1. The
netlist is spice/envelope_detector.spice, which instantiates
spice/bias_generator.spice. This page covers the schematic, since the layout is
not drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - vdd
     - supply, 1.2 V to 1.95 V, for the bias generator, the replica and the well ties
   * - vdd_det
     - drain of M1 alone, tied to vdd at the level above, so that the
       detector current can be measured after extraction
   * - vss
     - ground and substrate
   * - rf_in
     - gate of M1, AC-coupled from the off-chip network, biased from vg1 through RB
   * - env
     - envelope output
   * - env_ref
     - level of env without a carrier, from the replica

Circuit
-------

The sizes of M1, M2, the reference unit and CF are parameters of
sizing/sizes.spice, which ``python3 -m sizing`` writes and both schematics
include. The layout scripts read the same sizes from sizing/sizes.tcl.
tests/test_sizes_views.py fails when a netlist or layout script of the block
holds another size or count.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - role
   * - M1
     - eleven nfet_01v8 units of 3.64/0.5, body and source on env, drain on vdd_det
     - source follower
   * - M2
     - eleven nfet_01v8 units of 1/4 on sink_gate
     - 440 nA sink, 1:11 mirror of the reference unit
   * - CF
     - sixteen cap_mim_m3_1 units of 11.7 x 11.7 um from env to vss
     - envelope filter, about 4.5 pF
   * - RB
     - four res_xhigh_po segments of 0.35 x 50 um from vg1 to rf_in
     - gate bias, about 1.5 MOhm
   * - CR
     - three cap_mim_m3_1 units of 26 x 26 um from env_ref to vss
     - filter of env_ref, about 4.1 pF
   * - RG, CG
     - 26 segments from the reference diode to sink_gate, a 30 x 30 um MiM on sink_gate
     - low-pass of the gate line of M2 and of the replica's sink
   * - CV
     - a 30 x 30 um MiM on vg1
     - low-pass of vg1 ahead of RB and the replica's gate

RG, CG and CV sit in the bias generator, next to the branches that they
filter, so that sink_gate and vg1 leave the generator filtered. The
capacitances are the kit's 2 fF/um2 over (w + 0.15)(l + 0.15), and a segment
is about 368 kOhm at tt and 27 C in the kit's combined models.

The 1:11 mirror multiplies the noise current of the reference branch by
eleven. RG and CG, about 9.6 MOhm and 1.82 pF, give a time constant of 17.4 us
at tt and 27 C, a corner of 9.1 kHz. The restored resistor falls to 0.78 of its
27 C value at 125 C and by 15% more at its low corner, so the time constant
reaches about 11.5 us at ss_hot_lowrc.

The gate-bias branch drives vg1 through the 1/gm of its M1 unit and the
7.4 MOhm level resistor, about 8.2 MOhm, so CV sets a corner near 11 kHz on
vg1, which the replica's gate sees directly and the gate of M1 through RB.

RB and the coupling capacitor outside the block form a second low-pass for the
noise of vg1 and a high-pass for the carrier's baseband. RB is four segments so
that this corner sits near 11 kHz with a 10 pF coupling capacitor, a decade
below the 125 kHz OOK rate, while RB's own noise, whose integral is kT over the
coupling capacitance whatever RB is, falls mostly below that corner. A larger
RB would move it lower still at the cost of area and a slower settling of the
gate after start-up (RB times the coupling capacitance, 15 us here). The noise
bench of the transient work revisits the value.

Every bench of the block drives rf_in through the modelled off-chip network at
baseband, a 50 Ohm source behind a 10 pF coupling capacitor, and feeds vdd_det
from {vdd} through a 0 V source, whose current is the detector current. Each
bench that sets a current restores the temperature coefficients of
res_xhigh_po with benches/xhigh_restore.inc.

Operating point
---------------

The dc bench, benches/dc.sp, prints env, env_ref, their difference, the
detector current and the total supply current, and the two parts of env, the
gate-bias branch's level and the follower term. The figures below are
``signoff sim signoff/wake.toml dc --schematic --samples 0`` at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - env
     - env_ref
     - level
     - detector
     - total
   * - tt
     - 303.3 mV
     - 303.3 mV
     - 295.0 mV
     - 432 nA
     - 686 nA
   * - ss_cold
     - 354.4 mV
     - 354.4 mV
     - 351.4 mV
     - 376 nA
     - 571 nA
   * - ff_hot
     - 229.0 mV
     - 229.0 mV
     - 216.8 mV
     - 469 nA
     - 814 nA
   * - ff_hot_low
     - 217.3 mV
     - 217.3 mV
     - 210.2 mV
     - 454 nA
     - 783 nA
   * - ss_hot_lowrc
     - 239.7 mV
     - 239.7 mV
     - 233.6 mV
     - 504 nA
     - 852 nA
   * - ff_cold_highrc
     - 343.5 mV
     - 343.5 mV
     - 335.1 mV
     - 359 nA
     - 552 nA

Without mismatch env and env_ref agree within 1 uV at every corner, since the
replica runs at the density of an M1 unit with the same drain and body
voltages.

Mismatch
--------

The output_sigma row holds the spread of env over 40 fixed-seed mismatch
samples within 10 mV, and signoff runs the samples at every corner. env is the
level of the gate-bias branch, its 40 nA times the 7.4 MOhm level resistor,
plus the gate-source voltage of the gate-bias unit less that of M1. A current
error of the gate-bias branch therefore moves env by its share of about
300 mV, while the follower term carries only the threshold mismatch of one M1
unit against eleven. The dc bench prints both parts, and signoff's sample
summary gives the spread of each.

In the first form of the bias generator every pfet mirror unit was 4/2, and
env spread by 10.5 mV at ss_cold and 10.1 mV at ff_cold_highrc, over the row.
The level carried most of it, because each 40 nA output mirrors the four CTAT
output units of the loop with units of only 8 um2. The CTAT output units and
every CTAT unit of the summed reference and the gate-bias branch are now 8/4,
the same W/L at four times the area, which halves their threshold mismatch.
The PTAT units stay 4/2 and mirror the PTAT diodes of that size, and they carry
an eighth of each output.

.. list-table::
   :header-rows: 1

   * - bias generator
     - corner
     - env
     - level
     - follower term
     - env minus env_ref
     - detector current
   * - CTAT mirror in 4/2 units
     - tt
     - 8.45 mV
     -
     -
     - 3.70 mV
     - 25.5 nA
   * - CTAT mirror in 4/2 units
     - ss_cold
     - 10.5 mV
     -
     -
     - 3.67 mV
     - 26.3 nA
   * - CTAT mirror in 8/4 units, the netlist
     - tt
     - 5.74 mV
     -
     -
     - 3.70 mV
     - 23.4 nA
   * - CTAT mirror in 8/4 units, the netlist
     - ss_cold
     - 6.39 mV
     - 5.72 mV
     - 3.36 mV
     - 3.67 mV
     - 24.2 nA

Each figure is the spread of 40 samples in ``signoff sim signoff/wake.toml dc
--schematic`` at the corner named. The first two rows ran on the bias
generator before the change, whose dc bench did not yet print the level and
the follower term. signoff judges the row at tt, where ``signoff run
signoff/wake.toml`` gives 5.74 mV against the 10 mV limit. The spread of env
minus env_ref, 3.7 mV, is the replica's threshold mismatch against M1 and is
left to the slicer's offset handling. The detector current spreads by 5.5%,
mostly from the one reference unit against the eleven of M2.

Supply current
--------------

The supply bench, benches/supply.sp, sweeps vdd from 1.2 V to 1.95 V in
10 mV steps with the resistor coefficients restored, and signoff runs it at
-40 C, 27 C and 125 C. It prints the highest total supply current, summed at
each point of the sweep, and the least and greatest detector current. The
figures are ``signoff run signoff/wake.toml`` on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - total, highest at -40, 27, 125 C
     - detector, least
     - detector, greatest
   * - tt
     - 666.7, 689.5, 719.1 nA
     - 403.8 nA
     - 435.0 nA
   * - ss_cold
     - 586.0, 612.0, 652.3 nA
     - 369.1 nA
     - 386.7 nA
   * - ff_hot, ff_hot_low
     - 777.0, 796.1, 813.7 nA
     - 453.7 nA
     - 505.5 nA
   * - ss_hot_lowrc
     - 823.6, 850.7, 882.4 nA
     - 503.7 nA
     - 539.5 nA
   * - ff_cold_highrc
     - 552.3, 571.8, 599.6 nA
     - 330.8 nA
     - 358.9 nA

The highest total, 882.4 nA at ss_hot_lowrc and 125 C, leaves 12% to the
1000 nA row. The detector rows bound tt, where the current stays between
403.8 nA and 435.0 nA, and the stretch rows at every corner hold it between
330.8 nA and 539.5 nA against 308 nA and 572 nA. The current follows the
resistor corner more than the transistor corner. ff_hot and ff_hot_low differ
only in the supply, which the sweep covers.

tests/test_detector_benches.py holds the detector current against eleven
times the reference diode's current at tt and 27 C over the sweep. It reads
2.6% low, because the drains of M2 sit at env, about 0.24 V below the drain of
the diode, and the test allows 5%.

Bandwidth and supply rejection
------------------------------

The ac bench, benches/ac.sp, drives the far side of the modelled network and
takes the bandwidth from the transfer of rf_in to env, against its value at
1 kHz, where the follower's gain is -0.09 dB to -0.14 dB. The transfer from
the source instead would add the high-pass of RB and the coupling capacitor,
which still lifts the gate by a few percent between 100 kHz and 300 kHz, and
the envelope forms at the gate. The bench also drives vdd and vdd_det
together and prints the rejection at 125 kHz at env and at env minus env_ref.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, 1.2 and 1.95 V
     - 27 C, 1.2 and 1.95 V
     - 125 C, 1.2 and 1.95 V
   * - tt
     - 466, 476 kHz
     - 373, 382 kHz
     - 272, 281 kHz
   * - ss_cold
     - 365, 373 kHz
     - 295, 302 kHz
     - 220, 227 kHz
   * - ff_hot, ff_hot_low
     - 614, 627 kHz
     - 487, 499 kHz
     - 347, 358 kHz
   * - ss_hot_lowrc
     - 651, 664 kHz
     - 524, 536 kHz
     - 384, 395 kHz
   * - ff_cold_highrc
     - 344, 351 kHz
     - 273, 280 kHz
     - 198, 205 kHz

The bandwidth stays between 198 kHz and 664 kHz against 150 kHz to 1000 kHz
(``signoff run signoff/wake.toml``). The pole follows I/(n UT), so it falls as
the temperature rises. With its body on env, M1 presents gm alone as its
source conductance, and tests/test_detector_benches.py holds the bandwidth at
tt and 27 C against (gm of M1 plus the output conductances of M1 and M2) over
2 pi times CF plus the gate capacitance of M1. That hand figure is 380.6 kHz
against 379.6 kHz simulated, and gm plus gmbs, the conductance with the body
on vss, would give 473 kHz and fail the test.

.. list-table::
   :header-rows: 1

   * - corner
     - rejection at env
     - at env minus env_ref
     - least at env minus env_ref over supply and temperature
   * - tt
     - 41.6 dB
     - 26.8 dB
     - 21.6 dB at -40 C, 1.95 V
   * - ss_cold
     - 48.3 dB
     - 32.7 dB
     - 25.0 dB at -40 C, 1.95 V
   * - ff_hot
     - 43.2 dB
     - 32.2 dB
     - 17.8 dB at -40 C, 1.95 V
   * - ff_hot_low
     - 45.4 dB
     - 35.4 dB
     - 17.8 dB at -40 C, 1.95 V
   * - ss_hot_lowrc
     - 47.3 dB
     - 34.5 dB
     - 16.8 dB at -40 C, 1.95 V
   * - ff_cold_highrc
     - 41.0 dB
     - 25.9 dB
     - 25.9 dB at -40 C, 1.95 V

The first two columns are at each corner's own supply and temperature, from
``signoff sim signoff/wake.toml ac --schematic``, and the psrr stretch row
holds the first, at least 41.0 dB against 20 dB. The replica rejects the
supply less well than env, and env minus env_ref falls to 16.8 dB at
ss_hot_lowrc with -40 C and 1.95 V. No row bounds it, and the slicer will see
it.

Start-up
--------

The start-up bench, benches/startup.sp, computes the block's operating point
at the corner's supply and then ramps vdd from 0 V with every node at 0 V
(uic), so that no DC solution can serve as the starting state. The ramp is a
parameter of the deck, and the rows run it at 1 us and 1 ms, each followed by
1 ms. The error of each current is the mean of the last 100 us against the
operating point, and the settling time runs from the start of the ramp to the
last time either current leaves the 5% band. A block that stays dead never
enters the band, prints no settling time and fails its rows. The run
integrates with Gear, since the trapezoidal rule rang on the supply current
from step to step and moved the settling time with no change in the circuit.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - startup_detector
     - startup.det_error_pct
     - -5% to 5%, both ramps
   * - startup_total
     - startup.total_error_pct
     - -5% to 5%, both ramps
   * - startup_settle_fast
     - startup.settled_us
     - at most 500 us after the start of a 1 us ramp
   * - startup_settle_slow
     - startup.settled_us
     - at most 1500 us after the start of a 1 ms ramp

The settling bounds lie 500 us after the end of each ramp, about twice the
slowest schematic figure, which leaves room for the extracted netlist's
capacitance and still fails a start-up that waits on a node charged by
leakage. The figures are ``signoff sim signoff/wake.toml startup --schematic
--at ramp=1u,1m``.

.. list-table::
   :header-rows: 1

   * - corner
     - detector
     - total
     - settled after 1 us ramp
     - settled after 1 ms ramp
   * - tt
     - 432.3 nA
     - 685.9 nA
     - 181 us
     - 716 us
   * - ss_cold
     - 376.0 nA
     - 571.3 nA
     - 268 us
     - 1153 us
   * - ff_hot
     - 468.6 nA
     - 813.7 nA
     - 140 us
     - 511 us
   * - ff_hot_low
     - 453.7 nA
     - 783.2 nA
     - 152 us
     - 676 us
   * - ss_hot_lowrc
     - 503.7 nA
     - 851.9 nA
     - 149 us
     - 739 us
   * - ff_cold_highrc
     - 358.9 nA
     - 552.3 nA
     - 237 us
     - 823 us

Both currents end within 0.01% of the operating point at every corner and
with both ramps. The detector current is the last to come up, because the
gate of M1 charges through RB and the coupling capacitor and sink_gate through
RG and CG.

Loop inside the block
---------------------

The loop_block bench runs the loop-break code of the bias generator
(benches/bias_loop.py, doc/bias_generator.rst) on the whole block, so that
the CTAT loop is judged with the core's load and the modelled network. It
reaches the 1/1 nfet through the generator's instance on the schematic, and
by the flattened net names after extraction. Its row,
loop_block_phase_margin, needs at least 45 degrees.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at DC
     - unity gain
     - phase margin
     - gain margin
   * - tt
     - 60.2 dB
     - 34.6 kHz
     - 58.7 degrees
     - 19.4 dB
   * - ss_cold
     - 63.4 dB
     - 32.3 kHz
     - 67.5 degrees
     - 20.0 dB
   * - ff_hot
     - 52.9 dB
     - 29.9 kHz
     - 59.3 degrees
     - 23.3 dB
   * - ff_hot_low
     - 52.5 dB
     - 29.5 kHz
     - 60.6 degrees
     - 25.6 dB
   * - ss_hot_lowrc
     - 54.1 dB
     - 33.3 kHz
     - 59.9 degrees
     - 25.4 dB
   * - ff_cold_highrc
     - 63.2 dB
     - 31.2 kHz
     - 63.3 degrees
     - 17.4 dB

The figures are ``signoff sim signoff/wake.toml loop_block --schematic``. The
core moves the margin by less than 0.1 degree from the generator's own loop
bench.

Crossings
---------

The specification's ranges allow process and resistor corners beyond the
lock's six. ``python3 -m sizing.bias block_crossings`` runs the dc and start-up
benches, without mismatch, at ss and sf with low resistors and capacitors at
125 C and 1.2 V, and at ff and fs with high ones at -40 C and 1.95 V. Two of
them are corners of the lock already and agree with signoff's runs. It writes
build/bias_work/block_crossings.txt; CI does not run it.

.. list-table::
   :header-rows: 1

   * - crossing
     - env
     - detector
     - total
     - settled after 1 us and 1 ms ramps
   * - ss, low, 125 C, 1.2 V (ss_hot_lowrc)
     - 239.7 mV
     - 503.7 nA
     - 851.9 nA
     - 149 us, 739 us
   * - sf, low, 125 C, 1.2 V
     - 207.4 mV
     - 431.7 nA
     - 750.4 nA
     - 156 us, 722 us
   * - ff, high, -40 C, 1.95 V (ff_cold_highrc)
     - 343.5 mV
     - 358.9 nA
     - 552.3 nA
     - 237 us, 823 us
   * - fs, high, -40 C, 1.95 V
     - 375.9 mV
     - 393.8 nA
     - 603.1 nA
     - 236 us, 791 us

The block starts and settles within the start-up rows' bounds at every
crossing, and its currents stay inside the current rows at the crossing's one
supply, which is not the sweep that those rows call for.
doc/bias_generator.rst gives the supply sweep of the bias generator at the sf
and fs crossings. At sf with low resistors env sits at 207 mV, about 60 mV
above the 148 mV that M2 needs to saturate at 125 C in the report of
``python3 -m sizing``.

Open items
----------

The layout is not drawn, so every row stands open in signoff/pending with its
schematic figure beside it. The tran and noise benches, the post-filter and
the final value of RB follow with the transient work. The area of the
filters is larger than the first budget: RG and RB add 30 segments, and CG,
CV and CR take about 4,200 um2 of MiM, which the block layout places over the
resistor arrays.
