CI budget
=========

The plan holds CI to 60 minutes on 8 cores and to 200 CPU-minutes in all (Design review of the architecture, finding R3). This page records what simulation costs so far and projects the whole plan from it. Every figure names the run that made it. All runs were made on one machine with 8 cores, one thread per ngspice process.

Seconds per ngspice run of the comparator
-----------------------------------------

One run is the kickback deck of ctl_comparator: two transients of 10 ns with the inputs floating on the row-0 capacitance. ngspice 45 uses KLU by default, and ``.options sparse`` selects Sparse 1.3 instead. The figures are medians of five runs, wall time and CPU time of the ngspice process, which agree within 1 % for these one-thread runs and so check each other.

Run: ``python3 benches/solver_cost.py signoff/ctl_adc5.toml kickback tt ss_hot ff_cold --repeat 5`` for the extracted netlist, and the same with ``--schematic --output build/solver_cost_schematic`` for the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted, KLU
     - extracted, Sparse
     - schematic, KLU
     - schematic, Sparse
   * - tt, 3.3 V, 27 C
     - 1.28 s
     - 1.27 s
     - 0.85 s
     - 0.83 s
   * - ss, 2.7 V, 125 C
     - 1.34 s
     - 1.37 s
     - 0.87 s
     - 0.86 s
   * - ff, 3.6 V, -40 C
     - 1.25 s
     - 1.29 s
     - 0.85 s
     - 0.82 s

At the comparator's size the two solvers differ by no more than 3 %, so the benches keep the default. Extraction makes a run 1.5 times as long. The choice of solver is measured again on the slice and on the converter, where the matrices are larger.

Seconds per run of each comparator bench
----------------------------------------

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - seconds per run
     - run that made the figure
   * - comparator_offset, 13 transients of 8 ns
     - 80 (40 samples at 2.7 V and 3.6 V)
     - 4.8 s
     - ``signoff sim signoff/ctl_adc5.toml comparator_offset --samples 2 --at vdd=2.7,3.6 -j 1``, 19.1 s for 4 runs
   * - metastability, 26 transients of 27.5 ns
     - 6 (3 corners at 2.7 V and 3.6 V)
     - 93 s at ss, 125 C, 2.7 V, the slowest
     - ``signoff sim signoff/ctl_adc5.toml metastability --corner ss_hot --at vdd=2.7 -j 1``
   * - kickback, 2 transients of 10 ns
     - 3
     - 1.3 s
     - the solver table above

Seconds per run of the slice
----------------------------

One run of the offset bench on ctl_slice0 is one mismatch sample: nine or ten transients of 16 ns, each from the operating point, to bisect the transition to 1/128 LSB. The extracted slice holds 198 MIM units and 102 transistors, as Magic writes each finger apart.

.. list-table::
   :header-rows: 1

   * - netlist
     - seconds per run
     - seconds per transient
     - run that made the figure
   * - schematic, tt, 2.7 V
     - 7.7 s
     - 0.84 s
     - ``signoff sim`` of the offset bench with ``--schematic --corner tt --at vdd=2.7`` and 40 samples at -j 3, on the slices before the commit "Hold the comparator's tail on and stiffen the bottom-plate switches, which removes the slice's systematic offset"
   * - extracted, tt, 2.7 V
     - 13.1 s
     - 1.4 s
     - ``signoff sim signoff/ctl_adc5.toml offset --corner tt --at vdd=2.7 -j 1``, 40 samples in 525 s, at that commit

Extraction makes a slice run 1.7 times as long, against 1.5 for the comparator. The row offset_sigma needs 80 runs, 17.5 CPU-minutes at 13.1 s, within the plan's 20 CPU-minutes for the slice offset bench. The five balance benches only read the extracted netlists and take under a second each.

Seconds per conversion of the converter
---------------------------------------

One conversion of ctl_adc5 is one ngspice process on the converter's schematic netlist, started from the operating point with CLK high and VIN applied, CLK falling at 1 ns (Architecture, section Build and CI). The operating point's own time, netlist reading included, is counted in each figure. The form to DONE stops the transient when DONE passes 90 % of VDD. The whole cycle runs to 200 ns. The operating point alone is a transient of 0.5 ns, before CLK falls. The saving is that of the form to DONE against the whole cycle. Each figure is the median CPU time over the inputs 0.5, 15.5, 31.5 and 15.984375 LSB, once each, and wall time agrees with it within 0.3 %.

Run: ``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing_all POINT --repeat 1``, one process for each of the six points at the same time, at the commit "Read the plates as the strobe starts, before the comparator's own kick reaches them", on the files that the run of the timing bench at that commit left.

.. list-table::
   :header-rows: 1

   * - point
     - operating point alone
     - to DONE
     - whole 200 ns cycle
     - saving
   * - ss, 125 C, 2.7 V
     - 2.11 s
     - 6.81 s
     - 16.46 s
     - 59 %
   * - ss, 125 C, 3.6 V
     - 2.40 s
     - 7.02 s
     - 17.83 s
     - 61 %
   * - tt, 27 C, 2.7 V
     - 2.56 s
     - 6.62 s
     - 16.64 s
     - 60 %
   * - tt, 27 C, 3.6 V
     - 2.87 s
     - 6.47 s
     - 16.41 s
     - 61 %
   * - ff, -40 C, 2.7 V
     - 3.97 s
     - 8.37 s
     - 26.83 s
     - 69 %
   * - ff, -40 C, 3.6 V
     - 3.97 s
     - 9.69 s
     - 27.60 s
     - 65 %
   * - mean of the six
     - 2.98 s
     - 7.50 s
     - 20.30 s
     - 63 %

