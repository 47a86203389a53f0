import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (BITS, LOAD, NUMBER, PERIOD_NS, SOURCE_OHMS, STEP_NS, BenchError,  # noqa: E402
                        check_done_periods, clock, clock_rise_ns, cost, environment, is_hierarchical, ngspice, node,
                        period_codes, period_measures, read_supply, start_point)

# inputs in LSB of VDD/32: full-scale steps up and down, then a rise from the centre of code 15
INPUTS = [0.0, 32.0, 0.0, 32.0, 15.5, 32.0]
# The source steps to the next input 10 ns before CLK rises, once every conversion has ended, so
# that the input has settled when the track phase starts.
STEP_BEFORE_NS = 10.0
STEP_EDGE_NS = 1.0
MAX_STEP_NS = 0.1
READ_BEFORE_NS = 0.5
OUTPUTS = ["D4", "D3", "D2", "D1", "D0", "DONE"]
KINDS = {"p": "P", "gate": "M2 gate to tail", "n": "N"}
# the track phase while CLK is high, the conversion phase with its sampling edge while CLK is low
PHASES = {"track": "gt", "conversion": "le"}
TOP_PLATE = "xdut.xslice{row}.p"
THRESHOLD_PLATE = "xdut.xslice{row}.n"
TAIL = "xdut.xslice{row}.xcomparator.tail"
PEAK = re.compile(r"^(\w+)_peak\s*=\s*(\S+)\s+at=\s*(\S+)\s*$", re.M)


def window_ns():
    return 0.0, len(INPUTS) * PERIOD_NS


def step_ns(conversion):
    """When the source starts its step to the input of the conversion after this one."""
    return clock_rise_ns() + conversion * PERIOD_NS - STEP_BEFORE_NS


def source(vdd):
    """The input source, each input held through its conversion and stepped before the next track phase."""
    points = [(0.0, INPUTS[0])]
    for conversion, (before, after) in enumerate(zip(INPUTS, INPUTS[1:])):
        start = step_ns(conversion)
        points += [(start, before), (start + STEP_EDGE_NS, after)]
    points.append((window_ns()[1], INPUTS[-1]))
    return "Vsource SOURCE 0 PWL(" + " ".join(f"{ns:.12g}n {lsb * vdd / 2 ** BITS:.12g}" for ns, lsb in points) + ")"


def reading_ns(conversion):
    """When the code of a conversion is read, just before the source steps to the next input."""
    return step_ns(conversion) - READ_BEFORE_NS


def measures(vdd, hierarchical):
    """The peak of every kind in every row and phase, each taken on the voltage masked to zero outside its phase."""
    start, end = window_ns()
    span = f"FROM={start:.12g}n TO={end:.12g}n"
    lines = [f"let {phase} = v(clk) {test} {vdd / 2:.6g}" for phase, test in PHASES.items()]
    for row in range(BITS):
        top = node(TOP_PLATE.format(row=row), hierarchical)
        threshold = node(THRESHOLD_PLATE.format(row=row), hierarchical)
        tail = node(TAIL.format(row=row), hierarchical)
        voltages = {"p": f"v({top})", "gate": f"v({top}) - v({tail})", "n": f"v({threshold})"}
        for kind, voltage in voltages.items():
            for phase in PHASES:
                name = f"{kind}{row}_{phase}"
                lines += [f"let {name} = ({voltage}) * {phase}", f"meas tran {name}_peak MAX {name} {span}"]
    return lines


def deck(header, netlist, vdd, node_set=None, max_step_ns=MAX_STEP_NS):
    end = window_ns()[1]
    lines = [
        f"* ctl_adc5 top plates over {len(INPUTS)} conversions of full-scale input steps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        source(vdd),
        f"Rsource SOURCE VIN {SOURCE_OHMS}",
        clock(vdd),
        "Xdut VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS ctl_adc5",
    ]
    lines += [f"Cload_{pin} {pin} 0 {LOAD}" for pin in OUTPUTS]
    if node_set is not None:
        lines.append(f'.include "{node_set}"')

    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {end:.12g}n 0 {max_step_ns:.12g}n"]
    lines += measures(vdd, is_hierarchical(netlist))
    lines += period_measures(vdd, [reading_ns(conversion) for conversion in range(len(INPUTS))])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text):
    """The measures that a run printed, with the time of each peak under NAME_at."""
    values = {}
    found = NUMBER.findall(text)
    for name, number, at in PEAK.findall(text):
        found += [(f"{name}_peak", number), (f"{name}_at", at)]
    for name, number in found:
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BenchError(f"{name} = {number!r} is not a number") from None
        if not math.isfinite(values[name.lower()]):
            raise BenchError(f"{name} = {number} is not finite")
    return values


