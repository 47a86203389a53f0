import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from ctl.model import transition

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset"
CODE = 15
STEPS_PER_LSB = 128
FARTHEST_LSB = 2.5

# The deck prints eight digits, and a transition may sit on the edge of the last step.
PRINTED_VOLTS = 1e-7


def lsb(vdd):
    return vdd / 32


def model_volts(vdd):
    return float(transition(vdd, CODE).voltage)


def upper_levels(vdd):
    """The level of each Z input that holds the upper decisions of the transition: high for Dj = 0."""
    return {f"z{bit}": 1 - decision for bit, decision in transition(vdd, CODE).decisions_above.items()}


def run_deck(tmp_path, cell="slice.spice", offset_lsb=0.0, vdd=2.7, levels=None, body=None):
    title, rest = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)
    threshold = model_volts(vdd) + offset_lsb * lsb(vdd)
    values = dict(upper_levels(vdd), **(levels or {}))
    parameters = [f".param vdd={vdd}", f".param threshold={threshold!r}"]
    parameters += [f".param {name}={value}" for name, value in values.items()]
    deck = tmp_path / "offset.sp"
    deck.write_text("\n".join([title, *parameters, f".include {CASES / cell}", body or rest, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    (tmp_path / "run.log").write_text(done.stdout)
    found = [float(value) for value in re.findall(r"(?m)^va_transition = (\S+)$", done.stdout)]
    widenings = [int(value) for value in re.findall(r"(?m)^widenings = (\S+)$", done.stdout)]
    errors = re.findall(r"(?m)^error: .*$", done.stdout)
    return done.returncode, found, widenings, errors


def run_post(folder, vdd="2.7"):
    """Run the post script in folder, as signoff does after a run whose output is folder/run.log."""
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    figures = [float(value) for value in re.findall(r"(?m)^offset_lsb = (\S+)$", done.stdout)]
    return done.returncode, figures, done.stdout, done.stderr


def run_post_on_case(tmp_path, case, vdd="2.7"):
    if (CASES / f"{case}.txt").exists():
        shutil.copy(CASES / f"{case}.txt", tmp_path / "run.log")
    return run_post(tmp_path, vdd)


def test_deck_carries_the_models_transition_into_code_15():
    for vdd in (2.7, 3.6):
        found = transition(vdd, CODE)
        assert found.bit == 0
        assert found.decisions_above == {4: 0, 3: 1, 2: 1, 1: 1}
        assert found.voltage == Fraction(vdd) * 15 / 32


@pytest.mark.parametrize("vdd", [2.7, 3.6])
@pytest.mark.parametrize("offset_lsb", [0.0, 0.13, -0.37])
def test_bisection_finds_the_offset(tmp_path, offset_lsb, vdd):
    code, found, widenings, errors = run_deck(tmp_path, offset_lsb=offset_lsb, vdd=vdd)
    assert code == 0 and not errors
    assert len(found) == 1
    assert widenings == [0]
    half_step = lsb(vdd) / STEPS_PER_LSB / 2
    assert found[0] == pytest.approx(model_volts(vdd) + offset_lsb * lsb(vdd), abs=half_step + PRINTED_VOLTS)


@pytest.mark.parametrize("offset_lsb, count", [(0.8, 1), (-0.8, 1), (2.49, 4), (-2.49, 4)])
def test_widened_bracket_finds_the_offset_and_counts_the_widenings(tmp_path, offset_lsb, count):
    code, found, widenings, errors = run_deck(tmp_path, offset_lsb=offset_lsb)
    assert code == 0 and not errors
    assert widenings == [count]
    half_step = lsb(2.7) / STEPS_PER_LSB / 2
    assert found[0] == pytest.approx(model_volts(2.7) + offset_lsb * lsb(2.7), abs=half_step + PRINTED_VOLTS)


@pytest.mark.parametrize("offset_lsb, end", [(2.51, "upper"), (-2.51, "lower")])
def test_offset_past_the_widening_limit_voids_the_run(tmp_path, offset_lsb, end):
    code, found, widenings, errors = run_deck(tmp_path, offset_lsb=offset_lsb)
    assert code != 0
    assert not found and not widenings
    assert f"at the {end} end" in errors[0] and "after 4 widenings" in errors[0]


@pytest.mark.parametrize("cell", ["silent_slice.spice", "both_rails_slice.spice"])
def test_slice_without_one_decision_voids_the_run(tmp_path, cell):
    code, found, _, errors = run_deck(tmp_path, cell)
    assert code != 0
    assert not found
    assert "no decision" in errors[0]


def test_rail_raised_before_the_strobe_voids_the_run(tmp_path):
    code, found, _, errors = run_deck(tmp_path, "early_slice.spice")
    assert code != 0
    assert not found
    assert "before the strobe" in errors[0]


def test_upper_decisions_other_than_code_15s_give_no_decision(tmp_path):
    code, found, _, errors = run_deck(tmp_path, levels={"z3": 1})
    assert code != 0
    assert not found
    assert "no decision" in errors[0]


def edited_body(old, new):
    body = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)[1]
    assert old in body
    return body.replace(old, new)


@pytest.mark.parametrize("old, new, offset_lsb, message", [
    ("Vz4 Z4 0 PULSE(0 {vdd} 3n", "Vz4 Z4 0 PULSE(0 {vdd} 0.5n", 0.0, "no decision"),
    ("let most_runs = 16", "let most_runs = 5", 0.13, "stopped after 5 runs"),
], ids=["z_input_high_in_track", "search_cut_short"])
def test_edited_deck_voids_the_run(tmp_path, old, new, offset_lsb, message):
    code, found, _, errors = run_deck(tmp_path, offset_lsb=offset_lsb, body=edited_body(old, new))
    assert code != 0
    assert not found
    assert message in errors[0]


@pytest.mark.parametrize("offset_lsb, vdd", [(0.13, 3.6), (-0.37, 2.7)])
def test_post_script_reads_the_decks_output(tmp_path, offset_lsb, vdd):
    run_deck(tmp_path, offset_lsb=offset_lsb, vdd=vdd)
    code, figures, _, _ = run_post(tmp_path, str(vdd))
    assert code == 0
    assert figures == [pytest.approx(offset_lsb, abs=1 / STEPS_PER_LSB / 2)]


@pytest.mark.parametrize("case, vdd, offset_lsb", [
    ("positive", "2.7", 0.13),
    ("negative", "2.7", -0.37),
    ("positive_3v6", "3.6", 0.13),
    ("inside_above", "2.7", 2.49),
    ("inside_below", "2.7", -2.49),
])
def test_post_script_gives_the_offset(tmp_path, case, vdd, offset_lsb):
    code, figures, _, _ = run_post_on_case(tmp_path, case, vdd)
    assert code == 0
    assert figures == [pytest.approx(offset_lsb, abs=1e-5)]
    assert abs(figures[0]) < FARTHEST_LSB


@pytest.mark.parametrize("case", ["past_above", "past_below"])
def test_post_script_refuses_a_transition_past_the_bracket(tmp_path, case):
    code, figures, stdout, stderr = run_post_on_case(tmp_path, case)
    assert code != 0
    assert not figures and "offset_lsb" not in stdout
    assert "2.5 LSB" in stderr


@pytest.mark.parametrize("case, message", [
    ("missing_line", "no va_transition line"),
    ("garbled_number", "not a number"),
    ("not_finite", "va_transition is nan"),
    ("two_lines", "2 va_transition lines"),
    ("no_log", "No such file"),
])
def test_post_script_refuses_a_bad_log(tmp_path, case, message):
    code, figures, stdout, stderr = run_post_on_case(tmp_path, case)
    assert code != 0
    assert not figures and "offset_lsb" not in stdout
    assert message in stderr


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"), ("2.7V", "not a number"), ("0", "SIGNOFF_VDD is 0")])
def test_post_script_refuses_a_missing_or_bad_supply(tmp_path, vdd, message):
    code, figures, stdout, stderr = run_post_on_case(tmp_path, "positive", vdd)
    assert code != 0
    assert not figures and "offset_lsb" not in stdout
    assert message in stderr


def test_post_script_refuses_a_missing_run_folder():
    code, figures, stdout, stderr = run_post(None)
    assert code != 0
    assert not figures and "offset_lsb" not in stdout
    assert "SIGNOFF_DIR is not set" in stderr
