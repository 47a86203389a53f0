import sys
import threading
import time
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
import metastable  # noqa: E402
import timing  # noqa: E402
import track  # noqa: E402
from conversion import BenchError, Conversion  # noqa: E402

VDD = 2.7


def finished(code, start, settle_ns=30.0, done_ns=32.0, strobe_ns=29.0, d0_input_ns=27.0, label="case"):
    """A conversion's measures as ngspice would print them, for a register that moved from start to code."""
    values = {"end_ns": done_ns + 0.5, "done_rise": done_ns * 1e-9, "strobe_rise": strobe_ns * 1e-9}
    if code & 1:
        values["d0_input_rise"] = d0_input_ns * 1e-9
    for bit in range(conversion.BITS):
        final, first = code >> bit & 1, start >> bit & 1
        values[f"d{bit}_final"] = VDD if final else 1e-6
        if final != first:
            values[f"d{bit}_up" if final else f"d{bit}_down"] = settle_ns * 1e-9
    return Conversion(label, 1.0, values)


def test_the_code_is_read_from_the_rails():
    assert conversion.code_of(finished(21, 10), VDD) == 21


def test_a_bit_between_the_rails_is_refused():
    case = finished(21, 10)
    case.values["d2_final"] = 0.5 * VDD
    with pytest.raises(BenchError, match="D2 ends at 0.500 VDD"):
        conversion.code_of(case, VDD)


def test_a_bit_just_inside_its_band_counts():
    case = finished(0, 31)
    case.values["d3_final"] = 0.0999 * VDD
    assert conversion.code_of(case, VDD) == 0
    case.values["d3_final"] = 0.1001 * VDD
    with pytest.raises(BenchError):
        conversion.code_of(case, VDD)


@pytest.mark.parametrize("first, second", [(30.0, 31.5), (31.5, 30.0)])
def test_the_last_bit_to_settle_sets_the_time(first, second):
    case = finished(3, 0)
    case.values["d0_up"], case.values["d1_up"] = first * 1e-9, second * 1e-9
    assert conversion.settled_ns(case, VDD) == pytest.approx(31.5)


def test_a_bit_that_never_left_its_band_counts_from_the_start():
    assert conversion.settled_ns(finished(5, 5), VDD) == 0.0
    case = finished(3, 0)
    del case.values["d1_up"]
    assert conversion.settled_ns(case, VDD) == pytest.approx(30.0)


def test_the_figures_of_one_conversion():
    found = conversion.figures(finished(21, 10, settle_ns=30.0, done_ns=32.0, strobe_ns=29.0, d0_input_ns=27.0), VDD)
    assert found["code"] == 21
    assert found["settled_ns"] == pytest.approx(30.0)
    assert found["done_margin_ns"] == pytest.approx(101.05 - 32.0)
    assert found["d0_setup_ns"] == pytest.approx(2.0)
    conversion.settling([found], 0.5)
    assert found["t_conv_ns"] == pytest.approx(30.0 - 1.05)
    assert found["code_lead_ns"] == pytest.approx(2.0)


def test_a_code_that_settles_after_done_gives_a_negative_lead():
    found = conversion.figures(finished(6, 9, settle_ns=32.001, done_ns=32.0), VDD)
    conversion.settling([found], 0.5)
    assert found["code_lead_ns"] == pytest.approx(-0.001)
    assert "d0_setup_ns" not in found


def test_done_after_the_clock_gives_a_negative_margin():
    found = conversion.figures(finished(6, 9, settle_ns=101.0, done_ns=101.06), VDD)
    assert found["done_margin_ns"] == pytest.approx(-0.01)


@pytest.mark.parametrize("settle, clock_to_output, settled", [(30.2, 1.5, 30.5), (30.7, 1.5, 30.7), (30.5, 1.2, 30.5)])
def test_the_code_settles_no_sooner_than_the_register_allows(settle, clock_to_output, settled):
    found = conversion.figures(finished(6, 9, settle_ns=settle, strobe_ns=29.0, done_ns=32.0), VDD)
    conversion.settling([found], clock_to_output)
    assert found["t_conv_ns"] == pytest.approx(settled - 1.05)
    assert found["code_lead_ns"] == pytest.approx(32.0 - settled)


def test_a_code_equal_to_the_register_start_takes_the_clock_to_output_time():
    found = conversion.figures(finished(31, 31, strobe_ns=29.4, done_ns=32.0), VDD)
    conversion.settling([found], 1.5)
    assert found["t_conv_ns"] == pytest.approx(29.4 + 1.5 - 1.05)


@pytest.mark.parametrize("clock_to_output", [0.0, -1.0, float("nan")])
def test_a_clock_to_output_time_that_is_not_positive_is_refused(clock_to_output):
    with pytest.raises(BenchError, match="clock-to-output"):
        conversion.settling([conversion.figures(finished(6, 9), VDD)], clock_to_output)


def test_a_conversion_without_done_is_refused():
    case = finished(6, 9)
    del case.values["done_rise"]
    with pytest.raises(BenchError, match="DONE did not rise"):
        conversion.figures(case, VDD)