def peaks(values, kind, phase):
    """(row, peak in V, time in ns) of every row, refused where a measure is missing."""
    found = []
    for row in range(BITS - 1, -1, -1):
        name = f"{kind}{row}_{phase}"
        for key in (f"{name}_peak", f"{name}_at"):
            if key not in values:
                raise BenchError(f"the run did not measure {key}")
        found.append((row, values[f"{name}_peak"], values[f"{name}_at"] * 1e9))
    return found


def highest(found):
    """The entry of the greatest peak."""
    if not found:
        raise BenchError("no peak was measured")
    return max(found, key=lambda item: item[1])


def conversion_of(ns):
    """The conversion, counted from 1, whose track phase or conversion phase holds the time ns."""
    return math.floor((ns - (clock_rise_ns() - PERIOD_NS)) / PERIOD_NS) + 1


def check_periods(values):
    """Refuse a run unless DONE rose once in each period of the window."""
    check_done_periods(values, len(INPUTS))


def codes(values, vdd):
    """(input in LSB, code read, model's code) of every conversion, the code None when a bit sits at neither rail."""
    return period_codes(values, INPUTS, vdd)


def run(folder, header, netlist, vdd, node_set=None, max_step_ns=MAX_STEP_NS):
    path = Path(folder, "overvoltage.sp")
    path.write_text(deck(header, netlist, vdd, node_set, max_step_ns))
    started = time.perf_counter()
    output, cpu = ngspice(path, Path(folder, "overvoltage.log"), "the overvoltage run")
    return read(output), cpu, time.perf_counter() - started


def main():
    folder, header, netlist = environment()
    vdd = read_supply(os.environ.get("SIGNOFF_VDD"))
    node_set, start_cpu = start_point(folder, header, netlist, vdd, INPUTS[0] * vdd / 2 ** BITS)
    values, cpu, wall = run(folder, header, netlist, vdd, node_set)
    check_periods(values)

    print(f"{len(INPUTS)} conversions, DONE rose in each period")
    wrong = 0
    for conversion, (lsb, code, model) in enumerate(codes(values, vdd)):
        wrong += code != model
        shown = "at neither rail" if code is None else code
        print(f"conversion {conversion + 1}: input {lsb:g} LSB, code {shown}, model {model}")
    if wrong:
        raise BenchError(f"{wrong} of {len(INPUTS)} codes differ from the model's")

    found = {(kind, phase): peaks(values, kind, phase) for kind in KINDS for phase in PHASES}
    print("peaks in V, each in the track phase and in the conversion phase")
    print("row  " + "  ".join(f"{label:>17}" for label in KINDS.values()))
    for index in range(BITS):
        row = found[("p", "track")][index][0]
        cells = [f"{found[(kind, 'track')][index][1]:8.4f} {found[(kind, 'conversion')][index][1]:8.4f}"
                 for kind in KINDS]
        print(f"{row}    " + "  ".join(cells))
    for kind, label in KINDS.items():
        for phase in PHASES:
            row, peak, ns = highest(found[(kind, phase)])
            print(f"highest {label} in the {phase} phase: {peak:.4f} V in row {row} at {ns:.2f} ns, "
                  f"conversion {conversion_of(ns)}")
    print(cost([start_cpu], "operating point for the node set"))
    print(cost([cpu], f"transient of {len(INPUTS)} whole periods from the operating point"))
    print(f"wall: {wall:.1f} s")
    for kind in KINDS:
        for phase in PHASES:
            print(f"{kind}_{phase}_peak_v = {highest(found[(kind, phase)])[1]:.6g}")
        print(f"{kind}_peak_v = {max(highest(found[(kind, phase)])[1] for phase in PHASES):.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
