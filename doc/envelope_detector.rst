Envelope detector
=================

The envelope detector turns the 868 MHz OOK carrier at its gate into a
baseband envelope at env. M1, eleven nfet_01v8 units in weak inversion with
their body on their source, is a source follower from vdd_det. M2, an
eleven-unit mirror of the bias generator's reference, sinks 440 nA from the
detector node, and the MiM bank CF there removes the carrier. Because the
drain current of M1 is exponential in its gate-source voltage while M2 holds it
constant, the mean of the detector node rises with the square of the carrier
amplitude. A post-filter carries it to env and takes out what is left of the
carrier. The bias generator
(doc/bias_generator.rst) sets the currents, the gate bias vg1 and env_ref, the
level of env without a carrier, taken from a one-unit replica of M1. The
netlist is spice/envelope_detector.spice, which instantiates
spice/bias_generator.spice, and layout/envelope_detector.tcl draws the block
(Layout).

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
     - envelope output, behind the post-filter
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
     - eleven nfet_01v8 units of 3.64/0.5, body and source on the detector node, drain on vdd_det
     - source follower
   * - M2
     - eleven nfet_01v8 units of 1/4 on sink_gate
     - 440 nA sink, 1:11 mirror of the reference unit
   * - CF
     - two stacked MiM sites of 22 x 20.26 um from the detector node to vss
     - envelope filter, 3.48 pF
   * - RP, CP
     - one res_xhigh_po segment of 0.35 x 1.5 um to env, one stacked MiM site of 22 x 4.54 um on env
     - post-filter, about 11 kOhm and 0.40 pF
   * - RB
     - two res_xhigh_po segments of 0.35 x 50 um from vg1 to rf_in
     - gate bias, about 0.73 MOhm
   * - CR
     - two stacked MiM sites of 20.4 x 25.8 um from env_ref to vss
     - filter of env_ref, 4.10 pF
   * - RG, CG
     - eight res_xhigh_po segments of 0.35 x 100 um from the reference diode to sink_gate, two stacked MiM sites of 19 x 20 um on sink_gate
     - low-pass of the gate line of M2 and of the replica's sink
   * - CV
     - two stacked MiM sites of 13.5 x 17.5 um on vg1
     - low-pass of vg1 ahead of RB and the replica's gate

RG, CG and CV sit in the bias generator, next to the branches that they
filter, so that sink_gate and vg1 leave the generator filtered. Each stacked
site is an m3_1 unit of the size given under an m3_2 unit 1.64 um narrower
(Row primitives, Stacked banks). The capacitances of CF, CR and CP are the
kit's 2 fF/um2 over (w + 0.15)(l + 0.15) for both units of each site, and
those of CG and CV are the kit model's values for their stacked units (bias
generator notes, Circuit). A 0.35 x 50 um segment of RB is about
368 kOhm at tt and 27 C in the kit's combined models, and a 0.35 x 100 um
segment of the generator 733.7 kOhm with the temperature coefficients
restored.

The 1:11 mirror multiplies the noise current of the reference branch by
eleven. RG and CG, 5.87 MOhm and 2.95 pF, give a time constant of 17.4 us at
tt and 27 C, a corner of 9.1 kHz. At ss_hot_lowrc and 125 C, with the
coefficients restored, RG falls to 3.99 MOhm and CG to 2.60 pF, so the time
constant falls to 10.4 us. These values come from decks of the two parts
alone at commit 7d4692f, which are not kept.

The level nfet of the gate-bias branch holds vg1, its gate, at its
gate-source voltage above the four segments in its source (Bias generator,
Level element). vg1 therefore sees the nfet's 1/gm plus the segments raised
by its body effect, 5.0 MOhm at tt and 27 C, and CV's 1.81 pF sets a corner
near 17 kHz on vg1, which the replica's gate sees directly and the gate of M1
through RB. An ac run of the generator alone at commit 37cf754, in a deck that
is not kept, gives both figures.

RB and the coupling capacitor outside the block form a second low-pass for the
noise of vg1, near 22 kHz with a 10 pF coupling capacitor at tt. The
high-pass that the carrier's baseband sees at the gate lies well below
22 kHz, because below the corner of vg1 the 5.0 MOhm of vg1 itself adds to
RB. RB's value comes from the noise study below.
Its own noise at the gate integrates to kT over the coupling capacitance
whatever its value, and stays near a fifth of M1's density. A larger RB filters
the noise of vg1 at env but not at env_ref, whose replica takes vg1 directly,
so env minus env_ref, which the slicer sees, grows with RB. RB is therefore
two segments. Each nA of leakage at rf_in outside the block also moves env
against env_ref by RB times that current, 0.73 mV at tt.

M1's gate capacitance couples the carrier onto the detector node, about
290 uV peak on CF alone, nearly three times the carrier_residue stretch row.
RP and CP place a pole near 37 MHz between the detector node and env, which
takes the residue far below the row, and CP adds only 0.4 pF to the 3.48 pF
that sets the envelope pole. RP's thermal noise is a large part of the noise
at env over the envelope band (see Noise). Half of RP with twice CP would
lower it by about 30% at the cost of another 9% of bandwidth.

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
``signoff sim signoff/wake.toml dc --schematic --samples 0`` at each corner
at commit c4ad813.

.. list-table::
   :header-rows: 1

   * - corner
     - env
     - env_ref
     - level
     - detector
     - total
   * - tt
     - 310.0 mV
     - 310.0 mV
     - 301.8 mV
     - 437 nA
     - 702 nA
   * - ss_cold
     - 306.4 mV
     - 306.4 mV
     - 302.8 mV
     - 372 nA
     - 572 nA
   * - ff_hot
     - 321.8 mV
     - 321.8 mV
     - 310.9 mV
     - 490 nA
     - 862 nA
   * - ff_hot_low
     - 312.4 mV
     - 312.4 mV
     - 306.8 mV
     - 475 nA
     - 830 nA
   * - ss_hot_lowrc
     - 348.0 mV
     - 348.0 mV
     - 343.4 mV
     - 524 nA
     - 897 nA
   * - ff_cold_highrc
     - 282.5 mV
     - 282.5 mV
     - 273.5 mV
     - 356 nA
     - 554 nA

Without mismatch env and env_ref agree within 1 uV at every corner, since the
replica runs at the density of an M1 unit with the same drain and body
voltages.

Every bench of the block that starts from a DC solution takes it through
benches/operating_point.inc. ngspice's default search first tries Newton's
method from every node at 0 V, and for a few mismatch samples that try ends
on a solution of the model equations that the block never reaches from a dead
supply (Bias generator, Start-up). The include skips that try and starts with
gmin stepping, which ties every node to ground and loosens the ties step by
step, with node damping against a Newton step that overflows a resistor
body's expression. Source stepping is the fallback. ngspice's transient
fallback is turned off, since its end state is no DC solution, so a sample
whose search fails fails its run. benches/rails.inc then ends the run when
any node of the solution, or of any point of a supply sweep, lies below
-0.3 V or above vdd + 0.3 V, and benches/rails.py names the nodes furthest
out. signoff voids a run that ngspice ends this way rather than judging it.

The ac bench adds a shunt of 1e15 Ohm from every node to ground, which gives
a node without a DC path a level and carries at most 2 fA inside the rails.
The fault mim_top_open cuts CF's top plate off, and without the shunt every ac
run of that fault ended on a singular matrix once gmin stepping was over, so
its bandwidth row gave no value instead of failing. The supply sweeps do
without the shunt. With it, under signoff's ngspice settings, the supply and
bias_supply sweeps of the extracted netlist at ss_cold reached a point at
1.23 V with nodes near 6e11 V, which the rails check stopped.

