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


@pytest.mark.parametrize("name", ["garbled", "short_line", "no_units", "no_n_units", "mixed_sizes", "two_subcircuits"])
def test_unreadable_netlists_refused(name):
    with pytest.raises(BalanceError):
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


@pytest.mark.parametrize("path", [None, CASES / "missing.spice", CASES / "garbled.spice"])
def test_command_fails_without_a_figure(path):
    done = run(path)
    assert done.returncode != 0
    assert "shift_lsb" not in done.stdout
