ctl_adc5
========

ctl_adc5 is the 5-bit capacitive-threshold-logic ripple-flash converter laid out whole: the five slices, one for each row, and ctl_timing, joined by a bus channel with the supply straps over it. ctl/adc.py draws it from the converter's netlist, and the slices and ctl_timing inside it come from the same generators, on the same netlists, as the cells signed off alone.

Design
------

The slices stand in one row, ctl_slice4 on the left and ctl_slice0 on the right, 3 um apart with their bottom edges level, so that the ZERO rails of the upper rows run one way. Each slice keeps its ports on Metal3 tracks in its own channel below the comparator. ctl_timing stands under the row, centred, with its ports on the tracks of its channel too. Between them runs the bus channel: one Metal4 row for each net, packed from the left so that nets whose extents do not overlap share a row, and the rows two track pitches apart. At one pitch the bus carried a sixth of the converter's supply charge per cycle, most of it the coupling between neighbouring rows (section Supply current).

A Metal5 wire leaves each port's track and runs straight down from a slice, or up from ctl_timing, to its net's row, where a Via4 joins them. The landing on a track is the free place nearest the slice's axis, or nearest the slice-side wires of the same net for ctl_timing, clear of every Metal3, Metal4, Metal5, Via3 and Via4 shape of the cell. Where a track of ctl_timing is too short for a landing, a piece of Metal3 carries it up to 5 um further. Every wire that crosses a slice's P and N tracks either runs on the slice's axis or keeps its edge 2 um from their ends, so both top plates of a row see the same wiring, and the P and N nodes stay the mirror images that the slice draws. Only RST_B uses the axis.

VDD and VSS run as two TopMetal1 straps 4 um wide over the bus channel, VDD on the slices' side. Each supply track of a cell is fed every 8 um or so where a landing is free, by a Metal5 wire as wide as a TopVia1 stack (0.62 um) up to its strap. The slices take 53 feeds from VDD and 44 from VSS, ctl_timing 41 and 38.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer and side
     - description
   * - VIN
     - input
     - Metal4, left
     - analog input, 0 to VDD, through 1 kOhm in every bench
   * - CLK
     - input
     - Metal4, left
     - sample clock, high is track, falling edge samples
   * - D4 to D0
     - output
     - Metal4, right
     - output code, valid from DONE to the next DONE, rated load 100 fF
   * - DONE
     - output
     - Metal4, right
     - rises once the code is in the output register, rated load 100 fF
   * - VDD
     - supply
     - TopMetal1, left
     - 2.7 to 3.6 V
   * - VSS
     - supply
     - TopMetal1, left
     - ground and substrate

The subcircuit's ports are in the order VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS.

Layout
------

ctl_adc5 passes drc, lvs and pex (``signoff run signoff/ctl_adc5.toml --only drc,lvs,pex`` at the commit "Keep the edge of a vertical, not its centre, clear of the P and N tracks, and drop the debug text from the landing error"). The areas are those that signoff prints with that run, and the arrays are the bounding boxes of each slice's two capacitor arrays in the same layout.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - of it arrays
   * - ctl_slice4
     - 76.81 x 79.23 um
     - 6,085.7 um2
     - 1,825.4 um2
   * - ctl_slice3
     - 77.81 x 87.39 um
     - 6,799.8 um2
     - 2,385.8 um2
   * - ctl_slice2
     - 78.81 x 91.91 um
     - 7,243.4 um2
     - 2,677.6 um2
   * - ctl_slice1
     - 94.37 x 89.15 um
     - 8,413.1 um2
     - 2,878.8 um2
   * - ctl_slice0
     - 88.09 x 93.67 um
     - 8,251.4 um2
     - 2,970.1 um2
   * - ctl_timing
     - 326.34 x 20.17 um
     - 6,582.3 um2
     - none
   * - ctl_adc5
     - 427.89 x 133.44 um
     - 57,098 um2
     - 12,737.6 um2, 22.3 %

