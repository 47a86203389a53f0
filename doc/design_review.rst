Design review findings
======================

The plan's review gave eight findings, R1 to R8, a second review of the plan gave two cases, S1 and S2, and the second round of the plan's review, on the budgets and bench forms, gave five findings, B1 to B5. The third round, on the cost of a conversion, the linearity and code bench forms and the supply current, gave T1 to T5, the fourth, on the CI budget measured on a second machine, gave U1 to U5, and the fifth, on linearity in brackets on the model, the code bench and cheaper conversions, gave V1 to V5. Findings on the built converter since then are W1 onward. This table gives each failing case in brief, its severity, what the project does about it, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the part is named and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Feedback terms read with Dj instead of 1 - Dj make every lower bit copy the MSB, so only codes 0 and 31 appear.
     - high
     - Feedback terms use 1 - Dj. A Cj bottom plate stays at VDD until row j decides and falls only when Dj = 0, driven from the ZERO rail of the bit latch.
     - tests/test_weights.py and tests/test_model.py: every row threshold equals its ideal step under every combination of upper decisions for N = 4, 5 and 6, the model equals an ideal quantizer at every code centre and 1/64 LSB either side of every transition, and a charge-level evaluation of the switching table agrees with the model. The slices' bit drivers hold each Cj plate at VDD until the ZERO rail of row j rises. The code bench, which compares transistor-level codes with the model, comes with ctl_adc5 (ctl_adc5:spec:missing_codes in signoff/pending).
   * - R2
     - With CD copied from CT, the planted CT(4) = 15 fault moves V(N) with it and DNL stays under 0.5 LSB, so the fault is not caught.
     - high
     - CD is computed from the balance CA + sum Cj - CT, so the fault moves the MSB transition by 1 LSB and code 15 goes missing.
     - tests/test_weights.py checks CA + sum Cj = CT + CD in every row for N = 4, 5 and 6, and tests/test_model.py shows that CT(4) = 15 makes CD 17 and loses code 15. The row netlists and the slice layouts are built from ctl/weights.py at every build, so a patched weight reaches both. The [[fault]] entry ct_short_msb rebuilds the converter from the patched weights and fails spec:dnl at every point, with DNL(15) at least 0.75 LSB (page ctl_adc5, section The fault ct_short_msb).
   * - R3
     - About 2,900 conversions of the extracted converter do not fit a 60-minute CI run if each runs whole and serially.
     - high
     - Conversions end at DONE, linearity runs bisect in parallel one-thread processes seeded by the model, the code bench chains a sample's conversions, and solver options are chosen by measurement.
     - The CI budget page, with the seconds per run of the extracted comparator at each corner with and without KLU, and the time of each CI part. The seconds per run of the extracted slice, the seconds per conversion of the converter's schematic at all six points to DONE and over a whole cycle, and the CPU time of each CI part are recorded there too, with a projection of the whole plan that breaks the bound and the bench forms that must change. The seconds per conversion of the extracted converter at all six points and the cost of each of its benches after extraction are there as well.
   * - R4
     - Unmet rows listed under a project key leave signoff at FAIL, so nothing can land until every bench exists.
     - high
     - Unmet rows stand in signoff/pending as ctl_adc5:spec:ROW. Parts that signoff does not judge yet stand as unbuilt:CELL:ITEM.
     - .ci/run, whose signoff run ends OPEN with the list printed.
   * - R5
     - A conversion of 110 ns at ss, 125 C, 2.7 V passes the 200 ns row but ends after CLK rises, so the register keeps the previous code.
     - medium
     - Design target of 80 ns from CLK fall to DONE at ss, 125 C, 2.7 V. The comparator's decision time is measured against its 6 ns share; the extracted comparator takes 6.89 ns with 10 uV at that corner, which the rows' margin must carry.
     - The row done_before_clock at 5 MHz and 50 % duty, which fails when DONE has not risen before CLK rises, at every corner and both supplies, now over the linearity bench's conversions. It is met on the extracted converter, with DONE at least 39.3 ns before CLK rises (page ctl_adc5, section Linearity).
   * - R6
     - DONE one gate after comparator 0 reaches the register before D0, so odd codes read as even ones; a valid signal from complementary latch outputs is asserted in reset too.
     - medium
     - VALID comes from the StrongARM outputs, which are both high in reset, through the metastability filter of ctl_comparator. The register is clocked by an internal strobe that follows either rail of bit latch 0 through a setup delay.
     - The comparator's metastability bench shows VALID low in reset and asserted only on a decision. The row d0_setup measures, over the linearity bench's conversions at every corner and both supplies including ff_cold at 3.6 V, the time by which D0 settles before the register's strobe, less the register's setup time found by bisection in the same run. The row codes_right requires every one of those conversions, 31 of them on odd codes, to return one of the two codes of its transition. Both are met on the extracted converter, with 0.74 ns of D0 slack at least (page ctl_adc5, section Linearity). The code bench is not built yet (ctl_adc5:spec:missing_codes).
   * - R7
     - Counting a sample as missing a code whenever a code centre reads a neighbour fails about 3 % of good samples.
     - low
     - A code missed at its centre is searched at its quarter points and by bisection of its transitions before it counts as missing.
     - A test of the code-bench post script on tabulated codes, with the code bench (ctl_adc5:spec:missing_codes in signoff/pending).
   * - R8
     - The cmim PCell's 1.26 um of TopMetal1 breaks TM1.a, and a 3.60 um pitch breaks M5.b.
     - medium
     - TopMetal1 straps of at least 1.64 um over every column of units and a pitch of 3.64 um or more.
     - signoff drc of ctl_slice0 to ctl_slice4, whose arrays hold 32 to 62 units a side on 4 x 8 to 7 x 9 grids at 3.64 um, and tests/layout/test_cap_array.py, which checks a strap of 1.64 um over every column. The demonstration cell pr_cap_array in several sizes comes with the primitives configuration (unbuilt:primitives:configuration).
   * - S1
     - The register captures D[4:0] on the same DONE edge that the user is told to clock with, so D still shows the previous code when DONE rises.
     - medium
     - ctl_timing clocks its register with an internal strobe and delays the DONE pin past the register's slowest clock-to-output time at the rated load of 100 fF, as the page ctl_timing describes in its section Design.
     - The row code_before_done, the least time from the last bit of D[4:0] settling within 10 % of its rail to DONE rising, over the linearity bench's conversions at every corner and supply. The code counts as settled no earlier than the register's strobe plus its clock-to-output time, so a bit that the start word already holds does not shorten it. Met on the extracted converter, with 0.71 ns at least (page ctl_adc5, section Linearity).
   * - S2
     - A gate that asserts VALID when either comparator output is low does so while both outputs linger near mid-supply with microvolt overdrive, and the ripple goes on with an undecided upper bit, giving codes wrong by 8 LSB.
     - high
     - VALID, ONE and ZERO of ctl_comparator come from a metastability filter that responds only once OUTP and OUTN differ by more than a PMOS threshold.
     - The comparator's metastability bench (rows split_at_valid and decisions_right, with the microvolt cases placed about the comparator's own trip point). On the converter, the bench metastable bisects VIN on one transition of each row to a bracket of 4 uV about the converter's own trip point, and its row metastable_codes fails if any conversion gives a code other than the transition's two. Met on the extracted converter at every corner (page ctl_adc5, section Timing after extraction).
   * - B1
     - The CI table was written in minutes on 8 cores; in CPU-minutes it exceeds the plan's 200, and a 2-core machine would miss the 120-minute stop.
     - high
     - The budget is held in CPU-minutes with one line per bench, and each part's measured CPU and wall time stands beside its line.
     - The CI budget page, sections Parts of this CI run and Projection of the whole plan, from the run named there.
   * - B2
     - The fault ct_short_msb repeats the whole linearity row at three corners and two supplies, which the first count of conversions left out.
     - high
     - The fault has its own budget line and its conversions are counted.
     - The fault's run stops on DNL(15) after two conversions at each point and took 138 s of the clean-clone run (CI budget, section Linearity and the timing trim).
   * - B3
     - A chained code bench with a short track phase assumes small input steps, but the CA plates start every track phase at VSS, and the slowest step is near 20 LSB, not full scale.
     - medium
     - The code bench runs each code centre from the operating point. The timing bench measures settling through the whole 100 ns track phase from VSS to every code centre.
     - The bench track at ss, 125 C, 2.7 V, row track_settling of at most 1/64 LSB, which prints the largest error and its input (page ctl_timing, section Track settling). It is met on the extracted converter with 0.00089 LSB, read as CLK starts to fall (page ctl_adc5, section Track settling). The code bench is not built yet.
   * - B4
     - The timing table summed to 100 ns against the 80 ns target, and its expected figure used a decision time far shorter than the drawn comparator's.
     - medium
     - Each row gets 14 ns, a 6 ns decision and 8 ns for the bit driver and settling, 80 ns in all.
     - The timing bench prints the share of each part of CLK fall to DONE for its slowest input, and the page ctl_timing records them at ss, 125 C, 2.7 V against the plan's table, from the bench's 36 inputs before its trim.
   * - B5
     - Transitions resolved to 1/32 LSB and reported at bracket midpoints can print a DNL of 0.500 where the true width error is 0.529 LSB.
     - low
     - DNL and INL come from the bracket ends in the unfavourable direction, and widened brackets are counted.
     - tests/test_linearity.py on tabulated brackets: a code 0.53 LSB wider than the LSB whose bracket midpoints give 0.50 fails, and slid brackets are counted.
   * - T1
     - The slice has no CLK wire, so the sampling edge's kick shifts only the converter, and a converter bracket that merely widens when contradicted costs 3 to 4 conversions a transition and can print a DNL of 0.33 LSB as 0.52.
     - medium
     - The converter's bracket slides: the contradicted end becomes the other end and a new end goes beyond it, and slides are counted and printed. The plan's fifth round replaced the slice's transition by the model's and the slide of 1/16 LSB by 1/8 LSB, and every bracket starts on the model's transition, without the shift found at earlier brackets.
     - benches/linearity.py and its tests in tests/test_linearity.py, among them brackets that slide up twice and down once. The linearity bench prints its slides at every point (page ctl_adc5, section Linearity).
   * - T2
     - A code-bench conversion stopped at VALID0 reads the register's start word, read from ONE0 it reads odd codes as even, and a missing code whose transitions meet is found present by bisection.
     - high
     - The code bench stops at DONE and reads D[4:0], and a code counts as present only when a conversion returned it. The linearity bench, in the plan's fifth round, also runs every conversion to DONE and reads D[4:0].
     - The linearity bench reads D[4:0] after DONE in every conversion (benches/linearity.py). The code bench's tests wait for that bench (ctl_adc5:spec:missing_codes in signoff/pending).
   * - T3
     - With the serial minutes and the measured 6.2 busy cores counted, the plan at one third of the cost per conversion projects to 334 CPU-minutes and 56 minutes on 8 cores, and the cost factor was not shown.
     - high
     - The fixed entry factor was replaced by the rule of U1. The cost of a conversion is measured at the six points before a bench enters CI.
     - The CI budget page, section Cost at the six points, with the factor after against before at each point from one session (0.32 to 0.87, 0.58 on the sum), and section Parts of this CI run.
   * - T4
     - Without the capacitors on the bottom-plate nets the extracted converter still draws 39.1 pC a cycle at ff, -40 C, 3.6 V, over the 36 pC of the 180 uA target, and a hand count that ignores the reset order can't catch a factor of 2.
     - medium
     - A charge budget by part that sums to 36 pC, and a hand count that follows the actual reset order. N is now released and reset by SAMPLE_B, so the CT plates return to VDD before N is reset.
     - benches/charge.py and its tests, and the page ctl_adc5, section Supply current: the charge by block on the schematic, the extracted cells and the whole extraction at ff, -40 C, 3.6 V before and after the leaner layout, 46.07 and 43.13 pC a cycle, with hand counts that follow the reset order and the attempts that were not taken. The row idd stays in signoff/pending (ctl_adc5:spec:idd) with its best figure.
   * - T5
     - A deck change that moves row 4's trip by up to 0.38 LSB leaves every code of the timing bench right, and the plates figure had no tolerance.
     - medium
     - A step cap or a change of the operating point is taken only if the microvolt bench's five trip points move by less than 1/64 LSB at each of its three corners and the plates figure by less than 0.001 LSB, besides the timing bench's codes and times.
     - benches/compare_benches.py, with tests just inside and just past each tolerance, and the CI budget page, section Cost of a conversion. The node set and the runs of a dozen conversions to a process passed at every point. A step cap of 1 ns moved the trip points by up to 6.7 mV at ss, 125 C, 2.7 V, five times the tolerance, and three drawings with fewer fingers moved the times by 1.3 % to 5.9 %, and none of them was taken.
   * - U1
     - A fixed entry factor of 0.36 taken from one machine's bench-alone figures gives 69 to 85 minutes on 8 cores once the spread between machines and the cost inside CI are counted.
     - high
     - A landing's clean-clone run is held to 48 minutes on 8 cores, and a bench enters CI only when the projection with it, new lines times 1.29 and the later lines reserved, stays within 48 minutes.
     - The CI budget page, sections Parts of this CI run and Projection of the whole plan.
   * - U2
     - A slice start of the microvolt bench saves at most 1 of its 15 converter conversions a row, and a converter run at the slice's trip would sit 4 mV from its own.
     - high
     - The microvolt bench keeps its converter bisection.
     - benches/metastable.py, whose bisection runs on the converter alone.
   * - U3
     - After the linearity bench the plan's own lines give 227 CPU-minutes, 281 on the second machine, against its aim of 200.
     - medium
     - The 48-minute rule binds every landing, and the cost cut must bring the whole run under 200 CPU-minutes before the linearity bench lands.
     - The CI budget page, sections Parts of this CI run and Projection of the whole plan. Two clean-clone runs before the linearity bench took 150.2 and 174.1 CPU-minutes and 35.9 and 35.6 minutes. After the cost cut and the timing bench's trim, the clean-clone run with the linearity bench and the fault ct_short_msb took 201.7 CPU-minutes and 39.3 minutes (section Linearity and the timing trim).
   * - U4
     - A linearity run that may stop on any failing figure can stop on INL under ct_short_msb before code 15 has two closed brackets, and the fault entry is not caught.
     - medium
     - Only a DNL from two closed converter brackets may stop a run, which then prints no INL.
     - tests/test_linearity.py, with T16 at 15.1 LSB (the run closes T15 before it stops, and prints no INL) and with T16 on T15 as under the fault, and the fault ct_short_msb in the converter's configuration, caught by spec:dnl.
   * - U5
     - At ff, -40 C, 3.6 V the operating point is half of a conversion, and the listed cuts give a factor of about 0.44 there at best.
     - medium
     - Every cut is measured at ff, -40 C first, and a start from a complete node set written from a converged operating point of the same deck is the next lever.
     - The CI budget page, section Cost of a conversion: the converter's benches start every conversion from a complete node set, written by one operating point at each point, and the power bench its one transient, where the pivot order that gmin stepping left at ff, -40 C had cost half of the bench's time there.
   * - V1
     - The projection broke its own rule, priced new lines below the bench-alone cost times 1.29 and the merged extraction at one conversion's 0.72.
     - high
     - The plan's table is on the developers' machine, prices new lines by the rule and the merge at 0.8. The code bench enters only when the projection from a clean-clone run that holds the leaner converter, the timing trim, the microvolt split and the merged extraction stays within 48 minutes.
     - The CI budget page, section Projection of the whole plan, from the clean-clone run with the linearity bench and the timing trim, and later from the run with the microvolt bench by row. The merged extraction ran a conversion at 0.59 to 0.76 of its cost, and the plan's comparison refused it at ff, -40 C (section Merged fingers), so the projection holds no cut for it.
   * - V2
     - The charge amplifier and the variants were not reserved, and the 6-bit variant's code bench alone would take about 300 CPU-minutes at today's cost.
     - medium
     - The plan's fifth round requires that the plan be reviewed again with the measured cost of a conversion before the specifications of steps 6 and 7 are written.
     - Not covered yet, since step 6 has not started. The charge amplifier and the variants stand in signoff/pending (unbuilt:charge_amplifier:cell, unbuilt:ctl_adc6:variant, unbuilt:ctl_adc4:variant), and the CI budget page, section Projection of the whole plan, leaves nothing for them at today's cost.
   * - V3
     - The linearity bench cannot keep to 5 CPU-minutes a run, and the bench forms passed results between benches, which signoff cannot do.
     - medium
     - The linearity bench is exempt, its longest run counts as a floor of the signoff time, and it is listed first in the converter's configuration. The timing bench keeps t_conv on its trimmed inputs and its own search of the register. The linearity bench prints the own rows of single conversions with its own search of the register's setup time.
     - benches/linearity.py and benches/timing.py, each with its own operating point and register search, and the CI budget page, section Linearity and the timing trim.
   * - V4
     - An early stop on the unfavourable DNL bound fails a passing converter: with T15 at 14.87 LSB and T16 at 16.26 LSB the true DNL(15) is 0.39, but slid brackets of 1/8 LSB give 0.625.
     - medium
     - A run stops early only when the least DNL that two closed brackets allow exceeds the limit, and otherwise it halves the brackets.
     - tests/test_linearity.py with those transitions (the run halves, does not stop, and prints 0.39 to 0.5 LSB), and the fault ct_short_msb in CI.
   * - V5
     - With T16 at 16.40 LSB the true INL is 0.40, but brackets of 1/8 LSB on T1 and T31 hold the bound at 0.525 or more.
     - low
     - Halving near a limit takes in T1 and T31 for INL, down to 1/64 LSB, and a bound still undecided there is printed as it stands.
     - tests/test_linearity.py with T16 at 16.40 LSB and T1 and T31 on the model (T1 and T31 are halved and INL closes at 0.40 to 0.5 LSB).
   * - W1
     - D4 to D0 were called valid until the next DONE, and no page gave CLK's duty cycle.
     - medium
     - The ports tables say when the code changes and that CLK stays low until DONE rises.
     - Pages ctl_adc5 and ctl_timing, section Ports.
   * - W2
     - P rose up to 1.4 V above VDD at each track start, its plates rising while the reset held it.
     - high
     - The Cj plates return first, and the CA plates then ramp up under a widened reset of P.
     - Overvoltage bench, rows plate_peak and gate_peak.
   * - W3
     - The reset joined P to the CA plates and drew their charge from VDD, so idd passed 200 uA above 2.85 V, unseen.
     - high
     - P is held while the CA plates ramp up.
     - Row idd_nominal at 3.3 V.
