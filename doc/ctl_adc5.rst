ctl_adc5
========

ctl_adc5 is the 5-bit capacitive-threshold-logic ripple-flash converter laid out whole: the five slices, one for each row, and ctl_timing, joined by a bus channel with the supply straps over it. ctl/adc.py draws it from the converter's netlist, and the slices and ctl_timing inside it come from the same generators, on the same netlists, as the cells signed off alone.

Design
------

The slices stand in one row, ctl_slice4 on the left and ctl_slice0 on the right, 3 um apart with their bottom edges level, so that the ZERO rails of the upper rows run one way. Each slice keeps its ports on Metal3 tracks in its own channel below the comparator. ctl_timing stands under the row, centred, with its ports on the tracks of its channel too. Between them runs the bus channel: one Metal4 row for each net, packed from the left so that nets whose extents do not overlap share a row, and the rows two track pitches apart. At one pitch the bus carried a sixth of the converter's supply charge per cycle, most of it the coupling between neighbouring rows (section Supply current).

A Metal5 wire leaves each port's track and runs straight down from a slice, or up from ctl_timing, to its net's row, where a Via4 joins them. The landing on a track is the free place nearest the slice's axis, or nearest the slice-side wires of the same net for ctl_timing, clear of every Metal3, Metal4, Metal5, Via3 and Via4 shape of the cell. Where a track of ctl_timing is too short for a landing, a piece of Metal3 carries it up to 5 um further. Every wire that crosses a slice's P and N tracks either runs on the slice's axis or keeps its edge 2 um from their ends, so both top plates of a row see the same wiring, and the P and N nodes stay the mirror images that the slice draws. Only RST_B uses the axis.

VDD and VSS run as two TopMetal1 straps 4 um wide over the bus channel, VDD on the slices' side. Each supply track of a cell is fed every 8 um or so where a landing is free, by a Metal5 wire as wide as a TopVia1 stack (0.62 um) up to its strap. The slices take 53 feeds from VDD and 43 from VSS, ctl_timing 46 and 44.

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
     - sample clock, 5 MHz at 50 % duty, high is track, falling edge samples. CLK must stay low until DONE has risen.
   * - D4 to D0
     - output
     - Metal4, right
     - output code, valid from DONE rising until the register takes the next code, shortly before the next DONE rises, rated load 100 fF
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

