import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
from conversion import BenchError  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "register" / "stand_in_timing.spice"
DEFAULTS = {"edge": -50, "window": 0, "high": 1.0, "low": 0.0}

# ONE4 crosses VDD/2 at 10.1 ns + arrival x 10 ps and the stand-in's strobe at 10.1 ns, so the last
# arrival that captures, edge - 1, gives a setup time of (1 - edge) x 10 ps
SETUP_NS = 0.51


def search(tmp_path, monkeypatch, **values):
    """The register's setup search of benches/conversion.py, run by ngspice on the stand-in for ctl_timing."""
    values = dict(DEFAULTS, **values)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([".param vdd=2.7"] + [f".param {name}={value}" for name, value in values.items()]))
    netlist = tmp_path / "flat.spice"
    netlist.write_text("* ctl_adc5, extracted by Magic\n.subckt ctl_adc5 VIN CLK VDD VSS\n.ends ctl_adc5\n")
    monkeypatch.setattr(conversion, "EXTRACTED_TIMING", STAND_IN)
    return conversion.register_timing(tmp_path, header, netlist)


def undecided(tmp_path):
    text = (tmp_path / "register.log").read_text()
    return [int(line.split()[3]) for line in text.splitlines() if line.startswith("run ") and "undecided" in line]


def test_setup_found_at_a_clean_edge(tmp_path, monkeypatch):
    setup, _ = search(tmp_path, monkeypatch)
    assert setup == pytest.approx(SETUP_NS, abs=1e-3)
    assert not undecided(tmp_path)


def test_an_arrival_left_between_the_rails_counts_as_missed(tmp_path, monkeypatch):
    setup, _ = search(tmp_path, monkeypatch, window=3)
    assert setup == pytest.approx(SETUP_NS, abs=1e-3)
    found = undecided(tmp_path)
    assert found and all(-50 <= arrival < -47 for arrival in found)


def test_a_capture_just_above_ninety_percent_counts(tmp_path, monkeypatch):
    setup, _ = search(tmp_path, monkeypatch, high=0.91)
    assert setup == pytest.approx(SETUP_NS, abs=1e-3)


def test_a_capture_just_below_ninety_percent_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        search(tmp_path, monkeypatch, high=0.89)
    assert "error: D4 missed ONE4 arriving 2 ns before ZERO0" in (tmp_path / "register.log").read_text()


def test_an_early_end_left_between_the_rails_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        search(tmp_path, monkeypatch, edge=-200, window=5)
    assert undecided(tmp_path) == [-200]
    assert "error: D4 missed ONE4 arriving 2 ns before ZERO0" in (tmp_path / "register.log").read_text()


def test_a_register_that_takes_the_late_end_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        search(tmp_path, monkeypatch, edge=400)
    assert "error: D4 took ONE4 arriving 3 ns after ZERO0" in (tmp_path / "register.log").read_text()