def test_d0_at_one_without_its_input_rising_is_refused():
    case = finished(7, 8)
    del case.values["d0_input_rise"]
    with pytest.raises(BenchError, match="D0 is 1"):
        conversion.figures(case, VDD)


def test_missing_or_garbled_measures_are_refused():
    with pytest.raises(BenchError, match="no end_ns"):
        conversion.read_values("d0_final = 1\n", "case")
    with pytest.raises(BenchError, match="not a number"):
        conversion.read_values("end_ns = 3.2.1\n", "case")


def test_inner_nodes_are_named_for_both_netlists():
    assert conversion.node("xdut.xtiming.xbit4.s", True) == "xdut.xtiming.xbit4.s"
    assert conversion.node("xdut.xtiming.xbit4.s", False) == "xdut.xtiming_xbit4_s"


def test_a_netlist_without_the_converter_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ctl_timing A\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit ctl_adc5"):
        conversion.is_hierarchical(path)
    with pytest.raises(BenchError):
        conversion.is_hierarchical(tmp_path / "missing.spice")


@pytest.mark.parametrize("start, complement", [(31, 0), (18, 13), (21, 10)])
def test_the_timing_inputs(start, complement):
    found = timing.cases(VDD, start)
    labels = [label for label, _, _ in found]
    assert labels[:6] == ["below_16", "above_16", "below_1", "above_1", "eighth_below_11", "eighth_below_6"]
    assert labels[6:] == [f"centre_{code}" for code in dict.fromkeys([9, 10, complement])]
    beside = {label: (lsb, right) for label, lsb, right in found}
    assert beside["below_16"] == (16 - Fraction(1, 64), {15, 16})
    assert beside["above_1"] == (1 + Fraction(1, 64), {0, 1})
    assert beside["eighth_below_11"] == (11 - Fraction(1, 8), {10, 11})
    assert beside[f"centre_{complement}"] == (Fraction(2 * complement + 1, 2), {complement})


def node_set(tmp_path, levels):
    path = tmp_path / "start.nodeset"
    path.write_text("".join(f".nodeset v(d{bit})={level}\n" for bit, level in levels.items()) + ".nodeset v(vin)=1.35\n")
    return path


@pytest.mark.parametrize("levels, word", [({0: 2.7, 1: 0.0, 2: 2.7, 3: 0.0, 4: 1e-9}, 5),
                                         ({0: 1e-9, 1: 2.7, 2: 0.0, 3: 2.7, 4: 2.7}, 26)])
def test_the_start_word_is_read_from_the_node_set(tmp_path, levels, word):
    assert timing.start_word(node_set(tmp_path, levels), VDD) == word


def test_a_start_word_off_the_rails_or_missing_is_refused(tmp_path):
    levels = {0: 2.7, 1: 0.0, 2: 2.7, 3: 0.0, 4: 0.0}
    with pytest.raises(BenchError, match="D3 starts at 0.500 VDD"):
        timing.start_word(node_set(tmp_path, {**levels, 3: 1.35}), VDD)
    del levels[2]
    with pytest.raises(BenchError, match="0 voltages of D2"):
        timing.start_word(node_set(tmp_path, levels), VDD)
    with pytest.raises(BenchError, match="No such file"):
        timing.start_word(tmp_path / "missing.nodeset", VDD)


def result(label, settled, margin=50.0, done=32.0, setup=None, code=3, right=(3,), strobe=29.0, plates=0.001):
    found = {"code": code, "strobe_ns": strobe, "settled_ns": settled, "done_ns": done, "done_margin_ns": margin,
             "plates_error_lsb": plates}
    if setup is not None:
        found["d0_setup_ns"] = setup
    return (label, Fraction(1), set(right), found)


@pytest.mark.parametrize("order", [1, -1])
def test_the_timing_figures_take_the_worst_of_every_input(order):
    results = [result("a", 31.05, margin=60.0, done=32.55, setup=0.9, plates=0.002),
               result("b", 32.05, margin=59.0, done=33.25, setup=1.1, plates=0.001)]
    values, worst, wrong = timing.judge(results[::order], 0.3, 0.5)
    assert values == pytest.approx({"t_conv_ns": 31.0, "done_margin_ns": 59.0, "code_lead_ns": 1.2, "d0_setup_ns": 0.9,
                                    "register_setup_ns": 0.3, "d0_slack_ns": 0.6, "codes_right": 1,
                                    "clock_to_output_ns": 0.5, "plates_error_lsb": 0.002})
    assert worst[0] == "b" and not wrong


def test_one_wrong_code_clears_codes_right():
    values, _, wrong = timing.judge([result("a", 30.0, setup=1.0), result("b", 30.0, code=5, right=(3, 4))], 0.3, 0.5)
    assert values["codes_right"] == 0 and [w[0] for w in wrong] == ["b"]


def test_a_wrong_code_refuses_t_conv():
    _, _, wrong = timing.judge([result("a", 30.0, setup=1.0), result("b", 30.0, code=5, right=(3, 4))], 0.3, 0.5)
    with pytest.raises(BenchError, match="1 conversions gave a code"):
        timing.refuse_wrong(wrong)
    timing.refuse_wrong([])


