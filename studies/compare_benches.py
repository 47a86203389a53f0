import argparse
import functools
import math
import re
import sys
from pathlib import Path

# the study scripts import the sign-off benches' own modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion_cost import BenchError, read_supply  # noqa: E402
from offset import read_transition  # noqa: E402

TIME_SHARE = 0.01
PLATES_LSB = 0.001
TRIP_LSB = 1 / 64
TRACK_LSB = 0.001
ROWS = range(5)
TIMES = ("strobe", "DONE", "t_conv", "settled")
FIGURE = (r"\w+ =(?:\s|$)", r"(\w+) = (\S+)")

# form: (how its line starts, what the whole line must be)
FORMS = {
    "timing": {
        "conversion": (r"\w+: input\b",
                       r"(\w+): input (\S+) LSB, code (\S+), strobe (\S+) ns, DONE (\S+) ns(?:, (\S+) CPU-s)?"),
        "times": (r"\w+: t_conv\b", r"(\w+): t_conv (\S+) ns, last bit settled (\S+) ns"),
        "figure": FIGURE,
    },
    "metastable": {
        "row": (r"row\b", r"row (\d): transition into (\S+) between (\S+) V and (\S+) V, .*"),
        "figure": FIGURE,
    },
    "track": {
        "input": (r"\w+: input\b", r"(\w+): input (\S+) LSB, errors ((?:\S+ ){4}\S+) LSB"),
        "figure": FIGURE,
    },
}


