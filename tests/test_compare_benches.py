import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import compare_benches  # noqa: E402
from conversion import BenchError  # noqa: E402

POINTS = {"timing": "tt_vdd_2.7", "metastable": "tt", "track": "ss_hot"}
TIMING = {"done_0": "40.000", "done_1": "40.000", "code_1": "1", "plates": "0.005"}

TIMING_LOG = """centre_0: input 0.500000 LSB, code 0, strobe 38.000 ns, DONE {done_0} ns, 14.23 CPU-s
centre_1: input 1.500000 LSB, code {code_1}, strobe 38.000 ns, DONE {done_1} ns, 14.31 CPU-s
centre_0: t_conv 42.000 ns, last bit settled 43.000 ns
centre_1: t_conv 42.000 ns, last bit settled 0.000 ns
slowest: centre_0 at 0.500000 LSB
share of centre_0: CLK fall to HOLD 4.412 ns
cost: 2 conversions from the operating point to DONE, 28.5 CPU-s, 14.27 CPU-s each, 14.31 at most
gmin stepping: 0 of 2 operating points
t_conv_ns = 42
codes_right = 1
plates_error_lsb = {plates}
"""

# row: (code, lower end of the bracket in volts)
ROWS = {4: (16, 1.654264355), 3: (24, 2.478688431), 2: (20, 2.062921715), 1: (18, 1.854207516), 0: (17, 1.750050259)}


def timing_log(**changes):
    return TIMING_LOG.format(**{**TIMING, **changes})


def metastable_log(moves=None, codes=None):
    moves, codes = moves or {}, codes or {}
    lines = []
    for row, (code, lower) in ROWS.items():
        lower += moves.get(row, 0.0)
        lines.append(f"row {row}: transition into {codes.get(row, code)} between {lower:.9f} V and "
                     f"{lower + 3e-6:.9f} V, +0.004266 V from the model, 15 conversions, slowest decision 4.830 ns")
    lines += ["gmin stepping: 0 of 75 operating points", "codes_right = 1", "bracket_uv = 3", "widenings = 0"]
    return "\n".join(lines) + "\n"


def write(run, bench, log, point=None):
    folder = run / "spec" / bench / (point or POINTS[bench])
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    return folder


def judge(tmp_path, capsys, bench, before, after):
    write(tmp_path / "before", bench, before)
    write(tmp_path / "after", bench, after)
    status = compare_benches.main([bench, str(tmp_path / "before"), str(tmp_path / "after")])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


@pytest.mark.parametrize("bench, log", [("timing", timing_log()), ("metastable", metastable_log())])
def test_equal_runs_are_admitted(tmp_path, capsys, bench, log):
    status, out, _ = judge(tmp_path, capsys, bench, log, log)
    assert status == 0
    assert out[-1] == "admitted"
    assert out[0].endswith("codes equal")


@pytest.mark.parametrize("changes, status", [({"done_1": "40.396"}, 0), ({"done_1": "40.404"}, 1),
                                             ({"done_0": "39.604"}, 0), ({"done_0": "39.596"}, 1),
                                             ({"plates": "0.00599"}, 0), ({"plates": "0.00601"}, 1),
                                             ({"plates": "0.00401"}, 0), ({"plates": "0.00399"}, 1)])
def test_times_within_one_percent_and_plates_within_a_thousandth_lsb(tmp_path, capsys, changes, status):
    found, out, _ = judge(tmp_path, capsys, "timing", timing_log(), timing_log(**changes))
    assert found == status
    assert out[-1] == ("not admitted" if status else "admitted")
    assert len([line for line in out if line.startswith("FAIL: ")]) == status


def test_a_run_that_prints_no_cpu_time_for_each_conversion_compares_with_one_that_does(tmp_path, capsys):
    after = re.sub(r", [0-9.]+ CPU-s", "", timing_log())
    assert after != timing_log()
    status, out, _ = judge(tmp_path, capsys, "timing", timing_log(), after)
    assert status == 0 and out[-1] == "admitted"


def test_a_settling_time_of_zero_must_stay_zero(tmp_path, capsys):
    after = timing_log().replace("last bit settled 0.000", "last bit settled 0.001")
    status, out, _ = judge(tmp_path, capsys, "timing", timing_log(), after)
    assert status == 1
    assert "FAIL: tt_vdd_2.7 centre_1 settled" in "\n".join(out)


@pytest.mark.parametrize("bench, after", [("timing", timing_log(code_1="2")),
                                          ("timing", timing_log().replace("codes_right = 1", "codes_right = 0")),
                                          ("metastable", metastable_log(codes={2: 21}))])
def test_a_changed_code_is_not_admitted(tmp_path, capsys, bench, after):
    before = timing_log() if bench == "timing" else metastable_log()
    status, out, _ = judge(tmp_path, capsys, bench, before, after)
    assert status == 1
    assert "codes changed" in out[0]


