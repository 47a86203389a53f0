import os
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (BenchError, Conversion, Session, code_of, cost, environment, in_parallel, within,  # noqa: E402
                        read_supply, start_point, stepping)

from ctl.model import transition  # noqa: E402

# one transition a row, each decided by that row after a mix of upper decisions
TRANSITIONS = {4: 16, 3: 24, 2: 20, 1: 18, 0: 17}
BRACKET_LSB = Fraction(1, 8)
WIDENING_LSB = Fraction(1, 4)
MOST_WIDENINGS = 4
RESOLUTION_V = 4e-6
MOST_RUNS = 24
STOP_NS = 110.0


def search(row, code, vdd, convert):
    """Bisect VIN on the transition into code until its bracket is RESOLUTION_V wide.

    convert(label, volts, codes) returns the code of one conversion. Every conversion must give
    code - 1 or code, and the lower end of the bracket must give code - 1.
    Returns (lower volts, upper volts, widenings, runs, wrong conversions as (volts, code)).
    """
    lsb = vdd / 32
    model = float(transition(vdd, code).voltage)
    lower, upper = model - float(BRACKET_LSB) * lsb, model + float(BRACKET_LSB) * lsb
    known, wrong, widenings, runs = {}, [], 0, 0

    def decide(volts):
        nonlocal runs
        if volts not in known:
            runs += 1
            if runs > MOST_RUNS:
                raise BenchError(f"row {row}: no bracket of {RESOLUTION_V * 1e6:g} uV after {MOST_RUNS} conversions")
            found = convert(f"row{row}_{runs}", volts, (code - 1, code))
            if found not in (code - 1, code):
                wrong.append((volts, found))
            known[volts] = found >= code
        return known[volts]

    while decide(lower):
        widenings += 1
        if widenings > MOST_WIDENINGS:
            raise BenchError(f"row {row}: code {code} still at {lower:.6f} V after {MOST_WIDENINGS} widenings")
        upper, lower = lower, lower - float(WIDENING_LSB) * lsb
    while not decide(upper):
        widenings += 1
        if widenings > MOST_WIDENINGS:
            raise BenchError(f"row {row}: code {code - 1} still at {upper:.6f} V after {MOST_WIDENINGS} widenings")
        lower, upper = upper, upper + float(WIDENING_LSB) * lsb
    while upper - lower > RESOLUTION_V:
        middle = (lower + upper) / 2
        if decide(middle):
            upper = middle
        else:
            lower = middle
    return lower, upper, widenings, runs, wrong


def decision_ns(conversion, row):
    """STROBE to VALID of the row, both through VDD/2."""
    values = conversion.values
    missing = [name for name in (f"strobe{row}_rise", f"valid{row}_rise") if name not in values]
    if missing:
        raise BenchError(f"{conversion.label}: no {', '.join(missing)}")
    return (values[f"valid{row}_rise"] - values[f"strobe{row}_rise"]) * 1e9


def rows_of(arguments):
    """The rows that a bench run bisects, from its command's arguments, each once."""
    if not arguments:
        raise BenchError(f"name the rows to bisect, of {', '.join(map(str, TRANSITIONS))}")
    found = []
    for word in arguments:
        if not word.isdigit() or int(word) not in TRANSITIONS:
            raise BenchError(f"{word!r} is no row of {', '.join(map(str, TRANSITIONS))}")
        if int(word) in found:
            raise BenchError(f"row {word} named twice")
        found.append(int(word))
    return found


def main(arguments):
    rows = rows_of(arguments)
    folder, header, netlist = environment()
    vdd = read_supply(os.environ.get("SIGNOFF_VDD"))

    decisions, conversions = {}, []
    start, start_cpu_s = start_point(folder, header, netlist, vdd, vdd / 2)

    def bisect(row, code):
        session = Session(f"row{row}", vdd, folder, header, netlist, STOP_NS, start)

        def convert(label, volts, codes):
            conversion = session.convert(Conversion(label, volts))
            if "done_rise" not in conversion.values:
                raise BenchError(f"{label}: DONE did not rise")
            decisions[label] = decision_ns(conversion, row)
            conversions.append(conversion)
            return code_of(conversion, vdd)

        return within(session, lambda: search(row, code, vdd, convert))

    # each row's bisection keeps its own ngspice process
    chosen = [(row, TRANSITIONS[row]) for row in rows]
    searches = in_parallel(lambda item: bisect(*item), chosen)
    all_right, widest, widenings = 1, 0.0, 0
    for (row, code), ((lower, upper, widened, runs, wrong), _) in zip(chosen, searches):
        widenings += widened
        widest = max(widest, upper - lower)
        model = float(transition(vdd, code).voltage)
        slowest = max(value for label, value in decisions.items() if label.startswith(f"row{row}_"))
        print(f"row {row}: transition into {code} between {lower:.9f} V and {upper:.9f} V, "
              f"{(upper + lower) / 2 - model:+.6f} V from the model, {runs} conversions, "
              f"slowest decision {slowest:.3f} ns")
        for volts, found in wrong:
            all_right = 0
            print(f"wrong code: row {row} at {volts:.9f} V gave {found}, the model allows {code - 1} and {code}")
    print(cost([start_cpu_s], "operating point for the node set"))
    print(cost([cpu_s for _, cpu_s in searches], f"ngspice processes of {len(conversions)} conversions from the "
                                                 "operating point to DONE, one for each row"))
    print(f"cost: {sum(cpu_s for _, cpu_s in searches) / len(conversions):.2f} CPU-s a conversion")
    print(stepping(conversions))
    print(f"codes_right = {all_right}")
    print(f"bracket_uv = {widest * 1e6:.6g}")
    print(f"widenings = {widenings}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.exit(f"error: {error}")