def test_timing_without_any_d0_setup_or_any_run_is_refused():
    with pytest.raises(BenchError, match="setup of D0"):
        timing.judge([result("a", 30.0)], 0.3, 0.5)
    with pytest.raises(BenchError, match="no conversion"):
        timing.judge([], 0.3, 0.5)


def test_timing_without_any_plate_settling_is_refused():
    one = result("a", 30.0, setup=1.0)
    del one[3]["plates_error_lsb"]
    with pytest.raises(BenchError, match="plates at a strobe"):
        timing.judge([one], 0.3, 0.5)


@pytest.mark.parametrize("code, rows", [(0, (0.0, 0.0, 0.0, 0.0)), (31, (VDD, VDD, VDD, VDD)), (10, (VDD, 0.0, VDD, 0.0))])
def test_the_plate_error_is_read_against_each_rail_in_lsb_at_p(code, rows):
    case = stamped()
    for row, rail in enumerate(rows):
        case.values[f"plates{row}_at_strobe"] = rail
    assert timing.plate_error_lsb(case, code, VDD) == 0.0
    case.values["plates3_at_strobe"] = rows[3] + VDD / 1024
    assert timing.plate_error_lsb(case, code, VDD) == pytest.approx(1 / 64)
    case.values["plates0_at_strobe"] = rows[0] - VDD / 32
    assert timing.plate_error_lsb(case, code, VDD) == pytest.approx(1 / 16)


def test_a_plate_not_read_is_refused():
    case = stamped()
    with pytest.raises(BenchError, match="bit 1 in row 0"):
        timing.plate_error_lsb(case, 0, VDD)


def test_a_d0_margin_just_short_of_the_setup_time_gives_negative_slack():
    values, _, _ = timing.judge([result("a", 30.0, setup=0.299)], 0.3, 0.5)
    assert values["d0_slack_ns"] == pytest.approx(-0.001)


