Row primitives
==============

The row primitives place identical unit transistors from the kit's own
generator side by side, each unit on its own diffusion, and route them on met1
and met2. Every unit has the same orientation, with its source on the left and
its drain on the right, so that all units see the same current direction and
the same neighbours. One dummy or more closes each end of a row. A p-tap ring
on the bulk net surrounds an nfet row, and an n-tap ring in one n-well
surrounds a pfet row.

Drains and sources leave a unit upwards on met1 stubs to horizontal met2
tracks, one track a net. Gates leave downwards to a second group of tracks.
A terminal on the bulk net runs straight to the tap ring instead of a track.
Where one net has more than one track, as the diode-connected reference of a
mirror or the two rows of a common-centroid pair have, met1 columns at the
right-hand end of the rows join them. A dummy ties its gate to its own source,
and both diffusions to the ring.

The unit pitch is the larger of the diffusion width plus the 0.27 um diffusion
spacing, the stub span plus the 0.14 um met1 spacing, and the gate length plus
the 0.21 um poly spacing.

Placement
---------

``wake::pair`` places the A and B units of an interdigitated pair in the
order given by ``-order``. Without it, equal even counts give ABBA blocks,
equal odd counts alternate, and unequal counts are dealt from the centre of the
row outwards, so that the row is as nearly symmetric as the counts allow. A
common-centroid pair has two rows that face each other across the gate tracks.
The upper row takes half of each device. The lower row is the upper row with A
and B exchanged when the counts are equal, and the upper row reversed
otherwise, so that the centroids of A and B coincide in both directions.

``wake::mirror_row`` deals the reference and the outputs from the centre
outwards in the same way. Each odd count places one unit first, nearest the
centre, and the rest go in symmetric pairs, the device with most units left
first.

``wake::device`` draws a row of units of one device, such as a current
source, a switch or a gate capacitor, with dummies at both ends.

Options
-------

All three row primitives take these options.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - allowed
   * - ``-device``
     - nfet_01v8
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt
   * - ``-w``
     - 1
     - the kit's minimum width to 50 um, on the 5 nm grid, within the latch-up bound
   * - ``-l``
     - 0.5 (pair), 4 (mirror)
     - the kit's minimum length to 20 um, and at least 0.26 um with two fingers
   * - ``-nf``
     - 1
     - 1 or 2 fingers a unit
   * - ``-dummies``
     - 1
     - 1 to 4 at each end
   * - ``-bulk``
     - vss for nfets, vdd for pfets
     - a net name

``wake::pair`` adds these.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - allowed
   * - ``-style``
     - interdigitated
     - interdigitated, common_centroid
   * - ``-units_a``, ``-units_b``
     - 2
     - 1 to 64, even for common_centroid
   * - ``-order``
     - auto
     - interdigitated only, a string of exactly the asked number of A and B
   * - ``-gate_a``, ``-gate_b``, ``-drain_a``, ``-drain_b``, ``-source_a``, ``-source_b``
     - gate_a, gate_b, drain_a, drain_b, source, source
     - net names, gates not on the bulk net, and no drain on the source of its own device

``wake::mirror_row`` adds these.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - allowed
   * - ``-reference``
     - 1
     - 1 to 16 units
   * - ``-ratios``
     - 1
     - 1 to 8 whole numbers from 1 to 32, output units for each reference unit
   * - ``-gate``
     - gate
     - the shared gate and the reference's drain, not the bulk net
   * - ``-drains``
     - output
     - one distinct net for each ratio, neither the gate nor the source
   * - ``-source``
     - the bulk net
     - a net name other than the gate
   * - ``-counts``
     - none
     - in place of ``-ratios``, 1 to 8 whole numbers from 1 to 32, the units
       of each output, with ``-reference`` from 0

With ``-counts`` and ``-reference 0`` the row is a bank of outputs on a gate
line that a diode elsewhere drives.