The choice was held against the start-up bench on the five seeds at which
the default search had failed at tt, three on the schematic and two on the
extracted block. Those seeds were found in ngspice's default mode. signoff
runs ngspice with settings of its own, among them a compatibility mode, and
under those settings the same seed draws other mismatch. The table gives the
total current at the operating point for each seed in both modes. In every
run the end of a 1 us ramp from 0 V agrees with the operating point within
0.0022% in both currents.

.. list-table::
   :header-rows: 1

   * - netlist
     - seed
     - default mode
     - signoff's settings
   * - schematic
     - 70039
     - 660.8 nA
     - 666.8 nA
   * - schematic
     - 70069
     - 688.9 nA
     - 708.4 nA
   * - schematic
     - 70279
     - 664.0 nA
     - 696.3 nA
   * - extracted
     - 70008
     - 707.5 nA
     - 691.1 nA
   * - extracted
     - 70157
     - 672.6 nA
     - 671.2 nA

The figures are the startup bench's dc_total_na, det_error_pct and
total_error_pct under those seeds, rerun from the sample decks of ``signoff
sim signoff/wake.toml startup --corner tt --at ramp=1u --samples 2``, with and
without ``--schematic``, by ``python3 -m sizing.seeds`` with and without
``--ngspice-defaults``. Under signoff's settings plain Newton's method finds
the normal point at all five seeds as well. tests/test_seeds.py keeps all
five seeds as cases of the dc bench and runs each in both modes.

Source stepping was tried first and dropped. ngspice leaves gmin on every
node after it, for every later analysis of the deck, and the start-up bench's
transient then settled 0.47% below its operating point at tt and 0.82% below
at ss_cold. Without the direct try the figures of the table above and the
40-sample spread of the Mismatch section are the same as before at their
rounding.

Mismatch
--------

The output_sigma row holds the spread of env over 40 fixed-seed mismatch
samples within 10 mV, and signoff runs the samples at every corner. env is vg1
less the gate-source voltage of M1, and the level nfet holds vg1 at its own
gate-source voltage above the drop of its four segments, 41 nA times
2.93 MOhm or about 120 mV at tt (Bias generator, Level element). A current
error of the gate-bias branch moves env by its share of that drop and of the
nfet's gate-source voltage. The level nfet's threshold mismatch moves env one
for one, and M1 adds that of its eleven units. The dc bench prints env as the
level of the gate-bias branch plus the follower term, which is the
gate-source voltage of the gate-bias unit less that of M1, and signoff's
sample summary gives the spread of each. The gate-bias unit's own mismatch
moves the two parts by equal and opposite amounts and drops out of env, so
the two parts are not independent and their spreads do not add up to that of
env.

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
   * - CTAT mirror in 8/4 units, level string of 10 segments
     - tt
     - 5.74 mV
     -
     -
     - 3.70 mV
     - 23.4 nA
   * - CTAT mirror in 8/4 units, level string of 10 segments
     - ss_cold
     - 6.39 mV
     - 5.72 mV
     - 3.36 mV
     - 3.67 mV
     - 24.2 nA
   * - level nfet 0.42/8 over 4 segments, the netlist
     - tt
     - 3.85 mV
     - 3.87 mV
     - 3.41 mV
     - 4.21 mV
     - 22.8 nA
   * - level nfet 0.42/8 over 4 segments, the netlist
     - ss_cold
     - 3.91 mV
     - 4.10 mV
     - 3.34 mV
     - 4.16 mV
     - 23.7 nA

Each figure is the spread of 40 samples in ``signoff sim signoff/wake.toml dc
--schematic`` at the corner named. The first two rows ran on the bias
generator before the change, whose dc bench did not yet print the level and
the follower term, and the next two on the generator with the level string.
The last two are the run at commit 7d4692f, which took every corner and
found env's spread between 3.85 mV and 3.95 mV, most at ss_hot_lowrc.

The string moved env by a current error's share of its 300 mV. The level nfet
leaves only the 120 mV of its segments to such an error, and its gate-source
voltage moves by about the slope factor times UT times the relative error.
env spreads by a third less than over the string. signoff judges the row at tt,
where ``signoff sim signoff/wake.toml dc --samples 40 --corner tt`` on the
extracted block at commit c4ad813 gives 4.41 mV against the 10 mV limit.

The spread of env minus env_ref is the replica's mismatch against M1, which
the level element does not enter, and is left to the slicer's offset
handling. It reads 4.21 mV on the schematic and 2.96 mV on the extracted
block at tt, against 3.70 mV on the schematic with the string, and these runs
do not separate the cause of that change. The detector current spreads by
5.2% at tt, mostly from the one reference unit against the eleven of M2.

A wider run on the generator with the level string took the dc bench at tt
through 300 further seeds, 70001 to 70300, which the project uses nowhere
else, in signoff's settings and in ngspice's default mode, which draws other
mismatch for each seed (Operating point). No sample lies outside 250 mV to
360 mV, and none failed its search or the rails check. It was not run again
on the present netlist.

.. list-table::
   :header-rows: 1

   * - netlist
     - mode
     - env, mean and sigma
     - env, least and greatest
     - env minus env_ref, sigma
     - total current
   * - schematic
     - signoff's settings
     - 303.4 mV, 5.64 mV
     - 290.1 mV to 323.6 mV
     - 3.61 mV
     - 611.2 nA to 771.6 nA
   * - extracted
     - signoff's settings
     - 303.6 mV, 5.69 mV
     - 288.5 mV to 321.4 mV
     - 3.69 mV
     - 615.8 nA to 753.0 nA
   * - schematic
     - default
     - 303.4 mV, 5.99 mV
     - 285.6 mV to 321.1 mV
     - 3.44 mV
     - 617.4 nA to 751.7 nA
   * - extracted
     - default
     - 303.4 mV, 5.39 mV
     - 289.0 mV to 318.6 mV
     - 3.84 mV
     - 609.9 nA to 766.6 nA

Each line is ``python3 -m sizing.seeds SAMPLE --seeds 70001-70300`` on the
first sample deck of ``signoff sim signoff/wake.toml dc --corner tt --samples
2``, with ``--schematic`` for the schematic lines and ``--ngspice-defaults``
for the default lines. The tool sets the seed line of signoff's mismatch
header and reruns the deck, so each seed draws as a signoff sample would in
the mode chosen.

Supply current
--------------

The supply bench, benches/supply.sp, sweeps vdd from 1.2 V to 1.95 V in
10 mV steps with the resistor coefficients restored, and signoff runs it at
-40 C, 27 C and 125 C. It prints the highest total supply current, summed at
each point of the sweep, and the least and greatest detector current. The
figures are ``signoff sim signoff/wake.toml dc supply ac startup loop_block
tran --schematic -j 2`` at 858e4d3, the schematic run that the sections
below quote as well.

.. list-table::
   :header-rows: 1

   * - corner
     - total, highest at -40, 27, 125 C
     - detector, least
     - detector, greatest
   * - tt
     - 669.0, 705.6, 761.0 nA
     - 422.1 nA
     - 438.5 nA
   * - ss_cold
     - 587.7, 625.8, 689.3 nA
     - 372.4 nA
     - 397.3 nA
   * - ff_hot, ff_hot_low
     - 780.2, 815.3, 862.3 nA
     - 474.7 nA
     - 504.7 nA
   * - ss_hot_lowrc
     - 826.2, 869.2, 930.2 nA
     - 524.4 nA
     - 544.2 nA
   * - ff_cold_highrc
     - 554.4, 586.1, 637.3 nA
     - 347.3 nA
     - 361.4 nA