The cells alone take 43,376 um2. The rest is the bus channel with the straps, 1 um of clearance to each side of it, the gaps between slices, the unequal heights of the slices, and the two corners beside ctl_timing, which is 101.6 um shorter than the row of slices. The stretch row area, at most 40,000 um2, is missed by 17,098 um2, and gates nothing. A second row for ctl_timing, or slices of equal height, would take most of the difference back.

Supply straps
~~~~~~~~~~~~~

The supply current peaks as CLK rises and the track phase starts, when the CT and Cj drivers lift their bottom plates back to VDD and the top plates reset together. A whole-cycle run of the extracted converter at ff, -40 C, 3.6 V with VIN at 1.74 V peaked at 24.8 mA, 1.8 ns after CLK rose, and drew 46.2 pC in the 200 ns cycle. That run was a plain deck of the power bench's kind on the extraction of the commit "Space the converter's bus rows two pitches apart, which cuts the bus's share of the supply charge, and build the extracted ctl_timing in CI", and it is not kept.

The kit's technology LEF (sg13g2_tech.lef in libs.ref/sg13g2_stdcell) gives average current densities of 15 mA/um for TopMetal1, 2 mA/um for Metal3 to Metal5, 1.4 mA for a TopVia1 and 0.4 mA for a Via3 or Via4. A 4 um strap carries 60 mA on average and one 0.62 um feed 1.24 mA, against an average supply current of at most 0.23 mA. The peak of 24.8 mA, shared among the 53 VDD feeds of the slices, is under 0.5 mA in each Via3 of a landing, for about 2 ns in each cycle. With 0.021 Ohm a square, a strap is 2.2 Ohm from end to end, and the peak drawn along it drops at most about 27 mV at the far end.

Extraction
----------

The benches run on signoff's extraction with parasitics = "c". One conversion was run on both extractions of the same layout, at two points, from the timing bench's own decks:

.. list-table::
   :header-rows: 1

   * - point and input
     - figure
     - "c"
     - "rc"
   * - ss, 125 C, 2.7 V, 15.5 LSB
     - DONE after t = 0
     - 61.01 ns
     - 61.92 ns, +1.5 %
   * -
     - last bit of D settled
     - 58.85 ns
     - 59.77 ns, +1.6 %
   * -
     - C4 plates of row 3 as STROBE3 starts
     - 0.53 mV
     - 1.32 mV, 2.5 times
   * -
     - CPU time
     - 13.3 s
     - 770 s, 58 times
   * - ff, -40 C, 3.6 V, 24.5 LSB
     - DONE after t = 0
     - 23.67 ns
     - no operating point
   * -
     - CPU time
     - 26.3 s
     - 1,693 s, then failed

"rc" moves t_conv by 1.6 %, under the 2 % of the issue, and the plates before the strobe by more. It takes 58 times as long for one conversion at ss, 125 C, and at ff, -40 C it finds no operating point at all ("Transient op failed, timestep too small", trouble with node VIN). The timing bench alone would take about 28 CPU-hours with "rc", against the 200 CPU-minutes of all CI, so ctl_adc5 keeps "c". The first point's decks are on the extraction of the commit "Space the converter's bus rows two pitches apart, which cuts the bus's share of the supply charge, and build the extracted ctl_timing in CI", the second's on that of the commit named in section Layout. Neither is kept. The largest plate figure of the timing bench with "c" is 0.0058 LSB, at ff, -40 C, 3.6 V (section Timing after extraction). Scaled by the 2.5 of the first point it would be 0.0145 LSB against the row's 0.015625, which no "rc" run has confirmed.

The extraction holds 682 MOS devices for the 445 of the schematic, because Magic writes each finger of a device apart, and 20 of them are the shorted end dummies of the comparators' input pairs and tails. Three drawings with fewer, wider fingers held 548, 582 and 632 and passed drc, lvs and pex, but each moved the timing bench's times by more than 1 %, so the layout keeps its fingers and its 682 devices (page CI budget, section Fewer fingers).

Timing after extraction
-----------------------

