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
--schematic`` at the corner named; the first two rows ran on the bias
generator before the change, whose dc bench did not yet print the level and
the follower term.