The highest total, 930.2 nA at ss_hot_lowrc and 125 C, leaves 7.0% to the
1000 nA row. The detector rows bound tt, where the current stays between
422.1 nA and 438.5 nA, and the stretch rows at every corner hold it between
347.3 nA and 544.2 nA against 308 nA and 572 nA. The current follows the
resistor corner more than the transistor corner. ff_hot and ff_hot_low differ
only in the supply, which the sweep covers.

tests/test_detector_benches.py holds the detector current against eleven
times the reference diode's current at tt and 27 C over the sweep. It reads
2.5% low at 858e4d3, because the drains of M2 sit at env, about 0.24 V below
the drain of the diode, and the test allows 5%.

Bandwidth and supply rejection
------------------------------

The ac bench, benches/ac.sp, drives the far side of the modelled network and
takes the bandwidth from the transfer of rf_in to env, against its value at
1 kHz, where the follower's gain is -0.09 dB to -0.12 dB. The transfer from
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
     - 533, 545 kHz
     - 434, 445 kHz
     - 328, 338 kHz
   * - ss_cold
     - 419, 428 kHz
     - 345, 353 kHz
     - 267, 275 kHz
   * - ff_hot, ff_hot_low
     - 698, 714 kHz
     - 564, 578 kHz
     - 417, 431 kHz
   * - ss_hot_lowrc
     - 740, 756 kHz
     - 606, 620 kHz
     - 459, 472 kHz
   * - ff_cold_highrc
     - 395, 404 kHz
     - 320, 328 kHz
     - 241, 249 kHz

The figures are ``signoff sim signoff/wake.toml dc ac tran --schematic -j 2``
at commit f556e98, with CF on its two stacked sites. The bandwidth stays
between 241 kHz and 756 kHz against 150 kHz to 1000 kHz, a span whose
geometric centre is 427 kHz. The wiring of the extracted block lowers every
point, so the sizing sets CF for an extracted span centred on 400 kHz inside
200 kHz to 800 kHz (sizing/README.md, Rules). From the extracted run at
09173b3 (Extracted against schematic), with the plate term of the m3_1 bank
exchanged for that of the stacked bank, it predicts 227.7 kHz to 702.5 kHz, and the
extracted block reads 226.7 kHz to 698.5 kHz (Extracted against schematic).

The pole follows I/(n UT), so it falls as the temperature rises. CP takes
about a tenth off the bandwidth of the core without the post-filter. With its
body on its source, M1 presents gm alone as its source conductance, and
tests/test_detector_benches.py holds the bandwidth at tt and 27 C against
(gm of M1 plus the output conductances of M1 and M2) over 2 pi times CF, CP
and the gate capacitance of M1. At f556e98 that hand figure is 444.5 kHz
against 443.0 kHz simulated, and gm plus gmbs, the conductance with the body
on vss, would give 553 kHz and fail the test.

.. list-table::
   :header-rows: 1

   * - corner
     - rejection at env
     - at env minus env_ref
     - least at env minus env_ref over supply and temperature
   * - tt
     - 50.3 dB
     - 31.1 dB
     - 25.4 dB at -40 C, 1.95 V
   * - ss_cold
     - 50.9 dB
     - 36.6 dB
     - 28.2 dB at -40 C, 1.95 V
   * - ff_hot
     - 49.9 dB
     - 37.2 dB
     - 22.5 dB at -40 C, 1.95 V
   * - ff_hot_low
     - 46.0 dB
     - 40.5 dB
     - 22.5 dB at -40 C, 1.95 V
   * - ss_hot_lowrc
     - 47.3 dB
     - 40.0 dB
     - 21.5 dB at -40 C, 1.95 V
   * - ff_cold_highrc
     - 45.1 dB
     - 29.1 dB
     - 29.1 dB at -40 C, 1.95 V

The first two columns are at each corner's own supply and temperature, from
the run at f556e98, and the psrr stretch row holds the first, at least
45.1 dB against 20 dB. The replica rejects the supply less well than env, and
env minus env_ref falls to 21.5 dB at ss_hot_lowrc with -40 C and 1.95 V. No
row bounds it, and the slicer will see it. The netlist before the
post-filter, with RB of four segments, gave 16.8 dB there. A shorter RB lets
the gate of M1 follow more of the ripple on vg1, which the replica's gate
takes in full.

With the smaller CF, the tran bench of the same run gives an envelope 0.5% to
0.7% below that of 858e4d3 (Transient) at every corner. Its least figures are
1.0911 mV at ss_hot_lowrc and 1.0949 mV at ff_hot_low, against the 1 mV row.
The residue rises with the ratio of the earlier bank to CF, to 15.0 uV at
ff_hot_low, against the 100 uV stretch row.

Transient
---------

The tran bench, benches/tran.sp, drives the far side of the modelled network
with an 868 MHz carrier of 15.9 mV peak, the 2 mV of Low-Power RFED Wake-Up
Receiver Design, section 3.1, after 18 dB of passive gain, keyed fully on and
off at 125 kHz. The carrier reaches the gate through the coupling capacitor,
so the block's own bias sets the gate's DC level. Each pair of a 4 us
carrier-on and a 4 us carrier-off half-period gives one step of env, and the
tran bench runs two pairs, 16 us. The tran_noisy bench,
benches/tran_noisy.sp, runs four pairs with the transient noise source in
series with the gate, since its average over four pairs is what holds down
the noise. Both decks take the circuit from benches/tran_circuit.inc and the
run from benches/tran_run.inc, so they share the carrier, the time-step cap
and the place of each window within its pair. Each deck sets its count of
pairs, and the run's length and the windows follow it.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - envelope_mv
     - mean of env over the last microsecond of each carrier-on half-period
       less the mean over the last microsecond of the carrier-off
       half-period after it, averaged over the run's pairs, with the noise
       source at zero
   * - envelope_noisy_mv
     - the same from the tran_noisy bench, over its four pairs
   * - gate_mv
     - half the peak-to-peak swing of rf_in over the last 100 ns of the last
       carrier-on half-period, a check of the bench's own drive
   * - residue_uv
     - half the peak-to-peak swing of env over the same 100 ns
   * - carrier_us
     - simulated time of one run, all of it under the carrier's time-step cap

Two pairs hold the envelope within 0.02% of four, and the tran bench runs no
lead-in ahead of the first. With four pairs, ``signoff sim signoff/wake.toml
tran --schematic --corner tt,ff_hot_low`` at 19f6a11 gave steps of 1.4399,
1.4401, 1.4402 and 1.4403 mV at tt and 1.0970, 1.0972, 1.0974 and 1.0975 mV
at ff_hot_low, pair by pair. Each window starts 3 us after its keying edge,
so the detector's own settling after the edge is alike in every pair, the
first included. What moves from pair to pair is a slow rise of the whole of
env, on and off alike, with rf_in and vg1, which climb in each carrier-on
half-period and fall back only in part in the carrier-off one. A probe deck,
the four-pair deck of 19f6a11 with added prints of 250 ns means of env, rf_in
and vg1, ran at both corners and showed the off level of env rising by 2.0,
1.9 and 1.6 uV from one pair to the next at tt and still rising at 32 us.
No lead-in short enough to be worth its time settles that rise. By the steps
above, a lead-in pair would raise the two-pair figure by 0.010% at tt and
0.018% at ff_hot_low, for half again the run's time. This study and the
comparison below belong to the generator of c90f4c6, on 0.35 x 50 um
segments, and were not run again on the present netlist.