``wake::device`` adds these.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - allowed
   * - ``-units``
     - 1
     - 1 to 64
   * - ``-gate``, ``-drain``
     - gate, drain
     - net names
   * - ``-source``
     - the bulk net
     - a net name, equal to the drain only when both are the bulk net
   * - ``-dummies``
     - 1
     - 0 to 4 for a gate capacitor, 1 to 4 otherwise

A gate on the bulk net draws an off device, such as a leaker held off, whose
gate runs straight to the ring beyond the gate tracks. Drain and source both
on the bulk net draw a gate capacitor, whose diffusions run to the ring. A
drain on its own source off the bulk net has no track to run to and is
refused.

A bad option stops the call with a Tcl error that names the proc, the option
and its allowed range, before anything is drawn. An option given twice is such
an error too. Where two nets may not meet, the error names the option that is
out of place. That is ``-bulk`` when a gate lies on the bulk net, ``-source``
when a mirror's source is its gate, ``-drains`` when an output drains to the
source, and ``-drain_a`` or ``-drain_b`` when a pair device's drain is its own
source. Each proc returns a dict with the unit pitch, the inner edge of the tap
ring, the extent, the instance names, the unit order of each row and the box
of each met2 track by net, from which a block feeds the tracks.

Latch-up bound
--------------

The tap ring is the only tap of a row cell, and Magic's rules LU.2 and LU.3
want every n-diffusion within 15 um of a p-tap and every p-diffusion within
15 um of an n-tap. The left and right sides of the ring reach the units near
the ends of a row. The top and bottom sides reach the others only while the
units are short enough, and in a common-centroid pair each row has the ring
on one side only. Before it draws anything, a row primitive works out from
the kit's unit and the ring it would draw the widest unit whose diffusion
stays within reach. A larger ``-w`` stops the call with an error that gives
that width and names the rule. A row whose units all lie within reach of the
left and right sides takes any width.

The bound depends on the row's length and tracks. For rows of four units at
``-l 20``, dummies included, it is as follows, and ``make test`` confirms that
Magic's full rules pass each row at its bound and fail it 5 nm wider.

.. list-table::
   :header-rows: 1

   * - row
     - nfet_01v8
     - pfet_01v8
   * - ``wake::pair``, one A and one B
     - 25.36 um, sources on the bulk
     - 24.52 um
   * - ``wake::pair -style common_centroid``, two A and two B
     - 12.23 um
     - 12.05 um
   * - ``wake::mirror_row``, one reference and one output
     - 25.96 um
     - 25.72 um

Placement check
---------------

``wake::check_placement -layout CELL.mag -style interdigitated -order ORDER``
reads a built row cell and confirms that its units lie on one row at one pitch,
with a dummy at each end, in the order asked for. With ``-style
common_centroid`` it confirms two rows of that kind and that the centroids of
the two devices coincide exactly. It raises an error for a unit off its pitch,
a wrong order, centroids apart, and for a missing, foreign or cut-short file.

Guard rings
-----------

``wake::guard_ring`` draws a closed tap ring around named instances of the
edit cell, at ``-clearance`` from their common bounds. With ``-type p`` it is
a p-tap ring on ``-net``, the ground of what it encloses. With ``-type n`` it
is an n-tap ring on ``-net`` in an n-well band. With ``-type deep`` it draws
the pocket that the M1 units need: an inner p-tap ring on ``-net``, the body
net, and an n-tap ring on ``-well_net`` in an n-well band that overlaps the
edge of a deep n-well under the whole pocket. ``-well_net`` is vdd unless
given, and the other types refuse it. Every ring carries contacts
along all four sides and a labelled met1 ring on its net. The ring encloses
the instances only, so wiring of the edit cell that lies beyond them needs a
larger clearance or must cross on met2.

.. list-table::
   :header-rows: 1

   * - ``-type``
     - default clearance
     - allowed clearance
   * - p, deep
     - 0.5 um
     - 0.34 to 20 um
   * - n
     - 0.54 um
     - 0.54 to 20 um

