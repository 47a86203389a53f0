import math
import os
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from itertools import product
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (ROOT, BenchError, Conversion, Session, cost, environment, figures, register_timing,  # noqa: E402
                        read_supply, start_point, stepping, within)
from timing import judge, plate_error_lsb  # noqa: E402

from ctl.model import transitions  # noqa: E402

CODES = 32
HALF_WIDTH = Fraction(1, 8)
SLIDE = Fraction(1, 8)
FINEST = Fraction(1, 64)
MOST_SLIDES = 8
STOP_NS = 110.0
LIMITS = ROOT / "signoff" / "ctl_adc5.limits.toml"

# the MSB transition first, then outward from it, one below and one above in turn
ORDER = [16] + [code for step in range(1, 16) for code in (16 - step, 16 + step)]


@dataclass
class Bracket:
    """The input range in LSB that holds the transition into code, with the codes read at its ends."""

    code: int
    lower: Fraction
    upper: Fraction
    below: int | None = None
    above: int | None = None
    slides: int = 0
    halvings: int = 0

    @property
    def width(self):
        return self.upper - self.lower

    @property
    def closed(self):
        return (self.below is not None and self.above is not None and self.below < self.code <= self.above
                and self.lower < self.upper)


@dataclass
class Bound:
    """The largest and the least |DNL| or |INL| that the brackets it rests on allow."""

    kind: str
    code: int
    most: Fraction
    least: Fraction
    brackets: tuple

    def undecided(self, limit):
        return self.most >= limit and self.least <= limit


