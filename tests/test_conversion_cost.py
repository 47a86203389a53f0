import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import conversion_cost  # noqa: E402
from conversion import BenchError, Conversion  # noqa: E402

POINT = "tt_vdd_2.7"

# writes node voltages for the deck of the node set, and prints what a conversion deck to DONE prints
FAKE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
if {fail}:
    sys.exit(1)
target = re.search(r"^wrnodev (\\S+)$", deck, re.M)
if target:
    open(target.group(1), "w").write(".ic v(vdd) = 2.7\\n")
    sys.exit(0)
for label in re.findall(r"^echo (begin conversion \\S+)$", deck, re.M):
    print(label)
    if "stop when" in deck:
        print("done_rise = 3.3e-08")
    print("end_ns = 33.5")
    for bit in range(5):
        print(f"d{{bit}}_final = 0")
"""


def simulation(folder):
    point = folder / "spec" / "timing" / POINT
    point.mkdir(parents=True)
    (point / "header.spice").write_text("* tt vdd=2.7\n.temp 27\n.param vdd=2.7\n")
    (point / "cells.spice").write_text(".subckt ctl_timing A VDD VSS\n.ends\n.subckt ctl_adc5 VIN VDD VSS\n.ends\n")
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def fake_ngspice(folder, monkeypatch, fail=False):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE.format(python=sys.executable, fail=fail))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{Path(sys.executable).parent}")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def finished(end_ns, done=True):
    values = {"end_ns": end_ns}
    if done:
        values["done_rise"] = 33e-9
    return Conversion("case", 1.0, values)


def test_every_form_runs_each_input_at_each_repeat(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    runs = conversion_cost.measure(simulation(tmp_path / "sim"), POINT, 2, tmp_path / "out")
    assert set(runs) == {"own_start", "node_set"}
    for by_input in runs.values():
        assert sorted(by_input) == sorted(label for label, _ in conversion_cost.INPUTS)
        assert all(len(conversions) == 2 for conversions in by_input.values())
    assert runs["node_set"]["below_16"][0].volts == pytest.approx(15.984375 * 2.7 / 32)


def test_only_the_node_set_form_starts_from_the_node_set(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    conversion_cost.measure(simulation(tmp_path / "sim"), POINT, 1, tmp_path / "out")
    point = tmp_path / "out" / POINT
    decks = {form: (point / form / f"{POINT}_centre_0_0.sp").read_text() for form in conversion_cost.FORMS}
    assert "nodeset" not in decks["own_start"]
    assert "start.nodeset" in decks["node_set"]
    assert (point / "node_set" / "start.nodeset").read_text() == ".nodeset v(vdd)=2.7\n"


def test_against_an_earlier_run_times_both_from_their_own_node_sets(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    before, after = simulation(tmp_path / "before"), simulation(tmp_path / "after")
    runs = conversion_cost.measure(after, POINT, 1, tmp_path / "out", against=before)
    assert set(runs) == {"before", "after"}
    for form, folder in (("before", before), ("after", after)):
        deck = (tmp_path / "out" / POINT / form / f"{POINT}_centre_0_0.sp").read_text()
        assert str(folder / "spec" / "timing" / POINT / "cells.spice") in deck
        assert str(tmp_path / "out" / POINT / form / "start.nodeset") in deck


def test_against_a_run_at_another_supply_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    before, after = simulation(tmp_path / "before"), simulation(tmp_path / "after")
    (before / "spec" / "timing" / POINT / "header.spice").write_text(".param vdd=3.6\n")
    with pytest.raises(BenchError, match="another supply"):
        conversion_cost.measure(after, POINT, 1, tmp_path / "out", against=before)


@pytest.mark.parametrize("shares", [{"tt_vdd_2.7": 0.81, "ff_cold_vdd_3.6": 0.86},
                                    {"ff_cold_vdd_3.6": 0.86, "tt_vdd_2.7": 0.81}])
def test_the_worst_share_is_the_largest_in_either_order(shares):
    assert conversion_cost.worst(shares) == "ff_cold_vdd_3.6"


def test_no_share_has_no_worst():
    with pytest.raises(BenchError):
        conversion_cost.worst({})


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="is not a folder"):
        conversion_cost.point_files(simulation(tmp_path), "ff_cold_vdd_3.6")


@pytest.mark.parametrize("name", [f"spec/timing/{POINT}/header.spice", f"spec/timing/{POINT}/cells.spice",
                                  "spice/.spiceinit"])
def test_a_missing_file_fails(tmp_path, name):
    (simulation(tmp_path) / name).unlink()
    with pytest.raises(BenchError, match="does not exist"):
        conversion_cost.point_files(tmp_path, POINT)


def test_a_run_that_fails_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, fail=True)
    with pytest.raises(BenchError, match="exited with 1"):
        conversion_cost.measure(simulation(tmp_path / "sim"), POINT, 1, tmp_path / "out")


@pytest.mark.parametrize("text, message", [("* no supply\n", "0 times"), (".param vdd=2.7\n.param vdd=3.6\n", "2 times"),
                                           (".param vdd=high\n", "not a number"), (".param vdd=0\n", "vdd = 0")])
def test_a_header_without_one_supply_fails(tmp_path, text, message):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(BenchError, match=message):
        conversion_cost.read_supply(tmp_path / "header.spice")


def test_the_supply_is_read_from_the_header(tmp_path):
    assert conversion_cost.read_supply(simulation(tmp_path) / "spec" / "timing" / POINT / "header.spice") == 2.7


def test_done_must_end_the_run_before_its_stop():
    conversion_cost.check_end(finished(109.9))
    with pytest.raises(BenchError, match="DONE did not end"):
        conversion_cost.check_end(finished(110.0))
    with pytest.raises(BenchError, match="DONE did not end"):
        conversion_cost.check_end(finished(50.0, done=False))


@pytest.mark.parametrize("cpu, wall", [([1.0, 5.0, 2.0], [3.0, 0.5, 9.0]), ([2.0, 5.0, 1.0], [9.0, 0.5, 3.0])])
def test_the_median_is_taken_in_either_order(cpu, wall):
    conversions = [Conversion("case", 1.0, cpu_s=c, wall_s=w) for c, w in zip(cpu, wall)]
    assert conversion_cost.summary(conversions) == (2.0, 3.0)


def test_no_run_has_no_median():
    with pytest.raises(BenchError, match="no run"):
        conversion_cost.summary([])


@pytest.mark.parametrize("cpu_s, before_s, share", [(5.0, 20.0, 0.25), (20.0, 5.0, 4.0)])
def test_the_share_is_taken_of_the_time_before(cpu_s, before_s, share):
    assert conversion_cost.factor(cpu_s, before_s) == pytest.approx(share)


def test_no_time_before_has_no_share():
    with pytest.raises(BenchError):
        conversion_cost.factor(5.0, 0.0)


def test_repeat_below_one_refused():
    with pytest.raises(SystemExit):
        conversion_cost.main(["build/signoff/ctl_adc5.sim.timing", POINT, "--repeat", "0"])


def test_batched_runs_every_conversion_of_the_repeats_in_one_process(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    runs = conversion_cost.measure(simulation(tmp_path / "sim"), POINT, 2, tmp_path / "out", batched=True)
    assert set(runs) == {"own_start", "node_set", "batched"}
    decks = sorted((tmp_path / "out" / POINT / "batched").glob("*.sp"))
    assert [deck.name for deck in decks] == ["start.sp", f"{POINT}_centre_0_0.sp"]
    assert decks[1].read_text().count("\ntran ") == 2 * len(conversion_cost.INPUTS)
    shares = {item.cpu_s for items in runs["batched"].values() for item in items}
    assert len(shares) == 1


def test_batched_and_against_together_are_refused(tmp_path):
    with pytest.raises(BenchError, match="not both"):
        conversion_cost.measure(tmp_path, POINT, 1, tmp_path / "out", against=tmp_path, batched=True)
