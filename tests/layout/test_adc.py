import shutil
from collections import Counter
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from ctl import adc, slice, timing
from molcap import LayoutError, channel, tech
from molcap.tech import rule
from conftest import texts

NETLISTS = Path.cwd() / "build" / "netlist"
CASES = Path.cwd() / "tests" / "cases" / "adc"
SLICES = [f"ctl_slice{bit}" for bit in range(4, -1, -1)]
INPUTS = ["CLK", "VIN"]
OUTPUTS = ["D0", "D1", "D2", "D3", "D4", "DONE"]
SUPPLIES = ["VDD", "VSS"]


@pytest.fixture(scope="module")
def text():
    path = NETLISTS / f"{adc.NAME}.spice"
    assert path.is_file(), "run make netlist first"
    return path.read_text()


@pytest.fixture(scope="module")
def drawn(text):
    layout = tech.new_layout()
    return layout, adc.build(layout, text, NETLISTS)


@pytest.fixture
def built(drawn):
    return drawn[1]


@pytest.fixture(scope="module")
def redrawn():
    """Each cell's bounds and channel, drawn again on a layout of its own."""
    found = {}
    for name in SLICES:
        layout = tech.new_layout()
        cell, routed = slice.draw(layout, (NETLISTS / f"{name}.spice").read_text(), name)
        found[name] = (cell.dbbox(), routed)
    layout = tech.new_layout()
    cell, routed = timing.draw(layout, (NETLISTS / f"{timing.NAME}.spice").read_text())
    found[timing.NAME] = (cell.dbbox(), routed)
    return found


@pytest.fixture(scope="module")
def channels(redrawn):
    return {name: routed for name, (_, routed) in redrawn.items()}


def shapes(cell, name, purpose="drawing"):
    return list(cell.shapes(tech.layer(cell.layout(), name, purpose)).each())


def own_region(cell, name):
    return db.Region(cell.shapes(tech.layer(cell.layout(), name))).merged()


def pin_boxes(cell, name):
    """The pin shape under each pin text of the cell itself on a metal."""
    pinned = shapes(cell, name, "pin")
    boxes = [shape.dbox for shape in pinned if shape.is_box()]
    pins = {}
    for shape in pinned:
        if shape.is_text():
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            pins[shape.text_string] = next(found for found in boxes if found.contains(point))
    return pins


def origin(instance):
    trans = instance.dcplx_trans
    assert trans.angle == 0 and not trans.is_mirror() and trans.mag == 1
    return trans.disp


def test_ports_pinned_once_on_their_metals(built, text):
    ports = text.replace("\n+", "").split(f".subckt {adc.NAME} ")[1].splitlines()[0].split()
    assert sorted(ports) == sorted(INPUTS + OUTPUTS + SUPPLIES)
    pinned = {key.split(".")[0]: texts(built, key.split(".")[0]) for key in tech.layer_numbers() if key.endswith(".pin")}
    assert pinned.pop("Metal4") == sorted(INPUTS + OUTPUTS)
    assert pinned.pop("TopMetal1") == SUPPLIES
    assert not any(pinned.values()), pinned


def test_inputs_pinned_at_the_left_and_outputs_at_the_right(built):
    bounds = built.dbbox()
    pins = pin_boxes(built, "Metal4")
    for port in INPUTS:
        assert pins[port].left == pytest.approx(bounds.left, abs=1e-6), port
    for port in OUTPUTS:
        assert pins[port].right == pytest.approx(bounds.right, abs=1e-6), port
    for port, found in pin_boxes(built, "TopMetal1").items():
        assert found.left == pytest.approx(bounds.left, abs=1e-6), port


def test_every_signal_pin_on_a_row_with_a_via(built):
    rows = own_region(built, "Metal4")
    vias = own_region(built, "Via4")
    for port, found in pin_boxes(built, "Metal4").items():
        row = rows.interacting(db.Region(found.to_itype(built.layout().dbu)))
        assert row.count() == 1, port
        assert not row.interacting(vias).is_empty(), port


def test_every_cell_placed_once_in_order(built):
    instances = list(built.each_inst())
    assert Counter(instance.cell.name for instance in instances) == Counter(SLICES + [timing.NAME])
    boxes = {instance.cell.name: instance.dbbox() for instance in instances}
    for left, right in zip(SLICES, SLICES[1:]):
        assert boxes[left].right < boxes[right].left, (left, right)
    assert len({round(boxes[name].bottom, 3) for name in SLICES}) == 1
    assert all(boxes[timing.NAME].top < boxes[name].bottom for name in SLICES)
    for first, second in combinations(instances, 2):
        assert not first.dbbox().overlaps(second.dbbox()), (first.cell.name, second.cell.name)