ctl_adc5 passes drc, lvs and pex (``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD"). The areas are those that signoff prints with that run, and the arrays are the bounding boxes of each slice's two capacitor arrays in the same layout.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - of it arrays
   * - ctl_slice4
     - 76.81 x 80.11 um
     - 6,153.2 um2
     - 1,825.4 um2
   * - ctl_slice3
     - 77.81 x 88.27 um
     - 6,868.3 um2
     - 2,385.8 um2
   * - ctl_slice2
     - 78.81 x 92.79 um
     - 7,312.8 um2
     - 2,677.6 um2
   * - ctl_slice1
     - 94.37 x 90.03 um
     - 8,496.1 um2
     - 2,878.8 um2
   * - ctl_slice0
     - 88.09 x 94.55 um
     - 8,328.9 um2
     - 2,970.1 um2
   * - ctl_timing
     - 382.81 x 20.61 um
     - 7,889.7 um2
     - none
   * - ctl_adc5
     - 427.89 x 133.88 um
     - 57,286 um2
     - 12,737.6 um2, 22.2 %

The cells alone take 45,049 um2. The rest is the bus channel with the straps, 1 um of clearance to each side of it, the gaps between slices, the unequal heights of the slices, and the two corners beside ctl_timing, which is 45.1 um shorter than the row of slices. The stretch row area, at most 40,000 um2, is missed by 17,286 um2, and gates nothing. A second row for ctl_timing, or slices of equal height, would take most of the difference back.

Supply straps
~~~~~~~~~~~~~

The supply current peaks as CLK rises and the track phase starts, when the CT and Cj drivers lift their bottom plates back to VDD and the top plates reset together. A whole-cycle run of the extracted converter at ff, -40 C, 3.6 V with VIN at 1.74 V peaked at 24.8 mA, 1.8 ns after CLK rose, and drew 46.2 pC in the 200 ns cycle. That run was a plain deck of the power bench's kind on the extraction of the commit "Space the converter's bus rows two pitches apart, which cuts the bus's share of the supply charge, and build the extracted ctl_timing in CI", and it is not kept.

The kit's technology LEF (sg13g2_tech.lef in libs.ref/sg13g2_stdcell) gives average current densities of 15 mA/um for TopMetal1, 2 mA/um for Metal3 to Metal5, 1.4 mA for a TopVia1 and 0.4 mA for a Via3 or Via4. A 4 um strap carries 60 mA on average and one 0.62 um feed 1.24 mA, against an average supply current of at most 0.27 mA. The peak of 24.8 mA, shared among the 53 VDD feeds of the slices, is under 0.5 mA in each Via3 of a landing, for about 2 ns in each cycle. With 0.021 Ohm a square, a strap is 2.2 Ohm from end to end, and the peak drawn along it drops at most about 27 mV at the far end.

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

The extraction holds 682 MOS devices for the 445 of the schematic, because Magic writes each finger of a device apart, and 20 of them are the shorted end dummies of the comparators' input pairs and tails. Three drawings with fewer, wider fingers held 548, 582 and 632 and passed drc, lvs and pex, but each moved the timing bench's times by more than 1 %, so the layout keeps its fingers and its 682 devices (page CI budget, section Fewer fingers). The same extraction with the parallel fingers of each device merged holds 482 devices and ran a conversion at 0.59 to 0.76 of the cost, but the plan's comparison refused it, so the benches run on Magic's extraction (page CI budget, section Merged fingers).

Timing after extraction
-----------------------

The timing bench of ctl_timing (page ctl_timing, section Verification) runs unchanged on the flat extraction. The figures below are those of its 36 inputs, before the linearity bench took over its own rows (section Linearity). The register's setup time and clock-to-output time come from signoff's extraction of ctl_timing alone, build/extracted/ctl_timing.spice, which ``signoff extract`` writes in the build, because the flat converter holds no subcircuit of the register. From the CI run (``bash .ci/run`` on a clean clone) at the commit "Read the track bench's plates as CLK starts to fall, before its edge couples into VIN, and list the converter's page":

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

Top-plate voltages
------------------

The overvoltage bench (benches/overvoltage.py) holds the converter to the rating of its devices. It converts six inputs at 5 MS/s and 50 % duty through 1 kOhm, 0, 32, 0, 32, 15.5 and 32 LSB, with 100 fF on D4 to D0 and DONE. Each input is held through its conversion and steps to the next 10 ns before CLK rises, so that the track phases start from full-scale rises and falls and from a rise from mid-scale. The six whole periods run as one transient under a 0.1 ns cap, from the node set of the operating point at 0 LSB. The bench takes the highest voltage of P and of N in every row, and of P less the comparator's tail, which is the gate-to-source voltage of the input device M2 that P drives. It takes each twice, over the track phases while CLK is high and over the conversion phases while CLK is low, which begin with the sampling edge. A run is refused unless DONE rose in every period and every code equals the model's. The project's rows plate_peak and gate_peak hold P and M2's gate to 3.6 V, the most that the supply range lets a device see, at every corner and both supplies.

``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD" gave, in V:

.. list-table::
   :header-rows: 1

   * - point
     - P, track
     - P, conversion
     - M2 gate to tail, track
     - M2 gate to tail, conversion
     - N, track
     - N, conversion
   * - ss, 125 C, 2.7 V
     - 2.7518
     - 2.8011
     - 2.8931
     - 2.7709
     - 2.7203
     - 2.7278
   * - ss, 125 C, 3.6 V
     - 3.6696
     - 3.7482
     - 3.8577
     - 3.6963
     - 3.6275
     - 3.6355
   * - tt, 27 C, 2.7 V
     - 2.7530
     - 2.8083
     - 2.8908
     - 2.7704
     - 2.7226
     - 2.7282
   * - tt, 27 C, 3.6 V
     - 3.6757
     - 3.7646
     - 3.8499
     - 3.6972
     - 3.6317
     - 3.6349
   * - ff, -40 C, 2.7 V
     - 2.7556
     - 2.8191
     - 2.8816
     - 2.7693
     - 2.7251
     - 2.7294
   * - ff, -40 C, 3.6 V
     - 3.6781
     - 3.7799
     - 3.8429
     - 3.6968
     - 3.6354
     - 3.6371

At 2.7 V both rows are met, P by 0.78 V and M2's gate by 0.71 V. At 3.6 V neither is, and both stay in signoff/pending with these figures. P is reset to VDD itself in every track phase, so at that supply any coupling that lifts it passes 3.6 V, and three do:

- In the track phase P of rows 0 to 3 stays within 55 mV of VDD, the drop across the reset devices while the CA plates ramp up beneath P. P of row 4 reaches 78 mV above VDD, 1 to 2 ns after CLK rises into a track phase after a conversion of 0 LSB. P floats then near VDD, and the CT plates and N return to VDD under CLEAR. N's rise of 1.3 V couples into P through the comparator that both drive, about 15 fF in effect, ten times the 1.4 fF of wiring between P and N.
- In the conversion phase P of row 4 reaches up to 3.78 V, 4 to 8 ns after CLK falls on an input of 0 LSB. There P stays at VDD with its plates at VSS, and the comparator's strobe kicks it up.
- M2's gate reaches up to 3.86 V over its tail in row 4 as CLK rises and the comparator resets, which pulls the tail about 0.2 V below VSS while P still rests at VDD.

The last two arise in the comparator and not in the reset of P. N stays within 38 mV of VDD at 3.6 V, which no row bounds.

The peaks are ngspice's MAX measure over the run's own time points, each on its voltage masked to zero outside its phase. At the commit "Reset P together with the CA plates at the start of track, so that no plate of P rises while the reset holds it", the bench's deck at ff, -40 C, 3.6 V with the step capped at 0.05 ns in place of 0.1 ns, run by hand with its waveforms of row 4 written by wrdata and not kept, gave the same peaks from the masked measures and from the largest points of the written waveforms, 3.6786 V for P in the track phase, 3.7864 V in the conversion phase and 3.8516 V for M2's gate to its tail. Against that commit's bench figures, 3.6743, 3.7833 and 3.8425 V, the finer step moved them by 3 to 9 mV.

Against the converter before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present reset is a circuit change, which the plan takes when a whole signoff run meets every row that the drawing before it met (Architecture, section Cheaper conversions). ``signoff run signoff/ctl_adc5.toml`` at the commit named above met every row of the specification and of the project's own but missing_codes, whose bench is not built, idd at 3.6 V, idd_nominal, and plate_peak and gate_peak at 3.6 V, and caught both faults. The same command at the commit "Reset P together with the CA plates at the start of track, so that no plate of P rises while the reset holds it", the converter before the change, met and missed the same rows, but for idd_nominal, which the project added after that run and which that converter missed with 236.0 to 238.5 uA. Each cell of the table gives that run's figure and then the present one's:

.. list-table::
   :header-rows: 1

   * - point
     - t_conv
     - DONE before CLK
     - code before DONE
     - D0 slack
     - plates
   * - ss, 125 C, 2.7 V
     - 60.10 to 59.73 ns
     - 37.76 to 38.63 ns
     - 2.09 to 2.05 ns
     - 1.94 to 1.85 ns
     - 0.0038 to 0.0035 LSB
   * - ss, 125 C, 3.6 V
     - 44.67 to 44.01 ns
     - 53.95 to 54.49 ns
     - 1.54 to 1.51 ns
     - 1.36 to 1.30 ns
     - 0.0048 to 0.0043 LSB
   * - tt, 27 C, 2.7 V
     - 41.73 to 41.64 ns
     - 56.77 to 57.34 ns
     - 1.45 to 1.37 ns
     - 1.36 to 1.30 ns
     - 0.0038 to 0.0034 LSB
   * - tt, 27 C, 3.6 V
     - 31.57 to 30.46 ns
     - 68.15 to 68.50 ns
     - 1.00 to 1.04 ns
     - 0.98 to 0.94 ns
     - 0.0049 to 0.0041 LSB
   * - ff, -40 C, 2.7 V
     - 30.37 to 30.12 ns
     - 68.51 to 68.86 ns
     - 1.03 to 1.01 ns
     - 1.00 to 0.96 ns
     - 0.0039 to 0.0033 LSB
   * - ff, -40 C, 3.6 V
     - 22.73 to 22.35 ns
     - 76.59 to 76.86 ns
     - 0.76 to 0.75 ns
     - 0.75 to 0.72 ns
     - 0.0054 to 0.0051 LSB

Every bracket of the linearity bench lay on the model's transition in both runs, so DNL and INL are bounded by 0.25 LSB at every point in both. The microvolt trip points moved by -4.07/64 to +1.82/64 LSB, most in row 3 at ff, -40 C, inside the 1/8 LSB past which the plan asks for an explanation (``python3 studies/compare_benches.py metastableK`` for K = 0 to 4 on this run's folder and on that of ``signoff sim signoff/ctl_adc5.toml metastableK -j 2`` in a worktree of the commit "Hold the supply current at the nominal 3.3 V to 200 uA in the project's row idd_nominal, held open in signoff/pending", which draws the converter before the change; its limit of 1/64 LSB holds equivalent forms and not circuit changes). The track error rose from 0.00016 to 0.0038 LSB, a quarter of its row's 1/64 LSB, since the input switch now conducts fully only at the end of its gate ramps. offset_sigma went from 0.108 and 0.120 LSB to 0.106 and 0.108 LSB at 2.7 and 3.6 V, while the mean of the 40 samples rose from 0.057 and 0.064 LSB to 0.105 and 0.117 LSB. No balance row passed 0.020 LSB. The conversion is up to 1.1 ns shorter, and DONE comes at least 38.6 ns before CLK rises.

