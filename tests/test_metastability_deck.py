import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "metastability"
DEFAULTS = {"offset": 0.0, "split_one": 0.7, "split_zero": 0.7, "blind": 0.0, "stuck": 0}


def run(tmp_path, cell="ramp_comparator.spice", vdd=3.3, **values):
    values = dict(DEFAULTS, **values)
    title, body = (ROOT / "benches" / "metastability.sp").read_text().split("\n", 1)
    parameters = [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in values.items()]
    deck = tmp_path / "metastability.sp"
    deck.write_text("\n".join([title] + parameters + [f".include {CASES / cell}", body, ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?m)^error: .*$", done.stdout)
    return done.returncode, figures, errors


def test_trip_point_found_and_cases_right(tmp_path):
    code, figures, errors = run(tmp_path, offset=2.5e-3)
    assert code == 0 and not errors
    assert figures["trip_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["decisions_right"] == 1
    assert figures["split_at_valid"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("split", [0.49, 0.51])
def test_split_just_either_side_of_the_limit(tmp_path, split):
    code, figures, errors = run(tmp_path, split_one=split, split_zero=split)
    assert code == 0 and not errors
    assert figures["split_at_valid"] == pytest.approx(split, abs=0.01)


@pytest.mark.parametrize("one, zero", [(0.45, 0.8), (0.8, 0.45)])
def test_least_split_taken_in_both_orders(tmp_path, one, zero):
    code, figures, errors = run(tmp_path, split_one=one, split_zero=zero)
    assert code == 0 and not errors
    assert figures["split_at_valid"] == pytest.approx(0.45, abs=0.01)


def test_decision_against_the_sense_is_caught(tmp_path):
    code, figures, errors = run(tmp_path, blind=8e-6)
    assert code == 0 and not errors
    assert figures["decisions_right"] == 0


def test_valid_high_in_reset_is_caught(tmp_path):
    code, figures, errors = run(tmp_path, stuck=1)
    assert figures.get("decisions_right", 0) == 0 or code != 0


def test_trip_point_outside_the_search_fails(tmp_path):
    code, figures, errors = run(tmp_path, offset=10.5e-3)
    assert code != 0
    assert "split_at_valid" not in figures
    assert "above the search" in errors[0]


def test_comparator_that_never_decides_fails(tmp_path):
    code, figures, errors = run(tmp_path, cell="silent_comparator.spice")
    assert code != 0
    assert "split_at_valid" not in figures
    assert errors
