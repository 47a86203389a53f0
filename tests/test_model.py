import math
from fractions import Fraction

import pytest

from ctl import weights
from ctl.model import convert, transition, transitions
from ctl.weights import rows

SUPPLIES = [2.7, 3.6]
WIDTHS = [4, 5, 6]


def ideal(va, vdd, bits):
    return min(math.floor(Fraction(va) / Fraction(vdd) * 2 ** bits), 2 ** bits - 1)


def inputs(vdd, bits):
    """Every code centre and 1/64 LSB either side of every transition."""
    lsb = vdd / 2 ** bits
    centres = [(code + 0.5) * lsb for code in range(2 ** bits)]
    edges = [code * lsb + side * lsb / 64 for code in range(1, 2 ** bits) for side in (-1, 1)]
    return centres + edges


def charge_decisions(va, vdd, table, parasitic):
    """Decisions from the charge held on each node in track and the bottom plates after switching."""
    va, vdd = Fraction(va), Fraction(vdd)
    decisions = {}
    for row in table:
        # track: top plates at VDD, CA at VA, Cj and CT at VDD, CD and the parasitic at VSS
        charge_p = row.ca * (vdd - va) + sum(units * (vdd - vdd) for units in row.cj.values()) + parasitic * vdd
        charge_n = row.ct * (vdd - vdd) + row.cd * vdd + parasitic * vdd

        # convert: CA, CT and CD at VSS, Cj at VDD while Dj = 1
        bottoms = {j: vdd * decisions[j] for j in row.cj}
        plus = (charge_p + sum(units * bottoms[j] for j, units in row.cj.items())) / (
            row.ca + sum(row.cj.values()) + parasitic)
        minus = charge_n / (row.ct + row.cd + parasitic)
        assert 0 <= plus <= vdd
        if parasitic == 0:
            assert minus == vdd / 2
        decisions[row.bit] = int(plus < minus)
    return tuple(decisions.values())


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("bits", WIDTHS)
def test_matches_an_ideal_quantizer(bits, vdd):
    for va in inputs(vdd, bits):
        code, decisions = convert(va, vdd, bits)
        assert code == ideal(va, vdd, bits), va
        assert decisions == tuple(code >> bit & 1 for bit in reversed(range(bits)))


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_rails_give_the_end_codes(vdd):
    assert convert(0, vdd) == (0, (0, 0, 0, 0, 0))
    assert convert(vdd, vdd) == (31, (1, 1, 1, 1, 1))


@pytest.mark.parametrize("parasitic", [0, 8])
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_charge_equations_agree_with_the_model(vdd, parasitic):
    table = rows(5)
    for va in inputs(vdd, 5) + [0, vdd]:
        code, decisions = convert(va, vdd, parasitic=parasitic)
        assert charge_decisions(va, vdd, table, parasitic) == decisions, va
        assert code == ideal(va, vdd, 5)


@pytest.mark.parametrize("vdd", [Fraction(27, 10), Fraction(36, 10), 2.7])
def test_exactly_at_a_threshold_takes_the_lower_code(vdd):
    assert convert(Fraction(vdd) / 2, vdd) == (15, (0, 1, 1, 1, 1))
    for step in transitions(vdd):
        assert convert(step.voltage, vdd)[0] == step.code - 1
        assert convert(step.voltage * (1 + Fraction(1, 10 ** 12)), vdd)[0] == step.code


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("bits", WIDTHS)
def test_transitions_are_the_ideal_steps(bits, vdd):
    steps = transitions(vdd, bits)
    assert [step.code for step in steps] == list(range(1, 2 ** bits))
    for step in steps:
        assert step.voltage == Fraction(vdd) * step.code / 2 ** bits
        assert step.code % 2 ** (step.bit + 1) == 2 ** step.bit
        assert step.decisions_above == {j: step.code >> j & 1 for j in range(step.bit + 1, bits)}


def test_lsb_transition_holds_the_upper_decisions():
    step = transition(3.6, 17)
    assert (step.bit, step.decisions_above) == (0, {4: 1, 3: 0, 2: 0, 1: 0})
    assert step.voltage == Fraction(3.6) * 17 / 32
    assert transition(3.6, 16).bit == 4
    assert transition(3.6, 16).decisions_above == {}


def test_parasitic_moves_no_transition():
    assert [s.voltage for s in transitions(2.7, parasitic=8)] == [s.voltage for s in transitions(2.7)]


def test_short_ct_in_the_msb_row_loses_code_15(monkeypatch):
    vdd = 2.7
    assert convert(vdd * 15.5 / 32, vdd)[0] == 15

    plain = weights.ct
    monkeypatch.setattr(weights, "ct", lambda bits, k: plain(bits, k) - (bits == 5 and k == 4))
    faulty = rows(5)
    assert (faulty[0].ct, faulty[0].cd) == (15, 17)

    for parasitic in (0, 8):
        codes = {convert(vdd * n / 256, vdd, weights=faulty, parasitic=parasitic)[0] for n in range(257)}
        assert codes == set(range(32)) - {15}
        assert transition(vdd, 16, weights=faulty, parasitic=parasitic).voltage == Fraction(vdd) * 15 / 32
    assert convert(vdd * 15.5 / 32, vdd, weights=faulty)[0] == 16


@pytest.mark.parametrize("va", [-1e-9, math.nextafter(2.7, 3), 3.0])
def test_input_past_the_rails_refused(va):
    with pytest.raises(ValueError, match="va must lie from 0 to vdd"):
        convert(va, 2.7)


@pytest.mark.parametrize("va", ["1.0", None, float("nan"), float("inf"), True, [1.0]])
def test_input_not_a_number_refused(va):
    with pytest.raises(ValueError, match="va must be a finite number"):
        convert(va, 2.7)


@pytest.mark.parametrize("vdd", [0, -2.7, 0.0])
def test_supply_not_positive_refused(vdd):
    with pytest.raises(ValueError, match="vdd must be positive"):
        convert(0, vdd)
    with pytest.raises(ValueError, match="vdd must be positive"):
        transitions(vdd)


@pytest.mark.parametrize("vdd", ["2.7", None, float("nan"), float("inf")])
def test_supply_not_a_number_refused(vdd):
    with pytest.raises(ValueError, match="vdd must be a finite number"):
        convert(0, vdd)


@pytest.mark.parametrize("bits", [1, 9, 5.5, "5"])
def test_bits_outside_two_to_eight_refused(bits):
    with pytest.raises(ValueError, match="from 2 to 8"):
        convert(0, 2.7, bits)
    with pytest.raises(ValueError, match="from 2 to 8"):
        transitions(2.7, bits)


@pytest.mark.parametrize("parasitic", [-1e-9, "8", float("nan")])
def test_bad_parasitic_refused(parasitic):
    with pytest.raises(ValueError, match="parasitic"):
        convert(1.0, 2.7, parasitic=parasitic)


@pytest.mark.parametrize("table", [rows(4), rows(5)[1:], tuple(reversed(rows(5))), ["row"] * 5])
def test_weights_of_another_width_refused(table):
    with pytest.raises(ValueError, match="rows of bits 4 down to 0"):
        convert(1.0, 2.7, weights=table)


@pytest.mark.parametrize("code", [0, 32, -1, 5.0, True])
def test_transition_outside_the_codes_refused(code):
    with pytest.raises(ValueError, match="codes 1 to 31"):
        transition(2.7, code)
