CI budget
=========

CI runs .ci/run on a machine of two cores and must end within 60 minutes.
Nearly all of that time goes to signoff's runs of the block's benches, and
most of it to the 868 MHz transient. This page gives the CPU time of each
bench at each corner on the schematic and on the extracted netlist, which
signoff has judged since the block was drawn.

Measurement
-----------

``python3 -m sizing.budget`` runs ``signoff sim signoff/wake.toml BENCH
--schematic --corner CORNER -j 1`` for each bench and corner and takes the CPU
time of the run from the operating system. The dc bench runs there without
its mismatch samples, which are timed once at tt, where signoff runs them.
The runs went four or six at a time on this machine, one core each.

.. list-table:: CPU seconds on the schematic
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_lowrc
     - ff_cold_highrc
     - all corners
   * - dc
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 12
   * - dc, 40 mismatch samples
     - 45
     -
     -
     -
     -
     -
     - 45
   * - supply
     - 41
     - 47
     - 35
     - 40
     - 41
     - 37
     - 241
   * - ac
     - 9
     - 9
     - 10
     - 9
     - 10
     - 8
     - 56
   * - startup
     - 13
     - 12
     - 13
     - 13
     - 13
     - 12
     - 75
   * - loop
     - 2
     - 1
     - 2
     - 2
     - 3
     - 2
     - 13
   * - loop_block
     - 3
     - 2
     - 3
     - 3
     - 2
     - 3
     - 17
   * - noise
     - 3
     - 3
     - 3
     - 3
     - 4
     - 4
     - 21
   * - tran
     - 671
     - 645
     - 686
     - 672
     - 723
     - 729
     - 4126
   * - all benches
     - 789
     - 721
     - 754
     - 744
     - 798
     - 797
     - 4606

The bias generator has its own layout, and its benches run on its extracted
netlist in ``signoff run``. ``python3 -m sizing.budget loop bias_supply
bias_startup --extracted -j 1`` timed them there.

.. list-table:: CPU seconds on the bias generator's extracted netlist
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_lowrc
     - ff_cold_highrc
     - all corners
   * - loop
     - 4
     - 4
     - 5
     - 5
     - 5
     - 5
     - 28
   * - bias_supply
     - 58
     - 51
     - 49
     - 39
     - 44
     - 44
     - 285
   * - bias_startup
     - 15
     - 16
     - 15
     - 16
     - 16
     - 14
     - 91
   * - all benches
     - 77
     - 71
     - 69
     - 60
     - 65
     - 63
     - 405

The loop bench takes about twice its schematic time there. bias_supply and
bias_startup are new with the layout, and together the three add about 390
CPU seconds to the 4,606 of the schematic's table, a little over three minutes
on two cores.

The table's tran row was timed before the noisy run became a bench of its
own, so each of its corners holds a noiseless and a noisy run of 32 us one
after the other, 64 us under the carrier's time-step cap. No other bench
carries a carrier. With a 230 ps cap, one pair without noise took 109 s at tt
in a probe run, so the noiseless run took about 440 s of the 1,012 s that both
runs took at that cap. The noisy run costs more, since its
source sets a breakpoint every 50 ns, after each of which ngspice restarts
with a short step. The figures above are the deck with its 330 ps cap. With a
230 ps cap the tran bench took 958 s to 1,026 s a corner, 5,986 s in all.

The tran bench now holds the noiseless run alone and the tran_noisy bench
the noisy one. ``python3 -m sizing.budget tran -j 1`` timed the tran bench
at 294 s to 306 s a corner, 299 s at tt and 1,800 s in all, with
one run at a time. ``signoff sim signoff/wake.toml tran_noisy --corner tt
--schematic -j 1`` took 310 CPU seconds at tt.

Extracted netlist
-----------------

``python3 -m sizing.budget --extracted -j 4`` at 415befb ran every bench of
signoff/wake.toml on the extracted netlists, four at a time, one core each.
tran and tran_noisy each carry 32 us of 868 MHz carrier a corner, four on-off
pairs of 8 us, and no other bench carries one.

.. list-table:: CPU seconds on the extracted netlists
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_lowrc
     - ff_cold_highrc
     - all corners
   * - dc
     - 8
     - 7
     - 7
     - 8
     - 8
     - 8
     - 45
   * - dc, 40 mismatch samples
     - 36
     -
     -
     -
     -
     -
     - 36
   * - supply
     - 99
     - 97
     - 90
     - 89
     - 97
     - 90
     - 562
   * - ac
     - 20
     - 19
     - 18
     - 18
     - 19
     - 19
     - 112
   * - startup
     - 36
     - 36
     - 37
     - 37
     - 36
     - 38
     - 220
   * - loop
     - 7
     - 6
     - 7
     - 7
     - 7
     - 8
     - 43
   * - loop_block
     - 9
     - 8
     - 9
     - 9
     - 9
     - 10
     - 55
   * - bias_supply
     - 47
     - 46
     - 35
     - 34
     - 42
     - 38
     - 242
   * - bias_startup
     - 16
     - 16
     - 20
     - 17
     - 14
     - 13
     - 96
   * - tran
     - 965
     - 975
     - 939
     - 975
     - 526
     - 530
     - 4,911
   * - tran_noisy
     - 544
     - 561
     - 550
     - 609
     - 599
     - 622
     - 3,484
   * - noise
     - 10
     - 9
     - 9
     - 10
     - 10
     - 8
     - 57

