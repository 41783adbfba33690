CI budget
=========

CI runs .ci/run on a machine of two cores and must end within 60 minutes.
Nearly all of that time goes to the tests and to signoff's runs of the block's
benches on the extracted netlists, and the largest share to the 868 MHz
transient. This page gives the CPU time of each bench at each corner, the
time of the whole CI on two cores, and the room that is left for the chain
bench.

Benches
-------

``python3 -m sizing.budget dc supply ac startup loop loop_block tran
tran_noisy noise bias_supply bias_startup --extracted -j 2`` ran at c19e7e5,
pinned to two cores by taskset, two runs at a time. For each bench and corner
it runs ``signoff sim`` with one job and takes the CPU time of the run from
the operating system. The dc bench runs there without its mismatch samples,
which are timed once at tt, where signoff runs them. The CI run below ran at
the same time on two other cores of the machine.

.. list-table:: CPU seconds on the extracted netlists, at c19e7e5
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
     - 7
     - 8
     - 7
     - 6
     - 7
     - 7
     - 41
   * - dc, 40 mismatch samples
     - 36
     -
     -
     -
     -
     -
     - 36
   * - supply
     - 27
     - 25
     - 26
     - 25
     - 29
     - 23
     - 154
   * - ac
     - 15
     - 14
     - 13
     - 12
     - 16
     - 12
     - 83
   * - startup
     - 17
     - 18
     - 15
     - 16
     - 15
     - 19
     - 100
   * - loop
     - 6
     - 6
     - 7
     - 7
     - 7
     - 5
     - 38
   * - loop_block
     - 7
     - 7
     - 7
     - 7
     - 8
     - 7
     - 43
   * - tran
     - 147
     - 141
     - 161
     - 158
     - 154
     - 160
     - 921
   * - bias_supply
     - 18
     - 17
     - 18
     - 17
     - 19
     - 16
     - 104
   * - bias_startup
     - 11
     - 11
     - 10
     - 10
     - 10
     - 11
     - 63
   * - tran_noisy
     - 289
     - 295
     - 310
     - 314
     - 260
     - 268
     - 1,736
   * - noise
     - 8
     - 8
     - 7
     - 7
     - 8
     - 7
     - 44

The tool gives 3,365 CPU seconds in all. ``signoff run`` leaves out
tran_noisy and noise, since no row reads them, and its benches take 1,583 CPU
seconds,
of which tran takes 921. make test runs the noise bench once at ss_cold, and
its repeat test runs the tran_noisy deck twice under one seed with the carrier
at zero.

Whole CI
--------

.ci/run on a clean clone of main at c19e7e5, pinned to two cores by taskset
with an empty HOME, took 1,169 s, 19.5 minutes, and 1,945 CPU seconds, user
and system. make test took 363 s and the block's sign-off about 13 minutes,
of which its spec group took 678 s and its faults 54 s. That run failed on
the primitives' fault poly_spacing_cut, whose build then stopped at the
block, and the next commit builds the primitives alone for it; the fault's
own run takes about 35 s on two cores.

.. list-table:: .ci/run on two cores
   :header-rows: 1

   * - commit
     - wall time
     - spec group of the block
     - what changed
   * - 415befb
     - 1,887 s
     - 1,534 s
     - first run with every bench on the extracted netlist
   * - 438e59f
     - 2,787 s
     - 2,289 s
     - the same benches and layouts, a slower run
   * - 858e4d3
     - 1,107 s
     - 674 s
     - the generator on 100 um segments and the noiseless tran bench on two
       pairs
   * - c19e7e5
     - 1,169 s
     - 678 s
     - the block inside its area row, with CF, CR and CP stacked

The runs at 415befb and 438e59f did the same work and differ by 1.5 times in
CPU time, so one run on two cores is no sure bound. The runs at e33e3ff and
19f6a11 were timed on eight cores only, 1,984 s and 1,755 s, and the run at
2e68b39 took 554 s on eight cores.

Where the transient's time goes
-------------------------------

The kit's res_xhigh_po body is a behavioural source. In a probe of 0.5 us of
carrier at tt, on a netlist of 108 bodies, ngspice took 23.3 CPU seconds with
the kit's model and 3.7 s with the bodies made plain resistors in a copy of
the model file, for the same time points and iterations, so the bodies took
about 85% of each iteration. The probe is a measurement only, since every
bench loads the kit's own model.

The block now holds 44 bodies, against 107 before: 41 segments of 0.35 x
100 um in the generator and RB's two segments and Xrp in the core. The
tran bench carries 16 us of carrier a corner, two on-off pairs, against 32 us
before. At c19e7e5 it costs 141 to 161 CPU seconds a corner, 8.8 to 10.1 CPU
seconds a microsecond of 868 MHz carrier. The tran bench of 415befb cost 645 to 729 CPU
seconds for 32 us a corner, 20 to 23 CPU seconds a microsecond, and the first
design review's estimate of 6 was 3.5 times low. The noisy run costs about as
much a microsecond as the noiseless one, 8.1 to 9.8 CPU seconds, since its
source's breakpoints every 50 ns add short steps.

Room for the chain bench
------------------------

At 1,169 s, CI leaves 2,431 s of its 60 minutes, 4,862 CPU seconds on two
cores. The chain bench is not built yet. Its CI form drives rf_in at 100 MHz
and sends one preamble with the near-miss and the true pattern back to back,
about 200 us. The design review put it at 4,000 to 4,550 CPU seconds over six
corners, taking a microsecond at 100 MHz with noise as about a sixth of one at
868 MHz on the netlist of 107 bodies. That fits the room with 312 to 862 CPU
seconds to spare. If the chain's cost falls with the bodies as the tran
bench's did, to about 0.42 of it, it takes about 1,700 to 1,900 CPU seconds.
That ratio is taken from the tran bench, not measured on the chain.