Of the eighteen peaks of the overvoltage bench at 3.6 V, three are higher than before by more than 1 mV: P in the track phase by 2.0 mV at tt, 27 C (3.6737 to 3.6757 V) and by 3.8 mV at ff, -40 C (3.6743 to 3.6781 V), and M2's gate to its tail by 3.4 mV at ss, 125 C (3.8543 to 3.8577 V). Eight more are higher by 0.2 to 0.9 mV and seven are lower. The highest P over both phases fell from 3.7833 to 3.7799 V. These moves are of the size that a step of 0.05 ns in place of 0.1 ns made in the bench's own figures (section Top-plate voltages).

Linearity
---------

The linearity bench (benches/linearity.py) measures the rows dnl and inl on the flat extraction at the three corners and at 2.7 V and 3.6 V. It holds each of the 31 transitions in a bracket of 1/8 LSB either side of the transition of ctl/model.py and converts both ends. A conversion that contradicts its bracket slides it: the contradicted end becomes the other end, and a new end goes 1/8 LSB beyond it. The brackets close in the order 16, 15, 17, 14, 18 and onward. Each conversion runs to DONE and reads D[4:0], and all of them run in one ngspice process from the node set of one operating point at VIN = VDD/2. An input that two brackets share is converted once, since a second conversion from the same node set gives the same code.

DNL of codes 1 to 30 is taken against the ideal LSB, VDD/32, and INL of each transition against the line through T1 and T31. Both are printed from the bracket ends in the unfavourable direction, so two closed brackets of 1/4 LSB on their ideal places bound a code's DNL by 0.25 LSB. A bound clears its limit when it lies below it. A bound that does not clear its limit while the least bound that its brackets allow does not exceed it has the brackets that it rests on halved, T1 and T31 among them for INL, down to 1/64 LSB. A bound still undecided there is printed as it stands. A run stops early only when the least \|DNL\| that two closed brackets allow exceeds the limit. It then prints that DNL as the bound and no INL. The bench prints its conversions, slides and halvings, the offset and the gain error against the ideal transitions k/32 VDD as the ranges that the brackets allow, and the input and t_conv of its slowest conversion.

The same conversions give the own rows done_before_clock, code_before_done, d0_setup, plates_before_strobe and codes_right. codes_right requires every conversion to return one of the two codes of the transition that it brackets. The bench runs its own search of the register's setup time at its corner and supply. The timing bench keeps t_conv (page ctl_timing, section Inputs of the timing bench).

Results
~~~~~~~

The figures come from the CI run (``bash .ci/run`` on a clean clone) at the commit "Add the linearity bench: 31 converter brackets on the model's transitions, slid where a conversion contradicts them and halved where a bound does not clear its limit, with the own rows of its conversions, the fault ct_short_msb, and the timing bench trimmed to t_conv's slowest inputs". ``signoff sim signoff/ctl_adc5.toml linearity -j 6`` on the same layout, before the commit, printed the same brackets and figures.

.. list-table::
   :header-rows: 1

   * - point
     - DNL
     - INL
     - conversions, slides, halvings
     - slowest conversion
     - DONE before CLK
     - code before DONE
     - D0 slack
     - plates
   * - ss, 125 C, 2.7 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 10.875 LSB, 58.60 ns
     - 39.32 ns
     - 2.01 ns
     - 1.90 ns
     - 0.0041 LSB
   * - ss, 125 C, 3.6 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 10.875 LSB, 43.46 ns
     - 55.08 ns
     - 1.40 ns
     - 1.33 ns
     - 0.0051 LSB
   * - tt, 27 C, 2.7 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 10.875 LSB, 40.75 ns
     - 57.85 ns
     - 1.39 ns
     - 1.33 ns
     - 0.0040 LSB
   * - tt, 27 C, 3.6 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 5.875 LSB, 30.04 ns
     - 68.93 ns
     - 1.02 ns
     - 0.97 ns
     - 0.0053 LSB
   * - ff, -40 C, 2.7 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 10.875 LSB, 29.78 ns
     - 69.23 ns
     - 1.00 ns
     - 0.98 ns
     - 0.0041 LSB
   * - ff, -40 C, 3.6 V
     - 0.25 LSB
     - 0.25 LSB
     - 62, 0, 0
     - 5.875 LSB, 22.18 ns
     - 77.09 ns
     - 0.71 ns
     - 0.74 ns
     - 0.0059 LSB

