import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

FEWEST_BITS = 2
MOST_BITS = 8


@dataclass(frozen=True)
class Row:
    bit: int
    ca: int
    cj: dict[int, int]
    ct: int
    cd: int

    @property
    def units_on_p(self):
        return self.ca + sum(self.cj.values())

    @property
    def units_on_n(self):
        return self.ct + self.cd


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or not FEWEST_BITS <= bits <= MOST_BITS:
        raise ValueError(f"the converter has an integer number of bits from {FEWEST_BITS} to {MOST_BITS}, "
                         f"not {bits!r}")
    return bits


def exact(name, value):
    """value as an exact fraction, refusing anything but a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return Fraction(value)


def step(bits, code):
    """Input, in VDD, at which an ideal quantizer steps up into code."""
    return Fraction(code, 2 ** bits)


def levels(bits, k):
    """Row k's threshold with every upper bit set, and how far it falls when bit j is clear, in VDD."""
    upper = range(bits - 1, k, -1)
    ones = sum(2 ** j for j in upper)
    top = step(bits, ones + 2 ** k)
    return top, {j: top - step(bits, ones - 2 ** j + 2 ** k) for j in upper}


def ca(bits):
    """The fewest input units that make every level of every row a whole number of units."""
    denominators = []
    for k in range(check_bits(bits)):
        top, falls = levels(bits, k)
        denominators += [top.denominator] + [fall.denominator for fall in falls.values()]
    return math.lcm(*denominators)


def ct(bits, k):
    return int(ca(bits) * levels(bits, k)[0])


def cj(bits, k):
    return {j: int(ca(bits) * fall) for j, fall in levels(bits, k)[1].items()}


def rows(bits):
    """The rows in ripple order, MSB first."""
    result = []
    for k in reversed(range(check_bits(bits))):
        upper = cj(bits, k)
        threshold_units = ct(bits, k)

        # the dummy balances the nodes, so an error in CT moves the threshold by its full weight
        dummy = ca(bits) + sum(upper.values()) - threshold_units
        result.append(Row(k, ca(bits), upper, threshold_units, dummy))
    return tuple(result)


def threshold(row, decisions_above, parasitic=0):
    """Input, in VDD, above which the row sets its bit, given the decisions of the rows above it.

    parasitic is a capacitance in units from each of the row's two nodes to VSS.
    """
    if set(decisions_above) != set(row.cj) or any(d not in (0, 1) for d in decisions_above.values()):
        raise ValueError(f"row {row.bit} needs a decision 0 or 1 for each of bits {sorted(row.cj)}, "
                         f"not {decisions_above!r}")
    parasitic = exact("parasitic", parasitic)
    if parasitic < 0:
        raise ValueError(f"parasitic must not be negative, not {parasitic}")

    feedback = sum((1 - decisions_above[j]) * units for j, units in row.cj.items())
    imbalance = (row.units_on_p + parasitic) / (row.units_on_n + parasitic)
    return (row.ct * imbalance - feedback) / row.ca
