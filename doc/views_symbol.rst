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
