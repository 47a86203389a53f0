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

Parts of this CI run
--------------------

Run: ``bash .ci/run`` on a clean clone of main with an empty HOME, at the commit "Record the converter's timing, its budget, the microvolt cases and the hand checks, and print the cost of the track and microvolt benches". The times are those that .ci/run prints, and the benches' own cost lines split the signoff part. The plan's budget is in CPU-minutes (Architecture, section Build and CI).

.. list-table::
   :header-rows: 1

   * - part
     - wall
     - CPU
     - plan's budget
   * - install (Debian packages and pytest)
     - 4.7 s
     - 4.4 s
     - 3 CPU-minutes with layouts and netlists
   * - netlists and layouts of ctl_comparator, the five slices and ctl_timing
     - 25.6 s
     - 25.5 s
     -
   * - signoff run signoff/ctl_adc5.toml, whole
     - 1,406.1 s
     - 6,735.5 s
     -
   * - of which the timing bench, 6 points of 36 conversions, from its cost lines
     -
     - 1,772.6 s
     - 8 with the track sweep
   * - of which the track bench, 32 runs at ss, 125 C, 2.7 V
     -
     - 398.7 s
     - in the 8 above
   * - of which the microvolt bench, 227 conversions at 3 corners
     -
     - 1,977.1 s
     - not in the plan's table
   * - of which the rest: drc, lvs, pex of seven cells, the comparator benches, the slice offset bench, the balance benches and the timing bench's six searches of the register's setup time
     -
     - 2,587.1 s
     - 10 for drc, lvs, pex, 18 for the comparator benches, 20 for the slice offset bench
   * - make test
     - 42.5 s
     - 42.4 s
     - 2
   * - whole run
     - 24 min 39 s
     - 113.5 min
     - 60 minutes on 8 cores, 200 CPU-minutes

The signoff part keeps 4.8 of the 8 cores busy on average. Its last minutes run the microvolt bench at ff, -40 C alone, 76 conversions in one process. Against the run at the commit "Give review row R5 the comparator's 6 ns share", which ended at the slices, the signoff part takes 4,586 CPU-seconds more, 76 CPU-minutes, almost all of it in the converter's three benches.

The install step is short because the Debian packages were already present on this machine.

Projection of the whole plan
----------------------------

The projection follows the plan's CI table line by line (Architecture, section Build and CI). Parts already in CI take their CPU time from the CI run above, and the converter's benches, which ran on its schematic, are multiplied by the extraction factor of 1.7 measured on the slice (section Seconds per run of the slice). A bench not built yet takes the number of conversions that the plan gives for it, times the mean over the six points of the seconds per conversion (section Seconds per conversion of the converter), times 1.7: 12.75 s to DONE, and 34.5 s for a whole cycle. The code bench runs at tt and 2.7 V, 6.62 s, 11.25 s extracted.

.. list-table::
   :header-rows: 1

   * - part of CI
     - plan's CPU-minutes
     - projected CPU-minutes
     - basis
   * - install, layouts, netlists
     - 3
     - 0.5
     - measured, 29.9 s in the CI run above
   * - drc, lvs, pex of seven cells, comparator benches, slice offset bench, balance benches, register searches
     - 10, 18 and 20
     - 43
     - measured, 2,587 s in the CI run above
   * - drc, lvs, pex of ctl_adc5
     - in the 10 above
     - 10
     - not measured, the plan's line for every cell
   * - timing, 6 points of 36 conversions to DONE
     - 8 with the track sweep
     - 50
     - 1,773 s measured on the schematic, times 1.7
   * - track sweep, 32 runs of 116 ns at ss, 125 C, 2.7 V
     - in the 8 above
     - 11
     - 399 s measured on the schematic, times 1.7
   * - microvolt bench, 3 corners, 5 rows of about 15 conversions
     - not in the plan's table
     - 56
     - 1,977 s measured on the schematic, times 1.7
   * - power, 6 points x 16 whole cycles
     - 14
     - 55
     - 96 cycles at 34.5 s
   * - linearity, 6 points x 31 transitions x 6 conversions
     - 30
     - 237
     - 1,116 conversions at 12.75 s
   * - code bench, 40 samples x 32 conversions at tt
     - 30
     - 240
     - 1,280 conversions at 11.25 s
   * - fault ct_short_msb, rebuild, pex and one linearity run
     - 35
     - 242
     - as linearity, and the plan's 5 for the rebuild and pex
   * - fault no_guard_ring and the own layout rules
     - 2
     - 2
     - the plan's figure
   * - primitives configuration
     - 10
     - 10
     - the plan's figure
   * - pytest
     - 2
     - 0.7
     - measured, 42.4 s in the CI run above
   * - total
     - 182
     - 957
     - 120 minutes on 8 fully busy cores

The projection breaks both bounds. The lines measured so far, with their extraction and the drc, lvs and pex of ctl_adc5, come to 171 CPU-minutes. Power brings the sum to 226, past the bound of 200, and linearity to 463, 58 minutes on 8 fully busy cores and 96 minutes at the 4.8 busy cores of the CI run above. The code bench brings it to 703, 88 minutes on 8 fully busy cores. The whole plan comes to 4.8 times the bound.

A conversion of the schematic to DONE takes 7.5 s on the mean of the six points, and a whole cycle 20.3 s, 3.6 times the 5.7 s of the pre-layout netlist on which the plan rests. Ending each conversion at DONE saves 63 % of a whole cycle, and the operating point with the reading of the netlist is 40 % of what remains.

These bench forms have to change before the linearity and code benches enter CI, and no limit, sample count or corner:

- linearity and the ct_short_msb fault decide each bisection step on the slice of the row that decides the transition, with the upper rows' decisions held at the transition's code, as the offset bench does on ctl_slice0 in 1.4 s per transient extracted (section Seconds per run of the slice). The 1,116 steps of a linearity run then take about 26 CPU-minutes. The whole converter still runs at each transition's final bracket, so that its codes are checked.
- the code bench checks each of its 32 code centres on the converter. At 11.25 s a conversion its 1,280 conversions take 240 CPU-minutes, and a loop of the centres in one ngspice process saves only 0.3 to 0.8 s of each operating point, under a tenth of a conversion, so the code bench needs a form that simulates less than the whole converter per centre, or CI splits into runs on more cores.
- the microvolt bench's bisection, 15 conversions a row, can run on the slice of each row in the same way as linearity, keeping its last conversions on the converter.
- the power bench runs its 16 cycles as one transient from one operating point, which takes out 15 of its 16 operating points, about 8 CPU-minutes extracted. Its cycles are its measurement and cannot be shortened.

How much the slice form of the bisections saves on the extracted converter is measured when the converter is laid out, before any of these benches enter CI.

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