def read_limits(path=LIMITS):
    """The max of the rows dnl and inl in the locked specification, in LSB."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    found = {}
    for name in ("dnl", "inl"):
        if name not in rows or "max" not in rows[name]:
            raise BenchError(f"{path} holds no max for the row {name}")
        found[name] = Fraction(str(rows[name]["max"]))
    return found


def model_transitions():
    """Transitions 1 to 31 of ctl/model.py in LSB, which do not depend on VDD."""
    return {found.code: found.voltage * CODES for found in transitions(1)}


def dnl_bound(low, high):
    """The bound on |DNL| of the code between the transitions of low and high, against the ideal LSB."""
    widest = high.upper - low.lower - 1
    narrowest = high.lower - low.upper - 1
    most = max(abs(widest), abs(narrowest))
    least = Fraction(0) if narrowest <= 0 <= widest else min(abs(widest), abs(narrowest))
    return Bound("DNL", low.code, most, least, (low, high))


def inl_bound(first, last, own):
    """The bound on |INL| of own's transition against the line through the first and the last.

    INL is monotonic in each transition alone, so its extremes lie at the corners of the three brackets.
    """
    steps = last.code - first.code
    values = []
    for one, other, this in product((first.lower, first.upper), (last.lower, last.upper), (own.lower, own.upper)):
        if other <= one:
            raise BenchError(f"the brackets of T{first.code} and T{last.code} overlap")
        values.append(steps * (this - one) / (other - one) - (own.code - first.code))
    most = max(abs(value) for value in values)
    least = Fraction(0) if min(values) <= 0 <= max(values) else min(abs(value) for value in values)
    return Bound("INL", own.code, most, least, (own, first, last))


def checked(brackets):
    """The brackets of transitions 1 to 31, refused unless each is closed and they stand in order."""
    codes = [bracket.code for bracket in brackets]
    if codes != list(range(1, CODES)):
        raise BenchError(f"the transitions are {codes}, not 1 to {CODES - 1} in order")
    for bracket in brackets:
        if not bracket.closed:
            raise BenchError(f"the bracket of T{bracket.code} is not closed: {describe(bracket)}")
    return brackets


def dnl_bounds(brackets):
    return [dnl_bound(low, high) for low, high in zip(brackets, brackets[1:])]


def inl_bounds(brackets):
    return [inl_bound(brackets[0], brackets[-1], own) for own in brackets[1:-1]]


def describe(bracket):
    return (f"{float(bracket.lower):.6f} to {float(bracket.upper):.6f} LSB, codes {bracket.below} and {bracket.above}, "
            f"{bracket.slides} slides, {bracket.halvings} halvings")


class Search:
    """The brackets of one converter, closed in ORDER and halved where a bound does not clear its limit.

    convert(code, lsb) converts the input lsb for the bracket of the transition into code and
    returns the code read. A run stops early only when the least |DNL| that two closed brackets
    allow exceeds the limit, and never on INL.
    """

    def __init__(self, convert, limits, model=None):
        self.convert = convert
        self.limits = limits
        model = model_transitions() if model is None else model
        self.brackets = {code: Bracket(code, model[code] - HALF_WIDTH, model[code] + HALF_WIDTH) for code in ORDER}
        self.conversions = []
        self.codes = {}
        self.stopped = None

    def read(self, bracket, lsb):
        """The code at lsb, converted once: every conversion starts from the same node set, so a second is the same."""
        if lsb not in self.codes:
            self.codes[lsb] = self.convert(bracket.code, lsb)
            self.conversions.append((bracket.code, lsb, self.codes[lsb]))
        return self.codes[lsb]

    def close(self, bracket):
        bracket.below = self.read(bracket, bracket.lower)
        while bracket.below >= bracket.code:
            self.slide(bracket)
            bracket.upper, bracket.above = bracket.lower, bracket.below
            bracket.lower -= SLIDE
            bracket.below = self.read(bracket, bracket.lower)
        if bracket.above is None:
            bracket.above = self.read(bracket, bracket.upper)
        while bracket.above < bracket.code:
            self.slide(bracket)
            bracket.lower, bracket.below = bracket.upper, bracket.above
            bracket.upper += SLIDE
            bracket.above = self.read(bracket, bracket.upper)

    def slide(self, bracket):
        bracket.slides += 1
        if bracket.slides > MOST_SLIDES:
            raise BenchError(f"the bracket of T{bracket.code} never closed in {MOST_SLIDES} slides: {describe(bracket)}")

    def halve(self, bracket):
        middle = (bracket.lower + bracket.upper) / 2
        found = self.read(bracket, middle)
        if found >= bracket.code:
            bracket.upper, bracket.above = middle, found
        else:
            bracket.lower, bracket.below = middle, found
        bracket.halvings += 1

    def closed_dnl(self):
        """Bounds on the codes whose two brackets are both closed."""
        return [dnl_bound(self.brackets[code], self.brackets[code + 1]) for code in range(1, CODES - 1)
                if self.brackets[code].closed and self.brackets[code + 1].closed]

    def check_stop(self):
        failing = [bound for bound in self.closed_dnl() if bound.least > self.limits["dnl"]]
        if failing:
            self.stopped = max(failing, key=lambda bound: bound.least)
        return self.stopped is not None

    def run(self):
        for code in ORDER:
            self.close(self.brackets[code])
            if self.check_stop():
                return self
        while True:
            ordered = checked([self.brackets[code] for code in range(1, CODES)])
            open_bounds = [bound for bound in dnl_bounds(ordered) if bound.undecided(self.limits["dnl"])]
            open_bounds += [bound for bound in inl_bounds(ordered) if bound.undecided(self.limits["inl"])]
            open_bounds = [bound for bound in open_bounds if any(one.width > FINEST for one in bound.brackets)]
            if not open_bounds:
                return self
            worst = max(open_bounds, key=lambda bound: (bound.most, bound.kind, -bound.code))
            for bracket in worst.brackets:
                if bracket.width > FINEST:
                    self.halve(bracket)
            if self.check_stop():
                return self

    @property
    def slides(self):
        return sum(bracket.slides for bracket in self.brackets.values())

    @property
    def halvings(self):
        return sum(bracket.halvings for bracket in self.brackets.values())


def linearity(brackets, stopped=None):
    """dnl_max_lsb and inl_max_lsb from the brackets, at their ends in the unfavourable direction, and their bounds.

    A stopped search gives the least |DNL| of its failing code as the bound, and no INL.
    """
    if stopped is not None:
        return {"dnl_max_lsb": stopped.least}, [stopped]
    ordered = checked(brackets)
    dnl = max(dnl_bounds(ordered), key=lambda bound: bound.most)
    inl = max(inl_bounds(ordered), key=lambda bound: bound.most)
    return {"dnl_max_lsb": dnl.most, "inl_max_lsb": inl.most}, [dnl, inl]


def errors(brackets):
    """The offset and gain error against the ideal transitions k/32 VDD, each as the range its brackets allow."""
    first, last = brackets[1], brackets[CODES - 1]
    offset = (first.lower - 1, first.upper - 1)
    gain = (last.lower - first.upper - (CODES - 2), last.upper - first.lower - (CODES - 2))
    return offset, gain


def own_rows(results, setup_ns, clock_to_output_ns, stopped):
    """The own rows of the conversions, as timing.judge gives them, or None for a stopped run that can't give them.

    A stopped run has failed its DNL already, and its few conversions may leave an own row unmeasured.
    """
    try:
        return judge(results, setup_ns, clock_to_output_ns)
    except BenchError as error:
        if not stopped:
            raise
        print(f"own rows not printed: {error}")
        return None


def rounded_up(value):
    """A bound printed to a millionth of an LSB, rounded away from the limit's favour."""
    return f"{math.ceil(value * 10 ** 6) / 10 ** 6:.6f}"


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist = environment()
    text = os.environ.get("SIGNOFF_VDD")
    vdd = read_supply(text)
    lsb_volts = Fraction(text) / CODES
    limits = read_limits()
    start, start_cpu_s = start_point(folder, header, netlist, vdd, vdd / 2)
    setup_ns, clock_to_output_ns = register_timing(folder, header, netlist)
    session = Session("linearity", vdd, folder, header, netlist, STOP_NS, start)
    results, conversions = [], []

    def convert(code, lsb):
        label = f"t{code}_{len(conversions) + 1}"
        conversion = session.convert(Conversion(label, float(lsb * lsb_volts)))
        found = figures(conversion, vdd)
        found["plates_error_lsb"] = plate_error_lsb(conversion, found["code"], vdd)
        conversions.append(conversion)
        results.append((label, lsb, {code - 1, code}, found))
        print(f"{label}: input {float(lsb):.6f} LSB for T{code}, code {found['code']}, DONE {found['done_ns']:.3f} ns")
        return found["code"]

    search, cpu_s = within(session, lambda: Search(convert, limits).run())
    for code in range(1, CODES):
        bracket = search.brackets[code]
        if bracket.closed:
            print(f"T{code}: {describe(bracket)}")
    figures_found, bounds = linearity([search.brackets[code] for code in range(1, CODES)], search.stopped)
    for bound in bounds:
        print(f"worst {bound.kind}: code {bound.code}, at most {float(bound.most):.6f} LSB, "
              f"at least {float(bound.least):.6f} LSB")
    if search.stopped is not None:
        print(f"stopped after {len(conversions)} conversions: the least |DNL| of code {search.stopped.code} "
              f"exceeds {float(limits['dnl']):g} LSB, so no INL is printed")
    else:
        offset, gain = errors(search.brackets)
        print(f"offset against k/32 VDD: {float(offset[0]):+.6f} to {float(offset[1]):+.6f} LSB")
        print(f"gain error against k/32 VDD: {float(gain[0]):+.6f} to {float(gain[1]):+.6f} LSB over T1 to T31")
    print(f"conversions = {len(conversions)}")
    print(f"slides = {search.slides}")
    print(f"halvings = {search.halvings}")
    for name, value in figures_found.items():
        print(f"{name} = {rounded_up(value)}")
    print(cost([start_cpu_s], "operating point for the node set"))
    print(cost([cpu_s], f"ngspice process of {len(conversions)} conversions from the operating point to DONE"))
    print(f"cost: {cpu_s / len(conversions):.2f} CPU-s a conversion")
    print(stepping(conversions))

    found = own_rows(results, setup_ns, clock_to_output_ns, search.stopped is not None)
    if found is None:
        return
    values, worst, wrong = found
    for label, lsb, right, found in wrong:
        print(f"wrong code: {label} at {float(lsb):.6f} LSB gave {found['code']}, the bracket allows {sorted(right)}")
    print(f"slowest: {worst[0]} at {float(worst[1]):.6f} LSB, t_conv {worst[3]['t_conv_ns']:.3f} ns")
    for name in ("done_margin_ns", "code_lead_ns", "d0_setup_ns", "register_setup_ns", "d0_slack_ns", "codes_right",
                 "clock_to_output_ns", "plates_error_lsb"):
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"error: {error}")