ff, -40 C is the slowest point, by 25 % to 45 % to DONE and about 60 % over a whole cycle. Machine load moves the figures too. An earlier run of the same script at ss, 125 C, three times per input while other simulations shared the machine (``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing_ss_hot ss_hot_vdd_2.7 ss_hot_vdd_3.6`` at the commit "Measure the seconds per conversion of ctl_adc5 from the operating point, to DONE and over a whole cycle", with the register's start state then forced by .ic lines) gave 3.60 s, 8.99 s and 25.73 s at 2.7 V, and repeats of one input differed by up to 70 %.

The timing bench prints its own cost, its 36 conversions from the operating point to DONE, without the register's setup search. From ``signoff sim signoff/ctl_adc5.toml timing -j 6`` at the commit named above:

.. list-table::
   :header-rows: 1

   * - point
     - CPU seconds of 36 conversions
     - each
     - most
   * - ss, 125 C, 2.7 V
     - 251.7 s
     - 6.99 s
     - 10.87 s
   * - ss, 125 C, 3.6 V
     - 251.5 s
     - 6.99 s
     - 9.01 s
   * - tt, 27 C, 2.7 V
     - 251.6 s
     - 6.99 s
     - 10.20 s
   * - tt, 27 C, 3.6 V
     - 250.0 s
     - 6.94 s
     - 9.70 s
   * - ff, -40 C, 2.7 V
     - 353.5 s
     - 9.82 s
     - 12.93 s
   * - ff, -40 C, 3.6 V
     - 373.3 s
     - 10.37 s
     - 15.45 s

A loop of operating points in one ngspice process saves little. A plain deck of the converter at ss, 125 C, 2.7 V with the signoff header took 1.86 and 2.49 CPU-s for one operating point in two runs on an otherwise idle machine, and 5.09 and 5.56 CPU-s for three with alterparam and reset between them, 1.6 to 1.8 s for each added one, because reset reads the circuit again. The header alone reads in 0.14 s, so the time lies in the converter's netlist and its operating point. The deck was written for this measurement and is not kept.

Seconds per conversion of the extracted converter
-------------------------------------------------

The converter's benches run on signoff's flat extraction of ctl_adc5 with parasitics = "c" (page ctl_adc5, section Extraction). The timing bench's cost lines give the seconds of one conversion from the operating point to DONE, operating point included, the median input's and the slowest's hidden in the mean and the most. From ``signoff sim signoff/ctl_adc5.toml timing -j 3`` at the commit "Space the converter's bus rows two pitches apart, which cuts the bus's share of the supply charge, and build the extracted ctl_timing in CI", each point one bench process that ran its conversions one after another, with the power bench's trials of its step cap sharing the machine:

.. list-table::
   :header-rows: 1

   * - point
     - CPU seconds of 36 conversions
     - each, extracted
     - each, schematic
     - most
   * - ss, 125 C, 2.7 V
     - 515.1 s
     - 14.31 s
     - 6.99 s
     - 20.23 s
   * - ss, 125 C, 3.6 V
     - 475.9 s
     - 13.22 s
     - 6.99 s
     - 17.65 s
   * - tt, 27 C, 2.7 V
     - 479.8 s
     - 13.33 s
     - 6.99 s
     - 19.93 s
   * - tt, 27 C, 3.6 V
     - 400.7 s
     - 11.13 s
     - 6.94 s
     - 13.92 s
   * - ff, -40 C, 2.7 V
     - 1,060.6 s
     - 29.46 s
     - 9.82 s
     - 33.31 s
   * - ff, -40 C, 3.6 V
     - 1,107.3 s
     - 30.76 s
     - 10.37 s
     - 37.42 s
   * - mean of the six
     - 673.2 s
     - 18.70 s
     - 8.02 s
     -

The schematic's column is the same bench's at the commit named in section Seconds per conversion of the converter. Extraction makes a conversion 1.6 to 2.05 times as long at ss and tt, against the slice's 1.7, and 3.0 times at ff, -40 C, where the operating point alone takes 15.0 and 15.4 CPU-s in two runs of one deck stopped before CLK falls, against 3.97 s on the schematic. There Newton's first attempt fails ("Too many iterations without convergence") and dynamic gmin stepping finds the point. More DC iterations (itl1 of 400 and 1,000) did not help and cost more. A .nodeset of the register's five slave latches took the operating point to 10.4 CPU-s, and a whole conversion from 31.1 to 28.5 s. KLU in place of Sparse took one whole conversion to 24.8 s, but an operating point alone with KLU ran past 86 s before it was stopped. These single runs at ff, -40 C, 3.6 V, 5.5 LSB, on the same extraction, are not kept, and neither change is taken without a measured comparison over the points.

With "rc", one conversion at ss, 125 C, 2.7 V took 770 CPU-s, 58 times as long, and at ff, -40 C, 3.6 V no operating point was found after 1,693 CPU-s (page ctl_adc5, section Extraction).

The converter's benches after extraction cost, from their own cost lines:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU seconds
     - run
   * - timing, 6 points of 36 conversions
     - 4,039 s
     - above
   * - track, 32 runs of 116 ns at ss, 125 C, 2.7 V
     - 524.7 s, 16.40 s each
     - ``signoff sim signoff/ctl_adc5.toml track`` at the commit "Read the track bench's plates as CLK starts to fall, before its edge couples into VIN, and list the converter's page", 187 s of wall time with three conversions at a time
   * - microvolt, 75 conversions at each corner's own supply
     - 1,022.8 s at tt, 1,218.6 s at ss, 2,533.5 s at ff, 4,775 s in all
     - ``signoff sim signoff/ctl_adc5.toml metastable -j 2`` at the commit "Run the conversions of the timing and track benches and the rows of the microvolt bench three at a time, each ngspice process timed by its own CPU figures", 1,493 s of wall time
   * - power, 6 points of one 3.2 us transient
     - 255.4 to 279.9 s at ss and tt, 699.6 and 735.1 s at ff, 2,494 s in all
     - ``signoff sim signoff/ctl_adc5.toml power -j 3`` at the commit "Add the power bench: the supply current of 16 conversions of a rising and falling ramp, integrated over 16 whole clock periods in one Gear transient from the operating point"

A bench that ran its conversions one after another would end the signoff part with its ff, -40 C point, the microvolt bench's 2,534 s in one process, 42 minutes alone. The benches then ran three conversions at a time, each in its own one-thread ngspice process timed by its own CPU figures from os.wait4. Section Many conversions in one process gives their present form.

Cost of a conversion
--------------------

The plan cuts the cost of a conversion at three places: a step cap given explicitly, a start of the operating point that needs no gmin stepping, and wide devices drawn with fewer, wider fingers (Architecture, section Build and CI). A change is taken only when, at all six points, the timing bench keeps every code, its times within 1 % and its plates figure within 0.001 LSB, and the microvolt bench's five trip points move by less than 1/64 LSB at each of its three corners (Design review of the architecture, finding T5). ``python3 benches/compare_benches.py BENCH BEFORE AFTER`` makes that comparison from the text that two runs of a bench printed, and also compares the track bench's errors, to 0.001 LSB, and the offset bench's samples, to 1/64 LSB. The node set is taken for every converter bench. The timing and microvolt benches keep the 0.1 ns cap, the track bench takes Gear integration at 1 ns and the slice's offset bench a cap of 0.1 ns. None of the three drawings with fewer fingers is taken. The timing and track benches run all their conversions at a point in one process, and the microvolt bench each row's bisection.

In section Node set, the "before" runs are those of the benches at the commit "State the CI run's CPU excess bench by bench, and name the power and balance benches in the row for the converter's testbench schematics", and the "after" runs those of the same benches at the commit "Start every conversion of the converter's benches from a node set of one operating point, and give each transient its step cap". All ran on the extraction of the same layout, with ``signoff sim signoff/ctl_adc5.toml timing -j 2``, ``metastable -j 2`` (before) or ``-j 1`` (after) and ``track``.

Node set
~~~~~~~~

The timing, track and microvolt benches first find the operating point once at each point, with CLK high and VIN at VDD/2, and write every node voltage with ngspice's wrnodev. Every conversion of the bench at that point includes them as .nodeset lines (benches/conversion.py). Newton then starts from a solution in which only the nodes that follow VIN have to move, and none of the 216 timing, 32 track or 225 microvolt conversions needed gmin stepping. Before, all 75 microvolt conversions at each corner and all 32 track runs did. Each bench prints that count and the CPU time of its operating point on lines of their own. The bit latches and the register start in the states of that operating point at every input.

.. list-table::
   :header-rows: 1

   * - bench
     - compared
     - before against after
   * - timing, 216 conversions at the six points
     - codes, the register's strobe, DONE, t_conv and the last bit settled of each conversion, and every figure
     - every code equal, the largest change of a time 0.018 ns (0.06 %) at tt, 27 C, 2.7 V, the plates figure equal to its six printed digits at every point, t_conv within 0.0012 ns
   * - microvolt, 225 conversions at three corners
     - the five trip points at each corner
     - every bracket equal to the nine printed decimals of a volt
   * - track, 32 runs at ss, 125 C, 2.7 V
     - the error of every row at every input
     - every error equal to its five printed decimals

The cost lines of the same runs give the benches' CPU seconds, the operating point of the node set included. The runs shared the machine with other simulations in different measure, so only the ratios at ff, -40 C stand out from the load.

.. list-table::
   :header-rows: 1

   * - bench and point
     - before
     - after
   * - timing, ss, 125 C, 2.7 V and 3.6 V
     - 609.3 s and 509.1 s
     - 658.0 s and 576.7 s
   * - timing, tt, 27 C, 2.7 V and 3.6 V
     - 590.6 s and 509.5 s
     - 516.6 s and 460.4 s
   * - timing, ff, -40 C, 2.7 V and 3.6 V
     - 1,003.3 s and 1,039.8 s
     - 494.2 s and 468.8 s
   * - timing, six points
     - 4,262 s
     - 3,175 s, 0.74
   * - microvolt, ss, 125 C, tt, 27 C and ff, -40 C
     - 1,418.1 s, 1,132.4 s and 2,535.9 s
     - 1,525.2 s, 1,102.0 s and 963.7 s
   * - microvolt, three corners
     - 5,086 s
     - 3,591 s, 0.71
   * - track
     - 914.7 s
     - 633.8 s, 0.69

A measure of both starts under one load runs each of four inputs (0.5, 15.5, 31.5 and 15.984375 LSB) from the bench's own operating point and from the node set, one after the other, with the six points as six processes at the same time: ``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing POINT --repeat 1`` at the commit of the "after" runs. The figures are medians over the four inputs of the CPU seconds of one conversion to DONE.

.. list-table::
   :header-rows: 1

   * - point
     - own operating point
     - node set
     - share
   * - ss, 125 C, 2.7 V
     - 20.74 s
     - 21.11 s
     - 1.02
   * - ss, 125 C, 3.6 V
     - 17.98 s
     - 18.06 s
     - 1.00
   * - tt, 27 C, 2.7 V
     - 18.83 s
     - 16.77 s
     - 0.89
   * - tt, 27 C, 3.6 V
     - 15.96 s
     - 15.59 s
     - 0.98
   * - ff, -40 C, 2.7 V
     - 35.31 s
     - 14.04 s
     - 0.40
   * - ff, -40 C, 3.6 V
     - 35.77 s
     - 14.44 s
     - 0.40
   * - sum of the six
     - 144.59 s
     - 100.01 s
     - 0.69

At ss and tt gmin stepping found the operating point in a few seconds before, and the node set saves little. There a conversion is its transient, ten time steps or more for each nanosecond under the 0.1 ns cap, and the reading of the netlist and the setup of its devices, about 3 CPU-s in every process. ngspice's rusage on one conversion from the node set at tt, 27 C, 2.7 V, 15.5 LSB, put 76 % of the analysis in the loading of the devices' equations (10.20 of 13.41 s).

The power bench ran its one transient at each point from its own operating point, which at ff, -40 C takes gmin stepping. Sparse picks its pivot order at the first factorisation and keeps it, and the order picked under gmin stepping held 25,306 fill-ins at ff, -40 C, 3.6 V against 3,270 at ss, 125 C, 2.7 V, so factorising took 550 s of the analysis's 950 s there, against 79 s of 450 s (ngspice's own times, on the wall, with other runs on the machine). That is why the bench took 700 to 840 CPU-s at ff, -40 C and 260 to 350 CPU-s elsewhere in CI. The bench now finds the operating point once at the ramp's first input, 1.5 LSB, and starts its transient from that node set. The same two decks, the bench's own with rusage added, on the extraction at the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine":

