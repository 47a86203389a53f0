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
   * - ``channel.route(cell, below, above, bottom, rows, axis, ports, full)``
     - a wiring channel of Metal3 tracks fed by Metal2 wires from below and Metal4 wires from above
     - wires closer than the metal pitch, a net without a row, a net in two rows, a split row whose nets stand on the wrong side of the axis

Terminals and the wiring channel
--------------------------------

``transistor`` and ``diff_pair`` return a Block, a cell with the points where its nets leave it. Each Terminal names its net, its place on Metal1 and the side toward which its wire leaves. ``transistor.place(parent, block, dx, dy, mirror)`` puts a block into a parent and returns its terminals there, mirrored in x when asked.

``channel.route`` joins the terminals of a row of blocks below a channel and a row above it. Each row of the channel is a Metal3 track. A row is either one net, or two nets split at the axis, one left and one right of it, so that partner nets of a differential circuit run on mirror-image tracks. Every track is mirrored about the axis so that both halves load alike, and the tracks of the nets in full run the whole width as shields. A second track of a net is named NET.1, and its pin and label carry NET.

Pair patterns
-------------

A pattern is a string of A and B, one letter per finger, left to right. The source is shared, so a run of one device's fingers must be even and the strip starts and ends on the source. ``AABBBBAA`` gives each device four fingers with a common centroid. The dummies at both ends have gate, drain and source on the source net, and LVS drops them.

Example
-------

ctl_comparator is drawn by ctl/comparator.py from the netlist of its schematic: the input pair on the axis in its own ptap ring, the NMOS latch and logic in two mirrored halves with a ring each, the PMOS devices mirrored in one N-well with an ntap ring, and a channel between the rows whose supply tracks shield the output tracks from each other.