The same command at c90f4c6, with two pairs, gave the figures below, and
``signoff sim signoff/wake.toml tran --corner tt`` gave the extracted row at
both commits. gate_mv is unchanged in each row, at 15.7581 mV, 15.7595 mV and
15.7369 mV. ``signoff sim signoff/wake.toml tran_noisy --schematic --corner
tt`` gave 1.49948 mV at both commits, from the same 99,534 time points and
the same eight window means, so tran_noisy runs as it did with four pairs.

.. list-table::
   :header-rows: 1

   * - corner
     - envelope, four pairs
     - envelope, two pairs
     - move
     - residue, four pairs
     - residue, two pairs
   * - tt
     - 1.44013 mV
     - 1.44000 mV
     - -0.009%
     - 6.138 uV
     - 6.140 uV
   * - ff_hot_low
     - 1.09727 mV
     - 1.09710 mV
     - -0.015%
     - 11.591 uV
     - 11.592 uV
   * - tt, extracted
     - 1.43300 mV
     - 1.43290 mV
     - -0.007%
     - 5.958 uV
     - 5.961 uV

The time step is capped at 330 ps, 3.5 steps a carrier period, since ngspice's
own control let it grow to 1 ns. reltol is 1e-4, a tenth of ngspice's default,
because the default's Newton tolerance on env is about a fifth of the step
itself. In probe runs of one pair at tt, made with the post-filter but before
RB went to two segments, the envelope read 1.433 mV at the default reltol and
1.442 mV at 1e-4, both with a 230 ps cap. At reltol 1e-4 it read
1.4414, 1.4423, 1.4427 and 1.4429 mV with caps of 330, 230, 115 and 58 ps, and
1.59 mV with 460 ps, where 2.5 steps a period sample the carrier at two phases
only.
``python3 -m sizing.tran step`` runs the tran bench with the cap and with
half of it. At 858e4d3 the envelope moved by 0.083% at tt (1.4407 mV and
1.4420 mV) and by 0.105% at ss_hot_lowrc (1.0992 mV and 1.1003 mV), within
the 0.5% that the cap must hold. The residue, a peak of the carrier ripple,
is less settled at 3.5 steps a period and reads about a fifth below the
165 ps run (6.1 uV against 8.0 uV at tt), which the residue row's margin
covers.

.. list-table::
   :header-rows: 1

   * - corner
     - envelope
     - tran_noisy
     - gate
     - residue
   * - tt
     - 1.432 mV
     - 1.404 mV
     - 15.76 mV
     - 7.9 uV
   * - ss_cold
     - 1.762 mV
     - 1.734 mV
     - 15.76 mV
     - 4.6 uV
   * - ff_hot
     - 1.096 mV
     - 1.070 mV
     - 15.76 mV
     - 15.0 uV
   * - ff_hot_low
     - 1.095 mV
     - 1.069 mV
     - 15.76 mV
     - 15.0 uV
   * - ss_hot_lowrc
     - 1.091 mV
     - 1.065 mV
     - 15.76 mV
     - 14.9 uV
   * - ff_cold_highrc
     - 1.780 mV
     - 1.753 mV
     - 15.76 mV
     - 4.6 uV

The envelope, gate and residue columns are the schematic run at 819464e
(Extracted against schematic), with two pairs. The tran_noisy column is
``signoff sim signoff/wake.toml tran_noisy --schematic -j 2`` at the same
commit. The envelope row holds at every corner, with 9.1% to spare at
ss_hot_lowrc and 125 C. The sizing predicts 1.661 mV at 27 C and 1.258 mV at
125 C, and the bench reads 14% below the first at tt and 13% below the second
at the three 125 C corners. About 2% of that is the gate's 15.76 mV against
the source's 15.9 mV, where the coupling capacitor and the gate's capacitance
to ground divide the carrier, and most of the rest is M1 running slightly
below the peak of gm/ID (sizing/README.md). The residue stays below 16 uV
against the 100 uV stretch row. At tt it reads 7.9 uV against a hand figure
of 12.2 uV, the carrier's 15.9 mV times M1's gate capacitance of 64 fF over
CF's 3.48 pF, 292 uV, divided by the post-filter's 24 at 868 MHz. The ratio
of the two, 0.65, is near the 0.64 of 858e4d3, where 6.1 uV stood against
9.6 uV with the earlier CF, and half the time-step cap read 8.0 uV there. The 64 fF is
the sum of M1's cgg at the operating point in the probe of
tests/test_detector_benches.py.

Every corner takes the same noise source and the same seed, so the tran_noisy
bench draws the same sequence at each, and its figure lies 26 uV to 27 uV
below the noiseless one at 819464e, with the source of that commit, 448.2 uV
at the gate. At 858e4d3, with 484.7 uV and the earlier CF, it lay between
0.6 uV below and 2.9 uV above. At cf9b677, with the source of an
earlier generator, 539.0 uV at the gate, the same seed put it 56 uV to 60 uV
above. ``python3 -m sizing.tran seeds`` runs the bench at tt under seeds
1 to 4 beside one noiseless run. At 858e4d3 seed 1, signoff's, gave that
commit's figure, and seeds 2, 3 and 4 put the figure 29.2 uV above, 4.0 uV
below and 54.2 uV above the two-pair noiseless one. The two-pair noiseless
figure lay 0.13 uV below the four-pair one at tt at c90f4c6. Four draws
cannot tell a small bias of the detector on the noise from the spread of the
average, and no row reads the figure. tests/test_tran_repeat.py runs the
tran_noisy deck twice under one seed, with the carrier at zero to keep the
runs short, and requires equal figures.

Width of M1
-----------

M1's unit width sets how deep in weak inversion the follower runs at its
440 nA. The envelope step, n UT ln I0(A/(n UT)) with A the carrier between
gate and source, holds in weak inversion and falls as M1 nears moderate
inversion. The width also sets M1's gate capacitance, which couples the
carrier onto the detector node, the residue at env, and loads the gate behind
the coupling capacitor.

``python3 -m sizing.width -j 2`` ran under ``taskset -c 4,5`` at 5dc7f0d, the
merge of f556e98, which puts CF on two stacked sites of 22 x 20.26 um. For each
unit width it writes a copy of sizing/sizes.spice with m1_w changed and nothing
else, eleven units of 0.5 um each, and runs ``signoff sim`` of the tran and ac
benches on the schematic at tt and ff_hot_low. Both schematics take the copy,
since the generator's replica and gate-bias unit are sized by m1_w as well.
The envelope and residue are the figures that the envelope and
carrier_residue rows read, and the bandwidth is the range over the ac bench's
three temperatures at two supplies. The 3.64 um rows are the present sizing.
At 5dc7f0d RB was one segment of 0.35 x 100 um, since then two of 50 um
again. The 3.64 um rows match the schematic run at 819464e with two segments
to the last digit but one (Transient).

