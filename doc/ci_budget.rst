CI budget
=========

CI runs .ci/run on a machine of two cores and must end within 60 minutes.
Nearly all of that time goes to signoff's runs of the block's benches, and
most of it to the 868 MHz transient. This page gives the CPU time of each
bench at each corner on the schematic and plans the forms that CI runs once
the extracted netlist takes the schematic's place.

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
BUDGET_ROWS

The tran bench simulates 64 us a corner under the carrier's time-step cap,
two runs of 32 us, and no other bench carries a carrier. TRAN_SPLIT

Whole CI
--------

CI_LINE

Where the transient's time goes
-------------------------------

The kit's res_xhigh_po body is a behavioural source, and the block holds 107
of them. In a probe of 0.5 us of carrier at tt, ngspice took 23.3 CPU seconds
with the kit's model and 3.7 s with the bodies made plain resistors in a copy
of the model file, for the same 4,359 time points and 13,017 iterations. The
bodies thus take about 85% of each iteration, and the cost of a run follows
the number of time points far more than the number of nodes. The probe is a
measurement only, since every bench loads the kit's own model. KLU in place
of ngspice's sparse solver made no difference (116 s against 109 s for 8 us).

Plan for the extracted netlist
------------------------------

The extracted netlist keeps the 107 bodies and adds linear resistors and
capacitors. By the probe above, a node more costs little next to a body, so
the plan reckons the extracted runs at 1.5 times the schematic's, to be
measured on the first extracted netlist and entered here. EXTRACTED_PLAN
