Design review findings
======================

The envelope detector is an nfet_01v8 source follower in weak inversion with a
MiM filter on its source, fed by a beta-multiplier bias generator that also
drives a one-unit replica for env_ref. The design review of the architecture
found six cases in which the first design would fail. The table below gives
each case with its fix, the file of this repository where the fix lands, the
test or run that covers it and its state. R7 and R8 come from the review of
the updated plan, and R11 to R13 from the review after the first whole
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The detector current could not be measured after extraction. M1 drew
       its drain current from vdd together with the bias generator and M2's
       source shared vss, while signoff renumbers extracted devices, so a
       device-current probe works on the schematic only. The rows
       detector_current_low and detector_current_high had no figure, and the
       fault m2_width_doubled had nothing to turn from pass to fail. A second
       ground does not help, since the substrate shorts it to vss.
     - high
     - M1's drain has its own port, vdd_det, which the benches feed from
       {vdd} through a 0 V source. The deep n-well ring of the M1 pocket
       stays on vdd. The port is in spice/envelope_detector.spice, and the
       0 V source goes into every bench of the block in benches/.
     - The supply bench prints det_min_na and det_max_na on the extracted
       netlist at tt. The fault m2_width_doubled must fail
       detector_current_high.
     - benches/supply.sp reads the current of vdd_det and gives 422.4 nA to
       438.5 nA at tt on the extracted netlist in ``signoff sim
       signoff/wake.toml loop bias_supply bias_startup dc supply ac startup
       loop_block tran -j 4`` at 09173b3 (Envelope detector, Extracted
       against schematic). The faults group of ``signoff run
       signoff/wake.toml`` at 415befb, on the generator of 0.35 x 50 um
       segments, rebuilt the block's layout with the doubled M2 and caught
       m2_width_doubled on detector_current_high at 1008.8 nA. It has not
       been run on the present generator.
   * - R2
     - A replica run at one eleventh of M1's current density sat 73 mV to
       121 mV away from env between -40 C and 125 C and drifted by 48 mV over
       temperature, against an envelope step of about 1 mV. No fixed
       comparator threshold then passes wake and no_false_wake at every
       corner. A replica at the full 440 nA breaks the supply_current row,
       and a diode-connected one differs from M1 by 4 mV to 10 mV of DIBL
       over the supply range.
     - high
     - M1 is eleven identical units and the replica is one more unit of the
       same device, run as a follower from VG1 with its drain on vdd. Each
       sits in its own deep n-well pocket with the body on its source, so
       both run at one current density and one drain voltage. VG1 comes from
       a separate gate-bias branch. The remaining mismatch offset, about
       3 mV one sigma, is left to the offset handling of the slicer. The
       replica and the gate-bias branch are in spice/bias_generator.spice.
     - The dc bench prints offset_mv at every corner. The chain rows wake and
       no_false_wake must hold at every corner.
     - benches/dc.sp prints offset_mv at every corner. Without mismatch env
       and env_ref agree within 1 uV at every corner, and over 40 mismatch
       samples env minus env_ref spreads by 4.21 mV at tt on the schematic
       in ``signoff sim signoff/wake.toml dc supply ac startup loop_block
       tran --schematic -j 2`` at 858e4d3 and by 2.96 mV on the extracted
       block in the extracted run at 09173b3 named under R1 (Envelope
       detector, Mismatch). The chain bench is not built yet.
   * - R3
     - ngspice drops tc1 and tc2 of res_xhigh_po, because the body
       resistor's value is an expression of its own voltage. A 0.35 um by
       120 um resistor read 884.9 kOhm at -40 C, 27 C and 125 C, where the
       model's coefficients give 1.18 and 0.78 times that value. A PTAT and
       CTAT mix tuned flat in simulation then runs about 28% high at 125 C in
       silicon. M2 would reach about 617 nA against the 572 nA bound and the
       total 1020 nA to 1120 nA against 1000 nA, while both rows pass in
       signoff.
     - high
     - Every bench that sets a current restores the coefficients by altering
       tc1 and tc2 on the behavioural source of each resistor body. The
       sizing code uses the true coefficients when it picks the PTAT and CTAT
       weights. Where signoff's runs cannot carry the restore, the current
       rows stay pending with a 'tool:' reason and the restored own run
       stands in. The restore is benches/xhigh_restore.inc with its listing
       reader benches/xhigh_bodies.py, and the weights are picked in
       sizing/bias.py.
     - The R(T) restore test compares the simulated resistance at -40 C and
       125 C with the model's coefficients, once without the restore, where
       it must miss, and once with it. The supply bench runs with the
       restore.
     - The restore is built and works inside signoff's own runs. The
       resistor_temperature bench holds both halves of the resistor array
       test cell within 0.04% of the model's coefficients at all six
       corners, and the R(T) test keeps the unrestored run as a known miss.
       The bias generator's weights are picked with the restore, and every
       bench of the block that sets a current includes it.
   * - R4
     - The 1:11 mirror multiplies the noise current of the reference branch
       by eleven, which gives about 145 uV rms at env at 125 C against 63 uV
       with a quiet gate. One on-minus-off pair of 1 us windows then carries
       50 uV to 175 uV, as much as the envelope margin of 100 uV to 120 uV at
       125 C. A noise source that does not repeat under its seed would fail
       the envelope row at random in CI.
     - high
     - An RC with a corner below 10 kHz filters the gate line of M2. The tran
       bench averages the envelope over at least four settled pairs. The
       transient noise source is trnoise only if two runs under one seed
       agree exactly, and otherwise trrandom with the same amplitude and
       step. The chain bench gives env_ref a noise source of its own. The
       filter goes into spice/envelope_detector.spice and the averaging and
       the noise source into the tran bench in benches/.
     - Two signoff sim runs of the tran bench under one seed give equal
       figures. The noise bench prints the in-band noise at env at 125 C.
     - The gate-line filter is built (R8). The tran bench, benches/tran.sp,
       takes envelope_mv from a run with the noise source at zero, averaged
       over four pairs, and the tran_noisy bench, benches/tran_noisy.sp,
       takes envelope_noisy_mv from the same run with a trrandom source sized
       by ``python3 -m sizing.noise``. ngspice's trnoise does not repeat
       under a seed, which signoff's manual states. tests/test_tran_repeat.py
       runs the tran_noisy deck twice under one seed in the project's own
       runs, with the carrier at zero to keep them short, and requires equal
       figures. The noise bench gives 102.4 uV to 104.1 uV at env over the
       envelope band at the three 125 C corners on the schematic in
       ``python3 -m sizing.noise`` at commit 7d4692f, and at most 101.8 uV
       at any corner on the extracted netlist in ``signoff sim
       signoff/wake.toml noise`` at the same commit (Envelope detector,
       Noise).
   * - R5
     - The CI time did not close. One microsecond of 868 MHz carrier on an
       extracted netlist was estimated at about 6 CPU seconds, and measured
       20 to 23 at 415befb. Two chain frames at six
       corners take 80 to 115 CPU minutes and the tran bench 12 to 19 more,
       which is 46 to 67 minutes on two cores before any build, DRC, LVS,
       Monte Carlo run or fault copy, against a CI limit of 60 minutes.
     - high
     - The CI form of the chain bench drives rf_in at 100 MHz and sends the
       near-miss and the true pattern back to back after one preamble. The
       tran time step is capped near 115 ps. Each bench's carrier
       microseconds and CPU minutes are measured on the first extracted
       netlist and kept in the CI budget. The 868 MHz long form runs outside
       CI. The budget goes into doc/ci_budget.rst and the short forms into
       the tran and chain benches in benches/.
     - The CI budget holds the measured figures. A project test holds
       chain_step_mv within 10% of the tran bench's envelope step at each
       corner. The CI script prints its wall time.
     - doc/ci_budget.rst holds the CPU seconds of every bench at every
       corner on the extracted netlists, from ``python3 -m sizing.budget
       --extracted`` at 858e4d3, 8.6 to 9.4 CPU seconds a microsecond of
       carrier. .ci/run prints its wall time, 1,107 s on two cores at
       858e4d3. The chain bench and its step test are not built yet.
   * - R6
     - With the body on env, the whole gate capacitance of M1 couples rf_in
       to env. At 440 nA it is 62 fF for W 40 and 155 fF for W 100, so on a
       4.5 pF CF the 868 MHz residue is 216 uV and 530 uV peak against the
       100 uV carrier_residue row, and the step loses 2.7% and 6.6%. A width
       study on a 10 pF load overstates the step at 125 C.
     - medium
     - The width study loads M1 with CF plus the extracted gate capacitance.
       A post-filter of about 20 kOhm of res_xhigh_po and 0.2 pF between the
       detector node and env is the first remedy for the residue. Both go
       into spice/envelope_detector.spice, the width study into sizing/.
     - The tran bench prints residue_uv and envelope_mv at every corner. The
       width study is kept as a short report that names its runs.
     - The post-filter RP and CP is built. The tran bench prints residue_uv
       and envelope_mv at every corner, 3.6 uV to 11.6 uV of residue and
       1.10 mV to 1.79 mV of envelope on the schematic in the schematic run
       at 858e4d3 named under R2, and 3.6 uV to 11.1 uV and 1.09 mV to
       1.78 mV on the extracted netlist in the extracted run at 09173b3
       named under R1 (Envelope detector, Extracted against schematic). The
       width study ran on the schematic with CF on stacked sites at 5dc7f0d
       and keeps M1 at 3.64 um (Envelope detector, Width of M1).
   * - R7
     - The gate-bias branch's noise reached the gate of M1 unfiltered. Its
       40 nA mirror noise flows into the branch's several MOhm at vg1, and
       only RB with the coupling capacitor outside the block filtered it. The
       replica's sink sat on the unfiltered sink_gate, and two independent
       noise sources for env and env_ref overstate the noise of their
       difference.
     - medium
     - CV, two stacked MiM sites of 13.5 x 17.5 um on vg1 (1.81 pF, Xcvg1 in
       spice/bias_generator.spice), sets a corner near 17 kHz against the
       5.0 MOhm of the level nfet and its segments at vg1, ahead of RB and the
       replica's gate, and the replica's sink takes the filtered gate line of
       M2. Every bench of the block states its network at rf_in, a 50 Ohm
       source behind 10 pF.
     - The noise bench prints the noise at env, at env_ref and at env minus
       env_ref at every corner with the stated network.
     - The filter and the network are built. The noise bench,
       benches/noise.py, prints the band noise at env, at env_ref and at env
       minus env_ref at every corner, 76.3 uV to 104.1 uV, 87.6 uV to
       116.6 uV and 93.7 uV to 123.5 uV on the schematic, and 75.5 uV to
       101.8 uV, 86.3 uV to 114.0 uV and 92.1 uV to 120.4 uV on the extracted
       netlist, in ``signoff sim signoff/wake.toml noise`` at commit 7d4692f
       with and without ``--schematic`` (envelope detector notes, Noise). Two
       independent sources would give 116.2 uV to 156.3 uV for the difference
       on the schematic, so the chain bench's env_ref source makes up only the
       part by which the difference exceeds env.
   * - R8
     - The gate-line filter of M2 was planned as a few MOhm and about 1 pF,
       a corner near 50 kHz rather than below 10 kHz.
     - medium
     - RG of 8 segments of 0.35 x 100 um (5.87 MOhm) and CG of two stacked
       MiM sites (2.95 pF) in spice/bias_generator.spice give 17.4 us at tt
       and 27 C, a corner of 9.1 kHz, and 10.4 us at ss_hot_lowrc and
       125 C.
     - The noise bench shows the reference branch's noise at env with and
       without the filter.
     - The filter is built and tests/test_sizes_views.py holds the sizes
       around it. ``python3 -m sizing.noise`` runs the noise bench at tt
       on the netlist and on a copy without CG. At commit 7d4692f env carries
       87.6 uV and 162.0 uV, and the reference diode's part of it 26.0 uV and
       61.6 uV.
   * - R11
     - The block could not reach its 13,000 um2 aim with the generator as a
       box of 10,253 um2. Stacked CF, CR and CP take about 2,700 um2, the
       met3 channel about 900 um2 and the outer ring about 700 um2, about
       14,500 um2 with perfect packing. The generator's banks filled the room
       over its arrays.
     - high
     - The generator stacks CG and CV, cuts the sink line filter's string and
       the level string, and leaves a free region on met3 to met5 for the
       block's banks. An area table of measured parts gives the floorplan.
     - The area table in doc/envelope_detector.rst, the generator's free
       region and the area row.
     - The generator is drawn with CG and CV stacked, the level element on
       four segments and 3,073 um2 free on met3 to met5, 10,664 um2 on the
       ground (doc/bias_generator.rst). The block stands with its core on a
       shelf under the generator and CF, CR and CP stacked in the free
       region, 97.92 x 136.17 um inside its ring. ``signoff run
       signoff/wake.toml`` at 7d277d4 reports 13,392 um2 and passes the area
       row (Envelope detector, Area). The aim of 13,000 um2 is not reached.
   * - R12
     - The chain bench at 100 MHz did not fit CI. With 20 to 23 CPU seconds
       a microsecond of 868 MHz carrier, a chain run of about 200 us took
       4,000 to 4,550 CPU seconds over six corners and CI 75 to 79 minutes
       on two cores.
     - high
     - The noiseless tran bench runs two pairs, and the generator's strings
       move to 0.35 x 100 um segments, which halve the behavioural bodies.
     - doc/ci_budget.rst on a two-core clean clone, and CI's printed wall
       time.
     - The tran bench runs two pairs, whose envelope agreed with four within
       0.015% (doc/envelope_detector.rst), and the block holds 44 bodies
       against 107. .ci/run took 1,107 s on two cores at 858e4d3, which
       leaves 4,986 CPU seconds for the chain bench (doc/ci_budget.rst).
   * - R13
     - The extracted bandwidth spanned 171.3 kHz to 564.0 kHz over the
       corners, temperatures and supplies at 6f7774e, 21 kHz above the
       row's lower bound and 436 kHz below its upper one. The span centred
       near 311 kHz against the window's 387 kHz, so a loss of an eighth of
       M1's conductance at the span's lowest point would fail the row.
     - medium
     - CF moves to two stacked sites of 22 x 20.26 um, 3.48 pF, which the
       sizing picks so that the extracted span centres on 400 kHz, the
       centre of 200 kHz to 800 kHz (sizing/detector.py).
     - The bandwidth row on the extracted netlist at every corner,
       temperature and supply.
     - ``signoff run signoff/wake.toml`` at 7d277d4 reads 226.7 kHz to
       698.5 kHz, centred at 398 kHz (Envelope detector, Extracted against
       schematic).