.. list-table::
   :header-rows: 1

   * - point and start
     - fill-ins
     - factor time
     - iterations
     - idd
   * - ff, -40 C, 3.6 V, own operating point
     - 25,306
     - 550.5 s
     - 43,645
     - 230.364 uA
   * - ff, -40 C, 3.6 V, node set
     - 2,208
     - 82.3 s
     - 43,015
     - 230.364 uA
   * - ss, 125 C, 2.7 V, own operating point
     - 3,270
     - 79.1 s
     - 41,114
     - 157.119 uA
   * - ss, 125 C, 2.7 V, node set
     - 2,208
     - 87.0 s
     - 40,792
     - 157.116 uA

The transient's accepted and rejected time points stay within 0.1 %, and idd within 0.003 uA. These decks ran outside the project and are not kept. The power bench's CPU time at each point in CI is in section Parts of this CI run.

At ff, -40 C, 3.6 V, the point where the plan measures every cut first (Design review of the architecture, finding U5), the operating point of the power bench's deck took 596 Newton iterations with gmin stepping from its own start and 13 from the node set, 18.7 s and 7.1 s of ngspice's own analysis times beside other runs. The latter includes the setup of the devices. One conversion of the timing bench there, at 15.5 LSB, from the node set (``python3 benches/conversion_parts.py build/signoff/ctl_adc5.sim.timing ff_cold_vdd_3.6 centre_15`` at the commit "Record the runs that admitted the one-process forms of the timing, track and microvolt benches") took 10.05 CPU-s, of which the device setup and its operating point of 13 iterations took 1.58 CPU-s, against 15.0 and 15.4 CPU-s for the operating point alone from its own start (section Seconds per conversion of the extracted converter).

Step cap
~~~~~~~~

Every transient of the converter's benches now gives its cap, ``tran 0.1n STOP 0 0.1n``, which is what ngspice took from the print step before. A cap of 1 ns, with the node set, was tried in the microvolt and track benches (``signoff sim signoff/ctl_adc5.toml metastable -j 2`` on the benches of the "after" commit with the cap at 1 ns). It cut the microvolt bench's CPU time to 0.70 at ss, 125 C and 0.88 at tt, and it moved the trip points far past the tolerance:

.. list-table::
   :header-rows: 1

   * - row
     - move at ss, 125 C, 2.7 V
     - move at tt, 27 C, 3.3 V
   * - 4
     - +0.80 mV, 0.6/64 LSB
     - -2.83 mV, 1.8/64 LSB
   * - 3
     - -2.61 mV, 2.0/64 LSB
     - -0.60 mV, 0.4/64 LSB
   * - 2
     - +4.36 mV, 3.3/64 LSB
     - +2.11 mV, 1.3/64 LSB
   * - 1
     - -3.14 mV, 2.4/64 LSB
     - -3.16 mV, 2.0/64 LSB
   * - 0
     - +6.66 mV, 5.0/64 LSB
     - +2.89 mV, 1.8/64 LSB

At ff, -40 C the run stopped in row 0's second conversion, 19.8 ns after the start, on a time step too small at VIN, the node that only the sampling switches' junctions load, as trapezoidal integration did in the power bench with steps over 0.1 ns (section Power bench). A single timing deck from the node set at ff, -40 C, 3.6 V, 24.5 LSB moved the C4 plates of row 3 at STROBE3 by 0.40 mV (0.0018 LSB) with the cap at 1 ns and by 0.33 mV (0.0015 LSB) at 0.25 ns, both past the plates figure's 0.001 LSB, and DONE by 0.16 ns and 0.09 ns. At tt, 27 C, 2.7 V, 15.5 LSB, Gear integration with a cap of 1 ns took 1.03 times the CPU time of the trapezoidal deck at 0.1 ns. KLU in place of Sparse, with the node set and the 0.1 ns cap, took 2.4 times as long at ff, -40 C and as long at tt, 27 C. Those decks ran outside the project and are not kept. A cap of 0.2 ns in the microvolt bench (``signoff sim signoff/ctl_adc5.toml metastable -j 1`` on a worktree of the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine" with the cap changed) moved the trip points of rows 4 and 1 at tt, 27 C, 3.3 V by +3.49 mV and +3.35 mV, 2.2/64 and 2.1/64 LSB, and ``python3 benches/compare_benches.py metastable`` refused it. So the timing and microvolt benches keep the 0.1 ns cap.

The 0.1 ns cap is close enough. Each trip point of the microvolt bench at ss, 125 C, 2.7 V of the "before" run, run again 1/64 LSB below and above with reltol = 1e-4 in place of the default 1e-3, gave the lower and the upper code of its transition in all ten decks, so the trip points with the tighter tolerance lie within 1/64 LSB of the bench's. These decks were the bench's own with the input and the option changed, and are not kept.

The track bench needs no fine step through its 100 ns track phase, where every node settles. One of its decks, at ss, 125 C, 2.7 V and 12.5 LSB, ran from the node set with each integration and cap, all at the same time on one machine (``benches/track.py``'s deck from a Python prompt on the files of the microvolt bench's run at the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine"):

.. list-table::
   :header-rows: 1

   * - integration and cap
     - CPU seconds
     - error of row 0
     - error of row 4
   * - trapezoidal, 0.1 ns, the bench's before
     - 21.2
     - +0.000587 LSB
     - +0.000895 LSB
   * - Gear, 0.1 ns
     - 23.9
     - +0.000516 LSB
     - +0.000812 LSB
   * - Gear, 0.5 ns
     - 12.9
     - +0.000492 LSB
     - +0.000788 LSB
   * - Gear, 1 ns
     - 11.5
     - +0.000480 LSB
     - +0.000788 LSB
   * - Gear, 2 ns
     - 11.9
     - +0.000480 LSB
     - +0.000788 LSB
   * - trapezoidal, 0.5 ns
     - 10.9
     - +0.000504 LSB
     - +0.001132 LSB
   * - trapezoidal, 1 ns
     - 10.7
     - +0.000456 LSB
     - +0.000812 LSB

Gear at 1 ns agrees with Gear at 0.1 ns within 0.00004 LSB, where trapezoidal integration moves row 4 by 0.0003 LSB between 0.5 and 1 ns. The bench takes Gear at 1 ns. Its whole run, ``signoff sim signoff/ctl_adc5.toml track``, with Gear at 1 ns and with the trapezoidal 0.1 ns, both at the same time on the extraction of the same layout, gave:

.. list-table::
   :header-rows: 1

   * - run
     - CPU seconds of 32 runs
     - settling_lsb
   * - trapezoidal, 0.1 ns
     - 955.9
     - 0.000894815
   * - Gear, 1 ns
     - 487.4, 0.51
     - 0.000886163

``python3 benches/compare_benches.py track BEFORE AFTER`` admitted it: no error of any row at any of the 32 inputs moved by more than 0.00012 LSB (row 2 at 12.5 LSB), against a tolerance of 0.001 LSB, the plates figure's.

The slice's offset bench is no converter bench, but its 16 ns transients took their cap from the print step of 20 ps, 838 time points each. One mismatch sample (``run.sp`` of the bench's run at tt, 27 C, 2.7 V, sample 1) took 1.40 CPU-s for one transient with a 0.1 ns cap against 2.33 CPU-s, with 224 time points. The bench's whole run, ``signoff sim signoff/ctl_adc5.toml offset -j 2``, with the cap at 0.1 ns and without, both at the same time on the extraction of the same layout at the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine", gave:

.. list-table::
   :header-rows: 1

   * - run
     - offset_sigma at 2.7 V
     - offset_sigma at 3.6 V
     - CPU seconds of samples 1 to 3 at 2.7 V
   * - 20 ps print step
     - 0.11960 LSB
     - 0.12426 LSB
     - 15.28, 14.42, 15.65
   * - 0.1 ns cap
     - 0.11931 LSB
     - 0.12373 LSB
     - 7.11, 7.08, 8.36

``python3 benches/compare_benches.py offset BEFORE AFTER`` admitted it: 67 of the 80 samples found the same transition, and 13 moved up by one step of the bisection, 1/128 LSB, against a tolerance of 1/64 LSB. The CPU seconds are those of the three samples' decks run again with /usr/bin/time, all six at the same time. The bench takes the 0.1 ns cap.

Fewer fingers
~~~~~~~~~~~~~

The extracted converter holds 682 MOS devices for the 445 of the schematic, because Magic writes every finger apart, and 20 of them are the shorted end dummies. A copy of the extraction in which the parallel fingers of each device are one device of their summed width and junctions holds 482. From the node set at tt, 27 C, 2.7 V, 15.5 LSB, it took 10.91 CPU-s against 15.07 CPU-s for the extraction itself run beside it, 0.72, with DONE 0.007 ns later and the plates within 0.03 mV. That copy is no layout's extraction and only shows what the device count costs.

Three drawings with fewer, wider fingers were laid out, passed drc, lvs and pex, and ran the timing bench at tt, 27 C, 3.6 V against the bench's run on today's layout. The input pair of each comparator keeps its four fingers a side, since its common-centroid pattern needs two runs of an even number of fingers for each device. ``python3 benches/compare_benches.py timing BEFORE AFTER`` refused all three.

.. list-table::
   :header-rows: 1

   * - drawing
     - extracted MOS
     - comparison at tt, 27 C, 3.6 V
   * - the slices' and ctl_timing's wide devices in one or two fingers: bit drivers 16 um in two and 8 um in one, latch PMOS 10 um, sampler 8 um, comparator tail 4 um in one, comparator MI pair 16 um in two, ctl_inv_x4 4 um and 8 um in one, ctl_inv_x8 8 um in one and 16 um in two
     - 548
     - every conversion 5.2 % to 6.3 % slower, t_conv 29.84 to 31.59 ns (+5.86 %), register setup time +14.65 %, clock-to-output +7.40 %, codes equal
   * - the slices' wide devices as above, ctl_timing as it is
     - 582
     - t_conv +1.49 %, 140 of the compared times past 1 %, the last bit of centre_31 now settling after the strobe, codes equal
   * - only the four-finger devices of the slices in two: the bit drivers' PMOS and the comparator's MI pair
     - 632
     - t_conv +1.29 %, 145 of the compared times past 1 %, the inputs 1/64 LSB either side of transition 16 now both code 16, not 15

A device in one finger has its drain at the end of the diffusion, which the kit's PCell draws wider than an inner column, and the taller fingers lengthen every wire across the strips. The drains of the bit drivers and of ctl_timing's inverters load the ripple path, so the conversion slows. None of the three is taken, and the layout keeps its fingers. The runs were ``signoff sim signoff/ctl_adc5.toml timing --corner tt --at vdd=3.6 -j 1`` on worktrees of the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine" with the schematics' finger counts changed, against ``signoff sim signoff/ctl_adc5.toml timing -j 1`` at that commit. The drawings are not kept.

Many conversions in one process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every conversion read the netlist and set up the devices in its own ngspice process, about a fifth of its CPU time (section Where the time of a conversion goes). The timing and track benches now run all their conversions at a point in one ngspice process, and a conversion after the first sets the source with alter and runs its own transient from its own operating point. The microvolt bench cannot know its next input before the last code is read, so each row's bisection runs in one ngspice process in pipe mode, which keeps the converter loaded and takes one conversion at a time. The conversions of a process share its CPU time alike. A bench run keeps one ngspice process going, as signoff already runs one bench run on each core (section Parts of this CI run).

The timing bench run so at all six points, three runs of twelve conversions each (``signoff sim signoff/ctl_adc5.toml timing -j 2`` at the commit "Record the node set of the power bench, the track and offset benches' caps, the drawings with fewer fingers that were refused, and where a conversion's time goes"), against its run at the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine" changed no code, time or plates figure in any printed digit, and the track bench's 32 runs gave the same errors to the printed 0.00001 LSB. The microvolt bench in pipe mode (``signoff sim signoff/ctl_adc5.toml metastable -j 3`` at the commit "Name the measurement scripts in the README, and make the reasons of the linearity and code rows true of the present build") found every trip point of the three corners equal to its nine printed decimals to those of the clean-clone run at the commit "Record the node set of the power bench, the track and offset benches' caps, the drawings with fewer fingers that were refused, and where a conversion's time goes". In a probe of three conversions of one session against the same decks in fresh processes, the first two printed every measure equal, and the third differed in the tenth digit of its end time and of two final bit voltages (34.705783189 ns against 34.705783192 ns).

``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing POINT --repeat 3 --batched`` ran each of the four inputs three times, one conversion to a process, and then the same twelve in one process, with the six points as six processes at the same time:

.. list-table::
   :header-rows: 1

   * - point
     - one to a process
     - twelve in one process
     - share
   * - ss, 125 C, 2.7 V
     - 20.88 s
     - 17.12 s
     - 0.82
   * - ss, 125 C, 3.6 V
     - 17.87 s
     - 14.62 s
     - 0.82
   * - tt, 27 C, 2.7 V
     - 17.41 s
     - 14.07 s
     - 0.81
   * - tt, 27 C, 3.6 V
     - 15.05 s
     - 12.64 s
     - 0.84
   * - ff, -40 C, 2.7 V
     - 14.79 s
     - 13.08 s
     - 0.88
   * - ff, -40 C, 3.6 V
     - 14.16 s
     - 11.57 s
     - 0.82

The figures are medians of the CPU seconds of one conversion, with the process's time shared alike among the twelve. The largest share, 0.88, is at ff, -40 C, 2.7 V.

Cost at the six points
~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing POINT --repeat 3 --batched`` ran each of the four inputs three times in each form, with the six points as six processes at the same time on one machine, at the commit "Keep one ngspice process going in each bench run, since signoff already runs one bench run on each core". Before is the conversion as the benches ran it before this work, from its own operating point in its own process. After is the conversion as the timing bench runs it now, from the node set and twelve to a process. The figures are medians of the CPU seconds of one conversion to DONE.

.. list-table::
   :header-rows: 1

   * - point
     - before
     - node set alone
     - after
     - after / before
   * - ss, 125 C, 2.7 V
     - 14.21 s
     - 14.20 s
     - 12.33 s
     - 0.87
   * - ss, 125 C, 3.6 V
     - 12.81 s
     - 12.45 s
     - 10.55 s
     - 0.82
   * - tt, 27 C, 2.7 V
     - 13.61 s
     - 11.84 s
     - 10.42 s
     - 0.77
   * - tt, 27 C, 3.6 V
     - 11.40 s
     - 10.38 s
     - 8.79 s
     - 0.77
   * - ff, -40 C, 2.7 V
     - 23.17 s
     - 10.15 s
     - 7.81 s
     - 0.34
   * - ff, -40 C, 3.6 V
     - 24.66 s
     - 9.67 s
     - 7.94 s
     - 0.32
   * - sum of the six
     - 99.86 s
     - 68.69 s
     - 57.84 s
     - 0.58

