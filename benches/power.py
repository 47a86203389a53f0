import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (BITS, CLOCK_FALL_NS, LOAD, NUMBER, PERIOD_NS, SOURCE_OHMS, STEP_NS, BenchError,  # noqa: E402
                        check_done_periods, clock, cost, environment, model_code, ngspice, period_codes,
                        period_measures, read_supply, sampling_edge_ns, start_point)

CONVERSIONS = 16
WINDOW_NS = (CLOCK_FALL_NS, CLOCK_FALL_NS + CONVERSIONS * PERIOD_NS)
# Trapezoidal integration with steps over 0.1 ns read idd 1.7 % high and stopped some runs on a
# time step too small at the input node, which only the sampling switches' junctions load. Gear
# integration with the step capped at 2 ns matched the trapezoidal run at 0.1 ns within 0.1 % at
# 55 % of its CPU time (CI budget, section Power bench).
MAX_STEP_NS = 2.0
READ_BEFORE_NS = 0.5
OUTPUTS = ["D4", "D3", "D2", "D1", "D0", "DONE"]
CHARGE = re.compile(r"^charge\s+=\s+(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", re.M)


def samples(vdd):
    """(sampling edge in ns, input in LSB) of every conversion.

    The input rises 4 LSB a period through the centres of codes 1, 5 to 29 and falls back
    through those of codes 31, 27 to 3, so that the 16 conversions visit each odd code once
    and bits 4 to 1 take each of their 16 values once.
    """
    found, half = [], CONVERSIONS // 2
    for conversion in range(CONVERSIONS):
        code = 4 * conversion + 1 if conversion < half else 2 * CONVERSIONS - 1 - 4 * (conversion - half)
        model = model_code((code + 0.5) * vdd / 2 ** BITS, vdd)
        if model != code:
            raise BenchError(f"the model gives code {model} at the centre of code {code}")
        found.append((sampling_edge_ns() + conversion * PERIOD_NS, code + 0.5))
    return found


def ramp(vdd):
    """The input source, straight lines through every sample and back to the first one at the end of the window.

    The top-plate resets return CA times the rise of the input to VDD, so an input that ended
    the window higher than it started would lower idd, by about 1 uA for a rise across the range.
    """
    found = samples(vdd)
    points = [(0.0, found[0][1])] + found + [(WINDOW_NS[1], found[0][1])]
    return "Vsource SOURCE 0 PWL(" + " ".join(f"{ns:.12g}n {lsb * vdd / 2 ** BITS:.12g}" for ns, lsb in points) + ")"


def start_volts(vdd):
    """The input where the ramp starts, at which the operating point of the node set is found."""
    return samples(vdd)[0][1] * vdd / 2 ** BITS


def reading_ns(conversion):
    """When the code of a conversion is read from D[4:0], just before the CLK fall that ends its period."""
    return WINDOW_NS[0] + (conversion + 1) * PERIOD_NS - READ_BEFORE_NS


def deck(header, netlist, vdd, max_step_ns=MAX_STEP_NS, node_set=None, measures=()):
    start, end = WINDOW_NS
    lines = [
        f"* ctl_adc5 supply current over {CONVERSIONS} conversions of a ramp",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        ramp(vdd),
        f"Rsource SOURCE VIN {SOURCE_OHMS}",
        clock(vdd),
        "Xdut VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS ctl_adc5",
    ]
    lines += [f"Cload_{pin} {pin} 0 {LOAD}" for pin in OUTPUTS]
    if node_set is not None:
        lines.append(f'.include "{node_set}"')
    lines.append(".options method=gear")

    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {end:.12g}n 0 {max_step_ns:.12g}n",
              f"meas tran charge INTEG i(vdd) FROM={start:.12g}n TO={end:.12g}n"]
    lines += list(measures)
    lines += period_measures(vdd, [reading_ns(conversion) for conversion in range(CONVERSIONS)])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text):
    """The measures that a run printed, the charge in coulombs under the name charge."""
    values = {}
    for name, number in NUMBER.findall(text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise BenchError(f"{name} = {number!r} is not a number") from None
    found = CHARGE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} lines of the charge measure, not one")
    try:
        charge, start, end = (float(number) for number in found[0])
    except ValueError:
        raise BenchError(f"the charge measure {' '.join(found[0])!r} is not three numbers") from None
    if not all(math.isfinite(number) for number in (charge, start, end)):
        raise BenchError(f"the charge measure {' '.join(found[0])!r} is not finite")
    window = tuple(bound * 1e-9 for bound in WINDOW_NS)
    if not all(math.isclose(got, wanted, rel_tol=1e-6) for got, wanted in zip((start, end), window)):
        raise BenchError(f"the charge was integrated from {start:.6g} s to {end:.6g} s, "
                         f"not over the window {window[0]:.6g} s to {window[1]:.6g} s")
    values["charge"] = charge
    return values


def current_ua(values):
    """The average current drawn from VDD over the window, in uA."""
    drawn = -values["charge"]
    if not drawn > 0:
        raise BenchError(f"the charge drawn from VDD over the window is {drawn:.6g} C, not positive")
    return drawn / ((WINDOW_NS[1] - WINDOW_NS[0]) * 1e-9) * 1e6


def check_periods(values):
    """Refuse a run unless DONE rose in each whole period of the window, from the times of its first 16 rises."""
    check_done_periods(values, CONVERSIONS, WINDOW_NS[0])


def codes(values, vdd):
    """(input in LSB, code read, model's code) of every conversion, the code None when a bit sits at neither rail."""
    return period_codes(values, [lsb for _, lsb in samples(vdd)], vdd)


def run(folder, header, netlist, vdd, max_step_ns=MAX_STEP_NS, node_set=None):
    """Simulate the 16 conversions in one ngspice process.

    Returns its measures, CPU and wall seconds, and whether its operating point took gmin stepping.
    """
    path = Path(folder, "power.sp")
    path.write_text(deck(header, netlist, vdd, max_step_ns, node_set))
    started = time.perf_counter()
    output, cpu = ngspice(path, Path(folder, "power.log"), "the power run")
    return read(output), cpu, time.perf_counter() - started, "gmin stepping" in output


def main():
    folder, header, netlist = environment()
    vdd = read_supply(os.environ.get("SIGNOFF_VDD"))
    # At ff, -40 C the operating point takes gmin stepping, and Sparse keeps the pivot order that it
    # chose there, with eight times the fill-in, for the whole transient. From a node set the
    # operating point needs no stepping and the order stays that of the other corners.
    node_set, start_cpu = start_point(folder, header, netlist, vdd, start_volts(vdd))
    values, cpu, wall, stepped = run(folder, header, netlist, vdd, node_set=node_set)
    idd = current_ua(values)
    check_periods(values)

    start, end = WINDOW_NS
    print(f"{CONVERSIONS} conversions, DONE rose in each period, charge integrated from {start:g} ns to {end:g} ns")
    right = 0
    for conversion, (lsb, code, model) in enumerate(codes(values, vdd)):
        right += code == model
        shown = "at neither rail" if code is None else code
        print(f"conversion {conversion + 1}: input {lsb} LSB, code {shown}, model {model}")
    print(f"codes equal to the model's: {right} of {CONVERSIONS}")
    print(cost([start_cpu], "operating point for the node set"))
    print(cost([cpu], f"transient of {CONVERSIONS} whole periods from the operating point"))
    print(f"gmin stepping: {int(stepped)} of 1 operating points")
    print(f"wall: {wall:.1f} s")
    print(f"charge_pc = {-values['charge'] * 1e12:.6g}")
    print(f"idd_ua = {idd:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