.. list-table::
   :header-rows: 1

   * - width
     - corner
     - envelope
     - residue
     - bandwidth
   * - 1.82 um
     - tt
     - 1.3990 mV
     - 4.24 uV
     - 318.7 to 519.4 kHz
   * - 1.82 um
     - ff_hot_low
     - 1.0824 mV
     - 8.05 uV
     - 406.1 to 681.5 kHz
   * - 2.73 um
     - tt
     - 1.4212 mV
     - 6.20 uV
     - 324.4 to 533.9 kHz
   * - 2.73 um
     - ff_hot_low
     - 1.0924 mV
     - 11.77 uV
     - 412.8 to 699.8 kHz
   * - 3.64 um
     - tt
     - 1.4314 mV
     - 7.87 uV
     - 328.0 to 544.6 kHz
   * - 3.64 um
     - ff_hot_low
     - 1.0949 mV
     - 15.00 uV
     - 417.1 to 713.6 kHz
   * - 4.55 um
     - tt
     - 1.4272 mV
     - 9.98 uV
     - 330.4 to 552.1 kHz
   * - 4.55 um
     - ff_hot_low
     - 1.0877 mV
     - 18.73 uV
     - 420.0 to 723.3 kHz
   * - 5.46 um
     - tt
     - 1.4566 mV
     - 11.95 uV
     - 330.8 to 556.3 kHz
   * - 5.46 um
     - ff_hot_low
     - 1.1117 mV
     - 22.78 uV
     - 420.3 to 728.5 kHz
   * - 7.28 um
     - tt
     - 1.4465 mV
     - 15.49 uV
     - 329.7 to 559.5 kHz
   * - 7.28 um
     - ff_hot_low
     - 1.0916 mV
     - 29.55 uV
     - 418.7 to 732.7 kHz

The residue grows with M1's gate capacitance, nearly in proportion to the
width, from 8.05 uV to 29.55 uV at ff_hot_low, and stays far below the 100 uV
stretch row at every width. The bandwidth widens a little with the width, and
every range lies inside the row's 150 kHz to 1 MHz. The tran bench's gate
amplitude falls from 15.82 mV at 1.82 um to 15.60 mV at 7.28 um at both
corners. env's level without the carrier, the mean of the bench's carrier-off
windows, rises from 279 mV at 1.82 um through 310 mV at 3.64 um to 343 mV at
7.28 um at tt, since the level nfet holds vg1 and a wider M1 needs less
gate-source voltage for its current.

The envelope column does not rise or fall steadily with the width. The tran
bench of each copy therefore ran again at ff_hot_low with the time-step cap
of benches/tran_run.inc halved to 165 ps, as ``python3 -m sizing.tran step``
halves it, in a script at 5dc7f0d that is not kept. Its run of 3.64 um at the
330 ps cap gave signoff's 1.0949 mV.

.. list-table::
   :header-rows: 1

   * - width
     - envelope, 330 ps
     - envelope, 165 ps
     - move
   * - 1.82 um
     - 1.0824 mV
     - 1.0831 mV
     - +0.06%
   * - 2.73 um
     - 1.0924 mV
     - 1.0934 mV
     - +0.09%
   * - 3.64 um
     - 1.0949 mV
     - 1.0960 mV
     - +0.10%
   * - 4.55 um
     - 1.0877 mV
     - 1.0953 mV
     - +0.70%
   * - 5.46 um
     - 1.1117 mV
     - 1.0888 mV
     - -2.06%
   * - 7.28 um
     - 1.0916 mV
     - 1.0690 mV
     - -2.07%

With the finer step the envelope at ff_hot_low lies within 0.3% of 1.096 mV
from 2.73 um to 4.55 um and falls on either side, by 1.2% at 1.82 um and by
2.5% at 7.28 um. The high 330 ps figure of 5.46 um is the time step's, so the
study resolves the envelope to about 2% from one width to the next. The
residue reads higher with the finer step as well, 19.5 uV at 3.64 um and
35.8 uV at 7.28 um, still far inside its row.

M1 stays at 3.64 um. No width gives a clear gain at ff_hot_low, where the
envelope row is tightest, and a wider M1 only raises the residue and lowers
the gate amplitude. A narrower M1 lowers the residue, by a fifth at 2.73 um,
where the row has more than 80 uV to spare already, and loses envelope below
2.73 um. The extracted least figure, 1.0946 mV at ff_hot_low in the run at
09173b3, keeps 95 uV above the 1.0 mV row on the earlier CF. The study ran
neither the mismatch nor the noise bench, which a narrower M1 would move, and
no extracted netlist.

Noise
-----

The noise bench, benches/noise.py, runs ``.noise`` at the operating point with
the modelled network at rf_in and a source in series with the gate as its
input. It integrates the output noise over the envelope band, 1 kHz to 10 MHz,
at env, at env_ref and at env minus env_ref, and refers the noise at env to
the white density of a source in series with the gate that gives the same
band noise at env. The weight of that source is the band integral of its
squared transfer to env, which holds the high-pass of RB with the coupling
capacitor and the pole of CF.

The kit's res_xhigh_po body is a resistor whose value depends on its own
voltage, so ngspice turns it into a behavioural source, and a behavioural
source has no noise. A 0.35 x 50 um segment gave 1.9 nV/sqrt(Hz) in ``.noise``
against 78 nV/sqrt(Hz) for a plain resistor of its 368 kOhm. The bench therefore
places a thermal-noise injector across each body that the expanded listing
holds, 44 on the schematic and 54 on the extracted block, a plain resistor of
the body's restored value whose noise current a current-controlled source
copies across the body. It works the same on an extracted netlist. tests/test_noise.py holds one segment with its
injector at 4kT/R.

.. list-table::
   :header-rows: 1

   * - corner
     - env
     - env_ref
     - env minus env_ref
     - two independent sources
     - at the gate, band
     - at the gate, 125 kHz
   * - tt
     - 90.5 uV
     - 100.1 uV
     - 108.9 uV
     - 134.9 uV
     - 115.6 nV/sqrt(Hz)
     - 82.9 nV/sqrt(Hz)
   * - ss_cold
     - 79.4 uV
     - 90.0 uV
     - 96.7 uV
     - 120.0 uV
     - 103.8 nV/sqrt(Hz)
     - 68.3 nV/sqrt(Hz)
   * - ff_hot
     - 106.6 uV
     - 114.0 uV
     - 125.3 uV
     - 156.0 uV
     - 139.6 nV/sqrt(Hz)
     - 105.9 nV/sqrt(Hz)
   * - ff_hot_low
     - 106.3 uV
     - 113.5 uV
     - 125.1 uV
     - 155.5 uV
     - 141.7 nV/sqrt(Hz)
     - 107.0 nV/sqrt(Hz)
   * - ss_hot_lowrc
     - 108.0 uV
     - 116.7 uV
     - 126.8 uV
     - 159.0 uV
     - 137.0 nV/sqrt(Hz)
     - 104.2 nV/sqrt(Hz)
   * - ff_cold_highrc
     - 78.3 uV
     - 87.6 uV
     - 95.3 uV
     - 117.6 uV
     - 104.3 nV/sqrt(Hz)
     - 68.8 nV/sqrt(Hz)

The figures are ``python3 -m sizing.noise`` at commit f556e98, and ``signoff
sim signoff/wake.toml noise --schematic -j 2`` at the same commit gives the
same on its own runs. Without the injectors the bench reads 74.6 uV at env
and 98.1 uV at env minus env_ref at tt, so the model leaves out about a fifth
of the noise at env. The vg1 part of the noise is common to env and env_ref,
and env minus env_ref carries 108.9 uV at tt where two independent sources of
the two outputs' noise would give 134.9 uV.