The n-well band of an n-tap ring overlaps the tap by 0.2 um on its inner
side and is at least the kit's 0.84 um n-well width, growing outwards where
the tap and its overlaps are narrower. Its inner edge thus lies 0.2 um inside
the ring, and n-diffusion at the edge of the instances must keep 0.34 um from
it, which sets the least clearance of an n-type ring. The band also cuts the
substrate inside it off from taps outside, so nfets within an n-type ring need
a p-tap of their own inside it to meet the latch-up rule LU.2. A call whose
instances hold n-diffusion with no contacted p-tap already drawn inside the
ring is refused with an error that names the instance and the rule.

``wake::check_guard_rings -layout CELL.mag -sets SETS`` is the project's check
that a built layout still has its rings, which RC extraction cannot see. Each
set is a dict with ``name``, ``instances``, ``type`` (p, n or deep), ``net``
and, for a deep set, ``well_net``. The check flattens the cell, cuts the tap
layers into connected pieces and floods the free space from inside the set. A
piece that stops the flood encloses the set, and its net is the one whose
labels Magic reaches from it. A set passes when an enclosing piece on its net
carries contacts on all four sides, and a deep set also needs deep n-well
under all of it. The error names the set and whether its ring is missing, has
a gap, is on another net or lacks contacts on a side. ``make check-rings`` runs
the check on every test cell that has a ``layout/CELL.rings`` file.

Resistor arrays
---------------

``wake::resistor_array`` places straight res_xhigh_po segments of one of the
kit's widths side by side and joins them head to head on met1, so that the
current runs up one segment and down the next. ``-segments`` and ``-length``
set the resistance. ``-taps`` names nets at joints between segments, so that
one array gives resistors that track, such as the PTAT and CTAT resistors of
the bias generator. ``-first`` and ``-last`` name the two ends. A dummy segment
on the bulk net closes each end, and a p-tap ring on the bulk net surrounds
the array. Lengths run from 0.51 um, where the kit's generator first draws a
body that Magic's rules accept, to 100 um.

MiM banks
---------

With its default ``-kind m3_1``, ``wake::mim_array`` places cap_mim_m3_1
units from the kit's generator in ``-rows`` by ``-columns`` (1 to 16 each) with
sides ``-w`` and ``-l`` from 2 to 30 um on a 0.01 um grid. The top plates join on met4 and the bottom plates on
one met3 sheet, and ``-top`` and ``-bottom`` choose their nets. A met2 plane
on ``-shield`` lies under the whole bank, and no other layer or net runs
beneath it. ``-dummies 1`` adds a ring of dummy units whose plates sit on the
bottom net. The units stand 1.4 um apart, more than the kit's 1.2 um, so that
the top bus passes between the bottom contacts.

The shield is on a net of its own or on the bottom net. On the bottom net, a
via2 column in the shield margin left of the sheet ties the two, and met3
surrounds the column on every side. The shield may not be the top net, and the
call stops with an error that names ``-shield``. The shield screens the met3
sheet from the substrate, and the top plate sees the shield only past the
sheet's edges, 2.1 fF for the mim_array test cell in the mim bench of
``signoff run signoff/primitives.toml``. On the top net, the sheet's
capacitance to the shield, 273.6 fF in the same run, would lie across the
capacitor with the spread of the metal stack rather than the MiM's, and the
shield's own coupling to the substrate would land on the top plate. A bank
whose screen belongs on the net of the top plate takes that net as ``-bottom``
instead.

MiM banks of m3_2 and stacked units
-----------------------------------

``-kind`` chooses the capacitor of a bank. The default ``m3_1`` draws the bank
described above. ``m3_2`` draws units of the kit's second MiM, cap_mim_m3_2,
between met4 and met5. ``stacked`` draws at each site an m3_1 unit under an
m3_2 unit, in parallel, with ``-top`` on the middle met4 plate and ``-bottom``
on met3 and met5. It holds about twice the capacitance of an m3_1 bank on the
same footprint, and its outer plates screen the middle plate from both sides.