def crossings(built, channels, measure):
    """Metal5 of the top cell that crosses a slice's P or N track nearer than PLATE_CLEARANCE, off the axis.

    measure gives the wire's left and right x for the distance: its drawn edges or its centre line.
    """
    half = rule("Mn_a") / 2
    wires = [shape.dbox for shape in shapes(built, "Metal5")]
    near = []
    for instance in built.each_inst():
        if not slice.matches(instance.cell.name):
            continue
        routed = channels[instance.cell.name]
        place = origin(instance)
        crossed = 0
        for net in ("N", "P"):
            y = routed.tracks[net] + place.y
            left, right = routed.extents[net]
            for wire in wires:
                if wire.bottom >= y + half or wire.top <= y - half:
                    continue
                crossed += 1
                start, end = (x - place.x for x in measure(wire))
                gap = max(left - end, start - right, 0.0)
                on_axis = abs(wire.center().x - place.x) < 1e-6
                if gap < adc.PLATE_CLEARANCE - 1e-6 and not on_axis:
                    near.append((instance.cell.name, net, round(wire.center().x - place.x, 3), round(gap, 3)))
        assert crossed, instance.cell.name
    return near


def test_cells_drawn_again_match_the_placed_ones(built, redrawn):
    # the tests below read the tracks of cells drawn again, so both drawings must agree
    for instance in built.each_inst():
        assert redrawn[instance.cell.name][0] == instance.cell.dbbox(), instance.cell.name


def test_verticals_keep_clear_of_the_top_plate_tracks(built, channels):
    assert crossings(built, channels, lambda wire: (wire.left, wire.right)) == []


def test_vertical_centre_lines_keep_clear_of_the_top_plate_tracks(built, channels):
    assert crossings(built, channels, lambda wire: (wire.center().x, wire.center().x)) == []


def straps(built):
    metal = own_region(built, "TopMetal1")
    found = {}
    for port, pinned in pin_boxes(built, "TopMetal1").items():
        centre = pinned.center().to_itype(built.layout().dbu)
        found[port] = next(polygon for polygon in metal.each() if polygon.inside(centre))
    return found


def test_straps_run_over_the_channel(built):
    dbu = built.layout().dbu
    found = straps(built)
    assert sorted(found) == SUPPLIES
    assert found["VDD"] != found["VSS"]
    boxes = {instance.cell.name: instance.dbbox() for instance in built.each_inst()}
    cells = db.DBox()
    for bounds in boxes.values():
        cells += bounds
    for port, polygon in found.items():
        bounds = polygon.bbox().to_dtype(dbu)
        assert bounds.bottom > boxes[timing.NAME].top, port
        assert all(bounds.top < boxes[name].bottom for name in SLICES), port
        assert bounds.left <= cells.left + 1e-6 and bounds.right >= cells.right - 1e-6, port


def test_straps_fed_from_every_cell(built, channels):
    dbu = built.layout().dbu
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    wires = list(own_region(built, "Metal5").each())
    vias = [shape.box for shape in shapes(built, "TopVia1")]
    fed = {}
    for port, strap in straps(built).items():
        strap_y = strap.bbox().center().y * dbu
        for instance in built.each_inst():
            bounds = instance.dbbox()
            track = channels[instance.cell.name].tracks[port] + origin(instance).y
            count = 0
            for via in vias:
                centre = via.center()
                if not strap.inside(centre) or not bounds.left <= centre.x * dbu <= bounds.right:
                    continue
                under = [wire.bbox().to_dtype(dbu) for wire in wires if wire.inside(centre)]
                for wire in under:
                    if not wire.overlaps(bounds):
                        continue
                    end = wire.top - reach if bounds.center().y > strap_y else wire.bottom + reach
                    if abs(end - track) < 1e-6:
                        count += 1
            fed[(port, instance.cell.name)] = count
    assert len(fed) == 2 * (len(SLICES) + 1)
    assert all(count >= 2 for count in fed.values()), fed


def test_supply_drops_wide_enough_for_a_top_via(built):
    wires = list(own_region(built, "Metal5").each())
    least = rule("TV1_a") + 2 * rule("TV1_c")
    dbu = built.layout().dbu
    for via in shapes(built, "TopVia1"):
        under = [wire.bbox() for wire in wires if wire.inside(via.box.center())]
        assert under, via.box
        assert max(found.width() for found in under) * dbu >= least - 1e-6


TRACK = (0.0, 20.0, 0.0)
DOWN = -50.0
WIDTH = 0.2


def blocked(*spans, name="Metal5"):
    obstacles = adc.Obstacles()
    for left, right in spans:
        obstacles.add(name, db.DBox(left, -100.0, right, 100.0))
    return obstacles


def beside(edge, side):
    """The landing x whose Metal5 wire keeps the spacing from an obstacle edge, on one side of it."""
    return edge + side * (rule("Mn_e") + WIDTH / 2)


