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

The converter's benches need about 2,900 conversions (Design review of the architecture, finding R3). A pre-layout netlist of the converter's size took 5.7 s per 200 ns conversion at ss, 125 C, 2.7 V (the same finding). Extraction multiplied the comparator's run time by 1.5 (the solver table above), and a conversion that ends at DONE still simulates its 100 ns track phase and up to 80 ns of conversion, about 0.9 of the clock period. Taken together this gives about 7.7 s per extracted conversion.

.. list-table::
   :header-rows: 1

   * - part
     - CPU-minutes
     - minutes on 8 cores
   * - comparator, install, build and pytest, as measured in the run above
     - 16
     - 2.6
   * - slices, drc, lvs, pex, the offset bench of ctl_slice0 (80 runs) and the balance benches, as measured
     - 21
     - 3.4
   * - converter conversions, 2,900 at 7.7 s
     - 372
     - 47
   * - faults and primitives configuration, at the plan's budget of 18 minutes on 8 cores, on all 8 cores
     - 102
     - 13
   * - total
     - 511
     - 66

The run above gives the two measured lines in CPU time; their minutes on 8 cores split its 5 min 57 s in proportion.

The projection exceeds both bounds, 200 CPU-minutes and 60 minutes on 8 cores, by a factor of about 2.6 in CPU time. The conversions dominate. The figure per extracted conversion is an estimate from a pre-layout run and one extraction factor. The extracted slice runs 1.7 times as long as its schematic (section Seconds per run of the slice), a little more than the factor of 1.5 in the estimate. The estimate is replaced by a measurement of the converter, and the benches or the partition of the design change before the converter's benches enter CI. The levers that the plan names are ending a linearity run when its deciding row has decided, which cuts most of a conversion's simulated time, and chaining the code bench's conversions at the fastest clock that the corner allows. A further lever, not in the plan, is running a row's bisections on its slice alone with the upper rows' decisions held fixed.