def test_a_netlist_without_the_register_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "EXTRACTED_TIMING", tmp_path / "extracted" / "ctl_timing.spice")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ctl_adc5 VIN\n.ends\n")
    with pytest.raises(BenchError, match="make build/extracted/ctl_timing.spice"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", path)


def test_the_register_figures_are_read_once_each(tmp_path):
    assert conversion.read_one("setup_ns = 0.25\nclock_to_output_ns = 0.7\n", "setup_ns", tmp_path) == 0.25
    with pytest.raises(BenchError, match="2 setup_ns lines"):
        conversion.read_one("setup_ns = 0.25\nsetup_ns = 0.3\n", "setup_ns", tmp_path)
    with pytest.raises(BenchError, match="0 clock_to_output_ns lines"):
        conversion.read_one("setup_ns = 0.25\n", "clock_to_output_ns", tmp_path)
    with pytest.raises(BenchError, match="not a number"):
        conversion.read_one("setup_ns = abc\n", "setup_ns", tmp_path)


def quantizer(trip, wrong_at=None):
    """A stand-in converter whose code steps from 16 to 17 at trip volts."""
    calls = []

    def convert(label, volts, codes):
        calls.append(volts)
        if wrong_at is not None and len(calls) == wrong_at:
            return 8
        return codes[1] if volts > trip else codes[0]

    return convert, calls


def test_the_bisection_ends_within_its_resolution_about_the_trip():
    model = float(metastable.transition(VDD, 17).voltage)
    convert, calls = quantizer(model + 1.234e-3)
    lower, upper, widenings, runs, wrong = metastable.search(0, 17, VDD, convert)
    assert lower < model + 1.234e-3 <= upper
    assert upper - lower <= metastable.RESOLUTION_V
    assert widenings == 0 and not wrong and runs == len(calls)


@pytest.mark.parametrize("shift_lsb", [0.2, -0.2])
def test_a_trip_outside_the_bracket_widens_it_and_is_counted(shift_lsb):
    model = float(metastable.transition(VDD, 17).voltage)
    trip = model + shift_lsb * VDD / 32
    lower, upper, widenings, _, _ = metastable.search(0, 17, VDD, quantizer(trip)[0])
    assert widenings == 1 and lower < trip <= upper


def test_a_trip_beyond_every_widening_is_refused():
    model = float(metastable.transition(VDD, 17).voltage)
    with pytest.raises(BenchError, match="widenings"):
        metastable.search(0, 17, VDD, quantizer(model + 2 * VDD / 32)[0])


def test_a_code_off_by_more_than_one_is_listed():
    model = float(metastable.transition(VDD, 17).voltage)
    *_, wrong = metastable.search(0, 17, VDD, quantizer(model, wrong_at=3)[0])
    assert len(wrong) == 1 and wrong[0][1] == 8


def test_a_bench_run_bisects_the_rows_that_its_command_names():
    assert metastable.rows_of(["4"]) == [4]
    assert metastable.rows_of(["0", "3"]) == [0, 3]


@pytest.mark.parametrize("arguments, message", [([], "name the rows"), (["5"], "no row"), (["x"], "no row"),
                                                (["-1"], "no row"), (["2", "2"], "named twice")])
def test_a_missing_unknown_or_repeated_row_is_refused(arguments, message):
    with pytest.raises(BenchError, match=message):
        metastable.rows_of(arguments)


def tracked(errors_lsb, start=0.0):
    values = {"track_end": 111e-9, "plates_start": start}
    volts = 1.0
    for row, error in enumerate(errors_lsb):
        values[f"plates{row}"] = volts - error * VDD / 32
    return Conversion("track", volts, values)


def test_the_track_error_of_every_row():
    assert track.errors(tracked([0.01, -0.002, 0, 0, 0.003]), VDD) == pytest.approx([0.01, -0.002, 0, 0, 0.003])


def test_plates_that_do_not_start_at_vss_are_refused():
    lsb = VDD / 32
    assert track.errors(tracked([0] * 5, start=-0.249 * lsb), VDD)
    with pytest.raises(BenchError, match="not at VSS"):
        track.errors(tracked([0] * 5, start=0.251 * lsb), VDD)


def test_a_missing_plate_measure_is_refused():
    case = tracked([0] * 5)
    del case.values["plates3"]
    with pytest.raises(BenchError, match="plates3"):
        track.errors(case, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_track_error_by_size_is_picked(order):
    found = [("a", 3.5, [0.001, -0.02, 0, 0, 0]), ("b", 20.5, [0.0, 0.0, 0.015, 0, 0])]
    assert track.worst(found[::order]) == ("a", 3.5, 1, -0.02)


def stamped():
    times = {"hold_rise": 4.6, "strobe4_rise": 7.4, "valid4_rise": 9.0, "strobe3_rise": 11.6, "valid3_rise": 13.0,
             "strobe2_rise": 15.9, "valid2_rise": 17.5, "strobe1_rise": 20.4, "valid1_rise": 22.0,
             "strobe0_rise": 25.0, "valid0_rise": 27.2, "done_rise": 32.3, "plate_settled": 10.5}
    return Conversion("case", 1.0, {name: value * 1e-9 for name, value in times.items()})


def test_the_shares_of_one_conversion():
    parts = timing.shares(stamped())
    assert parts["CLK fall to HOLD"] == pytest.approx(4.6 - 1.05)
    assert parts["decision of row 3"] == pytest.approx(13.0 - 11.6)
    assert parts["VALID4 to STROBE3"] == pytest.approx(11.6 - 9.0)
    assert parts["VALID0 to DONE"] == pytest.approx(32.3 - 27.2)
    assert parts[timing.PLATES] == pytest.approx(1.5)
    assert "VALID0 to STROBE-1" not in parts


def test_shares_without_a_strobe_are_refused():
    case = stamped()
    del case.values["strobe2_rise"]
    with pytest.raises(BenchError, match="strobe2_rise"):
        timing.shares(case)


def test_the_decision_time_of_a_row():
    assert metastable.decision_ns(stamped(), 3) == pytest.approx(13.0 - 11.6)
    case = stamped()
    del case.values["valid1_rise"]
    with pytest.raises(BenchError, match="valid1_rise"):
        metastable.decision_ns(case, 1)


def shell_ngspice(tmp_path, monkeypatch, body):
    """A shell script of body on PATH in place of the simulator, and a netlist that holds the converter."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctl_adc5 VIN\n.ends\n.subckt ctl_timing A\n.ends\n")
    return netlist


def stub_ngspice(tmp_path, monkeypatch, text, status=0):
    """An ngspice that echoes the deck's conversion labels, prints text and exits with status."""
    return shell_ngspice(tmp_path, monkeypatch,
                         f"sed -n 's/^echo //p' \"$2\"\ncat <<'END'\n{text}\nEND\nexit {status}\n")


def printed(code=5):
    lines = ["end_ns = 33.0"] + [f"d{bit}_final = {VDD if code >> bit & 1 else 0.0}" for bit in range(5)]
    return "\n".join(lines)


def test_a_run_reads_what_ngspice_prints(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, printed(5))
    case = conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    assert conversion.code_of(case, VDD) == 5
    assert (tmp_path / "case.sp").read_text().count("stop when v(done)") == 1


def test_a_run_gives_its_step_cap_and_its_node_set(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, printed(5))
    conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0,
                   tmp_path / "start.nodeset")
    deck = (tmp_path / "case.sp").read_text()
    assert "\ntran 0.1n 110.0n 0 0.1n\n" in deck
    assert f'.include "{tmp_path / "start.nodeset"}"\n.control' in deck
    assert "method" not in deck


def test_a_run_takes_its_bench_s_cap_and_integration(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, printed(5))
    conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, track.STOP_NS,
                   max_step_ns=track.MAX_STEP_NS, method=track.METHOD)
    deck = (tmp_path / "case.sp").read_text()
    assert f"\ntran 0.1n {track.STOP_NS}n 0 1n\n" in deck
    assert "\n.options method=gear\n.control\n" in deck


def test_a_run_without_a_node_set_includes_none(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, printed(5))
    conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    assert "nodeset" not in (tmp_path / "case.sp").read_text()


