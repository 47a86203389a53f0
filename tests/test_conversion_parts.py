import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import conversion_parts  # noqa: E402
from conversion import BenchError  # noqa: E402

USAGE = """Total elapsed time (seconds) = 20.0
Total iterations = 130
Transient iterations = 120
Transient timepoints = 44
Accepted timepoints = 40
Rejected timepoints = 4
Total analysis time (seconds) = 18.0
Transient analysis time = 16.0
Transient load time = 12.0
"""

# strobe and VALID of rows 4 to 0 in ns, 1 ns apart from 2 ns on
EVENTS = {f"{kind}{row}_rise": 2 + 2 * (4 - row) + (kind == "valid") for row in range(4, -1, -1)
          for kind in ("strobe", "valid")}


def events_text(**changes):
    values = {**EVENTS, **changes}
    lines = [f"{name} = {value * 1e-9:.6e}" for name, value in values.items() if value is not None]
    finals = [f"d{bit}_final = 0" for bit in range(5)]
    return "\n".join(lines + ["done_rise = 1.3e-08", "end_ns = 14"] + finals) + "\n"


def test_usage_reads_every_count():
    usage = conversion_parts.read_usage(USAGE)
    assert usage["iterations"] == 130 and usage["accepted"] == 40 and usage["elapsed_s"] == 20.0


@pytest.mark.parametrize("text, message", [
    (USAGE.replace("Accepted timepoints = 40\n", ""), "did not print Accepted timepoints"),
    (USAGE.replace("Transient iterations = 120", "Transient iterations = many"), "many"),
    (USAGE + "Total iterations = 131\n", "twice"),
])
def test_usage_refuses_a_missing_garbled_or_repeated_count(text, message):
    with pytest.raises(BenchError, match=message):
        conversion_parts.read_usage(text)


def test_events_follow_the_rows_down_to_the_end():
    events = conversion_parts.read_events(events_text())
    assert events == pytest.approx([2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 14])


@pytest.mark.parametrize("text, message", [
    (events_text(valid2_rise=None), "did not measure valid2_rise"),
    (events_text(valid3_rise=3.5), "do not follow"),
    (events_text().replace("strobe3_rise = 4.000000e-09", "strobe3_rise = x"), "not a number"),
])
def test_events_refuse_a_missing_misordered_or_garbled_edge(text, message):
    with pytest.raises(BenchError, match=message):
        conversion_parts.read_events(text)


def times_file(tmp_path, times):
    path = tmp_path / "run.times"
    path.write_text("".join(f" {t * 1e-9:.10e}  1.0e+00 \n" for t in times))
    return path


def test_parts_count_each_time_point_once_with_a_bound_in_the_earlier_part(tmp_path):
    times = conversion_parts.read_times(times_file(tmp_path, [0, 1, 2, 2.5, 3, 3.5, 12, 14]))
    found = conversion_parts.parts(conversion_parts.read_events(events_text()), times)
    points = {}
    for name, _, _, count in found:
        points[name] = points.get(name, 0) + count
    assert points == {"track": 2, "decision": 2, "ripple": 1, "register": 2}


@pytest.mark.parametrize("content, message", [("", "no time point"), (" 1e-9 1\n x 1\n", "line 2"),
                                              (" 2e-9 1\n 1e-9 1\n", "do not rise")])
def test_times_refuse_an_empty_garbled_or_falling_file(tmp_path, content, message):
    path = tmp_path / "run.times"
    path.write_text(content)
    with pytest.raises(BenchError, match=message):
        conversion_parts.read_times(path)


def test_times_refuse_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="run.times"):
        conversion_parts.read_times(tmp_path / "run.times")


def test_shares_split_the_process_time_by_the_run_timers_and_time_points(tmp_path):
    times = conversion_parts.read_times(times_file(tmp_path, [0.5 * k for k in range(1, 28)] + [14]))
    found = conversion_parts.parts(conversion_parts.read_events(events_text()), times)
    usage = conversion_parts.read_usage(USAGE.replace("Accepted timepoints = 40", "Accepted timepoints = 30"))
    rows = {name: (ns, points, iterations, seconds)
            for name, ns, points, iterations, seconds in conversion_parts.shares(usage, 10.0, found)}
    assert rows["netlist and setup"][3] == pytest.approx(1.0)
    assert rows["device setup and operating point"][2:] == (10, pytest.approx(1.0))
    assert rows["track"][:2] == (2.0, 4)
    assert rows["register"][:2] == (3.0, 6)
    assert sum(row[3] for row in rows.values()) == pytest.approx(10.0)


def test_shares_refuse_timers_that_do_not_nest(tmp_path):
    times = conversion_parts.read_times(times_file(tmp_path, [1, 14]))
    found = conversion_parts.parts(conversion_parts.read_events(events_text()), times)
    usage = conversion_parts.read_usage(USAGE.replace("Transient analysis time = 16.0", "Transient analysis time = 19.0"))
    with pytest.raises(BenchError, match="do not nest"):
        conversion_parts.shares(usage, 10.0, found)


def test_a_deck_without_its_control_end_is_refused():
    with pytest.raises(BenchError, match=".endc"):
        conversion_parts.with_counts("* deck\n.control\ntran 1n 2n\n.end\n", "times")


def test_a_missing_run_is_refused(tmp_path):
    with pytest.raises(BenchError, match="not a folder"):
        conversion_parts.main([str(tmp_path), "tt_vdd_2.7", "centre_15", "--output", str(tmp_path / "out")])


def point(tmp_path, node_set=True):
    folder = tmp_path / "spec" / "timing" / "tt_vdd_2.7"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=2.7\n")
    (folder / "cells.spice").write_text(".subckt ctl_adc5 VIN\n.ends\n")
    if node_set:
        (folder / "start.nodeset").write_text(".nodeset v(vdd)=2.7\n" + "".join(f".nodeset v(d{bit})=0\n" for bit in range(5)))
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


@pytest.mark.parametrize("label, node_set, message", [("centre_15", False, "start.nodeset does not exist"),
                                                      ("centre_32", True, "no conversion centre_32")])
def test_a_run_without_its_node_set_or_with_an_unknown_conversion_is_refused(tmp_path, label, node_set, message):
    with pytest.raises(BenchError, match=message):
        conversion_parts.main([str(point(tmp_path, node_set)), "tt_vdd_2.7", label, "--output", str(tmp_path / "out")])


def test_the_last_time_point_counts_within_rounding_of_the_end_and_not_beyond(tmp_path):
    events = conversion_parts.read_events(events_text())
    found = conversion_parts.parts(events, [0.0, 1.0, 14.000000000000002])
    assert sum(points for *_, points in found) == 2 and found[-1][2] == 14
    with pytest.raises(BenchError, match="1 of the 2 time points"):
        conversion_parts.parts(events, [0.0, 1.0, 14.01])