@pytest.mark.parametrize("spans, expected", [
    ([], 10.0),
    ([(9.0, 10.5)], beside(10.5, 1)),
    ([(9.5, 11.0)], beside(9.5, -1)),
    ([(8.5, 9.8), (10.1, 12.0)], beside(8.5, -1)),
    ([(8.0, 9.9), (10.2, 11.5)], beside(11.5, 1)),
    ([(8.0, beside(10.0, -1)), (beside(10.0, 1), 12.0)], 10.0),
])
def test_search_lands_nearest_the_target(spans, expected):
    x, piece = adc.search(blocked(*spans), TRACK, DOWN, WIDTH, 10.0)
    assert x == pytest.approx(expected, abs=1e-6)
    assert piece is None


def test_search_keeps_a_second_landing_clear_of_the_first():
    obstacles = blocked()
    first, _ = adc.search(obstacles, TRACK, DOWN, WIDTH, 10.0)
    second, _ = adc.search(obstacles, TRACK, DOWN, WIDTH, 10.0)
    assert first == pytest.approx(10.0)
    assert abs(second - first) >= WIDTH + rule("Mn_e") - 1e-6


@pytest.mark.parametrize("track, spans, extend", [
    (TRACK, [(-5.0, 25.0)], 0.0),
    (TRACK, [(-10.0, 30.0)], 5.0),
    ((0.0, 0.3, 0.0), [], 0.0),
])
def test_search_refuses_a_blocked_or_short_track(track, spans, extend):
    obstacles = blocked(*spans)
    before = {name: list(found) for name, found in obstacles.boxes.items()}
    assert adc.search(obstacles, track, DOWN, WIDTH, 10.0, extend=extend) == (None, None)
    assert obstacles.boxes == before


@pytest.mark.parametrize("allowed, expected", [
    (lambda x: x <= 6.0 or x >= 15.0, 6.0),
    (lambda x: x <= 5.0 or x >= 14.0, 14.0),
    (lambda x: abs(x - 3.0) < 1e-9, 3.0),
    (lambda x: False, None),
])
def test_search_respects_allowed(allowed, expected):
    x, _ = adc.search(blocked(), TRACK, DOWN, WIDTH, 10.0, allowed)
    assert x == (None if expected is None else pytest.approx(expected, abs=1e-6))


@pytest.mark.parametrize("stubs, expected", [
    ((12.0,), 12.0),
    ((13.0, 8.5), 8.5),
    ((11.0, 7.0), 11.0),
    ((25.0,), 10.0),
])
def test_search_prefers_a_stub(stubs, expected):
    x, _ = adc.search(blocked(), TRACK, DOWN, WIDTH, 10.0, stubs=stubs)
    assert x == pytest.approx(expected, abs=1e-6)


def test_search_takes_a_blocked_stub_as_no_stub():
    x, _ = adc.search(blocked((11.5, 12.5)), TRACK, DOWN, WIDTH, 10.0, stubs=(12.0,))
    assert x == pytest.approx(10.0, abs=1e-6)


def test_search_lands_a_stub_on_its_own_metal4():
    # the stub's Metal4 wire is already in the obstacles, and a plain landing there would hit it
    wire = db.DBox(12.0 - WIDTH / 2, -1.0, 12.0 + WIDTH / 2, 5.0)
    plain = adc.Obstacles()
    plain.add("Metal4", wire)
    assert adc.search(plain, TRACK, DOWN, WIDTH, 12.0)[0] != pytest.approx(12.0, abs=1e-6)
    stub = adc.Obstacles()
    stub.add("Metal4", wire)
    assert adc.search(stub, TRACK, DOWN, WIDTH, 10.0, stubs=(12.0,))[0] == pytest.approx(12.0, abs=1e-6)


SHORT = (0.0, 5.0, 0.0)
EXTEND = 5.0


def assert_joins(piece, x, track):
    left, right, y = track
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    half = rule("Mn_a") / 2
    assert piece.bottom == pytest.approx(y - half) and piece.top == pytest.approx(y + half)
    assert piece.left <= x - reach + 1e-6 and piece.right >= x + reach - 1e-6
    assert piece.left <= right + 1e-6 and piece.right >= left - 1e-6


@pytest.mark.parametrize("target", [7.0, -2.0])
def test_search_carries_the_track_out_to_a_landing(target):
    x, piece = adc.search(adc.Obstacles(), SHORT, DOWN, WIDTH, target, extend=EXTEND)
    assert x == pytest.approx(target, abs=1e-6)
    assert_joins(piece, x, SHORT)