At tt the largest parts at env are M1 (41.5 uV), M2 (39.2 uV), RP (37.9 uV)
and RG (27.4 uV), and at env minus env_ref the replica and its sink. The
gate-line filter of M2 keeps the reference branch's noise low. With CG taken
out of a copy of the netlist, env carries 165.5 uV at tt, the reference diode's
part rises from 26.0 uV to 62.7 uV and RG's own from 27.4 uV to 95.7 uV.
The level nfet and its four segments give 19.8 uV and 14.0 uV at env. CR
holds the noise of env_ref within 14% of that of env at every corner.

The study of RB runs the bench on copies of the netlist with RB in 2, 4, 8 and
12 segments at every corner. RB's noise at the gate stays between 10 and
18 nV/sqrt(Hz) for every count against M1's 44 to 68 nV/sqrt(Hz), while env
minus env_ref grows with RB.

.. list-table::
   :header-rows: 1

   * - RB at tt
     - RB at the gate
     - M1 at the gate
     - env
     - env minus env_ref
   * - 2 segments, 0.73 MOhm, the netlist
     - 11.0 nV/sqrt(Hz)
     - 53.0 nV/sqrt(Hz)
     - 90.5 uV
     - 108.9 uV
   * - 4 segments, 1.47 MOhm
     - 12.6 nV/sqrt(Hz)
     - 52.2 nV/sqrt(Hz)
     - 89.4 uV
     - 118.9 uV
   * - 8 segments, 2.93 MOhm
     - 14.1 nV/sqrt(Hz)
     - 51.7 nV/sqrt(Hz)
     - 87.8 uV
     - 136.5 uV
   * - 12 segments, 4.40 MOhm
     - 14.8 nV/sqrt(Hz)
     - 51.5 nV/sqrt(Hz)
     - 86.7 uV
     - 148.5 uV

Transient noise source
----------------------

The transient benches take their noise from trrandom sources of type 2, which
hold a gaussian draw of amplitude NA for each step NT. Their density is
2 NA^2 NT sinc^2(f NT), flat within 1% up to the 1 MHz top of the bandwidth
row for the 50 ns step, and NA is the gate density over the square root of
2 NT. ``python3 -m sizing.noise`` writes benches/noise_source.inc from the
noisiest corner, ff_hot_low, since a deck sees only the supply and the
temperature and two corners share both. Every corner takes that source.

.. list-table::
   :header-rows: 1

   * - source
     - NA
     - NT
     - sized from
   * - in series with the gate
     - 448.2 uV
     - 50 ns
     - env, 106.3 uV in band at ff_hot_low
   * - on env_ref, independent of the first
     - 74.9 uV
     - 50 ns
     - the 65.9 uV by which env minus env_ref (125.1 uV) exceeds env

The source is that of ``python3 -m sizing.noise`` at f556e98 (Noise). Through
the bench's transfer the gate source gives env 105.2 uV at ff_hot_low against
the 106.3 uV of the noise run. The tran_noisy figures under Transient are runs
of the source of 858e4d3, 484.7 uV at the gate with the earlier CF. tests/test_noise.py holds the
conversion against a hand calculation and the periodogram of a generated
trrandom source against the density it was sized for.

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
leakage. The figures are the schematic run at 858e4d3 (Supply current).

.. list-table::
   :header-rows: 1

   * - corner
     - detector
     - total
     - settled after 1 us ramp
     - settled after 1 ms ramp
   * - tt
     - 436.6 nA
     - 701.7 nA
     - 164 us
     - 697 us
   * - ss_cold
     - 372.4 nA
     - 572.0 nA
     - 252 us
     - 1136 us
   * - ff_hot
     - 490.3 nA
     - 862.3 nA
     - 113 us
     - 467 us
   * - ff_hot_low
     - 474.7 nA
     - 829.5 nA
     - 122 us
     - 645 us
   * - ss_hot_lowrc
     - 524.4 nA
     - 897.3 nA
     - 123 us
     - 709 us
   * - ff_cold_highrc
     - 355.7 nA
     - 554.4 nA
     - 227 us
     - 809 us

Both currents end within 0.001% of the operating point at every corner and
with both ramps. The detector current is the last to come up, because the
gate of M1 charges through RB and the coupling capacitor and sink_gate through
RG and CG.

The start-up rows run without mismatch. A study outside CI ran the bench with
40 fixed-seed mismatch samples at ss_cold and ff_hot on the extracted
netlist, at both ramps, and at ss_cold on the schematic. Every sample came up
and met all four rows, and the detector current settled last in each.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - ramp
     - largest error, detector and total
     - settling time, least and greatest
   * - ss_cold
     - extracted
     - 1 us
     - 0.0032%, 0.0039%
     - 307 us to 333 us
   * - ss_cold
     - extracted
     - 1 ms
     - 0.0017%, 0.0020%
     - 1244 us to 1271 us
   * - ff_hot
     - extracted
     - 1 us
     - 0.0001%, 0.0001%
     - 109 us to 119 us
   * - ff_hot
     - extracted
     - 1 ms
     - 0.0001%, 0.0001%
     - 435 us to 446 us
   * - ss_cold
     - schematic
     - 1 us
     - 0.0007%, 0.0011%
     - 247 us to 260 us
   * - ss_cold
     - schematic
     - 1 ms
     - 0.0003%, 0.0004%
     - 1128 us to 1149 us

The runs are ``signoff sim signoff/wake.toml startup --corner ss_cold,ff_hot
--at ramp=1u,1m --samples 40 -j 2`` at 858e4d3 and the same at ss_cold with
``--schematic``, each sample's figures read from its run log, since signoff
sim judges the rows on the run without mismatch only. With both ramps given
by ``--at``, signoff also judges startup_settle_fast on the 1 ms runs and
exits with 1, a miss of the command line and not of the block. The settling
times spread by no more than 27 us at a corner and ramp, and the closest
approach to a limit is 1271 us against 1500 us. The extracted runs, 164 in
all, took about 1,360 CPU seconds when the same commands ran before the
operating point took gmin stepping, about 11 minutes of CI's two cores, which
CI cannot spare while the chain bench still needs its room (CI budget, Room
for the chain bench), so the start-up rows keep no samples.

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
     - 60.3 dB
     - 35.0 kHz
     - 61.6 degrees
     - 20.5 dB
   * - ss_cold
     - 63.5 dB
     - 32.6 kHz
     - 71.2 degrees
     - 20.3 dB
   * - ff_hot
     - 53.1 dB
     - 30.4 kHz
     - 60.9 degrees
     - 25.2 dB
   * - ff_hot_low
     - 52.7 dB
     - 30.0 kHz
     - 62.1 degrees
     - 27.6 dB
   * - ss_hot_lowrc
     - 54.3 dB
     - 33.8 kHz
     - 61.6 degrees
     - 27.1 dB
   * - ff_cold_highrc
     - 63.3 dB
     - 31.7 kHz
     - 67.0 degrees
     - 17.8 dB

The figures are the schematic run at 858e4d3 (Supply current). On the
schematic the core moves the margin by at most 0.1 degree from the
generator's own loop bench (Bias generator, Loop stability). In the extracted
run at 09173b3 (Extracted against schematic) it lowers the margin by 0.13 to
0.25 degrees, and the least, 58.8 degrees at tt, keeps 13.8 degrees above the
row.

Layout
------

