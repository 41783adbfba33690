Views of the envelope detector
==============================

A team that uses the block sees it through three views besides its layout
and netlist: an xschem symbol for its schematics, an abstract for its
floorplan and a Verilog-A model for its system simulations. Each is held to
the block by a check rather than by care.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - made by
     - held by
   * - symbol
     - views/envelope_detector.sym
     - hand, in the PDK's xschem conventions
     - tests/test_symbol.py, on an xschem batch netlist
   * - abstract
     - views/envelope_detector.lef
     - Magic's ``lef write -hide`` from the built layout, ``make abstracts``
     - signoff's lef and rebuilt checks
   * - model
     - models/envelope_detector.va
     - hand, with parameters that sizing/model.py writes from a signoff run
     - ``python3 -m sizing.model_check``, in make test on a fixture and in
       .ci/run on the run just made

Abstract
--------

views/envelope_detector.lef is the block's LEF abstract, CLASS BLOCK,
97.915 x 136.195 um. layout/abstract.tcl loads the built cell and writes it
with Magic's ``lef write -hide``, which covers each layer with obstructions
but for the pins. Each port leaves its channel line on met4 and ends in a pin
at the right edge of the vss ring, so the level above reaches every pin from
outside the block on met4.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - height above the block's lower edge
   * - vdd
     - met4
     - 1.64 to 2.04 um
   * - vdd_det
     - met4
     - 10.06 to 10.46 um
   * - vss
     - met4
     - 5.87 to 6.27 um
   * - rf_in
     - met4
     - 4.95 to 5.35 um
   * - env
     - met4
     - 126.94 to 127.34 um
   * - env_ref
     - met4
     - 41.16 to 41.55 um

``make abstracts`` writes build/lef/envelope_detector.lef, and make all runs
it. The block's [[cell]] entry in signoff/wake.toml names the committed file,
so signoff's lef check holds it against the layout, and a [[rebuilt]] entry
requires it to equal the file just written. A change of the layout therefore
fails CI until the abstract is committed again.

Symbol
------

views/envelope_detector.sym is the xschem symbol of the envelope detector, for
schematics that place the block as one part. It is written by hand in the
conventions of the PDK's xschem library. A box named after the block carries
the six ports of spice/envelope_detector.spice as pins, listed in the order of
its ``.subckt`` line. The symbol's format ``@name @pinlist @symname`` writes the
nets in that order, so that the call matches the hand-written subcircuit. A new
instance is named X1.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - side
   * - vdd
     - inout
     - top
   * - vdd_det
     - inout
     - top
   * - vss
     - inout
     - bottom
   * - rf_in
     - in
     - left
   * - env
     - out
     - right
   * - env_ref
     - out
     - right

The symbol has no schematic behind it, so xschem writes an empty
``.subckt envelope_detector`` with the symbol's pins after the top level of
its netlist. A schematic that places the symbol includes
spice/envelope_detector.spice from a code block, which xschem writes ahead of
the empty definition. ngspice keeps the first definition of a subcircuit and
warns of the second.

tests/test_symbol.py holds the pin order. It netlists
tests/cases/envelope_detector_symbol.sch, one instance with each pin on a net
of its port's name, with xschem in batch mode::

   xschem -n -s -q -x -r --rcfile RCFILE -o FOLDER -N envelope_detector_symbol.spice \
       tests/cases/envelope_detector_symbol.sch

The rcfile puts views/, tests/cases and xschem's own devices on
``XSCHEM_LIBRARY_PATH``, and the run has a HOME of its own. The test requires
the call of X1 and the symbol's ``.subckt`` line in the netlist to list the
ports in the order of spice/envelope_detector.spice. The second catches two
pins whose names were swapped, which leaves the call unchanged. Copies of the
symbol with two pins swapped by position, name or order, or with one pin
deleted, fail and name the pins.

Model
-----

