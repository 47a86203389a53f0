import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from molcap import LayoutError, rules
from molcap.guard_ring import guard_ring
from molcap.route import box
from molcap.tech import deck_rule


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


def tie(cell, x, y):
    box(cell, "Activ", x, y, x + 1.0, y + 1.0)
    box(cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def named(found, rule):
    return [violation for violation in found if violation.rule == rule]


def test_rule_values_match_the_plan():
    plan = {
        "LU_b": 20.0, "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
        "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0,
        "TM2_bR": 5.0, "TM2_bR_w": 5.0, "TM2_bR_cr": 50.0,
    }
    assert {key: deck_rule(key) for key in plan} == plan
    assert len(rules.spacing_rules()) == 11


@pytest.mark.parametrize("gap, flagged", [(19.9, False), (20.1, True)])
def test_latch_up_reach(cell, gap, flagged):
    tie(cell, 0.0, 0.0)
    box(cell, "Activ", gap, 0.0, 1.0 + gap, 1.0)
    found = rules.latch_up(cell)
    assert bool(found) == flagged
    if flagged:
        assert found[0].figure == pytest.approx(gap, abs=1e-3)
        assert found[0].x == pytest.approx(1.0 + gap)


@pytest.mark.parametrize("step, flagged", [(14.0, False), (15.0, True)])
def test_latch_up_measures_the_diagonal(cell, step, flagged):
    # a corner 14 um across and up lies 19.80 um away, one 15 um across and up 21.21 um
    tie(cell, 0.0, 0.0)
    box(cell, "Activ", step, step, 1.0 + step, 1.0 + step)
    found = rules.latch_up(cell)
    assert bool(found) == flagged
    if flagged:
        assert found[0].figure == pytest.approx(math.hypot(step, step), abs=1e-3)


def test_latch_up_inside_a_large_ring(cell):
    guard_ring(cell, (0.0, 0.0, 100.0, 100.0), "ptap")
    box(cell, "Activ", 19.0, 50.0, 20.0, 51.0)
    box(cell, "Activ", 50.0, 50.0, 51.0, 51.0)
    found = rules.latch_up(cell)
    assert len(found) == 1
    assert found[0].figure == pytest.approx(50.0, abs=1e-3)


def test_disc_holds_the_whole_circle():
    radius = 20000
    polygon = rules.disc(radius)
    for index in range(3600):
        angle = 2 * math.pi * index / 3600
        point = db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
        assert polygon.inside(point)
    assert max(math.hypot(point.x, point.y) for point in polygon.each_point_hull()) < radius + 4


def test_latch_up_ignores_n_plus_in_a_well_and_p_plus(cell):
    tie(cell, 0.0, 0.0)
    box(cell, "Activ", 30.0, 0.0, 31.0, 1.0)
    box(cell, "NWell", 29.0, -1.0, 32.0, 2.0)
    box(cell, "Activ", 40.0, 0.0, 41.0, 1.0)
    box(cell, "pSD", 39.9, -0.1, 41.1, 1.1)
    assert rules.latch_up(cell) == []


def test_latch_up_without_any_tie(cell):
    box(cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    found = rules.latch_up(cell)
    assert len(found) == 1 and math.isinf(found[0].figure)
    assert "no substrate tie" in found[0].what


def test_latch_up_needs_a_contacted_tie(cell):
    box(cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    box(cell, "pSD", -0.1, -0.1, 1.1, 1.1)
    box(cell, "Activ", 5.0, 0.0, 6.0, 1.0)
    assert len(rules.latch_up(cell)) == 1


@pytest.mark.parametrize("far", [(21.0, 23.0), (23.0, 21.0)])
def test_latch_up_worst_of_two(cell, far):
    tie(cell, 0.0, 0.0)
    box(cell, "Activ", far[0], 0.0, 1.0 + far[0], 1.0)
    box(cell, "Activ", 0.0, -far[1], 1.0, 1.0 - far[1])
    found = rules.latch_up(cell)
    assert sorted(round(violation.figure, 3) for violation in found) == [21.0, 23.0]
    assert rules.worst(found)["LU.b"].figure == pytest.approx(23.0, abs=1e-3)


def metal_pair(cell, metal, width, run, gap, other=0.16, y=0.0):
    box(cell, metal, 0.0, y, run, y + width)
    box(cell, metal, 0.0, y + width + gap, run, y + width + gap + other)


@pytest.mark.parametrize("gap, flagged", [(0.21, True), (0.23, False)])
def test_metal1_wide_space(cell, gap, flagged):
    metal_pair(cell, "Metal1", 0.31, 1.1, gap)
    found = named(rules.wide_spacing(cell), "M1.e")
    assert len(found) == int(flagged)
    if flagged:
        assert found[0].figure == pytest.approx(gap, abs=1e-6)
        assert found[0].limit == 0.22


def test_metal1_short_run_needs_no_extra_space(cell):
    metal_pair(cell, "Metal1", 0.31, 0.9, 0.21)
    assert rules.wide_spacing(cell) == []


def test_metal1_narrow_lines_need_no_extra_space(cell):
    metal_pair(cell, "Metal1", 0.30, 5.0, 0.21, other=0.30)
    assert rules.wide_spacing(cell) == []


@pytest.mark.parametrize("width, run, flagged", [(10.1, 10.1, True), (9.9, 10.1, False), (10.1, 9.9, False)])
def test_metal2_ten_micron_step(cell, width, run, flagged):
    metal_pair(cell, "Metal2", width, run, 0.5, other=0.2)
    found = rules.wide_spacing(cell)
    assert [violation.rule for violation in found] == (["M2.f"] if flagged else [])
    if flagged:
        assert found[0].limit == 0.6


def test_metal2_wide_space_beside_a_line_over_0_39(cell):
    metal_pair(cell, "Metal2", 0.40, 1.1, 0.23, other=0.2)
    metal_pair(cell, "Metal2", 0.39, 1.1, 0.23, other=0.2, y=5.0)
    found = rules.wide_spacing(cell)
    assert [(violation.rule, round(violation.y, 3)) for violation in found] == [("M2.e", 0.515)]


@pytest.mark.parametrize("gap, run, flagged", [(4.9, 50.1, True), (5.1, 50.1, False), (4.9, 49.9, False)])
def test_topmetal2_wide_space(cell, gap, run, flagged):
    metal_pair(cell, "TopMetal2", 5.1, run, gap, other=2.0)
    found = rules.wide_spacing(cell)
    assert [violation.rule for violation in found] == (["TM2.bR"] if flagged else [])


@pytest.mark.parametrize("gaps", [(0.19, 0.21), (0.21, 0.19)])
def test_wide_space_worst_of_two(cell, gaps):
    for index, gap in enumerate(gaps):
        metal_pair(cell, "Metal1", 0.31, 1.1, gap, y=5.0 * index)
    found = rules.wide_spacing(cell)
    assert sorted(round(violation.figure, 3) for violation in found) == [0.19, 0.21]
    assert rules.worst(found)["wide-metal spacing"].figure == pytest.approx(0.19)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_compares_across_spacing_rules(order):
    pair = [rules.Violation("M1.e", 0, 0, 0.21, 0.22, ""), rules.Violation("M2.e", 0, 0, 0.22, 0.24, "")]
    if order:
        pair.reverse()
    assert rules.worst(pair)["wide-metal spacing"].rule == "M2.e"


def transistor_like(layout, name, fingers=2):
    child = layout.create_cell(name)
    box(child, "Activ", 0.0, 0.0, 1.0 + fingers, 1.0)
    for index in range(fingers):
        box(child, "GatPoly", 0.5 + index, -0.2, 1.0 + index, 1.2)
    return child


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def demo(name):
    if name.startswith("demo_pair"):
        return "pair"
    if name.startswith("demo_comparator"):
        return "devices"
    return None


def test_pair_in_a_closed_ring(layout, cell):
    place(cell, transistor_like(layout, "demo_pair"), 0.0, 0.0)
    guard_ring(cell, (-1.0, -1.0, 4.0, 2.0), "ptap")
    found, count = rules.guard_rings(cell, demo)
    assert (found, count) == ([], 1)


def test_pair_in_a_ring_with_one_gap(layout, cell):
    place(cell, transistor_like(layout, "demo_pair"), 0.0, 0.0)
    for side in [(-1.5, -1.5, 4.5, -1.0), (-1.5, 2.0, 4.5, 2.5), (-1.5, -1.0, -1.0, 2.0), (4.0, -1.0, 4.5, 0.2),
                 (4.0, 0.8, 4.5, 2.0)]:
        box(cell, "Activ", *side)
        box(cell, "pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        box(cell, "Cont", side[0] + 0.17, side[1] + 0.17, side[0] + 0.33, side[1] + 0.33)
    found, count = rules.guard_rings(cell, demo)
    assert count == 1 and len(found) == 1
    assert found[0].figure == 2 and "demo_pair" in found[0].what


def test_pairs_each_in_a_ring(layout, cell):
    place(cell, transistor_like(layout, "demo_pair", 1), 0.0, 0.0)
    place(cell, transistor_like(layout, "demo_pair$1", 1), 10.0, 0.0)
    guard_ring(cell, (-1.0, -1.0, 3.0, 2.0), "ptap")
    guard_ring(cell, (9.0, -1.0, 13.0, 2.0), "ptap")
    assert rules.guard_rings(cell, demo) == ([], 2)


@pytest.mark.parametrize("fingers", [(2, 1), (1, 2)])
def test_pair_split_over_two_rings(layout, cell, fingers):
    pair = layout.create_cell("demo_pair_split")
    place(pair, transistor_like(layout, "left", fingers[0]), 0.0, 0.0)
    place(pair, transistor_like(layout, "right", fingers[1]), 10.0, 0.0)
    place(cell, pair, 0.0, 0.0)
    guard_ring(cell, (-1.0, -1.0, 4.0, 2.0), "ptap")
    guard_ring(cell, (9.0, -1.0, 14.0, 2.0), "ptap")
    found, count = rules.guard_rings(cell, demo)
    assert count == 1 and len(found) == 1
    assert found[0].figure == 1 and found[0].what.startswith("1 of 3 demo_pair_split gates")


def test_comparator_devices_in_separate_rings(layout, cell):
    comparator = layout.create_cell("demo_comparator")
    place(comparator, transistor_like(layout, "nmos"), 0.0, 0.0)
    place(comparator, transistor_like(layout, "pmos"), 0.0, 10.0)
    guard_ring(comparator, (-1.0, -1.0, 4.0, 2.0), "ptap")
    guard_ring(comparator, (-1.0, 9.0, 4.0, 12.0), "ntap")
    place(cell, comparator, 0.0, 0.0)
    assert rules.guard_rings(cell, demo) == ([], 1)
    place(comparator, transistor_like(layout, "loose", 1), 10.0, 0.0)
    found, _ = rules.guard_rings(cell, demo)
    assert len(found) == 1 and found[0].figure == 1
    assert (found[0].x, found[0].y) == pytest.approx((10.75, 0.5))


def test_guarded_cell_without_gates_is_refused(layout, cell):
    place(cell, layout.create_cell("demo_pair"), 0.0, 0.0)
    with pytest.raises(LayoutError, match="no transistor gate"):
        rules.guard_rings(cell, demo)


def run_check(paths, root=Path.cwd()):
    environment = dict(os.environ, LAYOUTS=" ".join(str(path) for path in paths), MOLCAP_ROOT=str(root))
    return subprocess.run(["klayout", "-zz", "-r", "ctl/own_rules.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def written(tmp_path, layout, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_check_passes_a_clean_layout(tmp_path, layout):
    timing = layout.create_cell("ctl_timing")
    tie(timing, 0.0, 0.0)
    box(timing, "Activ", 5.0, 0.0, 6.0, 1.0)
    result = run_check([written(tmp_path, layout, "clean")])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ctl_timing: own rules clean" in result.stdout


def test_check_fails_a_violation(tmp_path, layout):
    timing = layout.create_cell("ctl_timing")
    tie(timing, 0.0, 0.0)
    box(timing, "Activ", 25.0, 0.0, 26.0, 1.0)
    result = run_check([written(tmp_path, layout, "far")])
    assert result.returncode == 1
    assert "ctl_timing: LU.b at (26.000, " in result.stdout
    assert "N+ active 25.000 um from the nearest substrate tie" in result.stdout
    assert "own rules: 1 failure in 1 layout" in result.stdout


def test_check_fails_a_missing_count_of_guarded_cells(tmp_path, layout):
    slice_cell = layout.create_cell("ctl_slice0")
    tie(slice_cell, 0.0, 0.0)
    result = run_check([written(tmp_path, layout, "empty")])
    assert result.returncode == 1
    assert "0 guarded placements found, 2 expected" in result.stdout


def test_check_fails_an_unknown_cell(tmp_path, layout):
    layout.create_cell("nocell")
    result = run_check([written(tmp_path, layout, "unknown")])
    assert result.returncode == 1 and "no expected count" in result.stdout


def test_check_fails_missing_and_unreadable_layouts(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    for paths, message in [([tmp_path / "absent.gds"], "missing layout"), ([garbled], "unreadable layout"),
                           ([], "no layouts named")]:
        result = run_check(paths)
        assert result.returncode == 1, message
        assert message in result.stdout


def test_no_guard_ring_fault_is_caught(tmp_path):
    root = Path.cwd()
    copy = tmp_path / "copy"
    for folder in ("ctl", "molcap"):
        shutil.copytree(root / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(root / "build" / "netlist", copy / "build" / "netlist")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(root / "tests" / "faults" / "no_guard_ring.patch")],
                   cwd=copy, check=True)
    environment = dict(os.environ, CELLS="ctl_comparator", MOLCAP_ROOT=str(copy))
    subprocess.run(["klayout", "-zz", "-r", "ctl/build_layout.py"], cwd=copy, env=environment, check=True,
                   capture_output=True, timeout=300)
    result = run_check([copy / "build" / "gds" / "ctl_comparator.gds"], copy)
    assert result.returncode == 1
    assert "ctl_comparator_pair gates outside the one closed tie ring" in result.stdout