def matches(path, bench):
    """(form, fields, place) of each line of a command.log that starts like one of the bench's forms."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        for form, (start, whole) in FORMS[bench].items():
            if re.match(start, line):
                fields = re.fullmatch(whole, line)
                if not fields:
                    raise BenchError(f"{path}, line {index}: {line!r} does not read as a {form} line")
                found.append((form, fields.groups(), f"{path}, line {index}"))
                break
    if not found:
        raise BenchError(f"{path} holds none of the lines of the {bench} bench")
    return found


def value(text, where):
    try:
        found = float(text)
    except ValueError:
        found = math.nan
    if not math.isfinite(found):
        raise BenchError(f"{where}: {text!r} is not a number")
    return found


def code(text, where):
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"{where}: code {text!r} is not a whole number") from None


def add(found, name, item, where):
    if name in found:
        raise BenchError(f"{where}: {name} a second time")
    found[name] = item


def read_timing(path):
    """({label: {item: value}}, {figure: value}) from the text the timing bench printed at one point."""
    conversions, figures = {}, {}
    for form, fields, where in matches(path, "timing"):
        if form == "figure":
            add(figures, fields[0], value(fields[1], where), where)
            continue
        items = conversions.setdefault(fields[0], {})
        if form == "conversion":
            # the input and the CPU seconds, printed by earlier runs, are not compared, but a garbled one still refuses the file
            value(fields[1], where)
            if fields[5] is not None:
                value(fields[5], where)
            new = {"code": code(fields[2], where), "strobe": value(fields[3], where), "DONE": value(fields[4], where)}
        else:
            new = {"t_conv": value(fields[1], where), "settled": value(fields[2], where)}
        if new.keys() & items.keys():
            raise BenchError(f"{where}: a second {form} line of {fields[0]}")
        items.update(new)

    for label, items in conversions.items():
        if "code" not in items:
            raise BenchError(f"{path}: {label} has no input line")
        if "t_conv" not in items:
            raise BenchError(f"{path}: {label} has no t_conv line")
    for name in ("codes_right", "plates_error_lsb"):
        if name not in figures:
            raise BenchError(f"{path}: no {name}")
    if not conversions:
        raise BenchError(f"{path}: no conversion")
    return conversions, figures


def read_metastable(path, expected=ROWS):
    """({row: (code, trip point in volts)}, {figure: value}) from the text the microvolt bench printed at one corner,
    which must hold the rows expected and no other."""
    rows, figures = {}, {}
    for form, fields, where in matches(path, "metastable"):
        if form == "figure":
            add(figures, fields[0], value(fields[1], where), where)
            continue
        row = int(fields[0])
        if row not in ROWS:
            raise BenchError(f"{where}: the converter has no row {row}")
        if row not in expected:
            raise BenchError(f"{where}: row {row} in a run of rows {', '.join(map(str, expected))}")
        if row in rows:
            raise BenchError(f"{where}: row {row} a second time")
        rows[row] = code(fields[1], where), (value(fields[2], where) + value(fields[3], where)) / 2

    missing = [str(row) for row in reversed(ROWS) if row in expected and row not in rows]
    if missing:
        raise BenchError(f"{path}: no line for row {', '.join(missing)}")
    if "codes_right" not in figures:
        raise BenchError(f"{path}: no codes_right")
    return rows, figures


def same_names(before, after, what, before_path, after_path):
    if set(before) != set(after):
        differ = ", ".join(sorted(str(name) for name in set(before) ^ set(after)))
        raise BenchError(f"{before_path} and {after_path} differ in their {what}: {differ}")


def relative(before, after):
    if before == 0:
        return 0.0 if after == 0 else math.copysign(math.inf, after)
    return (after - before) / abs(before)


def largest(changes):
    """The place of the change of largest magnitude, the first by name among equals."""
    return max(sorted(changes), key=lambda place: abs(changes[place]))


def changed_codes(point, codes):
    """The places whose code differs and a failure for each, from {place: (before, after)}."""
    changed = [place for place in sorted(codes) if codes[place][0] != codes[place][1]]
    return changed, [f"FAIL: {point} {place}: {codes[place][0]:g} before, {codes[place][1]:g} after"
                     for place in changed]


def compare_timing(point, before_path, after_path, moved=False):
    """The summary line and the failures of one point of the timing bench.

    With moved, the change is a circuit change meant to move the times and the plates figure, which
    signoff's rows then hold to their limits. Only the codes of the conversions that both runs made
    are compared, and a conversion that one run alone made, such as the centre that the register's
    start word picks, is named and left out.
    """
    before, before_figures = read_timing(before_path)
    after, after_figures = read_timing(after_path)
    if moved:
        shared = sorted(set(before) & set(after))
        alone = sorted(set(before) ^ set(after))
        if not shared:
            raise BenchError(f"{before_path} and {after_path} share no conversion")
    else:
        same_names(before, after, "conversions", before_path, after_path)
        shared, alone = sorted(before), []
    same_names(before_figures, after_figures, "figures", before_path, after_path)

    times = {f"{label} {item}": (before[label][item], after[label][item]) for label in shared for item in TIMES}
    times.update({name: (before_figures[name], after_figures[name]) for name in before_figures if name.endswith("_ns")})
    changes = {place: relative(*pair) for place, pair in times.items()}
    fails = [] if moved else [f"FAIL: {point} {place}: {times[place][0]:g} ns before, {times[place][1]:g} ns after, "
                              f"{changes[place] * 100:+.2f} %, past {TIME_SHARE * 100:g} %"
                              for place in sorted(changes) if abs(changes[place]) > TIME_SHARE]

    codes = {f"{label} code": (before[label]["code"], after[label]["code"]) for label in shared}
    codes["codes_right"] = (before_figures["codes_right"], after_figures["codes_right"])
    changed, code_fails = changed_codes(point, codes)
    fails += code_fails

    plates = after_figures["plates_error_lsb"] - before_figures["plates_error_lsb"]
    if abs(plates) >= PLATES_LSB and not moved:
        fails.append(f"FAIL: {point} plates_error_lsb: {before_figures['plates_error_lsb']:g} before, "
                     f"{after_figures['plates_error_lsb']:g} after, {plates:+.6f} LSB, not under {PLATES_LSB:g} LSB")

    place = largest(changes)
    summary = (f"{point}: largest time change {changes[place] * 100:.2f} % ({place}), plates {plates:.6f} LSB, "
               + (f"codes changed ({', '.join(changed)})" if changed else "codes equal")
               + (f", not compared ({', '.join(alone)})" if alone else ""))
    return summary, fails


def supply(header):
    if not header.is_file():
        raise BenchError(f"{header} does not exist")
    return read_supply(header)


def compare_metastable(point, before_path, after_path, rows=ROWS):
    """The summary line and the failures of one corner of the microvolt bench, or of its bench for one row."""
    before_header, after_header = before_path.with_name("header.spice"), after_path.with_name("header.spice")
    vdd = supply(before_header)
    if supply(after_header) != vdd:
        raise BenchError(f"{before_header} sets vdd {vdd:g} but {after_header} sets {supply(after_header):g}")
    before, before_figures = read_metastable(before_path, rows)
    after, after_figures = read_metastable(after_path, rows)
    same_names(before_figures, after_figures, "figures", before_path, after_path)

    step = vdd / 32 * TRIP_LSB
    moves = {row: after[row][1] - before[row][1] for row in reversed(ROWS) if row in rows}
    fails = [f"FAIL: {point} row {row}: trip point {before[row][1]:.9f} V before, {after[row][1]:.9f} V after, "
             f"{moves[row] / step:+.4f}/64 LSB, not under 1/64 LSB" for row in moves if abs(moves[row]) >= step]

    codes = {f"row {row} code": (before[row][0], after[row][0]) for row in reversed(ROWS) if row in rows}
    codes["codes_right"] = (before_figures["codes_right"], after_figures["codes_right"])
    changed, code_fails = changed_codes(point, codes)
    fails += code_fails

    row = largest(moves)
    summary = (f"{point}: largest trip move {moves[row]:.6f} V, {moves[row] / step:.4f}/64 LSB (row {row}), "
               + (f"codes changed ({', '.join(changed)})" if changed else "codes equal"))
    return summary, fails


def read_track(path):
    """({label: errors of rows 0 to 4 in LSB}, {figure: value}) from the text the track bench printed."""
    inputs, figures = {}, {}
    for form, fields, where in matches(path, "track"):
        if form == "figure":
            add(figures, fields[0], value(fields[1], where), where)
            continue
        value(fields[1], where)
        add(inputs, fields[0], [value(error, where) for error in fields[2].split()], where)
    if "settling_lsb" not in figures:
        raise BenchError(f"{path}: no settling_lsb")
    if not inputs:
        raise BenchError(f"{path}: no input")
    return inputs, figures


def compare_track(point, before_path, after_path):
    """The summary line and the failures of one point of the track bench."""
    before, before_figures = read_track(before_path)
    after, after_figures = read_track(after_path)
    same_names(before, after, "inputs", before_path, after_path)
    same_names(before_figures, after_figures, "figures", before_path, after_path)

    moves = {f"{label} row {row}": after[label][row] - before[label][row] for label in before for row in range(5)}
    moves["settling_lsb"] = after_figures["settling_lsb"] - before_figures["settling_lsb"]
    fails = [f"FAIL: {point} {place}: moved {moves[place]:+.5f} LSB, not under {TRACK_LSB:g} LSB"
             for place in sorted(moves) if abs(moves[place]) >= TRACK_LSB]
    place = largest(moves)
    return f"{point}: largest error move {moves[place]:+.5f} LSB ({place})", fails


def compare_offset(point, before_path, after_path):
    """The summary line and the failure of one mismatch sample of the slice's offset bench.

    signoff sets vdd twice in the sample's deck, so the supply is read from the sample's name.
    """
    found = re.fullmatch(r"\w+_vdd_(\d+(?:\.\d+)?)_sample_\d+", point)
    if not found:
        raise BenchError(f"{before_path.parent}: the sample's name gives no supply")
    vdd = float(found.group(1))
    move = read_transition(after_path) - read_transition(before_path)
    step = vdd / 32 * TRIP_LSB
    fails = []
    if abs(move) >= step:
        fails.append(f"FAIL: {point}: transition moved {move:+.6f} V, {move / step:+.4f}/64 LSB, not under 1/64 LSB")
    return f"{point}: transition moved {move:+.6f} V, {move / step:+.4f}/64 LSB", fails


COMPARE = {"timing": compare_timing, "metastable": compare_metastable, "track": compare_track,
           "offset": compare_offset}
# the microvolt bench as signoff runs it, one bench for each row
COMPARE |= {f"metastable{row}": functools.partial(compare_metastable, rows=(row,)) for row in ROWS}
LOGS = {"offset": "run.log"}


def points(folder, log):
    """The points that a run of a bench left, each with its log."""
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    found = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if not found:
        raise BenchError(f"{folder} holds no point")
    for point in found:
        if not (folder / point / log).is_file():
            raise BenchError(f"{folder / point / log} does not exist")
    return found


def compare(bench, before_run, after_run, moved=False):
    """The summary lines and the failures of every point of two runs of a bench."""
    before_folder, after_folder = Path(before_run, "spec", bench), Path(after_run, "spec", bench)
    log = LOGS.get(bench, "command.log")
    before, after = points(before_folder, log), points(after_folder, log)
    if before != after:
        differ = ", ".join(sorted(set(before) ^ set(after)))
        raise BenchError(f"{before_folder} and {after_folder} differ in their points: {differ}")

    summaries, fails = [], []
    for point in before:
        logs = before_folder / point / log, after_folder / point / log
        summary, found = COMPARE[bench](point, *logs, moved=True) if moved else COMPARE[bench](point, *logs)
        summaries.append(summary)
        fails += found
    return summaries, fails


def main(arguments):
    parser = argparse.ArgumentParser(description="Admit a change when every figure of a bench stays within tolerance")
    parser.add_argument("bench", choices=sorted(COMPARE))
    parser.add_argument("before", help="the folder of a signoff sim before the change, "
                                          "such as build/signoff/ctl_adc5.sim.timing")
    parser.add_argument("after", help="the folder of a signoff sim after the change")
    parser.add_argument("--moved", action="store_true",
                        help="timing only: a circuit change meant to move the times, which signoff's rows hold to their limits")
    options = parser.parse_args(arguments)
    if options.moved and options.bench != "timing":
        parser.error("--moved applies to the timing bench only")

    try:
        summaries, fails = compare(options.bench, options.before, options.after, options.moved)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in summaries + fails:
        print(line)
    print("not admitted" if fails else "admitted")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