Every transition lay inside its first bracket at every point, so no bracket slid and no bound needed halving, and every conversion returned one of its transition's two codes. The rows dnl and inl are met with the bound of the first brackets, 0.25 LSB against 0.5 LSB, and the offset and the gain error lie within -0.125 to +0.125 LSB and -0.25 to +0.25 LSB, the ranges that those brackets allow. Against the 36-input timing bench on the same layout, code before DONE and the D0 slack agree within 0.005 ns and the plates within 0.0001 LSB, and DONE before CLK is up to 0.36 ns longer, since the linearity bench has no input 1/64 LSB from the MSB's transition, where DONE came latest. Its slowest conversion is 0.13 ns slower than that bench's slowest input at ss, 125 C, 2.7 V and at ff, -40 C, 3.6 V, so the timing bench now converts those two inputs too.

Transitions against the model and the capacitances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thresholds of a row follow from the capacitances on its P and N nodes. With C_P and C_N the whole capacitance of each node, units and wiring, a row sets its bit when VA exceeds VDD (CT C_P / C_N - F) / CA, where CT, CA and the feedback F are in units (Architecture, section Threshold equations). ctl/model.py takes C_P = C_N, so every transition of a row moves by 32 CT / CA (C_P / C_N - 1) LSB once the extraction adds wiring. At ss, 125 C, 2.7 V the kit's worst-case MIM is 1.1 times the typical unit of 7.612 fF, 8.373 fF. The extracted converter of the CI run above holds 32 units on each of P and N in row 4, and 63 on each in row 0, with the wiring capacitances that the bench balance reads.

.. list-table::
   :header-rows: 1

   * - row, transition
     - P, N wiring
     - C_P, C_N
     - hand
     - microvolt trip point
     - trip less hand
     - linearity bracket
   * - 4, T16
     - 30.25, 30.05 fF
     - 298.20, 297.99 fF
     - 16.0109 LSB
     - 16.0296 LSB
     - +0.0187 LSB
     - 15.875 to 16.125 LSB
   * - 3, T24
     - 36.72, 36.43 fF
     - 438.63, 438.34 fF
     - 24.0161 LSB
     - 24.0178 LSB
     - +0.0018 LSB
     - 23.875 to 24.125 LSB
   * - 2, T20
     - 39.95, 39.65 fF
     - 508.84, 508.55 fF
     - 20.0162 LSB
     - 20.0002 LSB
     - -0.0160 LSB
     - 19.875 to 20.125 LSB
   * - 1, T18
     - 41.69, 41.38 fF
     - 544.08, 543.77 fF
     - 18.0169 LSB
     - 17.9790 LSB
     - -0.0379 LSB
     - 17.875 to 18.125 LSB
   * - 0, T17
     - 42.83, 42.53 fF
     - 570.34, 570.04 fF
     - 17.0161 LSB
     - 16.9746 LSB
     - -0.0415 LSB
     - 16.875 to 17.125 LSB

The model's transitions are the whole numbers. The trip points are the middles of the microvolt bench's final brackets of 2.6 uV at the same point in the same CI run, a second simulation finer than the linearity bench's brackets. The hand calculation and the trip points agree within 0.042 LSB, 0.25 % of each transition, and every hand value and trip point lies inside the linearity bracket, so a factor of 2 in any ratio of the row, which would move its transitions by whole LSB, or a swapped sense of P and N, which would turn the row's bit over, would stand out at once. The wiring moves the thresholds up by only 0.011 to 0.017 LSB, less than the spread of the trip points about the hand values, so the sign of that small shift is not resolved here. The rest, -0.042 to +0.019 LSB, is the sampling edge's charge on the plates and the comparators' own systematic offset, which the hand calculation leaves out. Under the fault ct_short_msb, row 4 holds 15 CT units and 17 CD units, and the same formula puts T16 at 15.01 LSB, inside the fault run's bracket of 14.875 to 15.125 LSB (section The fault ct_short_msb).

The fault ct_short_msb
~~~~~~~~~~~~~~~~~~~~~~

tests/faults/ct_short_msb.patch takes one CT unit from the MSB row in ctl/weights.py, and the balance moves CD to 17. The fault's build remakes the rows, netlists and layouts from the patched weights, and signoff extracts the patched converter and runs the row dnl at every corner and supply. The patched model puts T15 and T16 both at 15 LSB, so both brackets are 14.875 to 15.125 LSB. Their two conversions gave codes 14 and 16 at every point, so code 15 lies in no conversion's result, and the least \|DNL(15)\| that the brackets allow is 0.75 LSB. Each run stops there and prints dnl_max_lsb = 0.75 against the limit of 0.5 LSB, so spec:dnl fails as the plan requires.

Supply current
--------------

The power bench (page Hand calculations, section Supply current) integrates the supply current over 16 whole cycles of a ramp through the centres of the odd codes. The first column is ``signoff sim signoff/ctl_adc5.toml power -j 3`` at the commit "Add the power bench: the supply current of 16 conversions of a rising and falling ramp, integrated over 16 whole clock periods in one Gear transient from the operating point", whose layout the later cost work left as it was. The second is ``signoff run signoff/ctl_adc5.toml`` at the commit "Spread the arrays' bottom-plate tracks over each unit row, group the tracks of the slices' channels and the bus by the edge at which they switch, and release N with SAMPLE_B so that its CT plates return to VDD before it is reset". The third, the present converter, is ``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD".

.. list-table::
   :header-rows: 1

   * - point
     - idd, first layout
     - idd, leaner layout
     - idd, present converter
     - drawing A, not taken
     - drawing E, not taken
   * - ss, 125 C, 2.7 V
     - 157.1 uA
     - 146.9 uA
     - 161.8 uA
     - 133.5 uA
     - 145.7 uA
   * - ss, 125 C, 3.6 V
     - 226.5 uA
     - 212.2 uA
     - 234.2 uA
     - 190.9 uA
     - 211.0 uA
   * - tt, 27 C, 2.7 V
     - 156.3 uA
     - 146.2 uA
     - 161.1 uA
     - 132.8 uA
     - 144.9 uA
   * - tt, 27 C, 3.6 V
     - 226.6 uA
     - 212.0 uA
     - 233.1 uA
     - 190.4 uA
     - 210.3 uA
   * - ff, -40 C, 2.7 V
     - 158.6 uA
     - 148.2 uA
     - 163.4 uA
     - 134.3 uA
     - 146.9 uA
   * - ff, -40 C, 3.6 V
     - 230.4 uA
     - 215.7 uA
     - 236.8 uA
     - 193.1 uA
     - 213.7 uA

