import dataclasses
import itertools
from fractions import Fraction

import pytest

from ctl import weights
from ctl.weights import rows, threshold

# Architecture, section Threshold equations, N = 5: bit, CA, Cj by upper bit, CT, CD, units on P and N
PLAN = [
    (4, 32, {}, 16, 16, 32, 32),
    (3, 32, {4: 16}, 24, 24, 48, 48),
    (2, 32, {4: 16, 3: 8}, 28, 28, 56, 56),
    (1, 32, {4: 16, 3: 8, 2: 4}, 30, 30, 60, 60),
    (0, 32, {4: 16, 3: 8, 2: 4, 1: 2}, 31, 31, 62, 62),
]


@pytest.mark.parametrize("bits", [4, 5, 6])
def test_every_row_balances(bits):
    table = rows(bits)
    assert [row.bit for row in table] == list(reversed(range(bits)))
    for row in table:
        assert row.ca + sum(row.cj.values()) == row.ct + row.cd
        assert row.units_on_p == row.units_on_n


def test_five_bit_table_is_the_plan_table():
    table = [(r.bit, r.ca, r.cj, r.ct, r.cd, r.units_on_p, r.units_on_n) for r in rows(5)]
    assert table == PLAN


@pytest.mark.parametrize("bits", [4, 6])
def test_other_widths_follow_the_same_rule(bits):
    for row in rows(bits):
        assert row.ca == 2 ** bits
        assert row.ct == 2 ** bits - 2 ** row.bit
        assert row.cj == {j: 2 ** j for j in range(row.bit + 1, bits)}


@pytest.mark.parametrize("parasitic", [0, 8])
@pytest.mark.parametrize("bits", [4, 5, 6])
def test_each_row_threshold_is_its_transition(bits, parasitic):
    for row in rows(bits):
        upper = sorted(row.cj, reverse=True)
        for bits_above in itertools.product((0, 1), repeat=len(upper)):
            above = dict(zip(upper, bits_above))
            code = sum(d << j for j, d in above.items()) + 2 ** row.bit
            assert threshold(row, above, parasitic) == Fraction(code, 2 ** bits)


def test_short_ct_moves_the_dummy_by_the_balance(monkeypatch):
    plain = weights.ct
    monkeypatch.setattr(weights, "ct", lambda bits, k: plain(bits, k) - (bits == 5 and k == 4))
    msb = rows(5)[0]
    assert (msb.ct, msb.cd) == (15, 17)
    assert threshold(msb, {}) == Fraction(15, 32)
    assert [(r.ct, r.cd) for r in rows(5)[1:]] == [(p[3], p[4]) for p in PLAN[1:]]


@pytest.mark.parametrize("parasitic, shift_lsb", [(0, 0), (8, Fraction(-4, 19))])
def test_dummy_copied_from_ct_hides_the_short(parasitic, shift_lsb):
    msb = dataclasses.replace(rows(5)[0], ct=15, cd=15)
    assert threshold(msb, {}, parasitic) * 32 - 16 == shift_lsb


@pytest.mark.parametrize("bits", [1, 9, 0, -5, 5.5, 5.0, "5", None, True])
def test_bits_outside_two_to_eight_refused(bits):
    with pytest.raises(ValueError, match="from 2 to 8"):
        rows(bits)


@pytest.mark.parametrize("bits", [2, 8])
def test_bits_at_the_limits_accepted(bits):
    assert len(rows(bits)) == bits


@pytest.mark.parametrize("above", [{4: 1}, {4: 1, 3: 1, 2: 0, 1: 1}, {4: 1, 3: 2, 2: 0}, {4: 1, 3: 0, 1: 0}, {}])
def test_garbled_decisions_refused(above):
    with pytest.raises(ValueError, match="row 2 needs"):
        threshold(rows(5)[2], above)


@pytest.mark.parametrize("parasitic", [-1, float("nan"), float("inf"), "8", None])
def test_bad_parasitic_refused(parasitic):
    with pytest.raises(ValueError, match="parasitic"):
        threshold(rows(5)[0], {}, parasitic)
