import argparse
import os
import re
import statistics
import sys
from fractions import Fraction
from pathlib import Path

# the study scripts import the sign-off benches' own modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import BenchError, Conversion, run, run_all, start_point  # noqa: E402

# (label, input in LSB)
INPUTS = [
    ("centre_0", Fraction(1, 2)),
    ("centre_15", Fraction(31, 2)),
    ("centre_31", Fraction(63, 2)),
    ("below_16", 16 - Fraction(1, 64)),
]

# form: whether it starts from the node set; every form stops once DONE passes 90 % of VDD
FORMS = {
    "own_start": False,
    "node_set": True,
}
STOP_NS = 110.0
SUPPLY = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")


def point_files(simulation, point):
    """The header, cells and spice folder that signoff sim left for the timing bench at one point."""
    folder = Path(simulation, "spec", "timing", point)
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    header, cells, spice = folder / "header.spice", folder / "cells.spice", Path(simulation, "spice")
    for path in (header, cells, spice / ".spiceinit"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return header, cells, spice


def read_supply(header):
    found = SUPPLY.findall(Path(header).read_text())
    if len(found) != 1:
        raise BenchError(f"{header} sets vdd {len(found)} times, not once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise BenchError(f"{header}: vdd = {found[0]!r} is not a number") from None
    if not 0 < vdd < 10:
        raise BenchError(f"{header}: vdd = {vdd}")
    return vdd


def check_end(conversion):
    """Refuse a run that DONE did not end."""
    if "done_rise" not in conversion.values or conversion.values["end_ns"] >= STOP_NS:
        raise BenchError(f"{conversion.label}: DONE did not end the run before {STOP_NS} ns")


def summary(conversions):
    """Median CPU and wall seconds of some runs."""
    if not conversions:
        raise BenchError("no run to summarise")
    return (statistics.median(conversion.cpu_s for conversion in conversions),
            statistics.median(conversion.wall_s for conversion in conversions))


def measure(simulation, point, repeat, output, against=None, batched=False):
    """The conversions of each form at one point, by form and input.

    With against, the forms are the node set of that earlier run's extraction and of this one's,
    so that a change of layout is timed under the same load. With batched, a third form runs every
    conversion of the repeats from the node set in one process, after the others, and shares its
    CPU time among them alike.
    """
    if against is not None and batched:
        raise BenchError("compare against an earlier run or in one process, not both")
    if against is not None:
        forms = {"before": (against, True), "after": (simulation, True)}
    else:
        forms = {form: (simulation, from_node_set) for form, from_node_set in FORMS.items()}
        if batched:
            forms["batched"] = (simulation, True)
    files = {form: point_files(folder, point) for form, (folder, _) in forms.items()}
    reference = files["after" if against is not None else "node_set"][0]
    vdd = read_supply(reference)
    for header, _, _ in files.values():
        if read_supply(header) != vdd:
            raise BenchError(f"{header} sets another supply than {reference}")
    runs = {form: {} for form in forms}
    starts = {}
    for form, (header, cells, spice) in files.items():
        folder = Path(output, point, form)
        folder.mkdir(parents=True, exist_ok=True)
        if forms[form][1]:
            os.environ["SPICE_USERINIT_DIR"] = str(spice.resolve())
            starts[form] = start_point(folder, header.resolve(), cells.resolve(), vdd, vdd / 2)[0]

    # repeats outermost, so that a change of load on the machine reaches every form alike
    together = []
    for index in range(repeat):
        for label, lsb in INPUTS:
            for form, (header, cells, spice) in files.items():
                conversion = Conversion(f"{point}_{label}_{index}", float(lsb * Fraction(vdd) / 32))
                runs[form].setdefault(label, []).append(conversion)
                if form == "batched":
                    together.append(conversion)
                    continue
                os.environ["SPICE_USERINIT_DIR"] = str(spice.resolve())
                run(conversion, vdd, Path(output, point, form), header.resolve(), cells.resolve(), STOP_NS,
                    starts.get(form))
                check_end(conversion)
    if together:
        header, cells, spice = files["batched"]
        os.environ["SPICE_USERINIT_DIR"] = str(spice.resolve())
        run_all(together, vdd, Path(output, point, "batched"), header.resolve(), cells.resolve(), STOP_NS,
                starts["batched"])
        for conversion in together:
            check_end(conversion)
    return runs


def factor(cpu_s, before_s):
    """The share of the CPU time before that a form takes."""
    if before_s <= 0:
        raise BenchError(f"a conversion before the change took {before_s} s")
    return cpu_s / before_s


def worst(shares):
    """The point whose share is the largest, the first by name among equals."""
    if not shares:
        raise BenchError("no share to pick from")
    return max(sorted(shares), key=lambda point: shares[point])


def main(arguments):
    parser = argparse.ArgumentParser(description="CPU and wall seconds per conversion of ctl_adc5 in each form")
    parser.add_argument("simulation", help="the folder of a signoff sim of the timing bench")
    parser.add_argument("points", nargs="+", help="such as tt_vdd_2.7")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--output", default="build/conversion_cost")
    parser.add_argument("--against", help="the folder of a signoff sim of the timing bench on an earlier layout")
    parser.add_argument("--batched", action="store_true", help="time the conversions in one process against one each")
    options = parser.parse_args(arguments)
    if options.repeat < 1:
        parser.error("--repeat must be 1 or more")

    rows = []
    for point in options.points:
        runs = measure(options.simulation, point, options.repeat, options.output, options.against, options.batched)
        for form, by_input in runs.items():
            for label, conversions in by_input.items():
                print(f"{point} {form} {label}: CPU-s " + " ".join(f"{item.cpu_s:.2f}" for item in conversions)
                      + ", wall-s " + " ".join(f"{item.wall_s:.2f}" for item in conversions))
        rows.append((point, {form: summary([item for items in by_input.values() for item in items])
                             for form, by_input in runs.items()}))

    first = "before" if options.against else "own_start"
    print(f"| point | form | CPU s | wall s | share of {first} |")
    print("|---|---|---|---|---|")
    shares = {}
    for point, medians in rows:
        for form, (cpu_s, wall_s) in medians.items():
            share = factor(cpu_s, medians[first][0])
            shares.setdefault(form, {})[point] = share
            print(f"| {point} | {form} | {cpu_s:.2f} | {wall_s:.2f} | {share:.2f} |")
    for form, found in shares.items():
        if form != first:
            point = worst(found)
            print(f"largest share of {form}: {found[point]:.2f} at {point}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        sys.exit(f"error: {error}")