The last two columns are two drawings of a leaner converter from ``signoff run signoff/ctl_adc5.toml`` on each, which the plan's comparison did not admit (section Leaner converter). The row idd, at most 200 uA, binds over the whole supply range, and the project's row idd_nominal holds the same limit at the nominal 3.3 V, which idd itself does not evaluate. The same run and ``signoff sim signoff/ctl_adc5.toml power --at vdd=V -j 3`` for V = 3.1 and 3.2 V on the same tree gave the present converter's current at the supplies between:

.. list-table::
   :header-rows: 1

   * - supply
     - ss, 125 C
     - tt, 27 C
     - ff, -40 C
   * - 2.7 V
     - 161.8 uA
     - 161.1 uA
     - 163.4 uA
   * - 3.1 V
     - 192.8 uA
     - 191.8 uA
     - 195.4 uA
   * - 3.2 V
     - 201.1 uA
     - 200.0 uA
     - 203.2 uA
   * - 3.3 V
     - 209.4 uA
     - 208.1 uA
     - 211.4 uA
   * - 3.6 V
     - 234.2 uA
     - 233.1 uA
     - 236.8 uA

idd is met at 2.7 V and missed at 3.6 V by up to 36.8 uA, and idd_nominal is missed by up to 11.4 uA. The row is met at 3.1 V at every corner and missed at 3.2 V at every corner, at tt, 27 C by 0.012 uA, and straight lines between the two supplies reach 200 uA at 3.16 V at ff, -40 C, 3.19 V at ss, 125 C and 3.20 V at tt, 27 C. idd is therefore missed from about 3.16 V upward. Both rows stay in signoff/pending with these figures. The plan's design target of 180 uA is met at 2.7 V and missed at 3.3 V and 3.6 V.

The reset of P holds P at VDD while the CA plates rise (page Bit slices, section Circuit), so it draws almost no net charge (page Hand calculations, section Capacitor rows). Its gate ASSIST_B swings once a cycle and carries 222 fF of wiring in the extraction and about 208 fF of gates and drains, those of MAP and MAN in the five slices and of its driver, which at 3.3 V is 1.42 pC a cycle, 7.1 uA. On the schematic the converter draws 110.65 uA at tt, 27 C, 3.3 V (page Hand calculations, section Supply current), so the extraction adds 97.5 uA there. MAP and MAN carry the charge that the rising CA plates lift off P. A schematic of the converter with the gate ramps and without them, run on the overvoltage bench's inputs at tt, 27 C, 3.6 V from a Python prompt and not kept, took P to 3.734 V in the track phase, above every figure of section Top-plate voltages for that phase.

The second column's run met every other row that the converter's benches measure, with the timing figures close to those of section Timing after extraction: t_conv 58.47 ns at ss, 125 C, 2.7 V against 59.34 ns, the code 0.71 ns and D0 0.74 ns before their deadlines at ff, -40 C, 3.6 V against 0.72 and 0.74 ns, and the plates 0.0059 LSB from their rail at the strobe. The track error was 0.00023 LSB and the slice's offset sigma 0.120 and 0.123 LSB at 2.7 and 3.6 V, every microvolt conversion gave one of its transition's two codes, and no balance row moved past 0.019 LSB. The microvolt bench's trip points moved by up to 0.064 LSB, in row 4 at ff, -40 C, and by 0.028 LSB at most at the other corners, most of them downward, against its run on the first layout (``python3 benches/compare_benches.py metastable`` on the two runs' folders). Such moves stay far inside the 0.5 LSB of the linearity rows (section Linearity).

Charge by block
~~~~~~~~~~~~~~~

``python3 studies/charge.py SIMULATION POINT`` runs the power bench's deck on a flat netlist in which the transistors of each block draw through a 0 V source of their own: the arrays (the top-plate resets, the sampling switches and the bottom-plate drivers), the comparators with their bit latches, and ctl_timing. It takes each extracted transistor's block from the schematic transistor with the same gate, channel ends and body, and refuses a transistor that matches none or transistors of two blocks. Dummies, whose gate, drain and source share one net, carry no channel current and stay in no block. The script runs three netlists: the schematic, the extracted cells joined by ideal wires, and the whole extraction. The bus is the whole extraction less the cells. The blocks must add up to the total drawn from VDD within 5 %, and what they leave is the charge through the capacitance of the supply's own wiring.

At ff, -40 C, 3.6 V the blocks drew, in pC a cycle:

.. list-table::
   :header-rows: 1

   * - block
     - schematic, before
     - cells, before
     - whole, before
     - schematic, after
     - cells, after
     - whole, after
   * - arrays
     - 6.81
     - 12.39
     - 13.31
     - 6.35
     - 10.59
     - 11.44
   * - comparators and bit latches
     - 5.99
     - 12.15
     - 13.31
     - 6.01
     - 11.98
     - 13.12
   * - ctl_timing
     - 11.82
     - 16.99
     - 19.44
     - 11.82
     - 16.45
     - 18.56
   * - supply wiring
     - 0.00
     - 0.01
     - 0.02
     - 0.00
     - 0.01
     - 0.01
   * - total
     - 24.63
     - 41.54
     - 46.07
     - 24.19
     - 39.03
     - 43.13

