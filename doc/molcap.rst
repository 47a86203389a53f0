molcap
======

molcap draws layout on IHP SG13G2 with klayout.db. Every generator takes sizes in um and draws on a layout whose technology is sg13g2 and whose database unit is 1 nm, as ``molcap.tech.new_layout()`` makes it. The kit's SG13_dev PCells are loaded only inside KLayout, so the generators run under ``klayout -zz -r SCRIPT`` with KLAYOUT_PATH set to the kit's libs.tech/klayout, which the Makefile exports. Rule values come from the kit's technology file through ``molcap.tech.rule(NAME)``, and layers from its layer properties through ``molcap.tech.layer(layout, NAME, PURPOSE)``.

A request that a generator can't draw raises ``molcap.LayoutError`` and leaves no cell behind.

Generators
----------

.. list-table::
   :header-rows: 1

   * - module and call
     - draws
     - refuses
   * - ``devices.nmos(layout, w, l, ng)``, ``devices.pmos(...)``
     - an nmosHV or pmosHV PCell of total width w in ng fingers
     - a finger under 0.3 um or off the 10 nm grid, a length under 0.45 um, a size that is not positive, an unknown device, a kit other than ihp-sg13g2
   * - ``devices.cmim(layout, w, l)``
     - a cmim PCell
     - a side under Mim.a
   * - ``devices.ptap(layout, w, l)``, ``devices.ntap(...)``
     - a ptap1 or ntap1 PCell
     - an ntap1 under 1 um a side, as its nBuLay would break NBL.a
   * - ``devices.via_stack(layout, bottom, top, columns, rows)``
     - the kit's via_stack PCell
     - a bottom layer that is not under the top layer
   * - ``route.strap(cell, metal, start, end, width)``
     - a straight wire along x or y, squared over its end points
     - a slanted wire, a width under the metal's minimum
   * - ``route.via_stack(cell, x, y, bottom, top, shape)``
     - vias from Metal1 up to TopMetal1 with a pad on every metal, square or tall and narrow for a fine pitch, each meeting width, enclosure and area
     - a stack that runs downward
   * - ``route.pin(cell, metal, x1, y1, x2, y2, name)``
     - a labelled port: the metal, its pin shape and the name as text on the pin and text purposes
     - an empty name or one with a space
   * - ``guard_ring.guard_ring(cell, region, kind, width)``
     - a closed ring of tap active area, contacts and Metal1 whose inner edge lies on region. An ntap ring also draws the N-well over the whole region.
     - a ring under one contact's width, an ntap ring under 1 um, an empty region
   * - ``transistor.transistor(layout, name, device, w, l, ng, drain, gate, source, side)``
     - a transistor whose gates are joined by a poly bar on the given side, with its terminals
     - as ``devices.nmos``
   * - ``diff_pair.diff_pair(layout, name, finger_width, l, pattern, nets, dummies)``
     - an interdigitated pair in one strip with end dummies tied to the shared source, equal gate bars and equal drain straps on Metal3
     - a pattern that is not common-centroid, that puts a drain between the two devices, or that ends on a drain, and a finger under 1.8 um
   * - ``channel.route(cell, below, above, bottom, rows, axis, ports, full, drops)``
     - a wiring channel of Metal3 tracks fed by Metal2 wires from below, Metal4 wires from above and Metal5 drops from far above
     - wires closer than the metal pitch, a net without a row, a net in two rows, a split row whose nets stand on the wrong side of the axis, a shared row whose tracks overlap or end closer than Mn.b, a drop that starts below its track
   * - ``cap_array.assign(weights, rows)``
     - a common-centroid assignment of unit capacitors to groups, on the grid that needs the fewest units with its dummy ring
     - an empty list, a weight that is zero, negative or not a whole number, weights whose centroids can't all lie within half a pitch of the centre
   * - ``cap_array.cap_array(layout, name, weights, nets, top, dummy, rows, pitch)``
     - a unit cap_cmim array with that assignment, a ring of dummy units, bottom plates joined per group on Metal4 and Metal3, the top plates joined on TopMetal1 and led out on TopMetal2
     - as ``assign``, and a pitch under 3.64 um or off the 10 nm grid, a net count that differs from the weights, two groups on one net

Terminals and the wiring channel
--------------------------------

``transistor`` and ``diff_pair`` return a Block, a cell with the points where its nets leave it. Each Terminal names its net, its place on Metal1 and the side toward which its wire leaves. ``transistor.place(parent, block, dx, dy, mirror)`` puts a block into a parent and returns its terminals there, mirrored in x when asked.

``channel.route`` joins the terminals of a row of blocks below a channel and a row above it. Each row of the channel is a Metal3 track. A row is either one net, or two nets split at the axis, one left and one right of it, so that partner nets of a differential circuit run on mirror-image tracks. Every track is mirrored about the axis so that both halves load alike, and the tracks of the nets in full run the whole width as shields. A second track of a net is named NET.1, and its pin and label carry NET.