Cases outside the findings
--------------------------

The review's own runs found the bandwidth, the block area and the supply total
without the resistor error to close. Start-up and the temperature curvature of
the bias generator were left unchecked there. The choice of the PTAT and CTAT
weights in sizing/bias.py covers the curvature, and the startup bench of the
block covers start-up at every corner (case 1 below).

Cases of the second design review
---------------------------------

A second reading of the design and the specification raised three more cases,
without simulation. Each holds for the design as written. A part that is not
built yet stands as a row of the pending list with the rule that it must keep.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - No row of the specification reads a figure of the startup bench, and
       the dc, supply, ac and tran benches start from a DC solution, which
       may be the running state of the beta multiplier. A generator that
       stays in its zero-current state after a ramp would pass every row.
       The locked specification has no startup figure, which settles the
       case without a run.
     - The startup bench gates CI as a project check. After both ramps, at
       every corner, the settled detector and total currents agree with the
       dc bench within 5% inside a stated time, and a missing figure fails.
     - benches/startup.sp and the rows startup_detector, startup_total,
       startup_settle_fast and startup_settle_slow of signoff/wake.toml pass
       on the extracted netlist at every corner in the extracted run at
       09173b3 named under R1, within 0.0032% and at most 319 us after a
       1 us ramp.
       tests/test_startup.py fails a block that stays dead.
   * - 2
     - env_ref has no filter capacitor. With 0.2 pF of wiring and slicer
       input, the replica's noise at 125 C is about sqrt(n kT/C), 203 uV rms
       for n of 1.5, against 63 uV at env. A threshold near half of the
       1.0 mV envelope is then only about 2.5 sigma from env_ref, and a noise
       source sized from env alone understates it.
     - env_ref carries a filter capacitor of several pF in the core and the
       area budget. 5 pF brings the same term to about 41 uV. The noise bench
       runs on env_ref and on env minus env_ref, and the chain bench sizes
       its second source from that.
     - CR, 4.1 pF, is built and drawn over RB. The noise bench gives env_ref
       87.6 uV to 116.6 uV against env's 76.3 uV to 104.1 uV on the
       schematic, and 86.3 uV to 114.0 uV against 75.5 uV to 101.8 uV on the
       extracted netlist, in ``signoff sim signoff/wake.toml noise`` at
       commit 7d4692f with and without ``--schematic``, and ``python3 -m
       sizing.noise`` sizes the chain bench's env_ref source from env minus
       env_ref (Envelope detector, Noise).
   * - 3
     - Averaging four on-off pairs leaves 25 uV to 60 uV rms of noise in
       envelope_mv, against a margin of about 100 uV. A fixed draw of +40 uV
       lifts a true 0.96 mV step over the 1.0 mV row for about 5% to 25% of
       seeds, and every rerun repeats that pass.
     - envelope_mv comes from a tran run with the noise source at zero. The
       noise source stays in the chain bench and in a separately named noisy
       figure.
     - benches/tran.sp judges the envelope row with the noise source at
       zero, and benches/tran_noisy.sp prints envelope_noisy_mv apart, which
       no row reads. Every corner draws the same sequence under signoff's
       seed. The noisy figure lies between 0.6 uV below and 2.9 uV above the
       noiseless one on the schematic in ``signoff sim signoff/wake.toml
       tran_noisy --schematic -j 2`` and the schematic run at 858e4d3 named
       under R2. On the extracted netlist it lay 39 uV to 45 uV below in
       ``python3 -m sizing.budget --extracted -j 4`` at 5340a22, on the
       generator of 0.35 x 50 um segments and its noise source, and was not
       run again.