The timing bench of ctl_timing (page ctl_timing, section Verification) runs unchanged on the flat extraction. The register's setup time and clock-to-output time come from signoff's extraction of ctl_timing alone, build/extracted/ctl_timing.spice, which ``signoff extract`` writes in the build, because the flat converter holds no subcircuit of the register. From the CI run (``bash .ci/run`` on a clean clone) at the commit "Read the track bench's plates as CLK starts to fall, before its edge couples into VIN, and list the converter's page":

.. list-table::
   :header-rows: 1

   * - point
     - t_conv
     - DONE before CLK
     - code before DONE
     - D0 slack
     - plates
   * - ss, 125 C, 2.7 V
     - 59.34 ns
     - 38.52 ns
     - 1.99 ns
     - 1.90 ns
     - 0.0041 LSB
   * - ss, 125 C, 3.6 V
     - 43.19 ns
     - 55.28 ns
     - 1.39 ns
     - 1.34 ns
     - 0.0050 LSB
   * - tt, 27 C, 2.7 V
     - 41.07 ns
     - 57.54 ns
     - 1.38 ns
     - 1.33 ns
     - 0.0040 LSB
   * - tt, 27 C, 3.6 V
     - 29.84 ns
     - 69.14 ns
     - 1.01 ns
     - 0.97 ns
     - 0.0053 LSB
   * - ff, -40 C, 2.7 V
     - 29.97 ns
     - 69.04 ns
     - 0.99 ns
     - 0.99 ns
     - 0.0041 LSB
   * - ff, -40 C, 3.6 V
     - 21.95 ns
     - 77.32 ns
     - 0.72 ns
     - 0.74 ns
     - 0.0058 LSB

Every code was right at every point, and every row of the bench is met. The extraction makes the conversion 1.7 times as long as the schematic's at ss, 125 C, 2.7 V (59.34 against 34.49 ns), and CLK fall to DONE takes 61.5 ns against the plan's target of 80 ns. The ripple stages carry the bus's wiring: in the converter ZERO4 carries 97 fF and STROBE0 47 fF more than in their cells. The slower strobes leave the plates more time, so the plate figure falls from 0.0133 LSB on the schematic to 0.0058 LSB at ff, -40 C, 3.6 V.

The microvolt bench (page ctl_timing, section Metastable inputs) gave the right code in every conversion at each corner's own supply, and the slowest decision at ss, 125 C, 2.7 V took 9.13 ns, in row 3 (``signoff sim signoff/ctl_adc5.toml metastable -j 2`` at the commit "Run the conversions of the timing and track benches and the rows of the microvolt bench three at a time, each ngspice process timed by its own CPU figures"). Each transition was found in 15 conversions, with no widening.

Track settling
~~~~~~~~~~~~~~

With the plates read as CLK falls through VDD/2, as the track bench first did, the extraction gave 0.049 LSB in row 4 at 0.5 LSB, three times the row's 1/64 LSB, and the error was positive at every input and every row. A probe of that run's first deck showed the cause. 0.1 ns before CLK starts to fall, the CA plates of row 4 equal the input within 0.1 uV. By the middle of the edge, the edge has pulled VIN down by 16.6 mV through the 4 fF between the CLK and VIN wires, against about 200 fF on VIN that the input switches do not yet hide, and the plates have followed by 4.1 mV. That is the sampling edge's kick and not track settling, so the bench now reads the plates as CLK leaves VDD by 1 % of its swing. The kick itself reaches the sampled charge, where the linearity and offset benches measure it with the rest of the sampling edge. Read so, the largest error is 0.00089 LSB, at 12.5 LSB, against the row's 0.015625 LSB (``signoff sim signoff/ctl_adc5.toml track`` at the commit "Read the track bench's plates as CLK starts to fall, before its edge couples into VIN, and list the converter's page").

Supply current
--------------

The power bench (page Hand calculations, section Supply current) gives, from ``signoff sim signoff/ctl_adc5.toml power -j 3`` at the commit "Add the power bench: the supply current of 16 conversions of a rising and falling ramp, integrated over 16 whole clock periods in one Gear transient from the operating point":

