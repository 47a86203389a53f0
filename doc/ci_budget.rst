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

One conversion of ctl_adc5 is one ngspice process on the converter's schematic netlist, started from the operating point with CLK high and VIN applied, CLK falling at 1 ns (Architecture, section Build and CI). The operating point's own time is counted in each figure. The table gives the median CPU seconds of the ngspice process over 12 runs at each point and form: the inputs 0.5, 15.5, 31.5 and 15.984375 LSB, three times each, with the register's start state of the timing bench. The form to DONE stops the transient when DONE passes 90 % of VDD, at 32.3 to 33.0 ns at 2.7 V and at 24.5 to 25.0 ns at 3.6 V. The whole cycle runs to 200 ns. The operating point alone is a transient of 0.5 ns, before CLK falls. The saving is that of the form to DONE against the whole cycle. Wall time agrees with CPU time within 0.3 % in every run.

Run: ``python3 benches/conversion_cost.py build/signoff/ctl_adc5.sim.timing_ss_hot ss_hot_vdd_2.7 ss_hot_vdd_3.6``, at the commit "Measure the seconds per conversion of ctl_adc5 from the operating point, to DONE and over a whole cycle", on the files that the run of the timing bench below left.

.. list-table::
   :header-rows: 1

   * - point
     - operating point alone
     - to DONE
     - whole 200 ns cycle
     - saving
   * - ss, 125 C, 2.7 V
     - 3.60 s
     - 8.99 s
     - 25.73 s
     - 65 %
   * - ss, 125 C, 3.6 V
     - 3.45 s
     - 7.96 s
     - 24.10 s
     - 67 %
   * - tt, 27 C, 2.7 V and 3.6 V
     - not measured
     - not measured
     - not measured
     -
   * - ff, -40 C, 2.7 V and 3.6 V
     - not measured
     - not measured
     - not measured
     -

Repeats of one input differ by up to 70 %, for example 6.90, 9.04 and 11.75 s to DONE at 31.5 LSB and 3.6 V, while other simulations shared the machine. Over both points the single runs span 2.61 to 4.76 s for the operating point alone, 6.09 to 11.75 s to DONE and 19.04 to 28.30 s for the whole cycle.

The timing bench prints its own cost, its 36 conversions from the operating point to DONE, without the register's setup search. Each corner had its own ``--out``, because signoff sim empties its output folder first.

.. list-table::
   :header-rows: 1

   * - point
     - cost line of the timing bench
     - run that made the figure
   * - ss, 125 C, 2.7 V
     - 36 conversions from the operating point to DONE, 300.2 CPU-s, 8.34 CPU-s each, 10.92 at most
     - ``signoff sim signoff/ctl_adc5.toml timing --corner ss_hot -j 2 --out build/signoff/ctl_adc5.sim.timing_ss_hot``
   * - ss, 125 C, 3.6 V
     - 36 conversions from the operating point to DONE, 291.6 CPU-s, 8.10 CPU-s each, 10.73 at most
     - the same run
   * - tt, 27 C, 2.7 V
     - none, the run stopped at its fourth conversion, centre_3
     - ``signoff sim signoff/ctl_adc5.toml timing --corner tt -j 1 --out build/signoff/ctl_adc5.sim.timing_tt``
   * - tt, 27 C, 3.6 V
     - none, the run stopped at its first conversion, centre_0
     - the same run
   * - ff, -40 C, 2.7 V
     - none, the run stopped at its second conversion, centre_1
     - ``signoff sim signoff/ctl_adc5.toml timing --corner ff_cold -j 1 --out build/signoff/ctl_adc5.sim.timing_ff_cold``
   * - ff, -40 C, 3.6 V
     - none, the run stopped at its second conversion, centre_1
     - the same run

All three runs were made at the commit "Add the converter's timing, track-settling and microvolt benches, run as one ngspice process per conversion". At tt and ff the transient's operating point, with the .ic lines of the register's start state, does not converge: gmin stepping and source stepping fail and ngspice stops with "Transient op failed, timestep too small". The points tt and ff are therefore not measured. The five conversions that ended before the failures took 7.1 to 13.6 CPU-s each, so ss, 125 C is not known to be the slowest point.

Parts of this CI run
--------------------

Run: ``bash .ci/run`` on a clean clone of main with an empty HOME, at commit "Give review row R5 the comparator's 6 ns share". The times are those that .ci/run prints. The plan's budget is in CPU-minutes (Architecture, section Build and CI).

.. list-table::
   :header-rows: 1

   * - part
     - wall
     - CPU
     - plan's budget
   * - install (Debian packages and pytest)
     - 3.9 s
     - 3.8 s
     - 3 CPU-minutes with layouts and netlists
   * - netlists and layouts of ctl_comparator and the five slices
     - 21.8 s
     - 21.7 s
     -
   * - signoff run signoff/ctl_adc5.toml: drc, lvs, pex of six cells, the comparator benches, the slice offset bench and the five balance benches
     - 301.5 s
     - 2,149 s
     - 10 for drc, lvs, pex, 18 for the comparator benches, 20 for the slice offset bench
   * - make test
     - 29.5 s
     - 29.4 s
     - 2
   * - whole run
     - 5 min 57 s
     - 36.7 min
     - 60 minutes on 8 cores, 200 CPU-minutes