These are from ``python3 benches/charge.py build/signoff/ctl_adc5.sim.power ff_cold_vdd_3.6`` at the commit "Print the charge by block a cycle, as the plan's budget gives it", run on a tree of the first layout, the commit "Say what the microvolt bench's rows now share and what they do not", for before, and of that commit for after, each after ``signoff sim signoff/ctl_adc5.toml power --corner ff_cold --at vdd=3.6 -j 1`` and ``signoff extract signoff/ctl_adc5.toml`` of the five slices and ctl_timing on the same tree. The bus drew 4.54 pC a cycle before and 4.09 pC after, of which ctl_timing's drivers carry 2.44 and 2.11 pC, the bit latches 1.16 and 1.14 pC and the arrays 0.93 and 0.84 pC. The blocks close on the total within 0.04 % in every run. The whole extraction's totals over the 16 cycles, 737.17 pC and 690.03 pC, agree within 0.03 % with the power bench's own runs on the same extractions, 737.16 pC and 690.18 pC, a second simulation of the figure.

By the parts of the plan's budget (Architecture, section Power), the arrays' part is the arrays' block on the cells less the same block on the schematic, the other cell wiring that of the other two blocks, and the bus the whole extraction less the cells. The plan's first-layout column split the same cycle another way, by taking the capacitors of the bottom-plate nets out of the netlist.

.. list-table::
   :header-rows: 1

   * - part
     - plan, first layout
     - before
     - after
     - budget
   * - schematic
     - 24.9 pC
     - 24.63 pC
     - 24.19 pC
     - 23.0 pC
   * - wiring of the arrays
     - 7.1 pC
     - 5.58 pC
     - 4.24 pC
     - 3.0 pC
   * - other wiring of the cells
     - 9.8 pC
     - 11.33 pC
     - 10.60 pC
     - 7.5 pC
   * - bus
     - 4.4 pC
     - 4.54 pC
     - 4.09 pC
     - 2.5 pC
   * - total
     - 46.2 pC
     - 46.07 pC
     - 43.13 pC
     - 36.0 pC

Hand counts
~~~~~~~~~~~

The counts scale those of the page Hand calculations, section Supply current, made at tt, 27 C, 3.3 V, to ff, -40 C, 3.6 V: every charge C VDD by 3.6/3.3, and the plates' charge also by the 0.9 of the kit's best-case MIM capacitance, which makes the unit 6.85 fF. The drivers' short-circuit charge is taken at half of the page's estimate at tt, 3.3 V, unscaled, since the faster corner shortens the edges and raises the currents.

.. list-table::
   :header-rows: 1

   * - block
     - count
     - measured on the schematic
   * - arrays
     - 5.59 pC: the CT plates 1.83 pC, the Cj plates 0.99 pC and the drivers' short-circuit charge 2.77 pC
     - 6.35 pC
   * - comparators and bit latches
     - 4.23 pC
     - 6.01 pC
   * - ctl_timing, with the loads on D[4:0] and DONE
     - 11.06 pC
     - 11.82 pC
   * - total
     - 20.88 pC
     - 24.19 pC

The count follows the reset order. At the start of the track phase HOLD now falls before SAMPLE_B, so each CT driver lifts BT while N floats, N returns from VN to VDD, and the driver draws CT VN, where VN = VDD (1 - CT/C_N) is 0.565 VDD in row 0 to 0.613 VDD in row 4 with the 64 fF of comparator input on N. The five rows then draw 1.83 pC. Before, RST_B reset N first, and a reset complete before the CT plates rose would have drawn CT VDD, 3.18 pC. The change saved 0.46 pC a cycle on the schematic, a third of the 1.35 pC between the two, so in the old order N had covered about a third of its way from VN to VDD when the plates rose. The comparators draw 1.4 times their node charge, against 1.5 times at tt in the page, because the count leaves out the current through the latch while it regenerates.

The arrays' wiring on the cells, 5.58 pC before the change and 4.24 pC after, compares with VDD (C_BT + C_Bj / 2) over the five slices, 5.32 pC and 4.61 pC, where C_BT is the extracted capacitance of the five BT nets, which swing in every cycle, 828 fF before and 714 fF after, and C_Bj that of the Cj nets, which swing in half of them, 1,298 fF and 1,131 fF (signoff's extractions of the cells in the runs above). The count takes no credit for neighbours that swing together.

The extracted ctl_adc5 holds 1,532 devices before and after the change, 682 transistors and 850 unit capacitors, and 2,956 and 2,962 parasitic capacitors in signoff's netlists of the two extractions.

Changes and attempts
~~~~~~~~~~~~~~~~~~~~

Each line is the power bench at ff, -40 C, 3.6 V (``signoff sim signoff/ctl_adc5.toml power --corner ff_cold --at vdd=3.6 -j 1``) on the named layout, one run each.

.. list-table::
   :header-rows: 1

   * - layout
     - idd
     - area of ctl_adc5
     - taken
   * - first layout, the commit "Say what the microvolt bench's rows now share and what they do not"
     - 230.364 uA
     - 57,098 um2
     -
   * - the bottom-plate tracks of each unit row spread over its pitch, 0.42 um apart before, and the tracks of the slices' channels and the bus rows grouped by the edge at which they switch
     - 218.478 uA
     - 57,098 um2
     - yes
   * - and N released and reset by SAMPLE_B, so that the CT plates return before N is reset
     - 215.681 uA
     - 57,098 um2
     - yes
   * - and two inverters of 1 um and 2 um before each bit driver, for sharper input edges
     - 237.817 uA
     - 60,579 um2
     - no
   * - and the unit pitch 4.0 um in place of 3.64 um
     - 213.144 uA
     - 63,041 um2
     - no
   * - and the slices' channel rows two track pitches apart
     - 213.932 uA
     - 63,311 um2
     - no

The first line ran on that commit, the second on it with the layout changes applied, the third on the commit "Spread the arrays' bottom-plate tracks over each unit row, group the tracks of the slices' channels and the bus by the edge at which they switch, and release N with SAMPLE_B so that its CT plates return to VDD before it is reset", and the last three on the third line's layout with the change applied. The worktrees of the second and the last three lines are not kept.

In the slices' channels the nets that fall at the sampling edge, BA, BT, SAMPLE, CLEAR and the Cj nets, now lie together, apart from those that rise at it or later, RST_B, SAMPLE_B, HOLD and the ZERO rails. SAMPLE and SAMPLE_B, and HOLD and BT, which swing against each other, no longer run side by side. In the bus the rows of SAMPLE, CLEAR and CLK come first and VIN's row next. In the whole first extraction SAMPLE and SAMPLE_B had coupled 84.5 fF, which draws up to four times C VDD a cycle.