def test_search_extension_keeps_clear_of_a_neighbouring_track():
    half = rule("Mn_a") / 2
    neighbour = db.DBox(7.3, -half, 9.0, half)
    obstacles = adc.Obstacles()
    obstacles.add("Metal3", neighbour)
    obstacles.add("Metal3", db.DBox(SHORT[0], -half, SHORT[1], half))
    x, piece = adc.search(obstacles, SHORT, DOWN, WIDTH, 7.0, extend=EXTEND)
    assert SHORT[1] < x < 7.0
    assert_joins(piece, x, SHORT)
    assert neighbour.left - piece.right >= rule("Mn_b") - 1e-6
    assert neighbour.left - piece.right < rule("Mn_b") + adc.SEARCH_STEP + 1e-6


def test_search_without_extension_stays_on_the_track():
    x, piece = adc.search(adc.Obstacles(), SHORT, DOWN, WIDTH, 7.0)
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    assert x == pytest.approx(SHORT[1] - reach - WIDTH / 2, abs=1e-6)
    assert piece is None


WANTED = db.DBox(0.0, 0.0, 1.0, 1.0)
SPACING = 0.21


def neighbour(side, gap):
    return {
        "left": db.DBox(-2.0, 0.0, -gap, 1.0),
        "right": db.DBox(1.0 + gap, 0.0, 3.0, 1.0),
        "below": db.DBox(0.0, -2.0, 1.0, -gap),
        "above": db.DBox(0.0, 1.0 + gap, 1.0, 3.0),
    }[side]


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("gap, clear", [(SPACING + 0.001, True), (SPACING, True), (SPACING - 0.001, False)])
def test_clear_at_the_spacing(side, gap, clear):
    obstacles = adc.Obstacles()
    obstacles.add("Metal4", neighbour(side, gap))
    assert obstacles.clear("Metal4", WANTED, SPACING) == clear
    assert obstacles.clear("Metal5", WANTED, SPACING)


@pytest.mark.parametrize("first, second", [("left", "right"), ("right", "left")])
def test_clear_refuses_when_either_neighbour_is_near(first, second):
    obstacles = adc.Obstacles()
    obstacles.add("Metal4", neighbour(first, SPACING + 0.001))
    obstacles.add("Metal4", neighbour(second, SPACING - 0.001))
    assert not obstacles.clear("Metal4", WANTED, SPACING)


def test_clear_passes_the_own_track_on_metal3_only():
    own = db.DBox(-3.0, 0.4, 0.0, 0.6)
    obstacles = adc.Obstacles()
    obstacles.add("Metal3", own)
    obstacles.add("Metal4", own)
    assert obstacles.clear("Metal3", WANTED, SPACING, own)
    assert not obstacles.clear("Metal3", WANTED, SPACING)
    assert not obstacles.clear("Metal4", WANTED, SPACING, own)


def test_read_takes_the_converter():
    ports, found = adc.read((CASES / "complete.spice").read_text(), NETLISTS)
    assert sorted(ports) == sorted(INPUTS + OUTPUTS + SUPPLIES)
    assert sorted(instance.cell for instance, _, _ in found) == sorted(SLICES + [timing.NAME])


@pytest.mark.parametrize("case, match", [
    ("no_vdd", "no port VDD"),
    ("unknown_cell", "no layout for nokit_cell"),
    ("no_timing", "needs one ctl_timing"),
    ("two_timing", "needs one ctl_timing"),
    ("short_instance", r"Xslice2 has \d+ nets"),
])
def test_read_refuses_a_converter_it_cannot_draw(case, match):
    with pytest.raises(LayoutError, match=match):
        adc.read((CASES / f"{case}.spice").read_text(), NETLISTS)


def test_read_refuses_a_missing_slice_netlist(tmp_path):
    for path in NETLISTS.glob("*.spice"):
        if path.name != "ctl_slice2.spice":
            shutil.copy(path, tmp_path)
    with pytest.raises(LayoutError, match="ctl_slice2.spice is missing"):
        adc.read((CASES / "complete.spice").read_text(), tmp_path)


@pytest.mark.parametrize("row, expected", [(("SAMPLE",), 0), (("STROBE2", "CLEAR"), 0), (("CLK",), 0),
                                           (("VIN",), 1), (("HOLD", "VIN"), 1), (("HOLD",), 2), (("ZERO4", "D0"), 2)])
def test_bus_rows_that_fall_at_the_sampling_edge_come_first(row, expected):
    assert adc.phase(channel.Shared(row)) == expected


def test_bus_rows_sort_falling_then_the_input_then_rising():
    rows = [channel.Shared(("HOLD",)), channel.Shared(("VIN",)), channel.Shared(("SAMPLE_B",)),
            channel.Shared(("CLEAR",)), channel.Shared(("SAMPLE",))]
    assert [row.nets for row in sorted(rows, key=adc.phase)] == [("CLEAR",), ("SAMPLE",), ("VIN",), ("HOLD",),
                                                                 ("SAMPLE_B",)]
