import argparse
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

# the study scripts import the sign-off benches' own modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import BITS, BenchError, Conversion, deck, is_hierarchical, ngspice, read_values  # noqa: E402
from conversion_cost import point_files, read_supply  # noqa: E402
from timing import STOP_NS, cases, start_word  # noqa: E402

# rusage names: what the table calls them
COUNTS = {
    "Total elapsed time (seconds)": "elapsed_s",
    "Total iterations": "iterations",
    "Transient iterations": "transient_iterations",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Total analysis time (seconds)": "analysis_s",
    "Transient analysis time": "transient_s",
    "Transient load time": "transient_load_s",
}
END_TOLERANCE_NS = 1e-6
USAGE = re.compile(r"^(?P<name>[A-Z][\w ()]*?)\s+=\s+(?P<value>\S+)\s*$", re.M)
EVENTS = [f"{kind}{row}_rise" for row in range(BITS - 1, -1, -1) for kind in ("strobe", "valid")]


def with_counts(deck, times):
    """The conversion deck with the run's counts printed and its accepted time points written to times."""
    if deck.count("\n.endc") != 1:
        raise BenchError("the deck has no single .endc")
    return deck.replace("\n.endc", f"\nrusage all\nwrdata {times} v(done)\n.endc")


def read_usage(text):
    """The counts and seconds of COUNTS that rusage printed, each once."""
    found = {}
    for match in USAGE.finditer(text):
        name = COUNTS.get(match.group("name"))
        if name is None:
            continue
        if name in found:
            raise BenchError(f"rusage printed {match.group('name')} twice")
        try:
            found[name] = float(match.group("value"))
        except ValueError:
            raise BenchError(f"rusage printed {match.group('name')} = {match.group('value')!r}") from None
    missing = [name for name, key in COUNTS.items() if key not in found]
    if missing:
        raise BenchError(f"rusage did not print {', '.join(missing)}")
    return found


def read_events(text):
    """The times in ns of the strobe and VALID rises of every row and of DONE, in the order they must follow."""
    values = read_values(text, "the run")
    wanted = EVENTS + ["done_rise"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"the run did not measure {', '.join(missing)}")
    events = [values[name] * 1e9 for name in EVENTS] + [values["end_ns"]]
    if any(later <= earlier for earlier, later in zip(events, events[1:])):
        raise BenchError("the strobes, VALIDs and the end of the run do not follow each other in time")
    return events


def read_times(path):
    """The accepted time points in ns from the first column of a wrdata file."""
    found = []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    for index, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            found.append(float(line.split()[0]) * 1e9)
        except ValueError:
            raise BenchError(f"{path}, line {index}: {line.strip()!r} is not a time") from None
    if not found:
        raise BenchError(f"{path} holds no time point")
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise BenchError(f"{path}: the time points do not rise")
    return found


def parts(events, times):
    """(part, start ns, end ns, accepted time points) of the transient, from t = 0 to the end of the run.

    Track runs to STROBE4, each decision from a row's strobe to its VALID, each ripple from a
    VALID to the next row's strobe, and the register from VALID0 to the end.
    """
    # the run prints its end from the last time point, which may come back a rounding step apart
    bounds = [0.0] + events[:-1] + [events[-1] + END_TOLERANCE_NS]
    names = ["track"]
    for row in range(BITS - 1, -1, -1):
        names.append("decision")
        names.append("ripple" if row else "register")
    found = []
    for name, start, end in zip(names, bounds, bounds[1:]):
        found.append((name, start, end, sum(1 for t in times if start < t <= end)))
    counted = sum(points for *_, points in found)
    after_start = sum(1 for t in times if t > 0)
    if counted != after_start:
        raise BenchError(f"{counted} of the {after_start} time points after the start fall in a part")
    return [(name, start, min(end, events[-1]), points) for name, start, end, points in found]


