import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import overvoltage  # noqa: E402
from conversion import BenchError, clock_rise_ns  # noqa: E402
from whole_periods import stub_ngspice  # noqa: E402

VDD = 3.3
# the tabulated run: in each row k, P peaks at 3.30 + 0.01 k V in track and 3.35 + 0.002 k V in conversion,
# the gate to the tail at 3.31 + 0.01 k and 3.40 + 0.002 k, N at 3.29 + 0.01 k and 3.32 + 0.002 k
PRINTED = ROOT / "tests" / "cases" / "overvoltage" / "printed.txt"
CODES = [0, 31, 0, 31, 15, 31]


def printed(replace=None, drop=None):
    text = PRINTED.read_text()
    if drop:
        text = re.sub(rf"(?m)^{drop}\s*=.*\n", "", text)
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


def simulated(tmp_path, monkeypatch, text, status=0):
    netlist = stub_ngspice(tmp_path, monkeypatch, text, status)
    return overvoltage.run(tmp_path, tmp_path / "header.spice", netlist, VDD)[0]


def test_the_peaks_of_every_row_are_read_with_their_times(tmp_path, monkeypatch):
    values = simulated(tmp_path, monkeypatch, printed())
    found = overvoltage.peaks(values, "p", "track")
    assert [row for row, _, _ in found] == [4, 3, 2, 1, 0]
    assert [peak for _, peak, _ in found] == pytest.approx([3.34, 3.33, 3.32, 3.31, 3.30])
    assert [ns for _, _, ns in found] == pytest.approx([901.6, 701.6, 501.6, 301.6, 101.6])
    assert overvoltage.peaks(values, "gate", "conversion")[0][1:] == pytest.approx((3.408, 802.5))


def test_a_name_too_long_for_its_column_is_read():
    assert "gate4_conversion_peak=" in printed()
    assert overvoltage.read(printed())["gate4_conversion_peak"] == pytest.approx(3.408)


@pytest.mark.parametrize("found", [[(4, 3.61, 1.0), (0, 3.62, 2.0)], [(0, 3.62, 2.0), (4, 3.61, 1.0)]])
def test_the_greatest_peak_is_taken_in_either_order(found):
    assert overvoltage.highest(found) == (0, 3.62, 2.0)


def test_no_peak_is_refused():
    with pytest.raises(BenchError, match="no peak"):
        overvoltage.highest([])


@pytest.mark.parametrize("name", ["p0_track_peak", "gate4_conversion_peak", "n2_conversion_peak"])
def test_a_missing_peak_is_refused(tmp_path, monkeypatch, name):
    values = simulated(tmp_path, monkeypatch, printed(drop=name))
    kind, row, phase = re.fullmatch(r"([a-z]+)(\d)_(\w+)_peak", name).groups()
    with pytest.raises(BenchError, match=f"did not measure {name}"):
        overvoltage.peaks(values, kind, phase)


@pytest.mark.parametrize("old, new, message", [
    ("3.300000e+00 at=  1.016000e-07", "3.3.00000e+00 at=  1.016000e-07", "not a number"),
    ("3.300000e+00 at=  1.016000e-07", "3.300000e+00 at=  1.0.16000e-07", "not a number"),
    ("3.300000e+00 at=  1.016000e-07", "nan at=  1.016000e-07", "not finite"),
])
def test_a_garbled_peak_is_refused(tmp_path, monkeypatch, old, new, message):
    with pytest.raises(BenchError, match=message):
        simulated(tmp_path, monkeypatch, printed({old: new}))


def test_done_in_every_period_is_accepted_and_one_short_is_refused(tmp_path, monkeypatch):
    overvoltage.check_periods(simulated(tmp_path, monkeypatch, printed()))
    with pytest.raises(BenchError, match="DONE rose in 5 of the 6 periods, not in period 6"):
        overvoltage.check_periods(overvoltage.read(printed(drop="done_rise6")))


def test_the_codes_are_read_from_the_rails(tmp_path, monkeypatch):
    found = overvoltage.codes(simulated(tmp_path, monkeypatch, printed()), VDD)
    assert [code for _, code, _ in found] == CODES
    assert [model for _, _, model in found] == CODES
    values = overvoltage.read(printed())
    values["d3_code4"] = 0.5 * VDD
    assert overvoltage.codes(values, VDD)[4][1] is None
    del values["d3_code4"]
    with pytest.raises(BenchError, match="D3 after conversion 5"):
        overvoltage.codes(values, VDD)


@pytest.mark.parametrize("ns, conversion", [(0.5, 1), (clock_rise_ns() - 0.1, 1), (clock_rise_ns() + 0.1, 2),
                                            (201.1, 2), (clock_rise_ns() + 400.1, 4)])
