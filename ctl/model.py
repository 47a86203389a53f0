from dataclasses import dataclass
from fractions import Fraction

from ctl.weights import Row, check_bits, exact, rows, threshold


@dataclass(frozen=True)
class Transition:
    code: int
    voltage: Fraction
    bit: int
    decisions_above: dict[int, int]


def prepare(vdd, bits, weights, parasitic):
    supply = exact("vdd", vdd)
    if supply <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    check_bits(bits)
    weights = rows(bits) if weights is None else tuple(weights)
    if [row.bit if isinstance(row, Row) else None for row in weights] != list(reversed(range(bits))):
        raise ValueError(f"weights must be the rows of bits {bits - 1} down to 0, in that order")
    units = exact("parasitic", parasitic)
    if units < 0:
        raise ValueError(f"parasitic must not be negative, not {parasitic!r}")
    return supply, weights, units


def convert(va, vdd, bits=5, weights=None, parasitic=0):
    """The code and the decisions of the rows, MSB first, for one conversion of va.

    weights are the rows of ctl.weights.rows(bits) unless given, and parasitic is a
    capacitance in units from each of P and N to VSS. A row sets its bit only when V(P)
    is strictly below V(N), so an input exactly at a threshold gives the lower code.
    """
    supply, weights, parasitic = prepare(vdd, bits, weights, parasitic)
    level = exact("va", va)
    if not 0 <= level <= supply:
        raise ValueError(f"va must lie from 0 to vdd ({vdd!r}), not {va!r}")

    decisions = {}
    for row in weights:
        feedback = sum(units * (1 - decisions[j]) for j, units in row.cj.items())
        plus = supply - (row.ca * level + feedback * supply) / (row.units_on_p + parasitic)
        minus = supply - row.ct * supply / (row.units_on_n + parasitic)
        decisions[row.bit] = int(plus < minus)
    return sum(d << bit for bit, d in decisions.items()), tuple(decisions.values())


def transition(vdd, code, bits=5, weights=None, parasitic=0):
    """The step from code - 1 up to code, decided by the row of code's lowest set bit.

    The rows above it hold the bits of code, and the voltage is exact.
    """
    supply, weights, parasitic = prepare(vdd, bits, weights, parasitic)
    if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code < 2 ** bits:
        raise ValueError(f"a {bits}-bit converter steps into codes 1 to {2 ** bits - 1}, not {code!r}")

    bit = (code & -code).bit_length() - 1
    row = weights[bits - 1 - bit]
    above = {j: code >> j & 1 for j in row.cj}
    return Transition(code, supply * threshold(row, above, parasitic), bit, above)


def transitions(vdd, bits=5, weights=None, parasitic=0):
    """Every step of the code, into codes 1 to 2^bits - 1 in that order."""
    return [transition(vdd, code, bits, weights, parasitic) for code in range(1, 2 ** check_bits(bits))]