def shares(usage, cpu_s, found):
    """Rows of (part, ns, time points, iterations or None, CPU seconds).

    ngspice times its analyses by the clock on the wall, which other processes stretch, so each
    part takes its share of the run's elapsed time times the process's CPU time. The transient's
    share is split by time points.
    """
    accepted = sum(points for *_, points in found)
    if accepted <= 0 or accepted > usage["accepted"]:
        raise BenchError(f"{accepted} time points in the parts against {usage['accepted']:g} accepted by ngspice")
    elapsed, analysis, transient = usage["elapsed_s"], usage["analysis_s"], usage["transient_s"]
    if not 0 < transient <= analysis <= elapsed:
        raise BenchError(f"the transient's {transient:g} s, the analyses' {analysis:g} s and the run's "
                         f"{elapsed:g} s do not nest")
    scale = cpu_s / elapsed
    rows = [("netlist and setup", 0.0, 0, None, (elapsed - analysis) * scale),
            ("device setup and operating point", 0.0, 0, usage["iterations"] - usage["transient_iterations"],
             (analysis - transient) * scale)]
    totals = {}
    for name, start, end, points in found:
        ns, sum_points = totals.get(name, (0.0, 0))
        totals[name] = (ns + end - start, sum_points + points)
    for name in ("track", "decision", "ripple", "register"):
        ns, points = totals[name]
        rows.append((name, ns, points, None, transient * scale * points / accepted))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="Where the CPU time of one conversion of ctl_adc5 goes")
    parser.add_argument("simulation", help="the folder of a signoff sim of the timing bench")
    parser.add_argument("point", help="such as tt_vdd_2.7")
    parser.add_argument("label", help="a code centre, such as centre_15, or another input of the timing bench")
    parser.add_argument("--output", default="build/conversion_parts")
    options = parser.parse_args(arguments)

    header, cells, spice = point_files(options.simulation, options.point)
    node_set = header.with_name("start.nodeset")
    if not node_set.is_file():
        raise BenchError(f"{node_set} does not exist")
    vdd = read_supply(header)
    # every code centre, as the timing bench ran them before its trim, and the bench's inputs at this point
    inputs = {f"centre_{code}": Fraction(2 * code + 1, 2) for code in range(32)}
    inputs |= {label: lsb for label, lsb, _ in cases(vdd, start_word(node_set, vdd))}
    if options.label not in inputs:
        raise BenchError(f"the timing bench has no conversion {options.label}")
    conversion = Conversion(options.label, float(inputs[options.label] * Fraction(vdd) / 32))

    folder = Path(options.output, options.point).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of the file name that wrdata writes, so it takes a bare name in its own folder
    times = folder / "run.times"
    times.unlink(missing_ok=True)
    path = folder / f"{options.label}.sp"
    text = deck(header.resolve(), cells.resolve(), vdd, [conversion], is_hierarchical(cells), STOP_NS,
                node_set.resolve())
    path.write_text(with_counts(text, times.name))
    os.environ["SPICE_USERINIT_DIR"] = str(spice.resolve())
    text, cpu_s = ngspice(path, folder / f"{options.label}.log", f"{options.point} {options.label}", folder)

    usage = read_usage(text)
    rows = shares(usage, cpu_s, parts(read_events(text), read_times(times)))
    print(f"{options.point} {options.label}: {cpu_s:.2f} CPU-s, {usage['iterations']:g} iterations, "
          f"{usage['accepted']:g} accepted and {usage['rejected']:g} rejected time points, "
          f"device load {usage['transient_load_s'] / usage['transient_s']:.0%} of the transient")
    print("| part | ns | time points | iterations | CPU s | share |")
    print("|---|---|---|---|---|---|")
    for name, ns, points, iterations, seconds in rows:
        shown = "" if iterations is None else f"{iterations:g}"
        print(f"| {name} | {ns:.2f} | {points} | {shown} | {seconds:.2f} | {seconds / cpu_s:.0%} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        sys.exit(f"error: {error}")