The worst point is ss, 125 C, 2.7 V, at 0.87. The target of one third is met at ff, -40 C only, where the operating point was half of a conversion. Elsewhere a conversion is its 45 ns of transient under the 0.1 ns cap, which the timing and microvolt benches keep (sections Step cap and Where the time of a conversion goes), and the attempts at a coarser cap and at fewer fingers failed the comparison. The own start's figures at ss and tt are lower than the node set's table above, because the load on the machine differed between the two sessions, so only the shares within one table compare.

Where the time of a conversion goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/conversion_parts.py SIMULATION tt_vdd_2.7 centre_15`` types out the timing bench's deck of one conversion, on the header, extraction and node set that the bench's run left at that point, and runs it with ngspice's rusage and the times of its accepted time points. It splits the transient at STROBE4, at each row's VALID and next strobe, and at VALID0, and counts the time points in each part. ngspice times its analyses by the clock on the wall, so each part takes its share of the run's elapsed time, times the process's CPU time, and the transient's share is split by time points. The run was on the timing bench's files at the commit "Record the two later clean-clone runs of the same benches and the spread between runs on one machine", beside other simulations, which raised its CPU time to 19.68 s from the bench's 14.35 s. The shares stand.

.. list-table::
   :header-rows: 1

   * - part
     - simulated time
     - time points
     - share of the CPU time
   * - reading the netlist and the models
     -
     -
     - 12 %
   * - device setup and operating point, 11 Newton iterations
     -
     -
     - 9 %
   * - track, from the start to STROBE4
     - 8.00 ns
     - 98
     - 17 %
   * - five decisions, each row's strobe to its VALID
     - 14.35 ns
     - 145
     - 26 %
   * - four ripple stages, a VALID to the next row's strobe
     - 14.86 ns
     - 149
     - 26 %
   * - register, VALID0 to DONE at 90 % of VDD
     - 5.75 ns
     - 58
     - 10 %

The 0.1 ns cap sets the step in every part. A hand count of simulated time over the cap gives 80, 143.5, 148.6 and 57.5 time points, within 2 % of the counted ones except in the track part, where the clock's edges add breakpoints. The 1,626 transient iterations, 3.6 for each time point, spend 72 % of their time loading the devices' equations, and at that rate the operating point's 11 iterations take about 0.1 of its 1.70 CPU-s, so the rest of that share is the setup of the PSP devices. A fifth of every conversion was thus fixed cost of its process, which the runs of many conversions to a process take back in part, and four fifths are the 45 ns of the conversion at 0.1 ns, which the microvolt and timing benches need (section Step cap).

Parts of this CI run
--------------------

Run: ``bash .ci/run`` on a clean clone of main with an empty HOME, at the commit "Record the runs that admitted the one-process forms of the timing, track and microvolt benches". It exited 0 with SIGNOFF OPEN, every row as in the run before and the same four rows open (dnl, inl, missing_codes and idd). The times are those that .ci/run prints, and the benches' own cost lines split the signoff part, the operating points of the node sets included. The last column is the same part in the run at the commit "Start every conversion of the converter's benches from a node set of one operating point, and give each transient its step cap", at the start of this work.

.. list-table::
   :header-rows: 1

   * - part
     - wall
     - CPU
     - CPU before
   * - install (Debian packages and pytest)
     - 4.0 s
     - 3.8 s
     - 4.3 s
   * - netlists and layouts of all eight cells, and the extraction of ctl_timing
     - 63.8 s
     - 64.3 s
     - 67.7 s
   * - signoff run signoff/ctl_adc5.toml, whole
     - 1,989.8 s
     - 8,848.3 s
     - 12,461.8 s
   * - of which the timing bench, 6 points of 36 conversions
     -
     - 2,347.3 s
     - 3,421.6 s
   * - of which the track bench, 32 runs at ss, 125 C, 2.7 V
     -
     - 309.8 s
     - 750.2 s
   * - of which the microvolt bench, 225 conversions at 3 corners
     -
     - 2,962.5 s
     - 3,209.5 s
   * - of which the power bench, 6 transients of 16 cycles
     -
     - 1,464.9 s
     - 2,545.3 s
   * - of which the rest: drc, lvs, pex of eight cells, the comparator benches, the slice offset bench, the six balance benches and the timing bench's six searches of the register's setup time
     -
     - 1,763.8 s
     - 2,535.2 s
   * - make test
     - 94.9 s
     - 92.8 s
     - 82.2 s
   * - whole run
     - 35 min 53 s
     - 150.2 min
     - 210.3 min

The run holds the 48 minutes of a landing and the 200 CPU-minutes. One conversion of the timing bench now takes 9.6 to 16.9 CPU-s in CI, and one of the microvolt bench 8.9 to 13.5 CPU-s. The power bench's points at ff, -40 C took 244 and 254 CPU-s with the node set's operating point, against 700 to 840 CPU-s in the runs before, and the slice offset bench about half its time.

A run at the commit "Record the node set of the power bench, the track and offset benches' caps, the drawings with fewer fingers that were refused, and where a conversion's time goes", before the microvolt bench's pipe mode, took 30 min 22 s and 201.7 CPU-minutes. There each bench run still kept three ngspice processes going at once, while signoff ran one bench run on each core, and the load stood at 15 to 16 on the 8 cores. Its timing bench took 3,944.8 CPU-s, a conversion 15 to 22 CPU-s, though the same conversions in twelve to a process took 7.8 to 12.3 CPU-s side by side on a lighter load (section Cost of a conversion). Keeping one process to a bench run, with the microvolt bench's pipe mode, took the whole run from 201.7 to 150.2 CPU-minutes, and the wall time from 30.4 to 35.9 minutes, since the signoff part now keeps 4.4 cores busy on average, against 7.2. The microvolt bench's three corners were among the last runs to start and were the only runs left for at least the last 12 minutes, so the converter's configuration now lists that bench first. The run after that change, at the commit "List the microvolt bench first in the converter's configuration, so that its three long runs are not the last to start", started the microvolt bench 12 minutes into the signoff part instead of about 22, since signoff still ran the benches of the locked specification's rows first, and took 35 min 37 s and 174.1 CPU-minutes in all: 1,966.9 s of wall time and 10,279.9 CPU-s for the signoff part, of which the timing bench took 3,009.8 CPU-s, the track bench 328.4, the microvolt bench 2,975.3, the power bench 1,876.8 and the rest 2,089.6. The timing and power benches, which now overlapped more of the other runs, took 1.28 times their CPU time above. Two earlier clean-clone runs of the same benches on this machine, at the commits "Write the tests' ngspice stand-ins through one helper" and "Read gmin stepping from the run's printed text and the benches' CPU times from their conversions, not from second copies", took 216.5 and 245.0 CPU-minutes, a spread of 1.17 like the 1.16 between the two runs here.

Linearity and the timing trim
-----------------------------

The linearity bench entered CI with the commit "Add the linearity bench: 31 converter brackets on the model's transitions, slid where a conversion contradicts them and halved where a bound does not clear its limit, with the own rows of its conversions, the fault ct_short_msb, and the timing bench trimmed to t_conv's slowest inputs". ``bash .ci/run`` on a clean clone of that commit, with an empty HOME, ended its signoff part with SIGNOFF OPEN, the rows dnl and inl met at every point and the fault caught, in 2,121.9 s and 11,803.6 CPU-s, but ``make test`` then failed on one test of benches/conversion_parts.py, which still called the timing bench's inputs without the register's start word. The next commit, "Give the timing-profile script every code centre and the trimmed timing bench's inputs, and record the linearity bench's figures, its hand comparison, the fault's catch and the cost of the run with it", mended it, and the same run on a clean clone of it exited 0 with SIGNOFF OPEN and the same rows. The figures below are from that second run. The bench's own cost lines give the CPU time of each run, its operating point included and the register's setup search left out.