.. list-table::
   :header-rows: 1

   * - layer
     - m3_1
     - m3_2
     - stacked
   * - met2
     - shield plane
     -
     -
   * - met3
     - bottom plates, one sheet
     - shield plane, optional
     - bottom plates, one sheet
   * - capm
     - capacitor
     -
     - lower capacitor
   * - met4
     - top plates, straps and bus
     - bottom plates, one sheet
     - middle plate on the top net, one sheet, and the edge tie
   * - capm2
     -
     - capacitor
     - upper capacitor
   * - met5
     -
     - top plates, straps and bus
     - bottom plates, one sheet
   * - claimed
     - met2 and above
     - met3 and above
     - met3 and above

An m3_2 or stacked bank claims met3 and the layers above it, so it may stand
over rows and resistor arrays whose wiring stays on met1 and met2. Such rows
are drawn first, as for an m3_1 bank.

The limits come from the defaults of the kit's generators. ``-w`` and ``-l``
of an m3_2 unit run from 2 to 30 um on a 0.01 um grid, and ``-rows`` and
``-columns`` from 1 to 16 for every kind. Only an m3_1 bank has a dummy ring,
so ``-dummies`` must be 0 for the other kinds. The call stops before drawing,
with an error that names the option, for an unknown kind, a size or count out
of range, a shield on the top net, or any ``-shield`` with ``stacked``.

m3_2 banks
~~~~~~~~~~

The units come from the kit's cap_mim_m3_2 generator and stand 1.6 um apart.
Each unit reaches its bottom plate through a via4 column and a met5 pad beside
it, and the gap keeps that pad at the met5 spacing from the next unit's top
plate and from the pads of the next row. The bottom plates join on one met4
sheet. The top plates join on met5 straps through the column centres and a met5
bus that runs 1.6 um above the bank, clear of the pads.

The met3 shield under the bank and its bus is on ``-shield``, a net of its own
or the bottom net. On the bottom net, a via3 column left of the met4 sheet ties
the two. ``-shield none`` leaves the plane out, which only an m3_2 bank allows.

Stacked banks
~~~~~~~~~~~~~

The kit's two generators cannot be overlaid. At w = l = 12.1 um the m3_1 cell
takes its met3 plate up to met4 through a via3 column 6.56 to 6.88 um from its
centre, and the m3_2 cell's met4 plate covers that column out to 7.795 um.
Magic then extracts the lower unit with both plates on one net. DRC passes and
LVS reports only the m3_1 as missing. The generators also centre capm and capm2
differently. The library therefore draws the stacked unit itself, as a cell of
its own for each size.

In a stacked unit, capm is ``-w`` by ``-l``. Its contacts to the middle plate lie
in two strips 0.32 um wide, 0.2 um inside its left and right edges. capm2 is
centred on capm, as long and 1.64 um narrower, so that 0.3 um of met4 parts it
from each strip. ``-w`` therefore runs from 3.64 to 30 um, which keeps the
upper unit at the kit's 2 um or more, and ``-l`` from 2 to 30 um. Sites stand
1.2 um apart.

One met4 sheet joins the middle plates, and met3 and met5 sheets on the bottom
net cover the bank. The met3 sheet reaches met5 only at the bank's left edge,
through a met4 island 0.5 um from the middle plate that carries a via3 column
and a via4 column, each 0.3 um inside the island. No contact stands under the
middle plate. The bottom net's port is on met5 at the island and the top net's
on met4 at the plate's lower left corner.

The drawing meets the kit's capm and cap2m rules as follows.

