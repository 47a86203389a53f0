# Molcap

Molcap is a Python library of layout primitives for the IHP SG13G2 process with its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and a 5-bit capacitive-threshold-logic ripple-flash ADC built with it. The primitives draw through the kit's SG13_dev PCells from klayout.db under `klayout -zz -r`.

## Design

The converter decides one bit per row. Each row compares the input, sampled on a binary-weighted array of MIM units, with a fixed threshold array in a clocked StrongARM comparator, and the rows below take the decided bits back through their feedback capacitors. The architecture and the row equations are in the project plan (Architecture, sections Converter and Layout primitives).

| part | contents | state |
|---|---|---|
| molcap | devices, route, guard_ring, transistor, diff_pair, channel, cap_array, and the own layout rules | built |
| ctl/weights.py, ctl/model.py | unit counts of every row from the threshold equations, and the behavioural model | built |
| ctl_comparator | StrongARM latch with isolation devices, PMOS precharge, metastability filter, ONE, ZERO and VALID outputs | built, laid out |
| ctl_slice0 to ctl_slice4 | one row each: mirrored P and N arrays, top-plate reset, input switch, bottom-plate drivers, comparator and bit latch | built, laid out |
| ctl_timing | phase generator, ripple delays, DONE and output register, from gate cells of 3.3 V devices | built, laid out |
| ctl_adc5 | the five slices and ctl_timing over a bus channel with TopMetal1 supply straps | built, laid out |

The documents in doc/ are molcap (the generators and their limits), ctl_comparator (the comparator's circuit, ports and figures), Bit slices (the rows, their layout, P and N balance and offset), Hand calculations (offset and kickback against estimates), Design review findings (the plan's review and the project's answers), CI budget (simulation cost and projection), ctl_timing (phases, ripple, register and the schematic's timing) and ctl_adc5 (the converter's layout and its figures after extraction).

## Setting up and building

The machine needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, xschem, ngspice, Magic and Netgen on the PATH, and the sign-off command `signoff`. `signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

    make          # netlists from xschem, layouts from klayout -zz -r, the own layout rules, then signoff run on every configuration
    make rules    # the own layout rules on every built layout
    make test     # pytest on the scripts, and pytest under klayout -zz -r on the layout generators

`make netlist` writes build/netlist/CELL.spice and `make layout` writes build/gds/CELL.gds. The layout generator reads each cell's devices and sizes from its netlist, so the schematic is the one source of sizes. The capacitor rows and the slice tops are typed out by spice/rows.py from ctl/weights.py. The committed copies in spice/ are its output, and the build writes them again into build/generated, so that a change of weights reaches the netlists and the layouts. xschem/logic.py types out the gate cells, ctl_timing, the slices' symbols and ctl_adc5 as xschem files, which are committed beside it, and a test keeps them equal to its output. `signoff run signoff/ctl_adc5.toml --only drc,lvs,pex` checks the layouts alone against the kit's deck, and `make rules` runs ctl/own_rules.py under `klayout -zz -r` on every layout for the project's own rules LU.b, wide-metal spacing and guard rings (page molcap, section Own layout rules). `make build/extracted/ctl_timing.spice` runs `signoff extract` on ctl_timing, whose register the timing bench characterises when the converter is extracted flat. `make build/merged/ctl_adc5.spice` writes signoff's extraction of the converter with the parallel fingers of each device merged by ctl/fingers.py. The converter's benches do not run on it, because the plan's comparison refused it (CI budget, section Merged fingers).

The linearity bench, benches/linearity.py, holds each of the converter's 31 transitions in a bracket on the transition of ctl/model.py and prints DNL and INL from the bracket ends, with the own rows that its conversions give (page ctl_adc5, section Linearity). `signoff sim signoff/ctl_adc5.toml linearity --corner tt --at vdd=2.7` runs it at one point. The overvoltage bench, benches/overvoltage.py, converts full-scale input steps at 5 MS/s and prints the peaks of each row's P and N and of the gate of its comparator's input device against the device's tail, in the track phase and in the conversion phase (page ctl_adc5, section Top-plate voltages).

benches/ holds what signoff runs. studies/ holds the scripts that only study the benches' cost, their changes and the supply charge, and their tests run in `make test` with the rest. They stood in benches/ before the commit "Run the microvolt bench as one bench for each row, so that signoff runs its fifteen bisections side by side, and move the scripts that only study cost or charge into studies/", so the pages name them there for the runs before it.

A change of a bench's deck, such as its step cap or its start, is taken only when `python3 studies/compare_benches.py BENCH BEFORE AFTER` admits it, from the printed text of the bench's `signoff sim` runs before and after the change. A circuit change that is meant to move the converter's times is compared with `--moved` on the timing bench, which compares the codes of the conversions that both runs made and leaves the times and the plates figure to signoff's rows. `studies/conversion_cost.py` times the forms of one conversion side by side, and `studies/conversion_parts.py` splits one conversion's CPU time into its parts (CI budget, section Cost of a conversion). `python3 studies/shared_start.py NODESET POINT SPICE OUT BENCH` runs the timing bench or one row of the microvolt bench on the netlist of one point of a `signoff sim` run, starting every conversion from the node set of another run. `python3 studies/charge.py SIMULATION POINT` shares the supply charge of the power bench's 16 cycles out among the arrays, the comparators with their bit latches, and ctl_timing, on the schematic, on the extracted cells joined by ideal wires and on the whole extraction, and gives the bus as the difference of the last two (page ctl_adc5, section Supply current).

## Continuous integration

.ci/run installs what it uses (make, bc and time from Debian, pytest from PyPI for both Pythons), builds every netlist and layout from source and the extraction of ctl_timing, runs `make rules`, runs `signoff run signoff/ctl_adc5.toml` whole, prints signoff/pending and runs `make test`. It fails on any violation of the own layout rules and when signoff fails. Its time figures assume 8 cores, and the plan holds the whole run to 60 minutes there and to 200 CPU-minutes.

## Open items

signoff/pending lists every specification row not met yet, under ctl_adc5:spec:ROW, and every cell, view, fault or variant of the plan not built yet, under unbuilt:CELL:ITEM. No release is cut while it holds a row. The plan names CACE for the datasheet; the datasheet is not built yet and stands in the list.