# 1/64 LSB at vdd = 3.3 is 1.6113 mV
@pytest.mark.parametrize("move, status", [(0.00161, 0), (-0.00161, 0), (0.00162, 1), (-0.00162, 1)])
def test_a_trip_point_may_move_under_a_sixty_fourth_lsb(tmp_path, capsys, move, status):
    found, out, _ = judge(tmp_path, capsys, "metastable", metastable_log(), metastable_log({3: move}))
    assert found == status
    assert "(row 3)" in out[0]
    assert out[-1] == ("not admitted" if status else "admitted")


@pytest.mark.parametrize("done_0, done_1, largest", [("40.080", "39.800", "centre_1 DONE"),
                                                     ("39.800", "40.080", "centre_0 DONE")])
def test_the_largest_time_change_is_named_in_either_order(tmp_path, capsys, done_0, done_1, largest):
    _, out, _ = judge(tmp_path, capsys, "timing", timing_log(), timing_log(done_0=done_0, done_1=done_1))
    assert out[0].startswith(f"tt_vdd_2.7: largest time change -0.50 % ({largest})")


@pytest.mark.parametrize("moves, largest", [({2: 0.0001, 1: -0.0003}, "-0.000300 V, -0.1862/64 LSB (row 1)"),
                                            ({2: -0.0003, 1: 0.0001}, "-0.000300 V, -0.1862/64 LSB (row 2)")])
def test_the_largest_trip_move_is_named_in_either_order(tmp_path, capsys, moves, largest):
    status, out, _ = judge(tmp_path, capsys, "metastable", metastable_log(), metastable_log(moves))
    assert status == 0
    assert out[0] == f"tt: largest trip move {largest}, codes equal"


def row_log(row, move=0.0):
    lines = [line for line in metastable_log({row: move}).splitlines() if not line.startswith("row ")
             or line.startswith(f"row {row}:")]
    return "\n".join(lines) + "\n"


def judge_row(tmp_path, capsys, row, before, after):
    bench = f"metastable{row}"
    write(tmp_path / "before", bench, before, point="tt")
    write(tmp_path / "after", bench, after, point="tt")
    status = compare_benches.main([bench, str(tmp_path / "before"), str(tmp_path / "after")])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("move, status", [(0.00161, 0), (-0.00162, 1)])
def test_the_bench_of_one_row_compares_that_row(tmp_path, capsys, move, status):
    found, out = judge_row(tmp_path, capsys, 3, row_log(3), row_log(3, move))
    assert found == status
    assert "(row 3)" in out[0]


@pytest.mark.parametrize("after", [metastable_log(), row_log(2)])
def test_the_bench_of_one_row_refuses_a_log_of_other_rows(tmp_path, capsys, after):
    status, out = judge_row(tmp_path, capsys, 3, row_log(3), after)
    assert status == 2 and out == []


def judge_moved(tmp_path, capsys, before, after, bench="timing"):
    write(tmp_path / "before", bench, before)
    write(tmp_path / "after", bench, after)
    status = compare_benches.main([bench, str(tmp_path / "before"), str(tmp_path / "after"), "--moved"])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("changes", [{"done_1": "44.000"}, {"done_0": "36.000"}, {"plates": "0.015"}])
def test_a_change_meant_to_move_the_times_leaves_times_and_plates_to_the_rows(tmp_path, capsys, changes):
    status, out = judge_moved(tmp_path, capsys, timing_log(), timing_log(**changes))
    assert status == 0 and out[-1] == "admitted"


@pytest.mark.parametrize("after", [timing_log(code_1="2"), timing_log().replace("codes_right = 1", "codes_right = 0")])
def test_a_change_meant_to_move_the_times_keeps_every_code(tmp_path, capsys, after):
    status, out = judge_moved(tmp_path, capsys, timing_log(), after)
    assert status == 1 and out[-1] == "not admitted"
    assert "codes changed" in out[0]


@pytest.mark.parametrize("before, after, alone", [
    (timing_log(), timing_log().replace("centre_1", "centre_7"), "centre_1, centre_7"),
    (timing_log().replace("centre_1", "centre_7"), timing_log(), "centre_1, centre_7")])
def test_a_conversion_of_one_run_alone_is_named_and_left_out(tmp_path, capsys, before, after, alone):
    status, out = judge_moved(tmp_path, capsys, before, after)
    assert status == 0
    assert out[0].endswith(f"codes equal, not compared ({alone})")


def test_runs_that_share_no_conversion_are_an_error(tmp_path, capsys):
    after = timing_log().replace("centre_0", "centre_8").replace("centre_1", "centre_9")
    status, out = judge_moved(tmp_path, capsys, timing_log(), after)
    assert status == 2 and out == []


def test_a_moved_comparison_of_another_bench_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        judge_moved(tmp_path, capsys, metastable_log(), metastable_log(), bench="metastable")
    assert stop.value.code == 2


def test_a_point_missing_after_is_an_error(tmp_path, capsys):
    write(tmp_path / "before", "timing", timing_log(), "ss_hot_vdd_3.6")
    status, _, error = judge(tmp_path, capsys, "timing", timing_log(), timing_log())
    assert status == 2
    assert "ss_hot_vdd_3.6" in error