models/envelope_detector.va is a Verilog-A model of the envelope detector for
runs in which the block's transistors would cost too much, such as the chain
bench. Its module, envelope_detector, has the subcircuit's six ports in the
subcircuit's order, and OpenVAF compiles it for ngspice. It runs the 868 MHz
carrier itself, with no averaged input, so a bench drives it exactly as it
drives the block.

Structure
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - part
     - model
   * - M1
     - a current from vdd_det to the detector node of the sink current times
       exp((V(rf_in) - V(detect) - VGS) / (n UT)), where VGS is the gate level
       less the env level, so that the node sits at the env level without a
       carrier
   * - M2 and CF
     - the sink current and one capacitor on the detector node
   * - RP and CP
     - 11 kOhm to env and 0.40 pF on env
   * - RB and the gate
     - 0.73 MOhm from an internal source at the gate level to rf_in, and a
       capacitor from rf_in to vss
   * - replica and CR
     - an internal source at the env level behind the replica's 1/gm, and
       4.10 pF on env_ref
   * - supply
     - the bias generator's and the replica's share of the total current from
       vdd to vss

The exponential of M1 is the weak-inversion follower with its body on its
source. Its mean current is held at the sink's, so a carrier of amplitude A at
the gate lifts the detector node by n UT ln I0(A / (n UT)), and its small-signal
conductance is gm = I / (n UT). The model therefore gives the step and the
envelope pole, gm over 2 pi times the node's capacitance, from one law.

The detector current, the total current, the gate level and the env level
each follow a parabola in temperature about 27 C and a straight line in the
supply about 1.575 V. n takes one linear temperature coefficient. The drain
and sink terms fall to zero with their voltages, so a dead supply draws
nothing. The model holds no residue term, no noise and no mismatch, and RB does
not move with corner or temperature.

Parameters
~~~~~~~~~~

``python3 -m sizing.model SIGNOFF_DIR --commit HASH`` writes
models/envelope_detector_params.inc from a run of ``signoff run
signoff/wake.toml`` and names the run on its first line. It refuses a run whose
report.json hashes another netlist, bench or sizes file than the commit holds.
The file has one ``.lib`` section for each corner of the lock, and
models/envelope_detector.spice, the subcircuit that a deck includes, reads the
section that the deck takes with ``.lib FILE CORNER``.

.. list-table::
   :header-rows: 1

   * - parameter
     - from the run
   * - currents and levels
     - the operating point of the ac bench at each temperature and supply,
       from its rails.txt
   * - n
     - the tran bench's envelope_mv and gate_mv at the corner's own
       temperature, through the law above
   * - temperature coefficient of n, node capacitance
     - the ac bench's bandwidth at each temperature and supply, one
       coefficient for all corners and one capacitance for each corner, the
       coefficient with the least worst error winning
   * - gate capacitance
     - gate_mv, with the 50 Ohm source and the 10 pF coupling capacitor

The committed file comes from the run at 7d277d4. It gives n at 27 C of
1.668 at tt and 1.692 to 1.703 at the other corners, with a coefficient of
-0.00027 per kelvin. n is the factor that the law needs for the extracted
step, not the kit's slope factor, since the law leaves out the wiring and the
gate-source capacitance. The node capacitance is 3.539 pF at tt, 3.895 pF and
3.903 pF at the high MiM corners and 3.057 pF to 3.074 pF at the low ones, the
spread of the kit's MiM corners. The gate capacitance is 99 fF to 102 fF.

``make model`` compiles the model into build/models/envelope_detector.osdi.
A deck loads it with ``osdi`` in its .spiceinit or ``pre_osdi`` in its control
section.