.. list-table::
   :header-rows: 1

   * - point
     - conversions, slides, halvings
     - CPU
     - CPU a conversion
     - wall in CI
   * - ss, 125 C, 2.7 V
     - 62, 0, 0
     - 902.1 s
     - 14.46 s
     - 15.9 min
   * - ss, 125 C, 3.6 V
     - 62, 0, 0
     - 744.1 s
     - 11.95 s
     - 13.3 min
   * - tt, 27 C, 2.7 V
     - 62, 0, 0
     - 702.9 s
     - 11.25 s
     - 12.6 min
   * - tt, 27 C, 3.6 V
     - 62, 0, 0
     - 612.2 s
     - 9.78 s
     - 10.9 min
   * - ff, -40 C, 2.7 V
     - 62, 0, 0
     - 612.6 s
     - 9.73 s
     - 11.0 min
   * - ff, -40 C, 3.6 V
     - 62, 0, 0
     - 567.5 s
     - 9.03 s
     - 10.2 min
   * - sum
     - 372, 0, 0
     - 4,141.4 s, 69.0 CPU-minutes
     -
     -

The plan's table counts 65 CPU-minutes for the bench with 5 % slides. No bracket slid, and the bench took 69.0, since a conversion in CI costs more than the plan's 9.64 CPU-s alone. The longest run, 15.9 minutes at ss, 125 C, 2.7 V, is the floor of the signoff part, and the bench starts first. The fault ct_short_msb took 160 s of the faults check: the rebuild of the patched netlists, layouts and extraction, signoff's extraction of the patched cells, and six linearity runs of two conversions each, every one stopped on DNL(15).

The timing bench before the trim is ``signoff sim signoff/ctl_adc5.toml timing -j 6`` at the commit "Test the bus's row order: rows of nets that fall at the sampling edge first, then the input's, then the rest", its 36 inputs at each point in one process, six processes side by side. After the trim it runs nine inputs at each point (page ctl_timing, section Inputs of the timing bench), from the CI run above.

.. list-table::
   :header-rows: 1

   * - point
     - 36 inputs, alone
     - 9 inputs, in CI
   * - ss, 125 C, 2.7 V
     - 493.0 s
     - 128.2 s
   * - ss, 125 C, 3.6 V
     - 409.4 s
     - 105.7 s
   * - tt, 27 C, 2.7 V
     - 394.8 s
     - 110.0 s
   * - tt, 27 C, 3.6 V
     - 350.2 s
     - 95.8 s
   * - ff, -40 C, 2.7 V
     - 335.8 s
     - 103.1 s
   * - ff, -40 C, 3.6 V
     - 318.8 s
     - 83.2 s
   * - sum
     - 2,302.0 s, 38.4 CPU-minutes
     - 626.0 s, 10.4 CPU-minutes

The trimmed bench gave the same t_conv to its printed digits at the four points where its slowest input is one of the 36, and 0.13 ns more at ss, 125 C, 2.7 V and at ff, -40 C, 3.6 V, from the two inputs of the linearity bench. The plan counts 6.4 CPU-minutes for eight conversions a point. The bench runs nine, and in CI a conversion costs more.

The whole run against the last one before the linearity bench, at the commit "Test the bus's row order: rows of nets that fall at the sampling edge first, then the input's, then the rest", from the times that .ci/run prints:

.. list-table::
   :header-rows: 1

   * - part
     - before, wall
     - before, CPU
     - with linearity, wall
     - with linearity, CPU
   * - install
     -
     -
     - 4.8 s
     - 4.5 s
   * - netlists, layouts and the extraction of ctl_timing
     -
     -
     - 61.4 s
     - 62.0 s
   * - signoff run signoff/ctl_adc5.toml, whole
     - 1,402 s
     - 7,483 s
     - 2,201.7 s
     - 11,950.1 s
   * - of which the linearity bench
     -
     -
     -
     - 4,141.4 s
   * - of which the timing bench
     -
     -
     -
     - 626.0 s
   * - of which the microvolt bench
     -
     -
     -
     - 2,615.3 s
   * - of which the power bench
     -
     -
     -
     - 1,593.0 s
   * - of which the track bench
     -
     -
     -
     - 303.5 s
   * - of which the rest, with the fault ct_short_msb and twelve register searches
     -
     -
     -
     - 2,670.9 s
   * - make test
     -
     -
     - 89.1 s
     - 87.0 s
   * - whole run
     - 25 min 44 s
     - 127 CPU-minutes
     - 39 min 17 s
     - 201.7 CPU-minutes

Only the totals of the run before are given here. The signoff part kept 5.43 cores busy on average, against 5.34 before. The linearity bench's six runs ended 10.2 to 15.9 minutes into the signoff part. signoff starts the benches of the locked specification's rows first, so the microvolt bench's three corners started only then and ran their five rows one after another for 12.2 to 18.4 minutes, and its ss, 125 C corner was the only run left for the last 5.4 minutes before the faults check, which took 2.7 minutes.

Own layout rules
----------------

The own layout rules entered CI with the commit "Add the own layout rules LU.b, wide-metal spacing and closed guard rings as a KLayout check run on every layout in CI, with the fault no_guard_ring on the comparator's input pair". ``bash .ci/run`` on a clean clone of it, with an empty HOME, exited 0 with SIGNOFF OPEN, the same two open rows and both faults caught. The run before it is the same run on a clean clone of the commit "Record the cost of the green clean-clone run with the linearity bench, test the timing bench's refusal of a wrong code and an INL just inside and just past its limit, and drop a test that repeated one of the conversion tests", which changed no bench. The benches' CPU times are the sums of their cost lines.

.. list-table::
   :header-rows: 1

   * - part
     - before, wall
     - before, CPU
     - with the own rules, wall
     - with the own rules, CPU
   * - install
     - 8.4 s
     - 6.2 s
     - 4.4 s
     - 3.8 s
   * - netlists, layouts and the extraction of ctl_timing
     - 52.3 s
     - 50.8 s
     - 40.9 s
     - 41.3 s
   * - make rules
     -
     -
     - 4.0 s
     - 4.0 s
   * - signoff run signoff/ctl_adc5.toml, whole
     - 1,976.7 s
     - 10,903.0 s
     - 1,827.3 s
     - 10,043.5 s
   * - of which the linearity bench
     -
     - 4,272.5 s
     -
     - 3,769.3 s
   * - of which the timing bench
     -
     - 677.1 s
     -
     - 526.7 s
   * - of which the microvolt bench
     -
     - 2,237.0 s
     -
     - 2,098.2 s
   * - of which the power bench
     -
     - 1,430.7 s
     -
     - 1,360.3 s
   * - of which the track bench
     -
     - 269.9 s
     -
     - 232.4 s
   * - of which the rest, with the faults
     -
     - 2,015.8 s
     -
     - 2,056.6 s
   * - make test
     - 52.1 s
     - 50.0 s
     - 74.9 s
     - 72.8 s
   * - whole run
     - 34 min 50 s
     - 183.5 CPU-minutes
     - 32 min 32 s
     - 169.4 CPU-minutes

The check itself takes 4 s, and the fault no_guard_ring less than a minute of the faults check, which took 148.5 s with both faults against 100 s with ct_short_msb alone. The benches did the same work in both runs and took 10 % less CPU time in the second, so the machine's load moved them more than the change did. The three green runs with the linearity bench took 201.7, 183.5 and 169.4 CPU-minutes, a spread of 1.19. The signoff part kept 5.50 cores busy on average, against 5.52 before.

Microvolt bench by row
----------------------

The microvolt bench ran the five bisections of a corner one after another in one bench run, so its three corners were the last runs of signoff. It now runs as five benches, metastable4 to metastable0, each bisecting the transition of its own row at the three corners, and signoff runs the fifteen side by side. ``signoff sim signoff/ctl_adc5.toml metastableK -j 3`` for each row at the commit "Run the microvolt bench as one bench for each row, so that signoff runs its fifteen bisections side by side, and move the scripts that only study cost or charge into studies/" printed every row's line at every corner as the bench run as one printed it in the first run below, character for character: the same bracket, conversions and slowest decision.

Both runs are ``bash .ci/run`` on a clean clone with an empty HOME, which exited 0 with SIGNOFF OPEN, the same two open rows and both faults caught. The first is at the commit "Compare a circuit change meant to move the times by the codes of the conversions that both runs made, and record the five leaner drawings of the converter, their charge, cost and trip-point moves, none of which the plan's comparison admits", whose benches are those of the run with the own rules above, and the second at the commit of the split.

