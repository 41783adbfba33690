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
tran_noisy noise bias_supply bias_startup --extracted -j 2`` ran at 858e4d3 on
a clean clone, pinned to two cores by taskset, two runs at a time. For each
bench and corner it runs ``signoff sim`` with one job and takes the CPU time
of the run from the operating system. The dc bench runs there without its
mismatch samples, which are timed once at tt, where signoff runs them. The CI
run below ran at the same time on two other cores of the machine.

.. list-table:: CPU seconds on the extracted netlists, at 858e4d3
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
     - 6
     - 7
     - 6
     - 5
     - 6
     - 5
     - 35
   * - dc, 40 mismatch samples
     - 40
     -
     -
     -
     -
     -
     - 40
   * - supply
     - 22
     - 23
     - 26
     - 29
     - 24
     - 24
     - 147
   * - ac
     - 13
     - 14
     - 12
     - 11
     - 12
     - 12
     - 73
   * - startup
     - 14
     - 13
     - 14
     - 13
     - 16
     - 16
     - 88
   * - loop
     - 6
     - 6
     - 4
     - 5
     - 5
     - 5
     - 31
   * - loop_block
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
     - 37
   * - tran
     - 140
     - 145
     - 138
     - 138
     - 149
     - 150
     - 861
   * - bias_supply
     - 19
     - 19
     - 19
     - 19
     - 20
     - 17
     - 113
   * - bias_startup
     - 9
     - 10
     - 10
     - 9
     - 10
     - 10
     - 58
   * - tran_noisy
     - 307
     - 313
     - 296
     - 295
     - 303
     - 307
     - 1,821
   * - noise
     - 10
     - 10
     - 8
     - 9
     - 9
     - 8
     - 53

The table sums to 3,356 CPU seconds. ``signoff run`` leaves out tran_noisy
and noise, since no row reads them, and its benches take 1,483 CPU seconds,
of which tran takes 861. make test runs the noise bench once at ss_cold, and
its repeat test runs the tran_noisy deck twice under one seed with the carrier
at zero.

Whole CI
--------

.ci/run on a clean clone of main at 858e4d3, pinned to two cores by taskset
with an empty HOME, took 1,107 s, 18.5 minutes, and 1,876 CPU seconds, user
and system. make test took 315 s, the primitives' sign-off about 70 s, and the
block's sign-off about 12 minutes, of which its spec group took 674 s and its
faults 50 s.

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

The runs at 415befb and 438e59f did the same work and differ by 1.5 times in
CPU time, so one run on two cores is no sure bound. The runs at e33e3ff and
19f6a11 were timed on eight cores only, 1,984 s and 1,755 s.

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
before. It costs 138 to 150 CPU seconds a corner, 8.6 to 9.4 CPU seconds a
microsecond of 868 MHz carrier. The tran bench of 415befb cost 645 to 729 CPU
seconds for 32 us a corner, 20 to 23 CPU seconds a microsecond, and the first
design review's estimate of 6 was 3.5 times low. The noisy run costs about as
much a microsecond as the noiseless one, 9.2 to 9.8 CPU seconds, since its
source's breakpoints every 50 ns add short steps.

Room for the chain bench
------------------------

At 1,107 s, CI leaves 2,493 s of its 60 minutes, 4,986 CPU seconds on two
cores. The chain bench is not built yet. Its CI form drives rf_in at 100 MHz
and sends one preamble with the near-miss and the true pattern back to back,
about 200 us. The design review put it at 4,000 to 4,550 CPU seconds over six
corners, taking a microsecond at 100 MHz with noise as about a sixth of one at
868 MHz on the netlist of 107 bodies. That fits the room with 436 to 986 CPU
seconds to spare. If the chain's cost falls with the bodies as the tran
bench's did, to about 0.42 of it, it takes about 1,700 to 1,900 CPU seconds.
That ratio is taken from the tran bench, not measured on the chain.