The table sums to 9,864 CPU seconds. ``signoff run`` leaves out tran_noisy
and noise, since no row reads them, and its benches take 6,323 CPU seconds
in the table. tran's first four corners ran beside one another and took
nearly twice as long as the last two, and tran_noisy, which ran later, took
544 s to 622 s at every corner. The cause of that spread was not looked into,
and the CI run below shows that the table as a whole runs high.

Whole CI
--------

.ci/run on a clean clone of main at 415befb, pinned to two cores by taskset
with an empty HOME, took 1,887 s, 31.5 minutes, with every bench of the block
on the extracted netlist. make test took 202 s, the primitives' sign-off
about a minute, and the spec group of the block's sign-off 1,534 s. The
whole run used 3,512 CPU seconds, user and system, which is less than the
6,323 CPU seconds that the extracted table gives for the spec group's benches
alone. The table's runs, four at a time, thus took nearly twice the CPU time
that the same benches take two at a time in CI, and the table overstates
each bench by about that factor. The noise and tran_noisy benches do not run
in ``signoff run``, since no row reads their figures. make test runs the
noise bench once at ss_cold, and its repeat test runs the tran_noisy deck
twice under one seed with the carrier at zero.

A second run on a clean clone at 438e59f, whose benches and layouts are
those of 415befb, took 2,787 s, 46.5 minutes, and 5,180 CPU seconds. Its
make test took 356 s and its spec group 2,289 s. The same work thus cost
about 1.5 times as much CPU time in the second run, and the budget reckons
with the slower figure.

A clean-clone run at e33e3ff, after the benches began to take their
operating point by gmin stepping with node damping, ran on all eight cores
with an empty HOME and took 1,984 s and 10,212 CPU seconds. Its make test took
485 s and its spec group 1,344 s. A clean-clone run at 6f7774e on eight cores
had taken 1,200 s. Node damping holds for every later analysis of a deck, and
in a probe of the first 4 us of the tran bench at tt on the extracted netlist,
one run at a time, it took 170 CPU seconds against 160 without it. It thus
accounts for about 6% of a transient's cost and not for the whole difference.
Neither run was timed on two cores.

An earlier run at ba1e20e, on the schematic and before the noisy run left the
tran bench, took 2,646 s, and its spec group 2,318 s against the 4,606 CPU
seconds of the schematic's table on two cores, within 1%.

Where the transient's time goes
-------------------------------

The kit's res_xhigh_po body is a behavioural source, and the block holds 107
of them. In a probe of 0.5 us of carrier at tt, on the netlist as it stood
before the post-filter and the change of RB, with 108 bodies, ngspice took
23.3 CPU seconds
with the kit's model and 3.7 s with the bodies made plain resistors in a copy
of the model file, for the same 4,359 time points and 13,017 iterations. The
bodies thus take about 85% of each iteration, and the cost of a run follows
the number of time points far more than the number of nodes. The probe is a
measurement only, since every bench loads the kit's own model. KLU in place
of ngspice's sparse solver made no difference (116 s against 109 s for 8 us).

Room for the chain bench
------------------------

The extracted benches leave CI between 13.5 and 28.5 minutes of its 60,
by the two runs above, and the chain bench is not built yet. Its CI form, as
the plan has it, drives rf_in at 100 MHz and sends one preamble with the
near-miss and the true pattern back to back, about 200 us at 3.5 steps a
10 ns period, some 70,000 time points a corner against the tran run's 97,000.
If its cost follows the time points, it takes about 0.7 of the tran bench's
share of CI. tran holds 78% of the spec group's CPU time in the extracted
table, which puts the chain bench near 14 minutes in the faster run and 21 in
the slower one. In the slower run CI would then pass 60 minutes, so the
chain bench needs a cheaper netlist or a shorter form before it joins CI.
The largest lever is the count of resistor bodies. The bias generator's arrays use one 0.35 x 50 um
segment, and a segment of twice the length would halve the 104 bodies that
they hold, which by the probe above would take about 40% off each iteration.
That choice belongs to the bias generator's layout, which fixes the segment
of its arrays, and the weights of its PTAT and CTAT resistors would be picked
again for it.