def test_a_start_by_gmin_stepping_is_counted(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, "Note: Starting dynamic gmin stepping\n" + printed(5))
    stepped = conversion.run(Conversion("stepped", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    assert stepped.stepped
    plain = Conversion("plain", 1.0)
    assert conversion.stepping([stepped, plain]) == "gmin stepping: 1 of 2 operating points"


WRNODEV = """* Intermediate Transient Solution
* Circuit: * ctl_adc5 conversion start
* Recorded at simulation time: 0
.ic v(vdd) = 2.7
.ic v(xdut.xslice0_p) = 2.699999e+00
.ic v(xdut.one0) = -1.5e-06
"""


def node_voltage_ngspice(tmp_path, monkeypatch, written):
    """An ngspice that writes written to the file that the deck's wrnodev names, or nothing if None."""
    write = "" if written is None else f"cat > \"$target\" <<'END'\n{written}END\n"
    return shell_ngspice(tmp_path, monkeypatch, "target=$(sed -n 's/^wrnodev //p' \"$2\")\n" + write + "echo done\n")


def test_the_node_set_takes_every_node_voltage_of_the_operating_point(tmp_path, monkeypatch):
    netlist = node_voltage_ngspice(tmp_path, monkeypatch, WRNODEV)
    path, cpu_s = conversion.start_point(tmp_path, tmp_path / "header.spice", netlist, VDD, 1.35)
    assert path.read_text() == (".nodeset v(vdd)=2.7\n.nodeset v(xdut.xslice0_p)=2.699999e+00\n"
                                ".nodeset v(xdut.one0)=-1.5e-06\n")
    assert cpu_s >= 0
    deck = (tmp_path / "start.sp").read_text()
    assert "Vsource SOURCE 0 1.35\n" in deck
    assert "\nop\nwrnodev " in deck and "tran" not in deck


def test_the_node_voltages_reach_a_folder_whose_name_has_capitals(tmp_path, monkeypatch):
    # the stand-in lowers the case of the file name as ngspice does
    write = f"cat > \"$target\" <<'END'\n{WRNODEV}END\n"
    netlist = shell_ngspice(tmp_path, monkeypatch,
                            "target=$(sed -n 's/^wrnodev //p' \"$2\" | tr A-Z a-z)\n" + write + "echo done\n")
    folder = tmp_path / "Point"
    folder.mkdir()
    path, _ = conversion.start_point(folder, tmp_path / "header.spice", netlist, VDD, 1.35)
    assert path.read_text().startswith(".nodeset v(vdd)=2.7\n")


def test_an_operating_point_that_writes_no_voltages_is_refused(tmp_path, monkeypatch):
    netlist = node_voltage_ngspice(tmp_path, monkeypatch, None)
    with pytest.raises(BenchError, match="wrote no node voltages"):
        conversion.start_point(tmp_path, tmp_path / "header.spice", netlist, VDD, 1.35)


@pytest.mark.parametrize("text, message", [
    (".ic v(vdd) = 2.7\n.ic v(p) 2.7\n", "not a node voltage"),
    (".ic v(vdd) = high\n", "not a number"),
    (".ic v(vdd) = nan\n", "not finite"),
    ("* Intermediate Transient Solution\n", "holds no node voltage"),
    ("", "holds no node voltage"),
])
def test_garbled_node_voltages_are_refused(text, message):
    with pytest.raises(BenchError, match=message):
        conversion.node_set_lines(text)


def test_a_start_by_the_transient_fallback_is_refused(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, "Transient op finished\n" + printed())
    with pytest.raises(BenchError, match="transient fallback"):
        conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)


@pytest.mark.parametrize("text, status, message", [
    ("Error: singular matrix", 0, "singular matrix"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.98e-08\ntran simulation(s) aborted", 0, "aborted"),
    ("", 1, "exited with 1"),
])
def test_a_failed_simulation_is_refused(tmp_path, monkeypatch, text, status, message):
    netlist = stub_ngspice(tmp_path, monkeypatch, text + "\n" + printed(), status)
    with pytest.raises(BenchError, match=message):
        conversion.run(Conversion("case", 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)


@pytest.mark.parametrize("seconds", [[2.0, 5.0], [5.0, 2.0]])
def test_the_cost_line_gives_the_total_mean_and_most(seconds):
    assert conversion.cost(seconds, "runs") == "cost: 2 runs, 7.0 CPU-s, 3.50 CPU-s each, 5.00 at most"


def test_a_cost_line_without_runs_is_refused():
    with pytest.raises(BenchError, match="no run"):
        conversion.cost([], "runs")


def test_the_register_search_reads_both_figures(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, "setup_ns = 0.286\nclock_to_output_ns = 1.19")
    assert conversion.register_timing(tmp_path, tmp_path / "header.spice", netlist) == (0.286, 1.19)


def test_a_register_search_that_fails_is_refused(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, "error: D4 missed ONE4 arriving 2 ns before ZERO0", status=1)
    with pytest.raises(BenchError, match="setup search: ngspice exited with 1"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", netlist)


def extracted(tmp_path, monkeypatch, text=".subckt ctl_timing CLK VDD VSS\n.ends ctl_timing\n"):
    """signoff's extraction of ctl_timing in a folder of the test's own, in place of the build folder."""
    path = tmp_path / "extracted" / "ctl_timing.spice"
    path.parent.mkdir()
    path.write_text(text)
    monkeypatch.setattr(conversion, "EXTRACTED_TIMING", path)
    return path


def flat(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* ctl_adc5, extracted by Magic\n.subckt ctl_adc5 VIN CLK VDD VSS\n.ends ctl_adc5\n")
    return path


def test_a_flat_converter_takes_the_register_from_the_extracted_timing_cell(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, "setup_ns = 0.392\nclock_to_output_ns = 0.871")
    cells = extracted(tmp_path, monkeypatch)
    netlist = flat(tmp_path)
    assert conversion.register_timing(tmp_path, tmp_path / "header.spice", netlist) == (0.392, 0.871)
    deck = (tmp_path / "register.sp").read_text()
    assert f'.include "{cells}"' in deck and str(netlist) not in deck
    assert ".ic v(xdut.xbit4_s)" in deck and "v(xdut.ck)" in deck


def test_a_hierarchical_converter_keeps_its_own_register(tmp_path, monkeypatch):
    netlist = stub_ngspice(tmp_path, monkeypatch, "setup_ns = 0.184\nclock_to_output_ns = 0.702")
    cells = extracted(tmp_path, monkeypatch)
    assert conversion.register_timing(tmp_path, tmp_path / "header.spice", netlist) == (0.184, 0.702)
    deck = (tmp_path / "register.sp").read_text()
    assert f'.include "{netlist}"' in deck and str(cells) not in deck
    assert ".ic v(xdut.xbit4.s)" in deck


def test_a_flat_converter_without_the_extracted_timing_cell_is_refused(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, "setup_ns = 0.392\nclock_to_output_ns = 0.871")
    monkeypatch.setattr(conversion, "EXTRACTED_TIMING", tmp_path / "extracted" / "ctl_timing.spice")
    with pytest.raises(BenchError, match="is flat.*No such file.*make build/extracted/ctl_timing.spice"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", flat(tmp_path))
    assert not (tmp_path / "register.sp").exists()


@pytest.mark.parametrize("text", [
    "",
    "* .subckt ctl_timing CLK VDD VSS\n",
    ".subckt ctl_timing_old CLK VDD VSS\n.ends\n",
    ".subckt ctl_slice0 VIN VDD VSS\n.ends\n",
])
def test_an_extracted_file_without_the_timing_cell_is_refused(tmp_path, monkeypatch, text):
    stub_ngspice(tmp_path, monkeypatch, "setup_ns = 0.392\nclock_to_output_ns = 0.871")
    extracted(tmp_path, monkeypatch, text)
    with pytest.raises(BenchError, match="no subcircuit ctl_timing; make build/extracted/ctl_timing.spice"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", flat(tmp_path))


def test_a_register_netlist_without_the_converter_is_refused(tmp_path, monkeypatch):
    extracted(tmp_path, monkeypatch)
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ctl_timing CLK VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit ctl_adc5"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", path)


def test_a_register_start_on_a_missing_node_is_refused(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, "Warning : IC on non-existent node - xdut.xbit4.s, ignored\n"
                 "setup_ns = 0.392\nclock_to_output_ns = 0.871")
    extracted(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="start of a node"):
        conversion.register_timing(tmp_path, tmp_path / "header.spice", flat(tmp_path))


# ONE4 crosses VDD/2 at 10.1 ns + arrival x 10 ps and the stand-in's strobe at 10.1 ns, so the last arrival that
# captures, edge - 1, gives a setup time of (1 - edge) x 10 ps
STAND_IN = ROOT / "tests" / "cases" / "register" / "stand_in_timing.spice"
STAND_IN_SETUP_NS = 0.51


def setup_search(tmp_path, monkeypatch, edge=-50, window=0, high=1.0, low=0.0):
    """The register's setup search, run by ngspice on the stand-in for ctl_timing."""
    extracted(tmp_path, monkeypatch, STAND_IN.read_text())
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=2.7 edge={edge} window={window} high={high} low={low}\n")
    return conversion.register_timing(tmp_path, header, flat(tmp_path))


def undecided(tmp_path):
    text = (tmp_path / "register.log").read_text()
    return [int(line.split()[3]) for line in text.splitlines() if line.startswith("run ") and "undecided" in line]


def test_setup_found_at_a_clean_edge(tmp_path, monkeypatch):
    setup, _ = setup_search(tmp_path, monkeypatch)
    assert setup == pytest.approx(STAND_IN_SETUP_NS, abs=1e-3)
    assert not undecided(tmp_path)


def test_an_arrival_left_between_the_rails_counts_as_missed(tmp_path, monkeypatch):
    setup, _ = setup_search(tmp_path, monkeypatch, window=3)
    assert setup == pytest.approx(STAND_IN_SETUP_NS, abs=1e-3)
    found = undecided(tmp_path)
    assert found and all(-50 <= arrival < -47 for arrival in found)


def test_a_capture_just_above_ninety_percent_counts(tmp_path, monkeypatch):
    setup, _ = setup_search(tmp_path, monkeypatch, high=0.91)
    assert setup == pytest.approx(STAND_IN_SETUP_NS, abs=1e-3)


def test_a_capture_just_below_ninety_percent_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        setup_search(tmp_path, monkeypatch, high=0.89)
    assert "error: D4 missed ONE4 arriving 2 ns before ZERO0" in (tmp_path / "register.log").read_text()


def test_an_early_end_left_between_the_rails_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        setup_search(tmp_path, monkeypatch, edge=-200, window=5)
    assert undecided(tmp_path) == [-200]
    assert "error: D4 missed ONE4 arriving 2 ns before ZERO0" in (tmp_path / "register.log").read_text()


def test_a_register_that_takes_the_late_end_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="exited with 1"):
        setup_search(tmp_path, monkeypatch, edge=400)
    assert "error: D4 took ONE4 arriving 3 ns after ZERO0" in (tmp_path / "register.log").read_text()


def test_the_converter_benches_probe_the_flat_names_of_the_extraction():
    assert conversion.node(conversion.STROBE, False) == "xdut.xtiming_ck"
    assert conversion.node(conversion.D0_INPUT, False) == "xdut.one0"
    assert conversion.node("xdut.xslice3.b4", False) == "xdut.xslice3_b4"
    assert conversion.node(track.PLATES.format(row=2), False) == "xdut.xslice2_ba"
    assert conversion.node(track.PLATES.format(row=2), True) == "xdut.xslice2.ba"


def busy_ngspice(tmp_path, monkeypatch, text):
    """An ngspice that counts to a fixed number, a set amount of CPU work, before it prints text."""
    return shell_ngspice(tmp_path, monkeypatch, "i=0\nwhile [ $i -lt 300000 ]; do i=$((i + 1)); done\n"
                                                f"sed -n 's/^echo //p' \"$2\"\ncat <<'END'\n{text}\nEND\n")


def test_a_run_counts_the_cpu_time_of_its_own_process_alone(tmp_path, monkeypatch):
    netlist = busy_ngspice(tmp_path, monkeypatch, printed(5))

    def convert(label):
        return conversion.run(Conversion(label, 1.0), VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)

    alone = convert("alone").cpu_s
    assert alone > 0.05
    for case in conversion.in_parallel(convert, ["first", "second", "third"]):
        # a count of all children would give each run up to three runs' work
        assert 0.5 * alone < case.cpu_s < 1.8 * alone, case.label


def test_parallel_work_keeps_the_order_of_its_items():
    delays = [0.3, 0.0, 0.15, 0.05]
    assert conversion.in_parallel(lambda d: (time.sleep(d), d)[1], delays) == delays


def test_parallel_work_keeps_to_the_worker_count(monkeypatch):
    monkeypatch.setattr(conversion, "WORKERS", 2)
    running, most, lock = [0], [0], threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return item

    assert conversion.in_parallel(work, range(6)) == list(range(6))
    assert most[0] == 2


def test_parallel_work_raises_an_error_after_every_call_has_ended():
    ended = []

    def work(item):
        time.sleep(0.1 if item else 0.0)
        ended.append(item)
        if item == 0:
            raise BenchError("first item failed")
        return item

    with pytest.raises(BenchError, match="first item failed"):
        conversion.in_parallel(work, [0, 1, 2])
    assert sorted(ended) == [0, 1, 2]


def test_the_track_plates_are_read_as_clk_starts_to_fall():
    lines = track.measures(VDD, True)
    plates = [line for line in lines if line.startswith("meas tran plates") and "WHEN" in line]
    assert len(plates) == 5
    level = f"{VDD * 0.99:.6g}"
    assert all(f"WHEN v(clk)={level} FALL=1" in line for line in plates + [lines[0]])


BATCH_NGSPICE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
for label in re.findall(r"^echo begin conversion (\\S+)$", deck, re.M):
    code = int(label.split("_")[1])
    print(f"begin conversion {{label}}")
    if code == 6:
        print("Note: Starting dynamic gmin stepping")
    print("end_ns = 33.0")
    for bit in range(5):
        print(f"d{{bit}}_final = {{{vdd} if code >> bit & 1 else 0.0}}")
"""


def batch_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints the code in each conversion's label as its result, and gmin stepping for code 6."""
    netlist = shell_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text(BATCH_NGSPICE.format(python=sys.executable, vdd=VDD))
    return netlist


def test_one_run_takes_several_conversions_each_from_its_own_input(tmp_path, monkeypatch):
    netlist = batch_ngspice(tmp_path, monkeypatch)
    cases = [Conversion(f"case_{code}", code * 0.1) for code in (3, 6, 29)]
    found, cpu_s = conversion.run_all(cases, VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    assert [conversion.code_of(case, VDD) for case in found] == [3, 6, 29]
    assert [case.stepped for case in found] == [False, True, False]
    assert sum(case.cpu_s for case in found) == pytest.approx(cpu_s)
    deck = (tmp_path / "case_3.sp").read_text()
    assert "Vsource SOURCE 0 0.3\n" in deck
    assert deck.count("stop when v(done)") == 1 and deck.count("\ntran ") == 3
    assert "\ndestroy all\nalter vsource dc=0.6\necho begin conversion case_6\ntran " in deck
    assert "\nalter vsource dc=2.9\necho begin conversion case_29\n" in deck


@pytest.mark.parametrize("labels, message", [(["case_1", "case_2"], "not case_1, case_2, case_3"),
                                             (["case_2", "case_1", "case_3"], "began case_2, case_1, case_3"),
                                             ([], "began no conversion")])
def test_a_run_that_misses_or_reorders_a_conversion_is_refused(labels, message):
    text = "".join(f"begin conversion {label}\nend_ns = 1\n" for label in labels)
    cases = [Conversion(f"case_{index}", 1.0) for index in (1, 2, 3)]
    with pytest.raises(BenchError, match=message):
        conversion.parts_of(text, cases)


def test_conversions_are_dealt_into_runs_in_turn():
    assert conversion.batches(list(range(7)), 3) == [[0, 3, 6], [1, 4], [2, 5]]
    assert conversion.batches([0, 1], 3) == [[0], [1]]
    with pytest.raises(BenchError):
        conversion.batches([0, 1], 0)


PIPE_NGSPICE = """#!{python}
import sys, time
volts, commands = 0.0, open("commands.txt", "w")
for line in sys.stdin:
    line = line.strip()
    commands.write(line + "\\n")
    commands.flush()
    print(f"ngspice 1 -> {{line}}", flush=True)
    if line.startswith("alter vsource dc="):
        volts = float(line.split("=")[1])
    elif line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("tran "):
        code = int(round(volts * 10))
        if code == {die}:
            sys.exit(3)
        if code == {hang}:
            time.sleep(30)
        if code == {error}:
            print("Error: no such vector", flush=True)
        print("done_rise = 3.3e-08")
        print("end_ns = 33.0")
        for bit in range(5):
            print(f"d{{bit}}_final = {{{vdd} if code >> bit & 1 else 0.0}}", flush=True)
    elif line == "quit":
        sys.exit(0)
"""


def pipe_ngspice(tmp_path, monkeypatch, die=-1, hang=-1, error=-1):
    """An ngspice in pipe mode that gives code 10 * VIN for each transient, and dies, hangs or errs at one code."""
    netlist = shell_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text(PIPE_NGSPICE.format(python=sys.executable, vdd=VDD, die=die,
                                                                  hang=hang, error=error))
    return netlist


def test_a_session_runs_conversions_one_after_another_on_one_process(tmp_path, monkeypatch):
    netlist = pipe_ngspice(tmp_path, monkeypatch)
    session = conversion.Session("row4", VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0,
                                 tmp_path / "start.nodeset")
    first = session.convert(Conversion("row4_1", 0.7))
    second = session.convert(Conversion("row4_2", 1.2))
    assert session.close() >= 0
    assert [conversion.code_of(case, VDD) for case in (first, second)] == [7, 12]
    deck = (tmp_path / "row4.sp").read_text()
    assert f'.include "{tmp_path / "start.nodeset"}"\n.end\n' in deck and ".control" not in deck
    commands = (tmp_path / "commands.txt").read_text().split("\n")
    assert commands[:3] == ["set num_threads=1", "stop when v(done) > 2.43", "alter vsource dc=0.7"]
    assert commands.count("destroy all") == 1
    assert commands[commands.index("alter vsource dc=1.2") - 1] == "destroy all"
    assert commands[-2:] == ["quit", ""]
    assert "begin conversion row4_2 ended" in (tmp_path / "row4.log").read_text()


@pytest.mark.parametrize("fault, message", [({"die": 12}, "ended in the conversion"),
                                            ({"error": 12}, "no such vector")])
def test_a_session_that_dies_or_errs_in_a_conversion_is_refused(tmp_path, monkeypatch, fault, message):
    netlist = pipe_ngspice(tmp_path, monkeypatch, **fault)
    session = conversion.Session("row4", VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    session.convert(Conversion("row4_1", 0.7))
    with pytest.raises(BenchError, match=message):
        session.convert(Conversion("row4_2", 1.2))
    session.process.kill()


def test_a_failed_conversion_in_a_session_keeps_its_own_error(tmp_path, monkeypatch):
    netlist = pipe_ngspice(tmp_path, monkeypatch, die=12)
    session = conversion.Session("row4", VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)

    def work():
        session.convert(Conversion("row4_1", 0.7))
        session.convert(Conversion("row4_2", 1.2))

    with pytest.raises(BenchError, match="row4_2: ngspice ended in the conversion"):
        conversion.within(session, work)
    assert session.process.poll() is not None


def test_a_session_that_hangs_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "TIME_OUT_S", 1)
    netlist = pipe_ngspice(tmp_path, monkeypatch, hang=7)
    session = conversion.Session("row4", VDD, tmp_path, tmp_path / "header.spice", netlist, 110.0)
    with pytest.raises(BenchError, match="ran past"):
        session.convert(Conversion("row4_1", 0.7))
