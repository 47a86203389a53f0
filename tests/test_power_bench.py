import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from conversion import BenchError  # noqa: E402
from whole_periods import stub_ngspice  # noqa: E402

VDD = 3.3
PRINTED = ROOT / "tests" / "cases" / "power" / "printed.txt"
CODES = [1, 5, 9, 13, 17, 21, 25, 29, 31, 27, 23, 19, 15, 11, 7, 3]

# the tabulated run draws 173.44 pC from VDD over 16 periods of 200 ns
IDD_UA = 173.44e-12 / 3.2e-6 * 1e6


def printed(replace=None, drop=None):
    text = PRINTED.read_text()
    if drop:
        text = re.sub(rf"(?m)^{drop}\s+=.*\n", "", text)
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


def simulated(tmp_path, monkeypatch, text, status=0):
    netlist = stub_ngspice(tmp_path, monkeypatch, text, status)
    return power.run(tmp_path, tmp_path / "header.spice", netlist, VDD)[0]


def test_the_current_is_the_charge_over_16_periods(tmp_path, monkeypatch):
    values = simulated(tmp_path, monkeypatch, printed())
    assert values["charge"] == pytest.approx(-173.44e-12)
    assert power.current_ua(values) == pytest.approx(54.2)
    assert power.current_ua(values) == pytest.approx(IDD_UA)


@pytest.mark.parametrize("charge, accepted", [("-1.000000e-18", True), ("1.000000e-18", False),
                                              ("0.000000e+00", False), ("1.734400e-10", False)])
def test_a_charge_returned_to_vdd_is_refused(tmp_path, monkeypatch, charge, accepted):
    values = simulated(tmp_path, monkeypatch, printed({"-1.734400e-10": charge}))
    if accepted:
        assert power.current_ua(values) == pytest.approx(1e-18 / 3.2e-6 * 1e6)
    else:
        with pytest.raises(BenchError, match="not positive"):
            power.current_ua(values)


def test_done_in_every_period_is_accepted(tmp_path, monkeypatch):
    power.check_periods(simulated(tmp_path, monkeypatch, printed()))


def test_a_run_one_period_short_is_refused(tmp_path, monkeypatch):
    values = simulated(tmp_path, monkeypatch, printed(drop="done_rise16"))
    with pytest.raises(BenchError, match="DONE rose in 15 of the 16 periods, not in period 16"):
        power.check_periods(values)


def test_two_rises_in_one_period_leave_the_next_one_short(tmp_path, monkeypatch):
    values = simulated(tmp_path, monkeypatch, printed({"6.360000e-07": "5.900000e-07"}))
    with pytest.raises(BenchError, match="not in period 4"):
        power.check_periods(values)


@pytest.mark.parametrize("rise, accepted", [("3.200990e-06", True), ("3.201010e-06", False)])
def test_the_last_rise_must_fall_inside_the_window(tmp_path, monkeypatch, rise, accepted):
    values = simulated(tmp_path, monkeypatch, printed({"3.036000e-06": rise}))
    if accepted:
        power.check_periods(values)
    else:
        with pytest.raises(BenchError, match="not in period 16"):
            power.check_periods(values)


def test_a_missing_charge_is_refused(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="0 lines of the charge measure"):
        simulated(tmp_path, monkeypatch, printed(drop="charge"))


@pytest.mark.parametrize("old, new, message", [
    ("-1.734400e-10", "-1.7.344e-10", "not three numbers"),
    ("-1.734400e-10", "nan", "not finite"),
    ("to=  3.201000e-06", "to=  3.001000e-06", "not over the window"),
    ("from=  1.000000e-09", "from=  0.000000e+00", "not over the window"),
    ("4.360000e-07", "4.3.60000e-07", "not a number"),
])
def test_a_garbled_measure_is_refused(tmp_path, monkeypatch, old, new, message):
    with pytest.raises(BenchError, match=message):
        simulated(tmp_path, monkeypatch, printed({old: new}))


def test_a_charge_printed_twice_is_refused(tmp_path, monkeypatch):
    line = "charge              =  -1.734400e-10 from=  1.000000e-09 to=  3.201000e-06\n"
    with pytest.raises(BenchError, match="2 lines of the charge measure"):
        simulated(tmp_path, monkeypatch, printed() + line)