layout/envelope_detector.tcl places the bias generator's built cell and draws
the core from the library's primitives, with the sizes of M1, M2 and CF read
from sizing/sizes.tcl. ``make build/gds/envelope_detector.gds`` builds it and
prints its area, the area of each part and the length of the rf_in, env,
detect and env_ref lines. The script reads the generator from build/mag by its
bounding box, its port labels and its free region only. It stops with an
error that names the port when one of vdd, vss, vg1, sink_gate or env_ref is
missing or lies on another layer than met4, when the free region does not
hold two rectangles, when a bank does not fit its rectangle, and when no
height of a port's line is free of met4 out to the block's edge.

Floorplan
~~~~~~~~~

The generator stands at the top left. A channel of vertical met3 lines, one
for each net at a pitch of 0.75 um, runs down its right side, with the
generator's nets nearest to it. Each port of the generator runs on along its
own met4 band line to the channel, and every part of the core joins its line
there.

.. list-table::
   :header-rows: 1

   * - region
     - parts
     - joins
   * - shelf, under the generator
     - M1 in its deep n-well pocket at the right, the two rows of M2 left of
       it, one over the other
     - M1 on met2 from the right ends of its tracks and rings, M2 on met4
       over M1 from a via stack at the right end of each track and ring
   * - ground under the channel
     - RB from the generator's lower edge up, Xrp above it
     - on met2 from the left ends of tracks and rings
   * - free rectangle 1 of the generator, over its arrays
     - CR at the top
     - a met4 run from the right edge of its middle plate, over CP
   * - free rectangle 2 of the generator, over its column
     - CF at the bottom, CP over it
     - met4 runs from the right edges of the middle plates

M1 sits at the right end of the shelf and RB's rf_in end at the foot of the
channel, so that the rf_in line is 11.1 um long. Xrp stands at the top of the
channel next to CP's run, so that the env line is 4.3 um long, and the two
lines share no height. M1's eleven units lie in one row with a dummy at each
end, inside a pocket drawn by ``wake::guard_ring -type deep`` with its inner
p-tap ring on detect and its n-tap ring on vdd. M2's eleven 1/4 units stand
in two ``wake::device`` rows of six and five, each with a dummy at each end
and its own p-tap ring. RB is one segment of 0.35 x 100 um.

The banks are stacked, with the sensitive net on the middle plate and vss on
the met3 and met5 sheets, and they stand over the generator's arrays and
column, whose wiring below them stays on met1 and met2. CR is two sites of
20.4 x 25.8 um, CP one site of 22 x 4.54 um, and CF two sites of
22 x 20.26 um (Circuit). CF and CP share one met5 sheet across the gap between
them, and a met5 strap joins CR's sheet to CF's and takes the outer plates
down to the vss line. A run of another net keeps 1.34 um from a bank's capm2,
and CF stands 0.4 um above the bottom of its rectangle, so that its met5
sheet keeps the met5 spacing from the generator's CV.

A p-tap ring on vss surrounds the block 0.5 um outside everything drawn.
Each port leaves its channel line on met4 at the lowest height that is free
out to the outer edge of that ring, where its pin stands, so that the block's
abstract leaves every pin open from outside (Views of the envelope detector,
Abstract).
layout/envelope_detector.rings names six ring sets, the pocket with its two
rings, the rings of the two M2 rows, of RB and of Xrp, and the vss ring
around the whole block. ``make check-rings`` passes on the block, and
signoff's DRC on the kit's full deck and its LVS with sizes pass on it as
built.

Area
~~~~

The build prints 97.92 x 136.17 um, 13,333 um2 inside the outer edge of the
vss ring, and ``signoff run signoff/wake.toml`` at 7d277d4 reports 13,392 um2
for the bounding box of the GDS. The area row of the specification is
15,000 um2 and passes with 1,608 um2 to spare.
The block misses the aim of 13,000 um2 by 392 um2. Its height is the
generator's 120.22 um over the shelf of 14.13 um that M1's pocket sets, and
its width the generator's 88.75 um beside the channel of 6.75 um. The outer
ring and its clearance add 1.82 um each way.

.. list-table::
   :header-rows: 1

   * - part
     - drawn as
     - size
   * - bias generator
     - its built cell (Bias generator, Layout)
     - 88.75 x 120.22 um as the block places it
   * - M1 with its pocket
     - one row of eleven units and two dummies
     - 26.60 x 13.53 um, 360 um2
   * - M2
     - rows of six and five units
     - 40.91 x 4.85 um and 36.06 x 4.85 um, 373 um2
   * - RB
     - one segment of 0.35 x 100 um, under the channel
     - 4.39 x 107.38 um, 471 um2
   * - Xrp
     - one segment of 0.35 x 1.5 um, under the channel
     - 4.39 x 8.88 um, 39 um2
   * - CF
     - stacked, two sites of 22 x 20.26 um one over the other, in free
       rectangle 2
     - 25.18 x 42.00 um, 1,058 um2
   * - CP
     - stacked, one site of 22 x 4.54 um, in free rectangle 2
     - 25.18 x 4.82 um, 121 um2
   * - CR
     - stacked, two sites of 20.4 x 25.8 um side by side, in free rectangle 1
     - 45.18 x 26.08 um, 1,178 um2
   * - the block's nine lines
     - met3 at 0.75 um pitch, 0.6 um right of the generator
     - 6.75 um wide, over RB and Xrp
   * - outer vss ring
     - 0.5 um outside everything drawn
     - 1.82 um a side with its clearance

Area table
^^^^^^^^^^

The table of the earlier plan allowed 13,504 um2, with CF stacked over the
shelf and a channel of 0.6 um pitch. The drawn block differs in three ways.
CF stands in free rectangle 2 with CP, since the rows of M2 join their lines
on met4 over M1, which a bank over the shelf would block. Xrp stands under the
channel with RB, so that the shelf holds M1 and M2 only. The channel's pitch
is 0.75 um, since a line must be 0.44 um wide to enclose via3 and keep the
kit's 0.3 um of met3 spacing.

The floorplans built so far, each with ``make build/gds/envelope_detector.gds``:

.. list-table::
   :header-rows: 1

   * - floorplan
     - block, inside the vss ring
   * - one column right of a channel, beside the first generator of 23,209 um2
     - 200.33 x 199.35 um, 39,935 um2
   * - the same column beside the generator of 10,248 um2
     - 183.41 x 197.52 um, 36,226 um2
   * - the column and the shelf over the generator of 10,248 um2
     - 147.80 x 167.27 um, 24,722 um2
   * - the column and the shelf over the present generator, at 2e68b39
     - 134.53 x 186.99 um, 25,155 um2
   * - the shelf under the present generator, the banks in its free region
     - 97.92 x 136.17 um, 13,333 um2

Extraction
~~~~~~~~~~