The figures of case 2 are hand calculations with k T at 125 C and the
capacitances named. Those of case 3 are the normal-distribution tail for a
+40 uV draw at the two ends of the noise range.

Cases found by mismatch runs
----------------------------

A run of the dc bench at tt under 300 seeds that the project uses nowhere
else raised one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 4
     - Under seeds 70039 and 70069 the dc bench read env near 1.000 V and a
       total of 1.73 mA on the schematic, and under seed 70279 env 57 mV and
       -1.30 mA. Seeds 70008 and 70157 did the same on the extracted block.
       ngspice's first try, Newton's method from every node at 0 V, had
       ended on solutions with the CTAT string thousands of volts below vss,
       where the resistor bodies mean nothing, while the start-up bench
       settles at the normal point under each of these seeds. Every bench
       started from such a solution, so a sample like these would decide
       output_sigma, or any row that gains samples, by a simulator artefact.
     - Every bench that starts from a DC solution takes the one that the
       block reaches from a dead state, and a solution with a node below
       -0.3 V or above vdd + 0.3 V fails its run with the node named.
     - benches/operating_point.inc skips the first try and takes gmin
       stepping with node damping, and benches/rails.inc with
       benches/rails.py ends a run outside the rails. tests/test_rails.py
       holds the bounds and requires the include first in every DC-started
       deck, and tests/test_seeds.py runs the five seeds at tt. Under seeds
       70001 to 70300 env stayed within 285.6 mV to 323.6 mV on the
       schematic and 288.5 mV to 321.4 mV on the extracted netlist, in
       signoff's settings and in ngspice's default mode, on the generator
       with the level string. That run was not repeated on the present
       generator (Envelope detector, Mismatch). Source stepping, tried
       first, left gmin on every node and moved later transients by up to
       0.8%, so it is only the fallback.