@pytest.mark.parametrize("text, status, message", [
    ("", 1, "exited with 1"),
    ("Error: singular matrix\n", 0, "singular matrix"),
    ("Transient op finished\n", 0, "transient fallback"),
])
def test_a_failed_run_is_refused(tmp_path, monkeypatch, text, status, message):
    with pytest.raises(BenchError, match=message):
        simulated(tmp_path, monkeypatch, text + printed(), status)


def test_the_codes_are_read_from_the_rails(tmp_path, monkeypatch):
    found = power.codes(simulated(tmp_path, monkeypatch, printed()), VDD)
    assert [code for _, code, _ in found] == CODES
    assert [model for _, _, model in found] == CODES


def test_a_bit_between_the_rails_gives_no_code_and_a_missing_bit_is_refused(tmp_path, monkeypatch):
    values = simulated(tmp_path, monkeypatch, printed())
    values["d2_code5"] = 0.5 * VDD
    assert power.codes(values, VDD)[5][1] is None
    del values["d2_code5"]
    with pytest.raises(BenchError, match="D2 after conversion 6"):
        power.codes(values, VDD)


def seconds(text):
    """A time of a SPICE deck in ns."""
    scale = {"n": 1.0, "u": 1e3, "p": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e9


def test_the_deck_integrates_over_exactly_16_whole_periods():
    text = power.deck("header.spice", "cells.spice", VDD)
    pulse = re.search(r"(?m)^Vclk CLK 0 PULSE\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text)
    high, low, delay, falling, rising, width, period = pulse.groups()
    assert (float(high), float(low)) == (VDD, 0.0)
    window = re.findall(r"(?m)^meas tran charge INTEG i\(vdd\) FROM=(\S+) TO=(\S+)$", text)
    assert len(window) == 1
    start, end = (seconds(bound) for bound in window[0])
    assert start == pytest.approx(seconds(delay))
    assert end - start == pytest.approx(16 * seconds(period))
    assert seconds(period) == pytest.approx(200.0)
    assert seconds(falling) / 2 + seconds(width) + seconds(rising) / 2 == pytest.approx(100.0)
    stop = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", text)
    assert seconds(stop.group(2)) == pytest.approx(end)
    assert seconds(stop.group(3)) == pytest.approx(power.MAX_STEP_NS)
    assert len(re.findall(r"(?m)^meas tran done_rise\d+ WHEN v\(done\)=1.65 RISE=\d+$", text)) == 16
    assert "stop when" not in text


def test_the_deck_starts_from_the_node_set_only_when_given_one():
    assert ".include" not in power.deck("header.spice", "cells.spice", VDD).split("Xdut")[1]
    text = power.deck("header.spice", "cells.spice", VDD, node_set="start.nodeset")
    assert '\n.include "start.nodeset"\n.options method=gear\n' in text


def test_the_input_visits_every_odd_code_once_and_ends_where_it_starts():
    found = power.samples(VDD)
    assert [lsb for _, lsb in found] == [code + 0.5 for code in CODES]
    assert sorted(CODES) == list(range(1, 32, 2))
    assert [ns for ns, _ in found] == pytest.approx([1.05 + 200 * n for n in range(16)])
    line = re.fullmatch(r"Vsource SOURCE 0 PWL\((.*)\)", power.ramp(VDD))
    words = line.group(1).split()
    points = [(seconds(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
    lsb = VDD / 32
    assert points[0] == pytest.approx((0.0, 1.5 * lsb))
    assert points[-1] == pytest.approx((3201.0, 1.5 * lsb))
    for ns, level in found:
        assert (ns, level * lsb) in [pytest.approx(point) for point in points]


def test_the_bench_prints_the_figure_and_fails_on_a_failed_run(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, printed())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(VDD))
    command = [sys.executable, str(ROOT / "benches" / "power.py")]
    done = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert "idd_ua = 54.2\n" in done.stdout
    assert "codes equal to the model's: 16 of 16" in done.stdout
    assert "gmin stepping: 0 of 1 operating points" in done.stdout
    assert f'.include "{tmp_path / "start.nodeset"}"' in (tmp_path / "power.sp").read_text()
    assert "Vsource SOURCE 0 0.1546875\n" in (tmp_path / "start.sp").read_text()

    (tmp_path / "printed.txt").write_text(printed(drop="done_rise9"))
    done = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "not in period 9" in done.stderr and "idd_ua" not in done.stdout