.. list-table::
   :header-rows: 1

   * - rule
     - how the stacked unit meets it
   * - capm.3, cap2m.3, met3 and met4 around capm and capm2 by 0.14 um
     - The met3 sheet and the middle plate reach 0.14 um beyond the outer
       capm edges, and capm2 lies inside capm.
   * - capm.4, capm.5, capm around and away from via3 by 0.14 um
     - The contact strips sit 0.2 um inside capm, and the edge tie's via3 is
       more than 1 um outside it.
   * - cap2m.8, capm contacts and capm2
     - Magic keeps the capm contacts and capm2 on one plane, so the strips
       stand beside capm2 with 0.3 um of met4 between them.
   * - cap2m.11, met4 that is not the plate, 1.34 um from capm2 in Magic's
       deck and 0.5 um in KLayout's
     - The island stands 1.46 um from the nearest capm2.
   * - cap2m.4, cap2m.5, capm2 around and away from via4
     - The capm2 contacts sit 0.2 um inside capm2, and the only other via4 is
       the island's.
   * - capm.2a, cap2m.2a, 0.84 um between capacitors
     - Sites stand 1.2 um apart.
   * - capm.2b, cap2m.2b, 1.2 um between bottom plates
     - Each plate layer is one sheet over the whole bank.

Neither generator's bottom contact is drawn, so no via4 or met5 pad of the
upper unit comes near the met5 sheet. Outside the bank, met4 of another net
keeps 1.34 um from capm2, which lies 0.14 um inside the middle plate at the
bank's top and bottom edges and 0.96 um inside it at the right edge.

Capacitance
~~~~~~~~~~~

The kit gives both MiMs the same model, 2.0 fF/um2 times (w + 0.15) by
(l + 0.15). A site of the mim_stacked test cell, a 12 x 12 um m3_1 under a
10.36 x 12 um m3_2, then holds 295.25 fF and 255.39 fF. Of these, the area
terms are 288.0 fF and 248.64 fF and the perimeter and corner terms 7.25 fF
and 6.75 fF.
Four sites make 2202.6 fF. Magic adds the middle plate's met4 over the met3
sheet and the met5 sheet over the middle plate as wiring, at 84.03 and 68.33
aF/um2, although the models hold that field. Over the 649.2 um2 middle plate
that is 98.9 fF, and the hand figure is 2301.5 fF. The mim_stacked bench of
``signoff run signoff/primitives.toml`` drives the middle plate at 100 kHz and
reads 2305.0 fF at tt on the extracted cell, 0.15% above the hand figure.
The rest is edge field, which the hand figure leaves out. Without the wiring
term the hand figure would be 4.4% low. ``tests/test_mim_stacked.py`` holds
the schematic within 1% and the extracted cell within 2% of these figures.

The figures below are the extracted capacitance at tt over the bounding box of
each test cell in the same run, which holds its contacts, buses, edge tie and
shield margin.

.. list-table::
   :header-rows: 1

   * - kind
     - test cell
     - capacitance
     - footprint
     - per um2
   * - m3_1
     - mim_array, 16 units of 11.7 x 11.7 um
     - 4723.6 fF
     - 3245.4 um2
     - 1.46 fF/um2
   * - m3_2
     - mim_m3_2, 4 units of 10 x 10 um
     - 864.5 fF
     - 817.1 um2
     - 1.06 fF/um2
   * - stacked
     - mim_stacked, 4 sites of 12 x 12 um
     - 2305.0 fF
     - 723.1 um2
     - 3.19 fF/um2

The m3_2 cell is small, and its bus and the met5 pads of the bottom contacts
take a large share of it. A stacked bank gains as it grows, because its edge
tie is one column 2.9 um wide at one side. Counting the met4 keep-out beyond
the plate, 1.2 um at the top and bottom and 0.38 um at the right, the stacked
test cell reaches 2.87 fF/um2.

Several primitives in one cell
------------------------------

