import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (BITS, BenchError, Conversion, batches, clock, cost, environment, in_parallel,  # noqa: E402
                        is_hierarchical, model_code, node, read_supply, run_all, start_point, stepping)

# A convert phase of 10 ns takes every CA plate to VSS; the track phase that follows is the full 100 ns.
CONVERT_NS = 10.0
TRACK_NS = 100.0
STOP_NS = 1.0 + CONVERT_NS + TRACK_NS + 5.0
START_LSB = 0.25
# Gear integration with a 1 ns cap moved no row's error by more than 0.001 LSB from the trapezoidal
# run at 0.1 ns, at a little over half its CPU time (CI budget, section Step cap).
MAX_STEP_NS = 1.0
METHOD = "gear"
EDGE_START = 0.01
PLATES = "xdut.xslice{row}.ba"


def measures(vdd, hierarchical):
    # The plates are read as CLK leaves VDD by 1 % of its swing. From there on the edge couples
    # into VIN through the converter's wiring, which belongs to the sampling edge and not the track.
    start = f"{vdd * (1 - EDGE_START):.6g}"
    after = f"{1.0 + CONVERT_NS + TRACK_NS / 2}n"
    lines = [f"meas tran track_end WHEN v(clk)={start} FALL=1 TD={after}"]
    for row in range(BITS):
        plates = node(PLATES.format(row=row), hierarchical)
        lines.append(f"meas tran plates{row} FIND v({plates}) WHEN v(clk)={start} FALL=1 TD={after}")
    lines.append("meas tran plates_start FIND v(" + node(PLATES.format(row=0), hierarchical) + f") AT={1.0 + CONVERT_NS}n")
    return lines


def errors(conversion, vdd):
    """Input less the CA plates of every row, in LSB, as CLK starts to fall at the end of the track phase.

    The charge injection of the sampling edge that follows is an offset, which the offset and
    linearity benches measure, and not part of the settling.
    """
    values = conversion.values
    for name in ["track_end", "plates_start"] + [f"plates{row}" for row in range(BITS)]:
        if name not in values:
            raise BenchError(f"{conversion.label}: the run did not measure {name}")
    # The plates are held at VSS but kicked by the lower rows' switching, so the check only tells
    # a track phase that starts at VSS from one that starts near VIN, at least 0.5 LSB away.
    if abs(values["plates_start"]) > START_LSB * vdd / 32:
        raise BenchError(f"{conversion.label}: the CA plates of row 0 start the track phase at "
                         f"{values['plates_start']:.4g} V, not at VSS")
    return [(conversion.volts - values[f"plates{row}"]) / (vdd / 32) for row in range(BITS)]


def worst(found):
    """The largest error by size, from (label, input LSB, errors of every row)."""
    if not found:
        raise BenchError("no input was run")
    label, lsb, row, error = max(((label, lsb, row, error) for label, lsb, errors in found
                                  for row, error in enumerate(errors)), key=lambda item: abs(item[3]))
    return label, lsb, row, error


def main():
    folder, header, netlist = environment()
    vdd = read_supply(os.environ.get("SIGNOFF_VDD"))
    stimulus = clock(vdd, low_ns=CONVERT_NS, period_ns=CONVERT_NS + TRACK_NS)
    lines = measures(vdd, is_hierarchical(netlist))
    found = []
    for code in range(32):
        volts = (code + 0.5) * vdd / 32
        if model_code(volts, vdd) != code:
            raise BenchError(f"the model gives code {model_code(volts, vdd)} at the centre of code {code}")

    start, start_cpu_s = start_point(folder, header, netlist, vdd, vdd / 2, stimulus)

    def convert(batch):
        return run_all(batch, vdd, folder, header, netlist, STOP_NS, start, stop_at_done=False, stimulus=stimulus,
                       measures=lines, max_step_ns=MAX_STEP_NS, method=METHOD)

    conversions = [Conversion(f"track_{code}", (code + 0.5) * vdd / 32) for code in range(32)]
    runs = in_parallel(convert, batches(conversions))
    for code, conversion in enumerate(conversions):
        lsb = code + 0.5
        found.append((conversion.label, lsb, errors(conversion, vdd)))
        print(f"{conversion.label}: input {lsb} LSB, errors " + " ".join(f"{e:+.5f}" for e in found[-1][2]) + " LSB")
    label, lsb, row, error = worst(found)
    print(f"largest error at {lsb} LSB in row {row}")
    print(cost([start_cpu_s], "operating point for the node set"))
    print(cost([cpu_s for _, cpu_s in runs], f"ngspice runs of {len(conversions)} conversions from the operating "
                                             "point through a whole track phase, each from its own input"))
    print(f"cost: {sum(cpu_s for _, cpu_s in runs) / len(conversions):.2f} CPU-s a conversion")
    print(stepping(conversions))
    print(f"settling_lsb = {abs(error):.6g}")
    print(f"settling_input_lsb = {lsb:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