A row may also be a ``channel.Shared`` row, which holds the tracks of several nets side by side. Each track is as long as its net's terminals need, and at least as long as the Metal3 area rule asks, and neighbouring tracks keep the end spacing Mn.b. ``channel.pack(nets, terminals)`` makes such rows by left-edge packing. It takes the nets by the left end of their tracks and puts each into the first row whose last track ends far enough to its left, so the channel gets as many rows as the most tracks that any vertical line crosses. The order of the rows is free, because the wires from below and from above run on other metals than the tracks. Shared tracks are not mirrored about the axis, so pack only nets that need no matched load.

Capacitor arrays
----------------

``cap_array.assign`` places a list of integer weights on a grid of unit cells. It pairs every cell with its mirror through the centre, so each group of even weight has its centroid exactly on the centre. Groups of odd weight take the centre cell, if the grid has one, and share the pairs nearest the centre, so their centroids lie within half a pitch of it. The remaining pairs go, nearest the centre first and round each ring of cells by angle, to the group with the largest deficit against its share, less a penalty for touching a unit of its own group. Two equal groups thus come out close to a checkerboard, and every group spreads from the centre outward. Cells left over are inner dummies. The grid is the one with the fewest units counting the ring, then the squarest, unless ``rows`` fixes its height.

``cap_array.cap_array`` draws the units at the pitch, 3.64 um by default, which is the unit of 2.2 um plus twice the Metal5 enclosure of MIM.c and the wide-metal space Mn.e. A ring of dummy units surrounds the grid. Its Metal5 plates are merged, a TopMetal1 ring covers its top plates and ties them to the Metal5 through TopVia1 between units, and both plates go to the dummy net. Inner dummies have their top plates on the shared top plate and their bottom plates on the dummy net, so an array with inner dummies carries a fixed capacitance from the top plate to the dummy net.

Every column of active units is covered by a TopMetal1 strap of 1.64 um, and the straps are joined by a bar along the first row. The top plate leaves over the ring's lowest row on TopMetal2, from the last column, and comes down through TopVia2 and TopVia1 to a Metal5 pad 3.5 um below the centre of the lowest ring row. Every unit's bottom plate drops through Via4 to a Metal4 track of its group under its row of units, and the tracks end on Metal3 trunks left of the ring, one per net, which end at the same height as the top plate's pad. The tracks of a row spread over the unit pitch as far apart as they can while they keep a track pitch, 0.42 um, from the tracks of the next row and from the ring's tie, in steps of 10 nm, so that groups that switch at different times couple as little as the row allows. Two tracks run 1.82 um apart and six 0.56 um apart, against 0.42 um before (page ctl_adc5, section Supply current). A group may name the dummy net, and then shares its trunk.

Pair patterns
-------------

A pattern is a string of A and B, one letter per finger, left to right. The source is shared, so a run of one device's fingers must be even and the strip starts and ends on the source. ``AABBBBAA`` gives each device four fingers with a common centroid. The dummies at both ends have gate, drain and source on the source net, and LVS drops them.

Drops
-----

A drop is a Metal5 wire from a point far above a channel, such as a trunk of a capacitor array or a track of another cell's channel, straight down to a track. ``channel.land`` draws the vias from a Metal3 track up to Metal5 on a narrow Metal4 pad, and ``Channel.clear`` tells whether a drop can land on a net's track at a given x, clear of every Metal4 wire from above. A drop's Metal4 pad is kept one track pitch from every wire from above.

Own layout rules
----------------

Three rules are measured besides the kit's deck by ``molcap.rules``, which ctl/own_rules.py runs under ``klayout -zz -r`` on every layout that ``LAYOUTS`` names. ``make rules`` names every layout of the Makefile, and .ci/run runs it after the build and fails on any violation. The values come from the rule values of the kit's DRC deck through ``molcap.tech.deck_rule(NAME)``, because the technology file lacks TM2.bR, and a test keeps them equal to the plan's statement.

.. list-table::
   :header-rows: 1

   * - rule
     - statement
     - SG13G2 Layout Rules
   * - LU.b
     - every part of an N+ active area outside an N-well lies within 20 um of a substrate tie
     - section 7.2, Latch-up Guidelines
   * - M1.e, M1.f
     - Metal1 wider than 0.3 um needs 0.22 um beside it over a run above 1 um, and 0.6 um where width and run pass 10 um
     - section 5.16, Metal1
   * - M2.e to M5.e, M2.f to M5.f
     - Metal2 to Metal5 wider than 0.39 um need 0.24 um over a run above 1 um, and 0.6 um where width and run pass 10 um
     - section 5.17, Metal(n=2-5)
   * - TM2.bR
     - TopMetal2 wider than 5 um needs 5 um over a run above 50 um
     - section 5.25, TopMetal2
   * - guard ring
     - every matched pair and every comparator is enclosed by a closed ring of substrate or N-well ties
     - the plan's own rule