``wake::pair``, ``wake::mirror_row``, ``wake::device``,
``wake::resistor_array`` and ``wake::mim_array`` take two more options, so that a block layout can place
several of them in one cell.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - allowed
   * - ``-origin``
     - 0 0
     - x and y from -10000 to 10000 um on the 0.005 um grid
   * - ``-prefix``
     - empty
     - empty, or a name of letters, digits and underscores starting with a letter

The primitive draws as it would at 0 0, moved by ``-origin``. Before it draws
anything, it works out its extent, which is the outer edge of the tap ring for
a row or a resistor array, of the ring's n-well for a pfet row, and the shield
for a MiM bank, which for a stacked bank also holds its edge tie. The call
stops with an error that names ``-origin`` when the extent overlaps or touches
anything that the edit cell or its subcells already hold. A row or a resistor
array checks every layer. An m3_1 bank checks met2 and the layers above it
only, so that it may stand over rows and resistor arrays whose
met2 tracks lie outside its shield, as the block's floorplan sets the banks
over the resistor arrays. Such an array has to be drawn before the bank,
because the array checks every layer and stops under a bank. The check keeps
primitives from overlapping and shorting, and the spacing between them is left
to DRC.

Instances are named by unit and count, such as ``a_0``, ``dummy_0``,
``segment_0`` or ``unit_0_0``, and ``-prefix m1`` makes them ``m1_a_0`` and so
on. The call stops with an error that names ``-prefix`` when one of its names
is already an instance of the edit cell, so each primitive of a kind after the
first in one cell needs a prefix of its own. The returned dict holds the names
under ``instances``, ready for ``wake::guard_ring -instances``, and the extent
under ``extent``. Its boxes are in Magic's internal units of 5 nm and moved by
the origin. ``wake::check_placement`` reads a cell of one row primitive drawn
without a prefix.

Each primitive labels its tracks and ring with their nets. A block sets
``wake::label_ports`` to 0 while it draws them, so that those labels name
inner nets and only the block's own labels become ports.

Free regions
------------

A cell that leaves room above its wiring for a parent's banks names that
room with ``wake::free_region BOXES MARGIN LAYERS``. BOXES is a list of
rectangles in internal units, each four integers x1 y1 x2 y2, MARGIN the
clearance in internal units all round each, and LAYERS Magic's names of the
layers that must be absent. The call stops with an error that names the
rectangle and what it found there, when any of the layers lies within the
margin, and for an empty list, a rectangle without four integers or one of
no area. Otherwise it stores the rectangles in um, with three decimals, as
the cell's property free_region and returns them.
``tests/test_free_region.py`` places met3, met4 and met5 0.01 um on either
side of a 1.2 um margin, met1 and met2 inside the rectangle, and the bad lists.

Test cells
----------