.. list-table::
   :header-rows: 1

   * - part
     - before the split, wall
     - before the split, CPU
     - split, wall
     - split, CPU
   * - install
     - 5.3 s
     - 4.6 s
     - 3.1 s
     - 3.0 s
   * - netlists, layouts and the extraction of ctl_timing
     - 54.2 s
     - 54.2 s
     - 45.9 s
     - 46.5 s
   * - make rules
     - 5.9 s
     - 5.9 s
     - 4.7 s
     - 4.7 s
   * - signoff run signoff/ctl_adc5.toml, whole
     - 2,377.3 s
     - 12,316.3 s
     - 1,281.4 s
     - 8,770.3 s
   * - of which the linearity bench
     -
     - 4,851.1 s
     -
     - 3,193.2 s
   * - of which the timing bench
     -
     - 698.7 s
     -
     - 483.3 s
   * - of which the microvolt bench
     -
     - 2,442.3 s
     -
     - 1,993.2 s
   * - of which the power bench
     -
     - 1,859.7 s
     -
     - 1,231.8 s
   * - of which the track bench
     -
     - 332.3 s
     -
     - 158.1 s
   * - of which the rest, with the faults
     -
     - 2,132.2 s
     -
     - 1,710.7 s
   * - make test
     - 77.0 s
     - 73.9 s
     - 59.5 s
     - 57.6 s
   * - whole run
     - 42 min 0 s
     - 207.6 CPU-minutes
     - 23 min 15 s
     - 148.0 CPU-minutes

The signoff part kept 5.18 cores busy before the split and 6.84 after it. The machine ran slower during the first run: a linearity conversion at tt, 27 C, 2.7 V took 13.50 CPU-s there against 8.53 CPU-s in the run with the own rules at the commit "Keep the whole 20 um disc inside the latch-up reach's polygon after its corners are rounded, and test N+ active deep inside a large ring", which did the same simulation work, and 8.86 CPU-s in the second run, so the two runs differ by the machine's load as much as by the split. The first run's 42 minutes for the work that took 27 minutes in the earlier run are a spread of 1.56 on one machine, past the 1.24 on which the plan's 48 minutes rest.

Merged fingers
--------------

The converter's benches could run on an extraction in which the parallel fingers of each device are one device (Architecture, section Build and CI, Cheaper conversions). ``python3 -m ctl.fingers ctl_adc5 EXTRACTED MERGED``, which ``make build/merged/ctl_adc5.spice`` runs on signoff's extraction, writes that netlist. The plan's comparison refused it, so the benches stay on Magic's extraction.

Merge
~~~~~

Fingers are parallel when they have the same kind, gate, body, width and length and the same pair of channel nets, in either order. Each such set becomes m copies of one finger, with the junctions that the fingers hold on each channel net summed net by net and divided by m. Every capacitor and cap_cmim line is kept as it is. The 682 MOS fingers of the converter become 482 devices.

.. list-table::
   :header-rows: 1

   * - parameter
     - written as
   * - w, l
     - the width and length of one finger
   * - m
     - the number of fingers
   * - ad, pd
     - the mean junction area and perimeter on the first finger's drain net
   * - as, ps
     - the mean junction area and perimeter on the first finger's source net
   * - pre_layout
     - 0, as Magic writes it

The kit's model card of sg13_hv_nmos and sg13_hv_pmos declares all of them and hands m to the PSP model as the multiplier of the whole device, junctions included. A test reads the card and checks the names, the defaults z1, z2 and wmin, and the two branches of the card that the merge relies on. Fingers of unequal width stay apart. ng was tried first: in a deck run by hand and not kept, at tt, 27 C, with the gate at 1.4 V and the drain at 1.7 V, one device of two fingers written with ng = 2 drew the same drain current as the two fingers apart and had 1.5 % more drain capacitance. m gives the same channel currents and capacitance as the separate fingers to six digits, and leakage within 0.1 fA (tests/test_fingers.py, two small circuits against their merged copies in ngspice with the kit's models).

Magic writes a shorted dummy with its whole diffusion as drain and ``as=0``. The kit reads a source area at or under 1e-50 as none given and then computes all four junctions from its own formula for one finger, so the extraction simulates each comparator's tail dummy with 1.4 to 2.0 um² more junction on the tail net than Magic measured. The merge takes those computed junctions, so that the merged netlist simulates as the extraction does.

In an operating point the leakage of a merged device differs in the femtoamperes. In another deck run by hand, two off PMOS fingers at ff, -40 C with 0.9 V across their junctions leaked 3.14 fA, and the same fingers written with m = 2 leaked 2.24 fA, as if the model added a conductance of 1e-15 S once for each instance, whatever its m. The operating point of the converter at ff, -40 C therefore puts the stack nodes of the five bit latches at 3.11 V on the merged netlist and 2.53 V on Magic's, and every other node within 1 uV.

With ``extracted = "build/merged/ctl_adc5.spice"`` on ctl_adc5's ``[[cell]]``, ``signoff run signoff/ctl_adc5.toml --only drc,lvs,pex`` passed: lvs matched 1,326 devices and 10 ports and pex counted the 6,573 fF of wiring that Magic's extraction holds.

Comparison
~~~~~~~~~~

Both netlists ran side by side on this machine, ``signoff sim signoff/ctl_adc5.toml BENCH -j 3`` for the timing bench and for metastable4 to metastable0 at the commit "Say that the converter's command benches are those of the table, now that the microvolt bench is five", once as committed and once with the merged netlist as ctl_adc5's extraction, compared by ``python3 studies/compare_benches.py``. The microvolt bench's trip points moved as follows, in 64ths of an LSB.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss, 125 C
     - ff, -40 C
   * - 4
     - +0.033
     - +0.102
     - +1.844
   * - 3
     - -0.190
     - +0.020
     - -1.465
   * - 2
     - +0.084
     - -0.053
     - +0.002
   * - 1
     - +0.025
     - -0.002
     - -0.654
   * - 0
     - +0.006
     - +0.022
     - -1.125

Every code of the bisections was kept, and rows 4, 3 and 0 at ff, -40 C are past the 1/64 LSB. The timing bench failed at tt, 27 C, 2.7 V on the merged netlist, because its operating point left all five register bits at 0.287 VDD and the bench refuses a start at neither rail. At the other points the register started from other words than on Magic's extraction, 1, 0, 31, 31 and 0 against 31, 3, 0, 18 and 31 in the order tt 3.6 V, ss 3.6 V, ss 2.7 V, ff 3.6 V and ff 2.7 V, so the bench chose other centre conversions and the two runs could not be compared.

``python3 studies/shared_start.py`` then ran the timing bench on the merged netlist from the node sets of a run on Magic's extraction, made beside it, so that the register started from the same words. Four points kept every code, their times within 0.71 % and the plates figure within 0.0006 LSB. At tt, 3.6 V the input 1/64 LSB above transition 16 gave code 16, not 15, its times moved by +1.17 % to +1.35 % and the plates figure by +0.0010 LSB, and at ff, 3.6 V the same input gave 15, not 16, with the plates figure 0.0023 LSB lower.

Cause
~~~~~

A copy of the merged netlist with the bit latches' stack devices left unmerged has an operating point at ff, -40 C within 1 uV of Magic's at every node, and it still put row 4's trip point at 1.802858 V, beside the merged netlist's 1.802872 V and not Magic's 1.799631 V. The stack nodes are therefore not the cause.

Row 4 at ff, -40 C was run again on both netlists from the same node set by ``python3 studies/shared_start.py``, with ``.option reltol=1e-4 chgtol=1e-16`` added to a copy of the point's header in place of ngspice's 1e-3 and 1e-14:

.. list-table::
   :header-rows: 1

   * - netlist
     - ngspice's tolerances
     - reltol 1e-4, chgtol 1e-16
   * - Magic's extraction
     - 1.799631 V
     - 1.801080 V
   * - merged
     - 1.802872 V
     - 1.801076 V