The signoff part keeps 7.1 of the 8 cores busy on average. Against the run at the commit "Time the install step of CI", which held the comparator alone, the signoff part takes 1,250 CPU-seconds more, 20.8 CPU-minutes, for the slices' drc, lvs and pex, the 80 runs of the offset bench and the balance benches.

The install step is short because the Debian packages were already present on this machine.

Projection of the whole plan
----------------------------

The projection follows the plan's CI table line by line (Architecture, section Build and CI). Parts already in CI take their figures from the CI run above. Each bench of the converter takes the number of conversions that the plan gives for it, times the seconds per conversion measured on the schematic at ss, 125 C, 2.7 V, the slowest point measured, times the extraction factor of 1.7 measured on the slice (section Seconds per run of the slice). That is 15.3 s per extracted conversion to DONE and 43.7 s per extracted whole cycle. Minutes on 8 cores divide CPU-minutes by the 7.1 busy cores of the signoff part of the CI run above.

.. list-table::
   :header-rows: 1

   * - part of CI
     - plan's CPU-minutes
     - projected CPU-minutes
     - basis
   * - install, layouts, netlists
     - 3
     - 0.4
     - measured, 25.5 s in the CI run above
   * - drc, lvs, pex of six cells, comparator benches, slice offset bench, balance benches
     - 10, 18 and 20
     - 36
     - measured, 2,149 s in the CI run above
   * - drc, lvs, pex of ctl_timing and ctl_adc5
     - in the 10 above
     - 10
     - not measured, the plan's line for every cell
   * - timing, 6 points of 36 conversions to DONE
     - 8 with the track sweep
     - 55
     - 216 conversions at 15.3 s
   * - track sweep, 32 runs of 116 ns at ss, 125 C, 2.7 V
     - in the 8 above
     - 23
     - 32 runs at the whole-cycle figure of 43.7 s
   * - power, 6 points x 16 whole cycles
     - 14
     - 70
     - 96 cycles at 43.7 s
   * - linearity, 6 points x 31 transitions x 6 conversions
     - 30
     - 284
     - 1,116 conversions at 15.3 s
   * - code bench, 40 samples x 32 conversions at tt
     - 30
     - 326
     - 1,280 conversions at 15.3 s
   * - fault ct_short_msb, rebuild, pex and one linearity run
     - 35
     - 289
     - 1,116 conversions at 15.3 s, and the plan's 5 for the rebuild and pex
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
     - 0.5
     - measured, 29.4 s in the CI run above
   * - metastable bench, not in the plan's table, 3 corners x 5 rows x 15 conversions
     -
     - 57
     - 225 conversions at 15.3 s, 15 per row being the two bracket ends and 13 bisections to 4 uV
   * - total
     - 182
     - 1,164
     - 164 minutes on 8 cores

The projection breaks both bounds at the linearity line. The lines above it come to 195 CPU-minutes, and linearity brings the sum to 479 CPU-minutes, 67 minutes on 8 cores. The whole plan comes to 5.8 times the bound of 200 CPU-minutes. The figures of ss, 125 C stand for every point, although single conversions at tt and ff took up to 13.6 CPU-s (section Seconds per conversion of the converter), so the projection may be low.

A whole cycle of the schematic takes 25.7 s at ss, 125 C, 2.7 V, 4.5 times the 5.7 s of the pre-layout netlist on which the plan rests. The transient of a conversion to DONE, the figure to DONE less the operating point alone, costs 0.16 s per simulated ns on the schematic and 0.28 s extracted, against the plan's 0.043 s. The operating point alone, netlist reading included, is 40 % of a conversion to DONE.

Ending conversions at DONE is already in these figures. With the operating point removed from every conversion as well, the transients of the linearity bench, the code bench and the ct_short_msb fault, 3,512 conversions at 9.2 s extracted, still come to 536 CPU-minutes. These bench forms have to change:

- linearity and the ct_short_msb fault decide each bisection step on less than the whole converter, such as a row's bisection on its slice alone with the upper rows' decisions held fixed, whose transient of 16 ns takes 1.4 s extracted (section Seconds per run of the slice), and end a run when the row that decides its transition has decided
- the code bench and the timing bench run each sample or point as one ngspice run that loops over its inputs with alterparam and reset, as the plan gives, so that the netlist is read once
- the power bench runs its 16 cycles as one transient from one operating point

How much of the 3.5 s of the operating point alone the looped runs save is not measured yet. The power bench's cycles are its measurement and cannot be shortened. Without their operating points its 96 cycles still take 60 CPU-minutes extracted, against the plan's 14, which leaves the other lines less than the plan gives them.