Check against the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m sizing.model_check build/signoff/wake`` runs the tran bench at
every corner and the ac bench at every temperature and supply of the
bandwidth row on the model, and holds envelope_mv and each bandwidth_khz
within 10% of the run's extracted figure. It prints a line for each figure and
the worst of each corner, ends with ``model against extracted: N passed, M
failed``, and exits non-zero on a failure. A missing corner or figure fails,
as do a missing or garbled values table, values of the schematic, a missing
report.json, a report whose hashed netlists, benches or sizes differ from the
tree, and a values table newer than its report, which a later ``signoff sim``
would leave. ``--values FILE`` reads a table without its run, and CI runs the
check after ``signoff run signoff/wake.toml``.

The check builds each deck from the bench file, with the model, the corner's
section, its temperature and vdd ahead of the bench, one ngspice thread a run.
It leaves out benches/xhigh_restore.inc, which refuses a netlist without a
res_xhigh_po body. For the same reason ``signoff sim`` cannot run the benches
on the model. Its 42 runs took 6.9 CPU seconds in all on one core.

tests/test_model_check.py holds the 10% bound just inside and just outside in
both directions, the worst of unequal differences in both orders, a missing
corner, figure, file and report, a garbled value, schematic values and a
report of other benches, all on tables without a simulation. One test runs
the model at tt against tests/fixtures/wake_7d277d4_values.csv, the values
table of the run at 7d277d4.

Hand calculation at tt
~~~~~~~~~~~~~~~~~~~~~~

At tt and 27 C the section gives n UT = 1.668 x 25.87 mV = 43.15 mV. The
coupling capacitor and the 100 fF at the gate leave A = 15.74 mV of the
15.9 mV carrier, and the step A^2 / (4 n UT) is 1.436 mV. At 1.2 V the
detector current is 427.9 nA, so gm is 9.92 uS, and over 2 pi times the node's
3.539 pF and CP's 0.40 pF the pole is 400.7 kHz. The model reads 1.452 mV and
400.2 kHz. tests/test_model_check.py holds both within 5% of the hand figures.

Model against extracted
~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m sizing.model_check`` at 02dc2a3 on the folder of ``signoff run
signoff/wake.toml`` at 7d277d4, whose hashed inputs are those of 02dc2a3,
passed all 42 figures. The bandwidth columns give the worst of the six points,
which is 27 C and 1.2 V at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - envelope, model
     - envelope, extracted
     - difference
     - bandwidth, model
     - bandwidth, extracted
     - difference
   * - tt
     - 1.452 mV
     - 1.423 mV
     - +2.02%
     - 400.2 kHz
     - 404.3 kHz
     - -1.00%
   * - ss_cold
     - 1.823 mV
     - 1.755 mV
     - +3.88%
     - 320.7 kHz
     - 323.9 kHz
     - -0.99%
   * - ff_hot
     - 1.046 mV
     - 1.087 mV
     - -3.79%
     - 514.7 kHz
     - 520.0 kHz
     - -1.02%
   * - ff_hot_low
     - 1.055 mV
     - 1.086 mV
     - -2.85%
     - 514.7 kHz
     - 520.0 kHz
     - -1.02%
   * - ss_hot_lowrc
     - 1.089 mV
     - 1.086 mV
     - +0.23%
     - 553.6 kHz
     - 559.4 kHz
     - -1.04%
   * - ff_cold_highrc
     - 1.814 mV
     - 1.766 mV
     - +2.73%
     - 297.3 kHz
     - 300.2 kHz
     - -0.97%

The envelope's differences come from the tran bench's 330 ps time-step cap.
The check's tran decks of ff_hot, ss_hot_lowrc and ss_cold, rerun by hand with
a 50 ps cap, read 1.0863 mV, 1.0854 mV and 1.7537 mV, within 0.1% of the
extracted figures, and tt read 1.4222 mV against the law's 1.4231 mV. The block
moved by 0.1% over a like change of the cap (Transient), and these runs do not
show why the model moves more. At the operating point of the same tran runs the
model's detector current, total current, rf_in and env_ref lie within 0.4% of
the extracted run's at every corner.