def test_a_time_belongs_to_the_conversion_whose_track_phase_or_conversion_it_falls_in(ns, conversion):
    assert overvoltage.conversion_of(ns) == conversion


def seconds(text):
    """A time of a SPICE deck in ns."""
    scale = {"n": 1.0, "u": 1e3, "p": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e9


def test_the_source_steps_ten_ns_before_each_track_phase_and_holds_its_input_through_the_conversion():
    line = re.fullmatch(r"Vsource SOURCE 0 PWL\((.*)\)", overvoltage.source(VDD))
    words = line.group(1).split()
    points = [(seconds(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
    lsb = VDD / 32
    assert points[0] == pytest.approx((0.0, 0.0))
    assert points[-1] == pytest.approx((1200.0, 32 * lsb))
    steps = points[1:-1]
    assert len(steps) == 2 * (len(CODES) - 1)
    for index, (before, after) in enumerate(zip(overvoltage.INPUTS, overvoltage.INPUTS[1:])):
        start, end = steps[2 * index], steps[2 * index + 1]
        assert start == pytest.approx((101.05 + 200 * index - 10.0, before * lsb))
        assert end == pytest.approx((101.05 + 200 * index - 9.0, after * lsb))
        assert overvoltage.reading_ns(index) < start[0] < clock_rise_ns() + 200 * index


def test_the_deck_masks_each_phase_by_the_clock_and_covers_six_whole_periods(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctl_adc5 VIN\n.ends\n")
    text = overvoltage.deck("header.spice", str(netlist), VDD)
    assert "let track = v(clk) gt 1.65\n" in text
    assert "let conversion = v(clk) le 1.65\n" in text
    stop = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", text)
    assert seconds(stop.group(2)) == pytest.approx(1200.0)
    assert seconds(stop.group(3)) == pytest.approx(overvoltage.MAX_STEP_NS)
    masked = re.findall(r"(?m)^let (\w+) = \((.*)\) \* (track|conversion)$", text)
    assert len(masked) == 5 * 3 * 2
    assert ("p3_track", "v(xdut.xslice3_p)", "track") in masked
    assert ("gate0_conversion", "v(xdut.xslice0_p) - v(xdut.xslice0_xcomparator_tail)", "conversion") in masked
    assert ("n4_track", "v(xdut.xslice4_n)", "track") in masked
    peaks = re.findall(r"(?m)^meas tran (\w+)_peak MAX \1 FROM=0n TO=1200n$", text)
    assert sorted(peaks) == sorted(name for name, _, _ in masked)
    assert len(re.findall(r"(?m)^meas tran done_rise\d WHEN v\(done\)=1.65 RISE=\d$", text)) == 6


def test_a_hierarchical_netlist_takes_the_schematic_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctl_adc5 VIN\n.ends\n.subckt ctl_timing CLK\n.ends\n")
    text = overvoltage.deck("header.spice", str(netlist), VDD)
    assert "let gate2_track = (v(xdut.xslice2.p) - v(xdut.xslice2.xcomparator.tail)) * track\n" in text


def bench(tmp_path, monkeypatch, text, status=0):
    netlist = stub_ngspice(tmp_path, monkeypatch, text, status)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "overvoltage.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_the_bench_prints_the_highest_peak_of_each_kind_over_both_phases(tmp_path, monkeypatch):
    done = bench(tmp_path, monkeypatch, printed())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["p_track_peak_v"] == pytest.approx(3.34)
    assert found["p_conversion_peak_v"] == pytest.approx(3.358)
    assert found["p_peak_v"] == pytest.approx(3.358)
    assert found["gate_peak_v"] == pytest.approx(3.408)
    assert found["n_track_peak_v"] == pytest.approx(3.33)
    assert found["n_peak_v"] == pytest.approx(3.33)
    assert "highest P in the conversion phase: 3.3580 V in row 4 at 802.50 ns, conversion 5" in done.stdout


def test_the_bench_fails_on_a_wrong_code(tmp_path, monkeypatch):
    text = printed({"d4_code1            =  3.300000e+00": "d4_code1            =  1.200000e-05"})
    done = bench(tmp_path, monkeypatch, text)
    assert done.returncode != 0
    assert "1 of 6 codes differ from the model's" in done.stderr
    assert "p_peak_v" not in done.stdout


@pytest.mark.parametrize("text, status, message", [
    ("", 1, "exited with 1"),
    ("Error: singular matrix\n", 0, "singular matrix"),
])
def test_the_bench_fails_on_a_failed_run(tmp_path, monkeypatch, text, status, message):
    done = bench(tmp_path, monkeypatch, text + printed(), status)
    assert done.returncode != 0
    assert message in done.stderr
    assert "p_peak_v" not in done.stdout