The values and section numbers were compared with the rule table of the kit's KLayout DRC documentation, which quotes the sections of SG13G2 Layout Rules, and they agree. The text of the rule document itself was not read, as the machine has no PDF reader.

LU.b takes N+ active as Activ under neither pSD nor NWell, and a substrate tie as Activ under pSD and outside NWell that holds a contact. Each tie is grown by a polygon of 256 sides drawn round the 20 um disc, and every piece of N+ active left outside is a violation. The polygon holds the whole disc, so a flagged point lies past 20 um, and a point less than 4 nm past it can pass. The figure of a piece is the Euclidean distance from its farthest corner to the nearest tie.

A spacing rule opens the metal by half its width, which leaves the parts wider than the width, and measures every edge of the metal that faces such a part within the space, where the two edges overlap by more than the run. A notch in one shape counts as a space. The figure is the space found. TopMetal1 has no rule in the plan's statement and is not measured.

A closed ring is a merged shape of contacted substrate or N-well ties with a hole, and the hole's outline is the ring's opening. A gate is GatPoly over Activ. The project names the guarded cells by name. A cell whose name ends in ``_pair``, as the pair generator's cells do, needs all its gates inside one opening. ctl_comparator needs each of its gates inside some opening, since it draws its input pair, each half of its NMOS and its PMOS each in a ring of its own and no ring round the whole. The figure is the number of gates outside. Each layout must hold the number of guarded placements below, and a layout that holds another number fails, so that a renamed cell can't pass unchecked.

.. list-table::
   :header-rows: 1

   * - layout
     - guarded placements
   * - ctl_comparator, ctl_slice0 to ctl_slice4
     - 2, a comparator and its input pair
   * - ctl_timing
     - 0
   * - ctl_adc5
     - 10

Each violation prints a line with the cell, the rule, its place in the cell's um and the figure against the limit, and each layout ends with the worst violation of each family of rules and a verdict. A missing or unreadable layout, a layout with another number of top cells or of guarded placements, and a guarded cell without gates fail. The script exits 1 on any failure.

The tests in tests/layout/test_rules.py draw small layouts for each limit: N+ active 19.9 um and 20.1 um from a tie, N+ active 19 um and 50 um inside a ring of 100 um, corners 14 um and 15 um across and up from one (19.80 um and 21.21 um, which a square reach would pass), gaps of 0.21 um and 0.23 um beside a 0.31 um Metal1 line over 1.1 um, the same gap over 0.9 um, Metal2 lines 10.1 um and 9.9 um wide over runs of 10.1 um and 9.9 um at 0.5 um, TopMetal2 at 4.9 um and 5.1 um over 50.1 um and 49.9 um, a ring with one gap, a pair split over two rings, and two violations of unequal size in both orders. The printed figures match the distances drawn to 1 nm.

In the clean-clone run of the commit "Add the own layout rules LU.b, wide-metal spacing and closed guard rings as a KLayout check run on every layout in CI, with the fault no_guard_ring on the comparator's input pair", ``make rules`` found every layout clean, with the guarded placements of the table above, in 4.0 s. The same check on the layouts of the commit before it, which draws them alike, found them clean too, so no generator needed a change.

The fault no_guard_ring, tests/faults/no_guard_ring.patch, makes the comparator generator draw no ring round the input pair and keeps the pair's place and its thick-oxide cover. On the comparator so built the check prints that 10 of the 46 comparator gates and all 10 of the pair's gates lie outside a ring. signoff runs it as a ``[[fault]]`` entry, which rebuilds the comparator's layout and runs ``make rules``, and in that run it caught the fault, as ``make rules`` exited 2 with the message. A test in tests/layout/test_rules.py does the same on a copy.

Examples
--------

ctl_comparator is drawn by ctl/comparator.py from the netlist of its schematic: the input pair on the axis in its own ptap ring, the NMOS latch and logic in two mirrored halves with a ring each, the PMOS devices mirrored in one N-well with an ntap ring, and a channel between the rows whose supply tracks shield the output tracks from each other. The slices ctl_slice0 to ctl_slice4 (ctl/slice.py) place two arrays, the comparator and a strip of switches, drivers and the bit latch, and join them with drops, as their page describes. ctl_timing (ctl/timing.py) flattens its gate instances into their devices and places the gates from left to right in the netlist's order, each gate's NMOS above its PMOS, with one ptap ring round the NMOS row, one N-well and ntap ring round the PMOS row, and its signal nets packed into shared rows between VDD and VSS tracks that run the whole strip.
