import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import linearity  # noqa: E402
from conversion import BenchError  # noqa: E402
from linearity import Bracket, Search  # noqa: E402

LIMITS = {"dnl": Fraction(1, 2), "inl": Fraction(1, 2)}
F = Fraction


def converter(moved=None):
    """A monotonic converter whose transitions lie on the model but for those moved, in LSB."""
    found = {code: F(code) for code in range(1, 32)}
    found.update({code: F(value) for code, value in (moved or {}).items()})

    def convert(code, lsb):
        return sum(1 for value in found.values() if value <= lsb)

    return convert


def searched(moved=None):
    return Search(converter(moved), LIMITS).run()


def figures(search):
    return linearity.linearity([search.brackets[code] for code in range(1, 32)], search.stopped)[0]


def tabulated(widths=None, half=F(1, 64)):
    """Closed brackets of half-width half centred on transitions whose codes have the given widths in LSB."""
    brackets, place = [], F(1)
    for code in range(1, 32):
        brackets.append(Bracket(code, place - half, place + half, code - 1, code))
        place += F((widths or {}).get(code, 1))
    return brackets


def test_the_transitions_are_closed_from_the_msb_outward():
    assert linearity.ORDER[:5] == [16, 15, 17, 14, 18]
    assert sorted(linearity.ORDER) == list(range(1, 32))


def test_a_converter_on_the_model_takes_two_conversions_a_transition():
    search = searched()
    found = figures(search)
    assert len(search.conversions) == 62 and search.slides == 0 and search.halvings == 0
    assert found["dnl_max_lsb"] == F(1, 4)
    assert found["inl_max_lsb"] == F(1, 4)
    assert [code for code, _, _ in search.conversions[:4]] == [16, 16, 15, 15]


def test_the_limits_are_read_from_the_locked_specification():
    assert linearity.read_limits() == LIMITS


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("[[spec]\n", "limits.toml"),
                                           ('[[spec]]\nname = "dnl"\nmax = 0.5\n', "no max for the row inl")])
def test_missing_or_garbled_limits_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        linearity.read_limits(path)


def test_a_code_just_past_the_limit_fails_where_midpoints_would_pass():
    brackets = tabulated({10: F("1.53")}, half=F(1, 16))
    brackets[10] = Bracket(11, F("11.5") - F(1, 16), F("11.5") + F(1, 16), 10, 11)
    middle = (brackets[10].lower + brackets[10].upper) / 2 - (brackets[9].lower + brackets[9].upper) / 2 - 1
    assert middle == F(1, 2)
    assert linearity.linearity(brackets)[0]["dnl_max_lsb"] > F(1, 2)


def test_a_search_on_a_code_just_past_the_limit_fails():
    search = searched({code: code + F("0.53") for code in range(11, 32)})
    assert figures(search)["dnl_max_lsb"] > F(1, 2)


def test_a_search_on_a_code_just_inside_the_limit_passes():
    search = searched({code: code + F("0.46") for code in range(11, 32)})
    found = figures(search)
    assert search.stopped is None and F("0.46") <= found["dnl_max_lsb"] < F(1, 2)


def bowed(peak):
    """Transitions bowed up by peak LSB at T16, falling off linearly to none at T7 and T25, so no code is far off."""
    return {code: code + F(peak) * (1 - F(abs(code - 16), 9)) for code in range(8, 25)}


def test_an_inl_just_past_the_limit_fails_without_stopping():
    search = searched(bowed("0.55"))
    found = figures(search)
    assert search.stopped is None and found["inl_max_lsb"] > F(1, 2) and found["dnl_max_lsb"] < F(1, 2)


def test_an_inl_just_inside_the_limit_passes():
    search = searched(bowed("0.45"))
    assert F("0.45") <= figures(search)["inl_max_lsb"] < F(1, 2)


@pytest.mark.parametrize("widths, worst", [({5: F("1.3"), 20: F("0.6")}, 20), ({5: F("0.6"), 20: F("1.3")}, 5)])
def test_the_widest_or_narrowest_code_is_the_worst(widths, worst):
    found, bounds = linearity.linearity(tabulated(widths))
    assert bounds[0].code == worst
    assert found["dnl_max_lsb"] == F("0.4") + F(1, 32)


@pytest.mark.parametrize("moved, worst", [({8: F("8.3"), 24: F("23.8")}, 8), ({8: F("8.2"), 24: F("23.7")}, 24)])
def test_the_largest_inl_is_the_worst(moved, worst):
    brackets = tabulated()
    for code, value in moved.items():
        brackets[code - 1] = Bracket(code, value - F(1, 64), value + F(1, 64), code - 1, code)
    found, bounds = linearity.linearity(brackets)
    assert bounds[1].kind == "INL" and bounds[1].code == worst
    assert found["inl_max_lsb"] > F("0.3")