.. list-table::
   :header-rows: 1

   * - point
     - idd, extracted
     - idd, schematic
   * - ss, 125 C, 2.7 V
     - 157.1 uA
     - 79.2 uA
   * - ss, 125 C, 3.6 V
     - 226.5 uA
     - 117.9 uA
   * - tt, 27 C, 2.7 V
     - 156.3 uA
     - 79.3 uA
   * - tt, 27 C, 3.6 V
     - 226.6 uA
     - 119.2 uA
   * - ff, -40 C, 2.7 V
     - 158.6 uA
     - 81.7 uA
   * - ff, -40 C, 3.6 V
     - 230.4 uA
     - 123.4 uA

The row idd, at most 200 uA, is met at 2.7 V and missed at 3.6 V by up to 30.4 uA. It stands in signoff/pending with these figures. The schematic column is the bench's own run on the schematic at the same commit.

The extraction nearly doubles the charge per cycle. One whole cycle at ff, -40 C, 3.6 V with VIN at 1.74 V, in plain decks of the same kind as the peak run above, shares it out:

.. list-table::
   :header-rows: 1

   * - netlist
     - charge per cycle
     - as a current
   * - schematic
     - 24.9 pC
     - 125 uA
   * - the extracted cells joined by ideal wires
     - 41.8 pC
     - 209 uA
   * - the same, without the capacitors on the arrays' bottom-plate nets
     - 34.7 pC
     - 173 uA
   * - the whole extraction, bus rows one pitch apart
     - 50.2 pC
     - 251 uA
   * - the whole extraction, bus rows two pitches apart
     - 46.2 pC
     - 231 uA

The cells' own wiring adds 16.9 pC to the schematic's 24.9 pC, of which 7.1 pC sit on the bottom-plate nets of the arrays. There the Metal4 tracks that join each group's plates run side by side, 0.42 um apart, under the plates of the other groups, so BA couples 85 to 93 fF to B4 and BT 156 fF to VSS in row 0, as much again as the CA and CT units themselves. The bus adds 4.4 pC after its rows were spaced, down from 8.4 pC. Even the cells alone draw 209 uA at this point, so the row can't be met at 3.6 V by the converter's own wiring. The arrays' bottom-plate routing and the wiring of the slices' strips are where the charge has to come out. These decks ran on the extractions of the commits "Lay out ctl_adc5 whole: the slices in a row over a bus channel with supply straps on TopMetal1, ctl_timing under it" and "Space the converter's bus rows two pitches apart, which cuts the bus's share of the supply charge, and build the extracted ctl_timing in CI", and are not kept.

P and N balance
---------------

The bench balance reads the extracted converter, and gives for each row the difference between the wiring capacitance on P and on N and the threshold shift 2^N CT/CA dC/Ctot that it implies. The slices' own figures come from the bench balance0 to balance4 on each slice alone. Both are from benches/balance.py on the extractions of the commit named in section Layout.

.. list-table::
   :header-rows: 1

   * - row
     - dC in ctl_adc5
     - shift in ctl_adc5
     - dC in the slice
     - shift in the slice
   * - 4
     - 0.240 fF
     - 0.0141 LSB
     - 0.223 fF
     - 0.0130 LSB
   * - 3
     - 0.285 fF
     - 0.0170 LSB
     - 0.309 fF
     - 0.0185 LSB
   * - 2
     - 0.308 fF
     - 0.0185 LSB
     - 0.328 fF
     - 0.0197 LSB
   * - 1
     - 0.338 fF
     - 0.0204 LSB
     - 0.330 fF
     - 0.0199 LSB
   * - 0
     - 0.341 fF
     - 0.0202 LSB
     - 0.329 fF
     - 0.0195 LSB

The converter moves no row by more than 0.002 LSB from its slice, against the limit of 0.1 LSB in the rows converter_balance0 to converter_balance4.
