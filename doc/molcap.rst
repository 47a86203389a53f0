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

Examples
--------

ctl_comparator is drawn by ctl/comparator.py from the netlist of its schematic: the input pair on the axis in its own ptap ring, the NMOS latch and logic in two mirrored halves with a ring each, the PMOS devices mirrored in one N-well with an ntap ring, and a channel between the rows whose supply tracks shield the output tracks from each other. The slices ctl_slice0 to ctl_slice4 (ctl/slice.py) place two arrays, the comparator and a strip of switches, drivers and the bit latch, and join them with drops, as their page describes. ctl_timing (ctl/timing.py) flattens its gate instances into their devices and places the gates from left to right in the netlist's order, each gate's NMOS above its PMOS, with one ptap ring round the NMOS row, one N-well and ntap ring round the PMOS row, and its signal nets packed into shared rows between VDD and VSS tracks that run the whole strip.