@pytest.mark.parametrize("bench, name, text", [
    ("timing", "command.log", None),
    ("timing", "command.log", timing_log(done_1="4o.000")),
    ("timing", "command.log", timing_log().replace(", last bit settled 0.000 ns", "")),
    ("timing", "command.log", "gmin stepping: 0 of 2 operating points\n"),
    ("metastable", "command.log", metastable_log().replace("and 2.062924715 V", "and V")),
    ("metastable", "command.log", metastable_log().replace("row 0:", "row 7:")),
    ("metastable", "header.spice", ".temp 27\n"),
])
def test_a_broken_file_after_is_an_error(tmp_path, capsys, bench, name, text):
    log = timing_log() if bench == "timing" else metastable_log()
    path = write(tmp_path / "after", bench, log) / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    write(tmp_path / "before", bench, log)
    assert compare_benches.main([bench, str(tmp_path / "before"), str(tmp_path / "after")]) == 2
    assert str(path) in capsys.readouterr().err


def test_a_row_missing_is_an_error(tmp_path):
    (tmp_path / "command.log").write_text(metastable_log().replace("row 0:", "wrong code: row 0"))
    with pytest.raises(BenchError, match="no line for row 0"):
        compare_benches.read_metastable(tmp_path / "command.log")


def test_supplies_that_differ_are_an_error(tmp_path, capsys):
    write(tmp_path / "after", "metastable", metastable_log()).joinpath("header.spice").write_text(".param vdd=3.6\n")
    write(tmp_path / "before", "metastable", metastable_log())
    assert compare_benches.main(["metastable", str(tmp_path / "before"), str(tmp_path / "after")]) == 2
    assert "sets vdd 3.3" in capsys.readouterr().err


def track_log(first=0.0, second=0.0, settling="0.00087"):
    lines = [f"track_0: input 0.5 LSB, errors +0.00056 +0.00061 +0.00066 +0.00071 {0.00087 + first:+.5f} LSB",
             f"track_1: input 1.5 LSB, errors {0.00056 + second:+.5f} +0.00060 +0.00065 +0.00071 +0.00087 LSB",
             "largest error at 0.5 LSB in row 4", f"settling_lsb = {settling}", "settling_input_lsb = 0.5"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, status", [(0.00099, 0), (-0.00099, 0), (0.00101, 1), (-0.00101, 1)])
def test_a_track_error_may_move_under_a_thousandth_lsb(tmp_path, capsys, first, status):
    found, out, _ = judge(tmp_path, capsys, "track", track_log(), track_log(first=first))
    assert found == status
    assert "(track_0 row 4)" in out[0]


@pytest.mark.parametrize("first, second, largest", [(0.0002, -0.0004, "-0.00040 LSB (track_1 row 0)"),
                                                    (-0.0004, 0.0002, "-0.00040 LSB (track_0 row 4)")])
def test_the_largest_track_move_is_named_in_either_order(tmp_path, capsys, first, second, largest):
    status, out, _ = judge(tmp_path, capsys, "track", track_log(), track_log(first, second))
    assert status == 0
    assert out[0] == f"ss_hot: largest error move {largest}"


@pytest.mark.parametrize("text", [track_log().replace("+0.00060", "+0.0006O"), track_log().replace(" +0.00065", ""),
                                  track_log().replace("settling_lsb", "settled")])
def test_a_broken_track_log_is_an_error(tmp_path, capsys, text):
    status, _, error = judge(tmp_path, capsys, "track", track_log(), text)
    assert status == 2
    assert "command.log" in error


def offset_run(run, sample, volts):
    folder = run / "spec" / "offset" / sample
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"runs = 9\nva_transition = {volts:.9f}\n")


# 1/64 LSB at vdd = 2.7 is 1.3184 mV
@pytest.mark.parametrize("move, status", [(0.00131, 0), (-0.00131, 0), (0.00132, 1), (-0.00132, 1)])
def test_an_offset_sample_may_move_under_a_sixty_fourth_lsb(tmp_path, capsys, move, status):
    offset_run(tmp_path / "before", "tt_vdd_2.7_sample_1", 1.265)
    offset_run(tmp_path / "after", "tt_vdd_2.7_sample_1", 1.265 + move)
    assert compare_benches.main(["offset", str(tmp_path / "before"), str(tmp_path / "after")]) == status
    assert capsys.readouterr().out.splitlines()[-1] == ("not admitted" if status else "admitted")


@pytest.mark.parametrize("sample, log", [("tt_sample_1", "va_transition = 1.265\n"),
                                         ("tt_vdd_2.7_sample_1", "runs = 9\n"),
                                         ("tt_vdd_2.7_sample_1", "va_transition = 1.2b5\n")])
def test_a_sample_without_a_supply_or_a_transition_is_an_error(tmp_path, capsys, sample, log):
    offset_run(tmp_path / "before", sample, 1.265)
    offset_run(tmp_path / "after", sample, 1.265)
    (tmp_path / "after" / "spec" / "offset" / sample / "run.log").write_text(log)
    assert compare_benches.main(["offset", str(tmp_path / "before"), str(tmp_path / "after")]) == 2
    assert sample in capsys.readouterr().err