The buffered drivers moved 1.87 pC a cycle into the arrays on the schematic while the ZERO rails and HOLD lost their loads, and the schematic's total stayed at 24.18 pC against 24.19 pC, so the drivers' short-circuit charge is not where the schematic's charge goes. On the extracted cells the arrays' block rose by 5.69 pC a cycle, 3.82 pC of it wiring (``python3 benches/charge.py`` on that layout, at ff, -40 C, 3.6 V). The wider pitch and the wider channel took 10.4 % and 10.9 % more area for 1.2 % and 0.8 % less current. Two changes were not drawn: isolation devices MI1 and MI2 of a quarter of the gate area would take about 0.9 pC a cycle off the STROBE nets, but the offset sigma with mismatch on those devices alone was 13.3 mV when they were small (page Hand calculations, section Sizing), and narrower bit drivers would let the comparator's kick move the plates again, which the slice's offset fix made them four times as wide to stop.

The row idd therefore stays in signoff/pending with its best figure. The design target of 180 uA, 36 pC a cycle, is 7.1 pC below the charge of the present layout at ff, -40 C, 3.6 V, and the row's 200 uA is 3.1 pC below it. Only nearly all of the bus's charge and the arrays' wiring together, 8.33 pC, would reach the target, so the charge has to come from the schematic's 24.19 pC and the other cells' wiring, 10.60 pC, as well. On the schematic the comparators' STROBE gates take about 3.3 pC, and the drivers, latches and phases the rest.

Leaner converter
~~~~~~~~~~~~~~~~

The plan's second attempt at the row idd cuts the schematic's charge, and with it the cost of every conversion (Architecture, sections Power and Cheaper conversions). Five drawings were made on the commit "Keep the whole 20 um disc inside the latch-up reach's polygon after its corners are rounded, and test N+ active deep inside a large ring", each in a worktree of its own that is not kept. A change is taken only when the plan's comparison admits it, ``python3 benches/compare_benches.py`` on the timing, microvolt and track benches before and after, with the times that the change is meant to move held to their limits by signoff's rows (``--moved`` on the timing bench). None of the five was admitted, so none is taken, and the converter stays as drawn.

.. list-table::
   :header-rows: 1

   * - drawing
     - change
   * - A
     - The bit drivers' PMOS is 8 um in two fingers in place of 16 um in four. Each rail of the bit latch is an OAI gate and an inverter of NMOS 2 um and PMOS 4 um, which HOLD low clears, so that CLEAR, its two inverters in ctl_timing and its tracks in the slices and the bus go. The register drops its output inverters, and the slave's forward inverter of 2 um and 4 um drives Q.
   * - B
     - the bit latch, the removal of CLEAR and the register of A, with the bit drivers as drawn
   * - C
     - the bit drivers' PMOS of A alone
   * - D
     - the PMOS of the CT drivers alone halved, in a driver cell of their own, with the bit latch of A sized so that its SET inputs carry the gate area of the drawn latch, the removal of CLEAR and the register of A
   * - E
     - ctl_timing alone: the register of A, CLEAR driven by a 4x inverter in place of the 8x one, and the four ripple delays of ctl_delay, 2 um long, in place of 2.5 um

.. list-table::
   :header-rows: 1

   * - drawing
     - schematic charge at ff, -40 C, 3.6 V
     - idd at ff, -40 C, 3.6 V after extraction
     - largest move of a microvolt trip point
     - timing bench's codes
   * - as drawn
     - 24.19 pC
     - 215.7 uA
     -
     -
   * - A
     - 20.07 pC
     - 193.1 uA
     - -3.14/64 LSB, row 4 at ff, -40 C
     - five of six points change the code 1/64 LSB beside the transition into 16
   * - B
     - not run
     - 206.3 uA
     - -1.65/64 LSB, row 4 at tt, 27 C
     - not run
   * - C
     - 21.79 pC
     - not run
     - -3.96/64 LSB, row 4 at tt, 27 C
     - not run
   * - D
     - 21.78 pC
     - not laid out
     - -1.53/64 LSB, row 4 at tt, 27 C, on the schematic
     - not run
   * - E
     - 23.96 pC
     - 213.7 uA
     - -1.56/64 LSB, row 0 at ff, -40 C
     - tt, 27 C, 3.6 V changes the code 1/64 LSB above the transition into 16

A and E ran ``signoff run signoff/ctl_adc5.toml`` whole and were compared with the clean-clone CI run of the commit above. In both runs every row of the specification but missing_codes, whose bench is not built, and every row of the project's own was met, except idd at 3.6 V in E, with DNL and INL bounds of 0.25 LSB at all six points, and both faults were caught. A's plates figure rose from 0.0059 LSB to 0.0088 LSB and E's to 0.0080 LSB, against 1/64 LSB, and E's t_conv fell from 58.60 ns to 53.47 ns at ss, 125 C, 2.7 V. The track bench admitted both, with the largest move 0.00035 LSB. The microvolt bench moved row 4 of A by -3.14/64, -3.08/64 and -2.41/64 LSB at ff, -40 C, tt, 27 C and ss, 125 C, and rows 1 and 0 by +1.18/64 to +1.35/64 LSB, and moved rows 4 and 0 of E by +1.05/64 and -1.56/64 LSB at ff, -40 C. B and C ran ``signoff sim signoff/ctl_adc5.toml metastable --corner tt`` on their extraction and, as D did, with ``--schematic``, against the same bench on the commit's schematic, and B ran the power bench at ff, -40 C, 3.6 V. The schematic charges of C and D come from a flat copy of the schematic with a supply for each instance, under the power bench's deck, a study script that is not kept.

