import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kickback"


def run(case):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kickback.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def limit():
    specification = tomllib.loads((ROOT / "signoff" / "ctl_adc5.limits.toml").read_text())
    return next(row["max"] for row in specification["spec"] if row["figure"] == "kickback.kick_lsb")


def test_just_past_the_limit_reads_past_it():
    code, figures, _ = run("past_limit")
    assert code == 0
    assert figures["kick_lsb"] > limit()
    assert figures["kick_lsb"] == pytest.approx(0.2505, abs=1e-4)


def test_just_inside_the_limit_reads_inside_it():
    code, figures, _ = run("inside_limit")
    assert code == 0
    assert figures["kick_lsb"] < limit()


@pytest.mark.parametrize("case, plus, minus", [("plus_worse", 0.2, 0.1), ("minus_worse", 0.1, 0.2)])
def test_worse_sense_is_taken(case, plus, minus):
    code, figures, _ = run(case)
    assert code == 0
    assert figures["kick_plus_lsb"] == pytest.approx(plus, abs=1e-4)
    assert figures["kick_minus_lsb"] == pytest.approx(minus, abs=1e-4)
    assert figures["kick_lsb"] == pytest.approx(max(plus, minus), abs=1e-4)


@pytest.mark.parametrize("case, signed_lsb", [("bump_larger", 0.15), ("dip_larger", -0.15)])
def test_larger_excursion_is_taken_with_its_sign(case, signed_lsb):
    code, figures, _ = run(case)
    assert code == 0
    assert figures["kick_plus_lsb"] == pytest.approx(abs(signed_lsb), abs=1e-4)
    assert (figures["kick_plus_mv"] > 0) == (signed_lsb > 0)


def test_disturbance_before_the_strobe_is_left_out():
    code, figures, _ = run("kick_before_strobe")
    assert code == 0
    assert figures["kick_plus_lsb"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("case", ["missing_minus", "empty", "missing_column", "truncated_row", "nan_value",
                                  "text_in_row", "strobe_never_rises", "no_decision", "wrong_decision"])
def test_bad_simulation_output_fails(case):
    code, figures, message = run(case)
    assert code != 0
    assert not figures
    assert message.startswith("error: ")


def test_missing_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kickback.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "kick_lsb" not in done.stdout
