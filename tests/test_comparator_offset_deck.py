import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "comparator_offset"
RESOLUTION_MV = 0.05


def run(tmp_path, cell, offset_mv=0.0, vdd=3.3):
    title, body = (ROOT / "benches" / "comparator_offset.sp").read_text().split("\n", 1)
    deck = tmp_path / "offset.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", f".param offset={offset_mv}m", f".include {CASES / cell}", body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"(?m)^offset_mv = (\S+)$", done.stdout)
    errors = re.findall(r"(?m)^error: .*$", done.stdout)
    return done.returncode, [float(value) for value in found], errors


@pytest.mark.parametrize("offset_mv, vdd", [(3.217, 3.3), (-12.5, 2.7), (0.0, 3.6), (39.9, 3.3), (-39.9, 3.3)])
def test_bisection_finds_the_offset(tmp_path, offset_mv, vdd):
    code, found, errors = run(tmp_path, "ideal_comparator.spice", offset_mv, vdd)
    assert code == 0 and not errors
    assert len(found) == 1
    assert found[0] == pytest.approx(offset_mv, abs=RESOLUTION_MV / 2)


@pytest.mark.parametrize("offset_mv", [40.01, -40.01])
def test_offset_just_past_the_search_range_fails(tmp_path, offset_mv):
    code, found, errors = run(tmp_path, "ideal_comparator.spice", offset_mv)
    assert code != 0
    assert not found
    assert "end of the search" in errors[0]


@pytest.mark.parametrize("cell", ["silent_comparator.spice", "both_rails_comparator.spice"])
def test_comparator_without_one_decision_fails(tmp_path, cell):
    code, found, errors = run(tmp_path, cell)
    assert code != 0
    assert not found
    assert "no decision" in errors[0]
