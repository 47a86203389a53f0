import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "balance"
sys.path.insert(0, str(ROOT / "benches"))

from balance import BalanceError, balance  # noqa: E402


def case(name):
    return (CASES / f"{name}.spice").read_text()


def test_even_nodes_give_no_shift():
    found = balance(case("even"))
    assert found["dc_ff"] == pytest.approx(0.0, abs=1e-9)
    assert found["shift_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_shift_against_a_hand_calculation():
    # 1 fF more on P; N carries 6 units of 7.612 fF and 2.2 fF of wiring; 2^2 * 3/4 * 1 / 47.872
    found = balance(case("p_heavier"))
    assert found["c_p_ff"] == pytest.approx(3.2)
    assert found["c_n_ff"] == pytest.approx(2.2)
    assert found["ctot_ff"] == pytest.approx(47.872, abs=1e-3)
    assert found["shift_lsb"] == pytest.approx(0.06267, abs=1e-5)


def test_heavier_n_moves_the_other_way():
    found = balance(case("n_heavier"))
    assert found["dc_ff"] == pytest.approx(-1.0)
    assert found["shift_lsb"] == pytest.approx(-0.06139, abs=1e-5)


def test_rc_pieces_count_to_their_node():
    assert balance(case("rc_pieces")) == pytest.approx(balance(case("p_heavier")))


@pytest.mark.parametrize("name", ["garbled", "short_line", "no_units", "no_n_units", "mixed_sizes", "two_subcircuits"])
def test_unreadable_netlists_refused(name):
    with pytest.raises(BalanceError):
        balance(case(name))


# c_p, c_n, ctot in fF and shift in LSB of each row; rows 1 to 4 carry 6 units of 7.612 fF on N and a
# factor 2^2 * 3/4, row 0 carries 2 units with its pieces and a factor 2^1 * 1/2
CONVERTER_ROWS = {
    0: (2.2, 1.2, 16.424, 1.0 / 16.424),
    1: (3.2, 2.2, 47.872, 3.0 / 47.872),
    2: (2.0, 3.0, 48.672, -3.0 / 48.672),
    3: (3.6, 2.0, 47.672, 3 * 1.6 / 47.672),
    4: (3.58, 2.0, 47.672, 3 * 1.58 / 47.672),
}


@pytest.mark.parametrize("k", sorted(CONVERTER_ROWS))
def test_converter_rows_against_a_hand_calculation(k):
    c_p, c_n, ctot, shift = CONVERTER_ROWS[k]
    found = balance(case("converter"))
    assert found[f"c_p{k}_ff"] == pytest.approx(c_p)
    assert found[f"c_n{k}_ff"] == pytest.approx(c_n)
    assert found[f"dc{k}_ff"] == pytest.approx(c_p - c_n)
    assert found[f"ctot{k}_ff"] == pytest.approx(ctot, abs=1e-3)
    assert found[f"shift{k}_lsb"] == pytest.approx(shift, abs=1e-5)


def test_converter_prints_row_figures_only():
    names = {f"{quantity}{k}_{unit}" for k in range(5)
             for quantity, unit in [("c_p", "ff"), ("c_n", "ff"), ("dc", "ff"), ("ctot", "ff"), ("shift", "lsb")]}
    assert set(balance(case("converter"))) == names


def test_converter_crosses_the_limit_where_the_hand_calculation_says():
    # 0.1 LSB needs 0.1 * 47.672 / 3 = 1.5891 fF more on P, so row 3 at 1.60 fF is past and row 4 at 1.58 fF inside
    found = balance(case("converter"))
    assert found["dc4_ff"] < 1.5891 < found["dc3_ff"]
    assert found["shift4_lsb"] == pytest.approx(0.099429, abs=1e-6)
    assert found["shift3_lsb"] == pytest.approx(0.100688, abs=1e-6)


def test_converter_rows_keep_their_figures_in_both_orders():
    first = balance(case("converter"))
    second = balance(case("converter_swapped"))
    assert first["shift1_lsb"] > 0 > first["shift2_lsb"]
    assert second["shift1_lsb"] == pytest.approx(first["shift2_lsb"])
    assert second["shift2_lsb"] == pytest.approx(first["shift1_lsb"])
    assert second["shift0_lsb"] == pytest.approx(first["shift0_lsb"])


@pytest.mark.parametrize("name, message", [
    ("converter_no_row3", "XSLICE3_P"),
    ("converter_no_n_units", "XSLICE2_N"),
    ("converter_garbled", "3,1f"),
])
def test_unreadable_converters_refused(name, message):
    with pytest.raises(BalanceError, match=message):
        balance(case(name))


def run(path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if path:
        environment["SIGNOFF_NETLIST"] = str(path)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "balance.py")], capture_output=True, text=True,
                          env=environment)


def test_command_prints_the_figures():
    done = run(CASES / "p_heavier.spice")
    assert done.returncode == 0
    assert "shift_lsb = 0.0626" in done.stdout


def test_command_prints_the_converter_figures():
    done = run(CASES / "converter.spice")
    assert done.returncode == 0
    assert "shift3_lsb = 0.100688" in done.stdout
    assert "shift_lsb" not in done.stdout


@pytest.mark.parametrize("path", [None, CASES / "missing.spice", CASES / "garbled.spice",
                                  CASES / "converter_no_row3.spice", CASES / "converter_garbled.spice"])
def test_command_fails_without_a_figure(path):
    done = run(path)
    assert done.returncode != 0
    assert "_lsb" not in done.stdout
    assert done.stderr.startswith("error: ")