Each test cell is built alone by its script in ``layout/`` and signed off in
``signoff/primitives.toml`` against a hand-written schematic in ``spice/``.
The figures come from ``signoff run signoff/primitives.toml`` as ``.ci/run``
calls it, on the commit that last changed this table, where the run ended in
SIGNOFF PASS. Device counts are those that LVS matched, with dummies dropped.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - matched
     - units and order
     - area
     - wiring
   * - pair_interdigitated
     - nfet_01v8, 2/0.5
     - 8
     - 4 A and 4 B, ABBAABBA
     - 115.8 um2
     - 15.3 fF
   * - pair_common_centroid
     - pfet_01v8, 2/1
     - 8
     - 4 A and 4 B, ABBA over BAAB
     - 254.0 um2
     - 64.8 fF
   * - mirror_row
     - nfet_01v8, 1/4
     - 13
     - 1 reference, 11 and 1 outputs
     - 476.7 um2
     - 52.0 fF
   * - guard_ring
     - nfet_01v8, 2/0.5
     - 4
     - 2 A and 2 B in a deep n-well pocket inside a vss ring
     - 474.9 um2
     - 71.7 fF
   * - guard_ring_n_pfet
     - pfet_01v8, 2/0.5
     - 4
     - 2 A and 2 B in their own n-well on tail, inside an n-tap ring on vdd whose band stands 1.27 um off that well
     - 205.9 um2
     - 32.1 fF
   * - guard_ring_n_minimum
     - nfet_01v8, 2/0.5
     - 1
     - one unit and a p-tap inside an n-tap ring on vdd at 0.54 um
     - 18.1 um2
     - 3.8 fF
   * - resistor_array
     - res_xhigh_po_0p35, 0.35 x 17
     - 8
     - 8 segments, tapped after the fourth
     - 262.6 um2
     - 9.7 fF
   * - mim_array
     - cap_mim_m3_1, 11.7 x 11.7
     - 16
     - 4 by 4 units, env over vss, shield on its own net
     - 3245.4 um2
     - 586.7 fF
   * - mim_shield_tied
     - cap_mim_m3_1, 5 x 5
     - 4
     - 2 by 2 units, ct over cb, shield tied to cb
     - 228.9 um2
     - 23.6 fF
   * - mim_m3_2
     - cap_mim_m3_2, 10 x 10
     - 4
     - 2 by 2 units, ct over cb, met3 shield on its own net
     - 817.1 um2
     - 125.1 fF
   * - mim_stacked
     - cap_mim_m3_1, 12 x 12, under cap_mim_m3_2, 10.36 x 12
     - 8
     - 2 by 2 sites, ct on the middle plate, cb on met3 and met5
     - 723.1 um2
     - 123.9 fF
   * - device_off
     - nfet_01v8, 0.42/2
     - 1
     - one unit, gate on the vss ring
     - 41.3 um2
     - 1.4 fF
   * - device_capacitor
     - pfet_01v8, 5/5
     - 2
     - two units, drain and source on the vdd ring
     - 230.1 um2
     - 35.0 fF
   * - device_capacitor_bare
     - pfet_01v8, 5/5
     - 2
     - two units without dummies, drain and source on the vdd ring
     - 127.6 um2
     - 22.3 fF
   * - mirror_row_counts
     - pfet_01v8, 2/1
     - 6
     - outputs of 2, 3 and 1 units, no reference
     - 135.9 um2
     - 33.2 fF

The pair benches tie the two gates together, hold both drains at half the
supply and print the drain current of A over that of B. Without mismatch the
balance is zero within 3e-5% at all six corners. Over 40 mismatch samples at
tt its sigma is 8.3% for the interdigitated nfet pair at a 0.5 V gate, about
270 nA a side, and 7.5% for the common-centroid pfet pair at 0.65 V below the
supply, about 1.9 nA a side. These are stretch rows of the configuration.

The mirror bench holds both outputs at the gate voltage and drives the
reference with 40 nA. Its ratios are 11 and 1 at all six corners of the lock
with no mismatch, which shows the row wired as meant after extraction.
Mismatch was not simulated for the rows.

The resistor bench applies a small test voltage across each half of the
array. At tt each half reads 500.7 kOhm, and ``tests/test_resistor_array.py``
holds that within 3% of a hand calculation from the kit's model at 27 C. The
model used by sign-off trims the length by 0.0592 um and the width of a
0.35 um body to 0.2712 um, and adds a head of 188.2 Ohm um over the width plus
1.41 um at each end. Four segments then give 500.71 kOhm. The halves read
425.5 kOhm and 575.8 kOhm at the low and high resistor corners.

The MiM bench drives the top plate at 100 kHz with the bottom plate and the
shield at AC ground. The schematic reads 4.4935 pF at tt, which is sixteen
units of 2.0 fF/um2 times (w + 0.15) by (l + 0.15), the form of the model that
sign-off loads. The extracted bank reads 4.7236 pF, because Magic adds the
met4 of each top plate over the met3 sheet as wiring although the model
already holds that field. That is about 14 fF a unit, or 5% of the bank, and
every extracted run of the envelope filter will carry it.
``tests/test_mim_array.py`` holds the schematic value within 1% and the
extracted one within 2% of these hand figures.