On the schematic the bit latch of B moved row 4 by -1.92/64 LSB, and the drivers' PMOS of C moved rows 3 to 0 by +1.76/64 to +3.56/64 LSB, so the latch and the drivers each move the trip points before any wiring does. A copy of the commit with the register's change alone left every trip point within 0.01/64 LSB on the schematic. The slice's offset bench on the schematic without mismatch (``signoff sim signoff/ctl_adc5.toml offset --schematic --samples 0``) put the transition into code 15 at +0.090 LSB as drawn and at +0.113 LSB with A, at tt, 27 C, 3.3 V. Halving the drivers' NMOS as well gave +0.168 LSB, and halving MH too gave +0.199 LSB, which is why every drawing keeps the NMOS. As drawn, row 4's trip point lies +1.68/64 LSB above the model's transition at tt, 27 C, 3.3 V, so the timing bench's input 1/64 LSB above that transition changes its code for a move of less than 1/64 LSB.

Charge by block of the leaner drawings
""""""""""""""""""""""""""""""""""""""

``python3 benches/charge.py SIMULATION ff_cold_vdd_3.6`` on the whole run of each drawing, with the cells extracted from the same tree, gives in pC a cycle:

.. list-table::
   :header-rows: 1

   * - block
     - as drawn: schematic, cells, whole
     - A: schematic, cells, whole
     - E: schematic, cells, whole
   * - arrays
     - 6.35, 10.59, 11.44
     - 4.75, 9.23, 9.81
     - 6.39, 10.62, 11.49
   * - comparators and bit latches
     - 6.01, 11.98, 13.12
     - 4.90, 11.02, 12.22
     - 6.07, 12.03, 13.25
   * - ctl_timing
     - 11.82, 16.45, 18.56
     - 10.42, 14.89, 16.56
     - 11.50, 15.94, 17.96
   * - bus
     - 4.09
     - 3.44
     - 4.11
   * - total
     - 24.19, 39.03, 43.13
     - 20.07, 35.16, 38.60
     - 23.96, 38.60, 42.71

The blocks close on the total within 0.04 % in every run. The hand counts below use the gate and drain capacitances of the page Hand calculations, section Supply current, at 3.6 V.

.. list-table::
   :header-rows: 1

   * - block and drawing
     - count
     - measured on the schematic
   * - ctl_timing, A
     - -1.48 pC: CLEAR's 311 fF of latch gates and 4.6 fF of drains, the 62.7 fF gate of its 8x inverter and the 31.4 fF gate of its 4x inverter on HOLD_B, each once a cycle; on HOLD the latches' 105 fF of new gates and the 103 fF that the drivers' PMOS loses cancel
     - -1.40 pC
   * - comparators and bit latches, A
     - -0.89 pC: the latch's swinging gate node and rail, 48.7 fF before and 24.9 fF after in each slice, once a cycle, -0.43 pC; the ZERO rails' 20.6 fF less PMOS gate on each of the ten Cj drivers in half of the cycles, -0.37 pC; the SET inputs' 4.8 fF less gate in each slice, -0.09 pC
     - -1.11 pC
   * - arrays, A
     - -1.39 pC: half of the drivers' short-circuit charge of 2.77 pC (section Hand counts), since the crossing current scales with the PMOS
     - -1.60 pC
   * - ctl_timing, E
     - -0.21 pC: the 4x inverter's 31.3 fF less gate on CLEAR_N and 2.3 fF less drain on CLEAR, -0.12 pC; the ripple delays' second stages, 3.7 fF less gate each, -0.05 pC; the register's slave nodes, about 8.5 fF less for each swing of some 1.25 swings a cycle, -0.04 pC
     - -0.32 pC

A factor of 2 or a wrong sign in any line would stand out. E also takes 3.7 fF of gate off each VALID input of the ripple delays, -0.05 pC in the comparators' block by count, where the run shows +0.06 pC, and the arrays' block rose by 0.04 pC. The count explains neither rise, and both are under a fifth of E's cut in ctl_timing.

Transistors and cost of a conversion
""""""""""""""""""""""""""""""""""""

.. list-table::
   :header-rows: 1

   * - drawing
     - transistors, schematic
     - transistors, extraction
     - CPU of a conversion at ff, -40 C, 3.6 V
     - at tt, 27 C, 2.7 V
   * - as drawn
     - 476
     - 682
     - 1
     - 1
   * - A
     - 462
     - 612
     - 0.91
     - 0.87
   * - E
     - 466
     - 670
     - 0.95
     - 0.88

The schematic counts are charge.py's transistors in blocks, and the extraction's count every sg13_hv device of signoff's netlist, dummies included, which also holds 850 unit capacitors in each drawing and 2,962, 2,772 and 2,936 wiring capacitors. The costs are shares of the CPU seconds of one conversion as drawn, medians of the four inputs of ``python3 benches/conversion_cost.py SIMULATION POINT --repeat 3 --against BEFORE`` with each drawing's timing run against a timing run of the commit, both at that point and alternating in one process. A conversion as drawn took 8.41 and 10.58 CPU-s in A's run and 8.59 and 11.23 CPU-s in E's. Neither comes near the plan's 0.6: A takes 10 % of the transistors out and E 5 ns of the slowest conversion, and each buys about a tenth of the cost.

What stays open
"""""""""""""""

Drawing A meets the row idd at every corner and supply, with 193.1 uA at the worst point, and every other row of the specification, but it misses the design target of 180 uA by 13.1 uA, and the plan's comparison does not admit it, nor any of the others. Each drawing moved its largest microvolt trip point by 1.5/64 LSB to 4/64 LSB, the latch and the drivers already on the schematic, and even E, which leaves the slices as drawn, moved two. The row idd therefore stays in signoff/pending with the figure of the converter as drawn, and the leaner converter waits for the plan to say how a circuit change's move of the trip points is judged.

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
     - 0.358 fF
     - 0.0208 LSB
     - 0.344 fF
     - 0.0199 LSB
   * - 3
     - 0.389 fF
     - 0.0231 LSB
     - 0.388 fF
     - 0.0230 LSB
   * - 2
     - 0.393 fF
     - 0.0235 LSB
     - 0.395 fF
     - 0.0236 LSB
   * - 1
     - 0.382 fF
     - 0.0229 LSB
     - 0.387 fF
     - 0.0232 LSB
   * - 0
     - 0.363 fF
     - 0.0214 LSB
     - 0.361 fF
     - 0.0213 LSB

The converter moves no row by more than 0.002 LSB from its slice, against the limit of 0.1 LSB in the rows converter_balance0 to converter_balance4.
