# amethyst-wake

amethyst-wake is a library of matched layout primitives for SKY130, written as Magic Tcl, and the always-on analog blocks built from them. The first block is the envelope detector of an 868 MHz OOK wake-up front end after Low-Power RFED Wake-Up Receiver Design, section 3.1, moved to 1.8 V SKY130 devices. Its matching network stays off-chip and is modelled as 18 dB of passive gain.

The detector is a weak-inversion nfet source follower with its body on its source, biased by a mirrored 440 nA sink and filtered by a MiM capacitor. A self-biased beta multiplier with a CTAT branch sets the currents, and a one-unit replica gives the reference level for the slicer. The block has two cells, `bias_generator` and `envelope_detector`. The detector core is sized by code (sizing/). layout/bias_generator.tcl draws the bias generator from the primitives, and layout/envelope_detector.tcl places the generator's built cell and draws the detector core around it from the same primitives. signoff judges both cells on their extracted netlists at every corner (doc/bias_generator.rst, doc/envelope_detector.rst).

The primitives draw into the current Magic cell with the kit's own device generators and route the result on met1 and met2. Each one checks its options before it draws anything and stops with an error that names the option and its allowed range. A primitive is drawn at its `-origin`, names its instances after its `-prefix`, and stops before it would overlap what the cell already holds or reuse an instance name, so that one cell can hold several.

| proc | draws | test cell |
|---|---|---|
| `wake::pair` | two devices, interdigitated on one row or common-centroid on two mirrored rows, dummies at both ends, a tap ring on the bulk net | `pair_interdigitated`, `pair_common_centroid` |
| `wake::mirror_row` | a diode-connected reference and outputs of whole-number ratios on one gate line, or outputs of given unit counts with or without a reference, dummies at both ends, a tap ring | `mirror_row`, `mirror_row_counts` |
| `wake::device` | one device of one or more units on one row, dummies at both ends, a tap ring, with its gate on the bulk net for an off device or drain and source on it for a gate capacitor, which may go without dummies | `device_off`, `device_capacitor`, `device_capacitor_bare` |
| `wake::guard_ring` | a closed p-tap or n-tap ring around named instances, or a deep n-well pocket with both | `guard_ring`, `guard_ring_n_pfet`, `guard_ring_n_minimum` |
| `wake::resistor_array` | straight res_xhigh_po segments joined head to head on met1, with taps between segments and dummies at both ends | `resistor_array` |
| `wake::mim_array` | a bank of cap_mim_m3_1 units in rows and columns, top plates joined on met4 and bottom plates on one met3 sheet, a met2 shield under the bank on its own net or tied to the bottom plate, an optional dummy ring; with `-kind m3_2` a bank of cap_mim_m3_2 units over an optional met3 shield, with `-kind stacked` an m3_1 unit under an m3_2 unit at each site, the top net on the middle met4 plate between bottom plates on met3 and met5 | `mim_array`, `mim_shield_tied`, `mim_m3_2`, `mim_stacked` |
| `wake::check_placement` | nothing; reads a built row cell and checks its order, pitch, dummies and common centroid | |
| `wake::check_guard_rings` | nothing; reads a built layout and checks that each named set of instances has its closed ring on its net | |
| `wake::free_region` | nothing; checks that rectangles of the edit cell hold nothing of the given layers within a margin, and stores them in the cell's property free_region | |

## Requirements

The flow runs on Debian with these tools on the PATH and the sky130A kit under `PDK_ROOT`.

| tool | used for |
|---|---|
| Magic 8.3 | layouts, from `layout/*.tcl` |
| netgen, KLayout, ngspice | sign-off's LVS, DRC and benches |
| OpenVAF | the block's Verilog-A model, for ngspice |
| xschem | the netlist test of the block's symbol |
| `signoff` | the project's sign-off command |
| GNU make, patch, Python 3 with pytest and numpy | build, sizing, planted faults and tests |

Install the Python packages with `python3 -m pip install -r requirements.txt`.

## Build and test

From a clone, two commands build and test everything.

```
make        # the sizing, every layout into build/gds and build/mag, and the block's abstract into build/lef
make test   # the option, placement, ring and hand-check tests, under Magic in batch
make model  # the block's Verilog-A model, into build/models
```

Output goes under `build/` only. `make signoff` runs sign-off on both configurations, and `.ci/run` does all of the above from a fresh machine.

## Sign-off

The project needs the machine's `signoff` command. It judges DRC, LVS, extraction and the benches of `signoff/primitives.toml` (the primitive test cells) and `signoff/wake.toml` (the block). Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` still has items in `signoff/pending`, which lists every failing item and every part of the design that is not built yet.

The specification is the locked `signoff/*.limits.toml`, copied unchanged from the project's shared lock.

## Folders

| folder | holds |
|---|---|
| `tcl/wake` | the Tcl package, one file for each primitive and the shared row code |
| `sizing` | the sizing code, its ngspice decks and the generated sizes |
| `layout` | one build script for each test cell |
| `spice` | hand-written schematics, one for each cell |
| `models` | the block's Verilog-A model, its subcircuit and its generated parameters |
| `views` | the block's xschem symbol and its committed LEF abstract |
| `benches` | ngspice testbenches |
| `signoff` | sign-off configurations, the locked specification and the pending list |
| `tests` | pytest suite, own cases and planted faults |
| `doc` | design notes |