signoff extracts the block with its default "c" parasitics, and every bench
of the block runs on that netlist. In ``signoff run signoff/wake.toml`` at
7d277d4 it holds 292 wiring capacitors, 2,051 fF in all.
The gate and env nets carry nanoamperes into picofarads, and the one fast
path, the 868 MHz carrier from the 50 Ohm source through the coupling
capacitor onto M1's gates, sees a few tens of ohms of gate poly against about
60 fF, a pole far above the carrier. The wiring's resistance therefore moves
no figure that a row reads, and the block keeps "c".
A copy of the configuration that sets ``parasitics = "rc"`` on the block,
with about 32,000 resistors in its netlist, ran the ac and supply benches at
tt with ``signoff sim`` at commit 5340a22, on the generator of 0.35 x 50 um
segments, and was not run again on the present netlist. The bandwidth read
398.60 kHz against 398.95 kHz with "c" at -40 C and 1.2 V and 319.11 kHz
against 319.34 kHz at 27 C and 1.2 V, and the highest total at 125 C
722.21 nA against 722.31 nA, all within 0.1%. The tran bench on that netlist
at tt had not finished when signoff's 30-minute time-out stopped it, against
965 CPU seconds with "c".

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/wake.toml`` at 7d277d4 ran every bench of the block and
of the generator on the extracted netlist. ``signoff sim signoff/wake.toml dc
supply ac startup loop_block tran --schematic -j 2`` at 819464e, whose
netlists and benches are those of 7d277d4 but for the start-up bench's ramp,
ran the block's benches on the schematic, and the same command for the
startup bench alone ran at 7d277d4. Each cell gives the extracted figure
first. The bandwidth is the range over the temperature and supply sweep of
the ac bench, the total is the highest over the supply bench's sweep, and the
start-up times are the startup bench's settled times after the 1 us and the
1 ms ramps.

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth, kHz
     - envelope, mV
     - residue, uV
     - total, highest, nA
     - start-up, us
     - loop margin, degrees
   * - tt
     - 305.7 to 507.2 / 328.0 to 544.6
     - 1.4231 / 1.4316
     - 7.70 / 7.87
     - 764.2 / 761.0
     - 166, 752 / 165, 698
     - 58.4 / 61.6
   * - ss_cold
     - 250.6 to 402.6 / 266.6 to 428.3
     - 1.7548 / 1.7615
     - 4.56 / 4.58
     - 692.6 / 689.3
     - 320, 1,258 / 253, 1,138
     - 66.8 / 71.2
   * - ff_hot
     - 385.0 to 657.8 / 417.1 to 713.7
     - 1.0873 / 1.0959
     - 14.37 / 14.99
     - 865.5 / 862.3
     - 115, 442 / 114, 469
     - 58.8 / 60.9
   * - ff_hot_low
     - as ff_hot
     - 1.0863 / 1.0949
     - 14.36 / 15.00
     - as ff_hot
     - 124, 637 / 122, 647
     - 59.9 / 62.1
   * - ss_hot_lowrc
     - 423.5 to 698.5 / 458.6 to 755.8
     - 1.0861 / 1.0911
     - 14.30 / 14.88
     - 933.5 / 930.2
     - 125, 648 / 123, 710
     - 59.1 / 61.6
   * - ff_cold_highrc
     - 226.7 to 378.3 / 241.4 to 403.7
     - 1.7658 / 1.7796
     - 4.56 / 4.60
     - 640.5 / 637.3
     - 223, 877 / 229, 811
     - 63.3 / 67.0

.. list-table::
   :header-rows: 1

   * - row
     - extracted
     - schematic
   * - detector current at tt, -40 C to 125 C
     - 422.4 to 438.5 nA
     - 422.1 to 438.5 nA
   * - output sigma, 40 samples at tt
     - 4.61 mV
     - 3.67 mV
   * - supply rejection, least
     - 43.6 dB at ff_cold_highrc
     - 45.1 dB at ff_cold_highrc
   * - generator loop margin, least
     - 59.0 degrees at tt
     - 61.0 degrees at ff_hot (Bias generator, Loop stability)

Every row that the two runs read is met on both netlists at every corner. The
extracted bandwidth spans 226.7 kHz to 698.5 kHz, inside the 200 kHz to
800 kHz that CF was sized for, and its geometric centre is 398 kHz. The
wiring lowers it by 6% to 8% against the schematic. The envelope falls by at
most 0.8%, and its least figure, 1.0861 mV at ss_hot_lowrc, keeps 86 uV above
the row. The start-up after the 1 us ramp at ss_cold is 67 us slower, still
180 us inside its row, and the slowest settling after the 1 ms ramp,
1,258 us, keeps 242 us.

The banks stand over the generator's arrays and column with vss on their met3
and met5 sheets, so they couple to the wiring beneath through their outer
plates only, and the runs show no sign of coupling through them. The residue
on the extracted netlist lies 0.4% to 4.3% below the schematic's at every
corner, and the least supply rejection falls by 1.5 dB. The noise bench, which
no row reads, gives 77.4 uV to 105.5 uV at env and 93.6 uV to 123.5 uV at env
minus env_ref on the extracted netlist in ``signoff sim signoff/wake.toml
noise -j 2`` at 819464e, against 78.4 uV to 108.0 uV and 95.3 uV to 126.8 uV
with ``--schematic`` at the same commit. Output sigma grows from 3.67 mV to
4.61 mV over the same 40 samples, as it grew from 3.85 mV to 4.41 mV on the
m3_1 banks of 858e4d3. The tran_noisy bench ran on the extracted netlist in
``python3 -m sizing.budget --extracted -j 2`` at c19e7e5 (CI budget, Benches)
and gave a noisy envelope of 1.135 mV to 1.813 mV, 1.477 mV at tt, 47 uV to
56 uV above the noiseless one at every corner, where the schematic's lay
26 uV to 27 uV below (Transient). The cause of that difference was not
looked into, and no row reads the figure.

Crossings
---------

The specification's ranges allow process and resistor corners beyond the
lock's six. ``python3 -m sizing.bias block_crossings`` runs the dc and start-up
benches, without mismatch, at ss and sf with low resistors and capacitors at
125 C and 1.2 V, and at ff and fs with high ones at -40 C and 1.95 V. Two of
them are corners of the lock already and agree with signoff's runs. It writes
build/bias_work/block_crossings.txt, and CI does not run it. The table is its
run at 858e4d3.

.. list-table::
   :header-rows: 1

   * - crossing
     - env
     - detector
     - total
     - settled after 1 us and 1 ms ramps
   * - ss, low, 125 C, 1.2 V (ss_hot_lowrc)
     - 348.0 mV
     - 524.4 nA
     - 897.3 nA
     - 123 us, 709 us
   * - sf, low, 125 C, 1.2 V
     - 306.9 mV
     - 453.5 nA
     - 797.4 nA
     - 124 us, 690 us
   * - ff, high, -40 C, 1.95 V (ff_cold_highrc)
     - 282.5 mV
     - 355.7 nA
     - 554.4 nA
     - 227 us, 809 us
   * - fs, high, -40 C, 1.95 V
     - 319.8 mV
     - 389.9 nA
     - 604.2 nA
     - 225 us, 777 us

The block starts and settles within the start-up rows' bounds at every
crossing, and its currents stay inside the current rows at the crossing's one
supply, which is not the sweep that those rows call for.
doc/bias_generator.rst gives the supply sweep of the bias generator at the sf
and fs crossings. At sf with low resistors env sits at 306.9 mV, about 159 mV
above the 148 mV that M2 needs to saturate at 125 C in the report of
``python3 -m sizing``.

Open items
----------

The chain bench, which reads the envelope through a comparator model and the
wake-pattern correlator, is not built, so the wake and no_false_wake rows have
no figure yet. The block meets its area row but not the aim of 13,000 um2
(Area). The noisy envelope lies about 50 uV above the noiseless one on the
extracted netlist and about 27 uV below it on the schematic under signoff's
seed (Extracted against schematic), and four draws of the schematic at
858e4d3 spread by 58 uV, so the noisy figure's bias is not settled.