def test_close_transitions_halve_and_pass_without_stopping():
    search = searched({15: F("14.87"), 16: F("16.26")})
    found = figures(search)
    assert search.stopped is None and search.halvings > 0
    assert F("0.39") <= found["dnl_max_lsb"] < F(1, 2)


def test_the_endpoint_brackets_are_halved_until_inl_closes():
    search = searched({16: F("16.40")})
    found = figures(search)
    assert search.stopped is None
    assert search.brackets[1].halvings > 0 and search.brackets[31].halvings > 0
    assert F("0.40") <= found["inl_max_lsb"] < F(1, 2)


def test_a_bracket_that_slid_twice_ends_beyond_both_slides():
    search = searched({20: F("20.3")})
    bracket = search.brackets[20]
    assert bracket.slides == 2 and F(20) + F(1, 4) <= bracket.lower < F("20.3") <= bracket.upper <= F(20) + F(3, 8)
    assert (bracket.below, bracket.above) == (19, 20)


def test_a_bracket_slides_down_as_well():
    bracket = searched({7: F("6.8")}).brackets[7]
    assert bracket.slides == 1 and (bracket.lower, bracket.upper) == (F(7) - F(1, 4), F(7) - F(1, 8))


def test_transitions_out_of_order_are_refused():
    brackets = tabulated()
    brackets[4], brackets[5] = brackets[5], brackets[4]
    with pytest.raises(BenchError, match="not 1 to 31 in order"):
        linearity.linearity(brackets)


def test_a_bracket_that_never_closed_is_refused():
    brackets = tabulated()
    brackets[12].above = None
    with pytest.raises(BenchError, match="T13 is not closed"):
        linearity.linearity(brackets)
    with pytest.raises(BenchError, match="T10 never closed in 8 slides"):
        searched({9: F("11.5"), 10: F("11.6"), 11: F("11.7")})


def test_a_fault_that_loses_code_15_stops_on_dnl_without_inl():
    search = searched({16: F(15)})
    found = figures(search)
    assert search.stopped is not None and search.stopped.code == 15
    assert "inl_max_lsb" not in found and found["dnl_max_lsb"] > F("0.6")


def test_under_the_patched_model_the_fault_stops_after_two_conversions():
    model = {code: F(code) for code in range(1, 32)} | {16: F(15)}
    search = Search(converter({16: F(15)}), LIMITS, model).run()
    assert search.stopped.code == 15 and figures(search) == {"dnl_max_lsb": F(3, 4)}
    assert [lsb for _, lsb, _ in search.conversions] == [F(15) - F(1, 8), F(15) + F(1, 8)]


def test_a_run_does_not_stop_on_inl_before_a_code_is_closed():
    search = searched({16: F("15.1")})
    assert search.stopped is not None and search.stopped.code == 15
    codes = [code for code, _, _ in search.conversions]
    assert codes[-1] == 15 and set(codes) == {15, 16}
    assert figures(search) == {"dnl_max_lsb": F(3, 4)}


def own(code, right, setup=None):
    found = {"code": code, "strobe_ns": 29.0, "settled_ns": 30.0, "done_ns": 32.0, "done_margin_ns": 69.0,
             "plates_error_lsb": 0.001}
    if setup is not None:
        found["d0_setup_ns"] = setup
    return ("t16_1", F(16), set(right), found)


def test_a_stopped_run_without_a_d0_conversion_prints_no_own_rows(capsys):
    assert linearity.own_rows([own(14, (15, 16))], 0.3, 0.5, stopped=True) is None
    assert "own rows not printed: no conversion ended with D0 = 1" in capsys.readouterr().out
    with pytest.raises(BenchError, match="setup of D0"):
        linearity.own_rows([own(14, (15, 16))], 0.3, 0.5, stopped=False)


@pytest.mark.parametrize("codes, right", [((15, 16), 1), ((16, 14), 0)])
def test_codes_right_takes_the_two_codes_of_each_bracket(codes, right):
    results = [own(codes[0], (15, 16), setup=1.0), own(codes[1], (15, 16), setup=1.0)]
    values, _, wrong = linearity.own_rows(results, 0.3, 0.5, stopped=False)
    assert values["codes_right"] == right and len(wrong) == 1 - right


def test_a_failed_conversion_ends_the_search():
    def convert(code, lsb):
        raise BenchError("t16_1: the run printed no d0_final")

    with pytest.raises(BenchError, match="no d0_final"):
        Search(convert, LIMITS).run()


def test_a_bound_is_printed_rounded_away_from_its_limit():
    assert linearity.rounded_up(F(1, 2) + F(1, 10 ** 9)) == "0.500001"
    assert linearity.rounded_up(F(1, 4)) == "0.250000"


def test_the_offset_and_gain_error_come_from_the_bracket_ends():
    search = searched({1: F("1.1"), 31: F("31.3")})
    offset, gain = linearity.errors(search.brackets)
    assert offset[0] <= F("0.1") <= offset[1] and gain[0] <= F("0.2") <= gain[1]