At the tighter tolerances the two netlists agree within 4 uV, 0.002/64 LSB, and they lie 0.8/64 LSB above Magic's and 1.0/64 LSB below the merged netlist's figure at ngspice's tolerances. At reltol 1e-5 and chgtol 1e-17 both netlists gave the same bracket, 1.801067734 V to 1.801071167 V, within 11 uV of their figures at 1e-4. The timing bench at tt, 27 C, 3.6 V, run the same way on both netlists at reltol 1e-4 and chgtol 1e-16, kept every code, every time within 0.01 % and the plates figure within 0.000001 LSB, and the input 1/64 LSB above transition 16 gave code 15 on both. So at the bench's tolerances each netlist carries a numerical error of the trip points of about 1/64 LSB at ff, -40 C, and the merge moved them within that error. A conversion took about five times the CPU time at the tighter tolerances, 42.4 CPU-s on Magic's extraction and 26.1 CPU-s on the merged netlist at tt, 3.6 V. The issue's rule holds, so the merged netlist is not taken. Whether the comparison should be made at tighter tolerances, or allow the bench's own numerical error, is for the plan to decide.

Cost
~~~~

The timing bench's side-by-side run above gave the CPU time of a conversion at the six points, with the merged netlist started from the node sets of the run on Magic's extraction so that both ran the same conversions.

.. list-table::
   :header-rows: 1

   * - point
     - Magic's extraction
     - merged
     - factor
   * - tt, 27 C, 2.7 V
     - 9.05 CPU-s
     - 6.85 CPU-s
     - 0.76
   * - tt, 27 C, 3.6 V
     - 8.57 CPU-s
     - 6.23 CPU-s
     - 0.73
   * - ss, 125 C, 2.7 V
     - 12.39 CPU-s
     - 8.10 CPU-s
     - 0.65
   * - ss, 125 C, 3.6 V
     - 11.47 CPU-s
     - 6.79 CPU-s
     - 0.59
   * - ff, -40 C, 2.7 V
     - 8.53 CPU-s
     - 5.49 CPU-s
     - 0.64
   * - ff, -40 C, 3.6 V
     - 6.77 CPU-s
     - 5.09 CPU-s
     - 0.75

Over the six points the factor is 0.68. The microvolt bench's side-by-side runs gave 0.69 at tt, 0.70 at ss, 125 C and 0.70 at ff, -40 C over their five rows, where the bisections took the same inputs.

Projection of the whole plan
----------------------------

A bench enters CI only when the run projected with it stays within 48 minutes on 8 cores (Architecture, section Build and CI). Lines already in CI take their CPU time from the last clean-clone run, the run with the split above. A new line takes its bench-alone figure times 1.29, and the lines that land later are reserved at the plan's figures. The wall time counts the 1.9 serial minutes of that run, install, build, ``make rules`` and ``make test``, and the signoff part at its 6.84 busy cores.

.. list-table::
   :header-rows: 1

   * - part of CI
     - CPU-minutes
     - basis
   * - install, netlists, layouts, extraction of ctl_timing, make rules, make test
     - 1.9
     - measured
   * - signoff run signoff/ctl_adc5.toml, with the linearity bench, the microvolt bench by row and the faults ct_short_msb and no_guard_ring
     - 146.2
     - measured
   * - the primitives configuration
     - 10
     - reserved, the plan's figure
   * - code bench, 40 samples x 32 conversions at tt, 2.7 V
     - 147.5
     - 1,280 conversions at the 8.86 CPU-s that a linearity conversion took in that run at that point, times the trapezoidal cap's 0.78

Without the code bench the run would take 158 CPU-minutes and about 25 minutes on 8 cores. With it, 305 CPU-minutes would take about 46 minutes at 6.84 busy cores. That lies within the 48 minutes on this run's figures, but the run before the split took 1.40 times the CPU of the signoff part for the same work, and at that machine's pace it would pass 55 minutes. The plan counted on two cuts. The leaner converter, whose conversion at 0.6 of the cost would have taken the code bench to about 89 CPU-minutes, cut a conversion only to 0.87 to 0.95 of its cost, and the plan's comparison admitted none of its drawings (page ctl_adc5, section Leaner converter). The merged extraction cut a conversion at tt, 2.7 V to 0.76 of its cost, which would have taken the code bench to 112 CPU-minutes and the run to about 41 minutes, and the plan's comparison refused it too (section Merged fingers). The table leaves nothing for the charge amplifier and the variants, whose specifications the plan writes only after a further review with the measured cost of a conversion (Architecture, section Budget).

Power bench
-----------

The power bench runs its 16 conversions as one transient of 3.2 us from the operating point, one ngspice process for each point. Its cost is set by the step cap in the settled phases. With trapezoidal integration, steps over 0.1 ns read idd 1.7 % high, and runs stopped on a time step too small with ngspice naming the input node, which only the sampling switches' junctions load, in the way that trapezoidal integration rings on a lightly loaded node. Gear integration with a cap of 2 ns matches the trapezoidal run at today's 0.1 ns within 0.1 % at 55 % of its CPU time, and the bench takes it. A cap of 4 ns saves a further 1 %, less than machine load moves a run (section Seconds per conversion of the converter), and moves idd ten times as far.

Run: ``signoff sim signoff/ctl_adc5.toml power --schematic --corner tt --at vdd=3.3 -j 1`` for the header and netlist at tt, 27 C, 3.3 V, then ``power.run(FOLDER, HEADER, NETLIST, 3.3, CAP)`` of benches/power.py from a Python prompt on those files for each cap, with SPICE_USERINIT_DIR at that run's spice folder and, for the trapezoidal rows, the deck's .options line taken out. The deck is that of the commit "Add the power bench: the supply current of 16 conversions of a rising and falling ramp, integrated over 16 whole clock periods in one Gear transient from the operating point". Two or three runs shared the machine with other simulations, and wall time agreed with CPU time within 0.1 %.

.. list-table::
   :header-rows: 1

   * - integration
     - step cap
     - idd
     - CPU seconds
   * - trapezoidal
     - 0.1 ns, today's
     - 105.33 uA
     - 251.7 s
   * - trapezoidal
     - 0.5 ns
     - stopped on a time step too small at 1007.5 ns
     -
   * - trapezoidal
     - 1 ns
     - 107.14 uA, +1.72 %
     - 105.9 s
   * - Gear
     - 0.5 ns
     - 105.18 uA, -0.15 %
     - 163.7 s
   * - Gear
     - 1 ns
     - 105.23 uA, -0.10 %
     - 142.6 s
   * - Gear
     - 2 ns, the bench's
     - 105.36 uA, +0.02 %
     - 138.5 s
   * - Gear
     - 4 ns
     - 105.57 uA, +0.22 %
     - 137.3 s

At that commit, ``signoff sim signoff/ctl_adc5.toml power --schematic --corner tt,ss_hot,ff_cold -j 3`` took 988.5 CPU-s for the six points, 16.5 CPU-minutes, and 28 with the extraction factor of 1.7, against the plan's 14 and the 55 projected above.

.. list-table::
   :header-rows: 1

   * - point
     - idd
     - CPU seconds
   * - tt, 27 C, 2.7 V
     - 79.31 uA
     - 132.1 s
   * - tt, 27 C, 3.6 V
     - 119.15 uA
     - 136.7 s
   * - ss, 125 C, 2.7 V
     - 79.17 uA
     - 130.9 s
   * - ss, 125 C, 3.6 V
     - 117.93 uA
     - 139.5 s
   * - ff, -40 C, 2.7 V
     - 81.71 uA
     - 226.6 s
   * - ff, -40 C, 3.6 V
     - 123.43 uA
     - 222.7 s

Overvoltage bench
-----------------

The overvoltage bench runs its six conversions as one trapezoidal transient of 1.2 us under the 0.1 ns cap of the conversions, from the node set of one operating point, one ngspice process for each point (page ctl_adc5, section Top-plate voltages). In ``signoff run signoff/ctl_adc5.toml`` at the commit "Reset P together with the CA plates at the start of track, so that no plate of P rises while the reset holds it", beside the other benches of the run, the six transients took 172.3 to 188.6 CPU-s and the six operating points 31.0 CPU-s in all, 18.6 CPU-minutes. At the factor of 1.29 for a new line it adds about 24 CPU-minutes to CI, about 3.5 minutes at 6.84 busy cores, and each run stays under the plan's 5 CPU-minutes. The bench keeps that cap: a step of 0.05 ns moved its peaks at ff, -40 C, 3.6 V by 3 to 9 mV (page ctl_adc5, section Top-plate voltages), far less than they stand from 3.6 V at 2.7 V and past it at 3.6 V.
