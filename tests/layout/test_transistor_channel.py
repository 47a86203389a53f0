import pytest

from molcap import LayoutError, channel
from molcap.transistor import Terminal, place, transistor
from conftest import region, texts


def test_transistor_terminals(layout):
    block = transistor(layout, "m", "nmosHV", 4.0, 0.5, 2, "D", "G", "S", "top")
    assert [t.net for t in sorted(block.terminals, key=lambda t: t.x)] == ["S", "D", "G", "S"]
    assert all(t.side == "top" for t in block.terminals)
    gate = [t for t in block.terminals if t.net == "G"][0]
    assert gate.y > 2.0


def test_pmos_gate_below(layout):
    block = transistor(layout, "m", "pmosHV", 1.0, 0.5, 1, "D", "G", "S", "bottom")
    gate = [t for t in block.terminals if t.net == "G"][0]
    assert gate.y < 0


def test_channel_wires_an_inverter(layout):
    top = layout.create_cell("inverter")
    n = transistor(layout, "n", "nmosHV", 1.0, 0.5, 1, "Y", "A", "VSS", "top")
    p = transistor(layout, "p", "pmosHV", 2.0, 0.5, 1, "Y", "A", "VDD", "bottom")
    below = place(top, n, 0.0, 0.0)
    above = place(top, p, 0.0, 8.0)
    routed = channel.route(top, below, above, 2.0, ["VSS", "A", "Y", "VDD"], ports=["A", "Y"])
    assert routed.tracks["A"] < routed.tracks["Y"]
    assert texts(top, "Metal3") == ["A", "Y"]
    # three cuts at the tracks and three in the stacks up from the pmos
    assert region(top, "Via2").count() == 6
    assert region(top, "Via3").count() == 6


def test_channel_refuses_close_wires(layout):
    top = layout.create_cell("top")
    below = [Terminal("A", 0.0, 0.0, "top"), Terminal("B", 0.4, 0.0, "top")]
    with pytest.raises(LayoutError, match="closer than"):
        channel.route(top, below, [], 1.0, ["A", "B"])


def test_channel_refuses_a_net_without_a_track(layout):
    top = layout.create_cell("top")
    with pytest.raises(LayoutError, match="rows lack B"):
        channel.route(top, [Terminal("A", 0.0, 0.0, "top"), Terminal("B", 1.0, 0.0, "top")], [], 1.0, ["A"])


def test_free_places_keep_clear():
    taken = [Terminal("A", 1.0, 0.0, "top"), Terminal("B", 2.0, 0.0, "top")]
    places = channel.free_places(taken, 0.0, 4.0, 3)
    assert len(places) == 3
    assert all(abs(x - t.x) >= channel.pitch() for x in places for t in taken)


def test_split_rows_mirror_about_the_axis():
    terminals = [
        Terminal("P", -3.0, 0.0, "top"), Terminal("P", -1.0, 0.0, "top"),
        Terminal("N", 2.0, 0.0, "top"), Terminal("C", 4.0, 0.0, "top"), Terminal("VSS", -0.5, 0.0, "top"),
    ]
    found = channel.segments([("P", "N"), "C", "VSS"], terminals, 0.0, full=("VSS",))
    assert found["P"] == pytest.approx((-3.145, -0.855))
    assert found["N"] == pytest.approx((0.855, 3.145))
    assert found["C"] == pytest.approx((-4.145, 4.145))
    assert found["VSS"] == pytest.approx((-4.145, 4.145))


def test_split_row_refuses_a_net_on_the_wrong_side():
    terminals = [Terminal("P", 1.0, 0.0, "top"), Terminal("N", 2.0, 0.0, "top")]
    with pytest.raises(LayoutError, match="must lie left"):
        channel.segments([("P", "N")], terminals, 0.0)


def test_split_row_refuses_tracks_meeting_at_the_axis():
    terminals = [Terminal("P", -0.2, 0.0, "top"), Terminal("N", 0.5, 0.0, "top")]
    with pytest.raises(LayoutError, match="meet at the axis"):
        channel.segments([("P", "N")], terminals, 0.0)


def test_second_track_of_a_net_is_labelled_as_the_net(layout):
    top = layout.create_cell("top")
    below = [Terminal("VSS", 0.0, 0.0, "top"), Terminal("VSS.1", 1.0, 0.0, "top")]
    channel.route(top, below, [], 1.0, ["VSS", "VSS.1"], ports=["VSS"])
    assert texts(top, "Metal3") == ["VSS"]
    with pytest.raises(LayoutError, match="two rows"):
        channel.route(top, below, [], 1.0, ["VSS", "VSS"])


def test_drop_lands_on_its_track(layout):
    top = layout.create_cell("top")
    below = [Terminal("A", 0.0, 0.0, "top")]
    routed = channel.route(top, below, [], 1.0, ["A", "B"], drops=[Terminal("A", 2.0, 6.0, "top"), Terminal("B", 3.0, 6.0, "top")])
    assert region(top, "Via4").count() == 2
    assert region(top, "Metal5").count() == 2
    assert routed.extents["A"][1] > 2.0
    assert routed.free_places("A", 5)


def test_drop_beside_a_wire_from_above_refused(layout):
    top = layout.create_cell("top")
    above = [Terminal("A", 0.0, 5.0, "bottom")]
    with pytest.raises(LayoutError, match="closer than"):
        channel.route(top, [], above, 1.0, ["A", "B"], drops=[Terminal("B", 0.4, 6.0, "top")])


def test_drop_from_below_its_track_refused(layout):
    top = layout.create_cell("top")
    with pytest.raises(LayoutError, match="starts below"):
        channel.route(top, [Terminal("A", 0.0, 0.0, "top")], [], 1.0, ["A"], drops=[Terminal("A", 2.0, 0.5, "top")])


def spread(net, *xs):
    return [Terminal(net, x, 0.0, "top") for x in xs]


@pytest.mark.parametrize("nets", [["A", "B", "C"], ["C", "B", "A"]])
def test_pack_puts_apart_nets_in_one_row(nets):
    terminals = spread("A", 0.0, 1.0) + spread("B", 3.0, 4.0) + spread("C", 0.5, 3.5)
    rows = channel.pack(nets, terminals)
    assert rows == [channel.Shared(("A", "B")), channel.Shared(("C",))]


@pytest.mark.parametrize("nets", [["A", "B"], ["B", "A"]])
def test_pack_keeps_overlapping_nets_in_two_rows(nets):
    terminals = spread("A", 0.0, 2.0) + spread("B", 1.0, 3.0)
    rows = channel.pack(nets, terminals)
    assert rows == [channel.Shared(("A",)), channel.Shared(("B",))]


@pytest.mark.parametrize("start, rows", [(1.5, 1), (1.495, 2)])
def test_pack_keeps_the_end_spacing(start, rows):
    # tracks reach 0.145 um past their last terminals, and Mn.b is 0.21 um
    terminals = spread("A", 0.0, 1.0) + spread("B", start, start + 1.0)
    assert len(channel.pack(["A", "B"], terminals)) == rows


def test_pack_lengthens_a_short_track_for_its_area():
    left, right = channel.span("A", spread("A", 1.0))
    assert right - left == pytest.approx(0.72)
    assert (left + right) / 2 == pytest.approx(1.0)


def test_pack_refuses_a_net_twice_and_a_net_without_terminals():
    with pytest.raises(LayoutError, match="twice"):
        channel.pack(["A", "A"], spread("A", 0.0, 1.0))
    with pytest.raises(LayoutError, match="no terminal"):
        channel.pack(["A", "B"], spread("A", 0.0, 1.0))


def test_shared_row_routes_nets_on_one_track_height(layout):
    top = layout.create_cell("top")
    below = spread("A", 0.0, 1.0) + spread("B", 3.0, 4.0)
    above = [Terminal("C", 2.0, 8.0, "bottom")]
    rows = ["C"] + channel.pack(["A", "B"], below)
    routed = channel.route(top, below, above, 2.0, rows, 2.0, ports=["A", "B"])
    assert routed.tracks["A"] == routed.tracks["B"] > routed.tracks["C"]
    assert routed.extents["A"] == pytest.approx((-0.145, 1.145))
    assert routed.extents["B"] == pytest.approx((2.855, 4.145))
    assert texts(top, "Metal3") == ["A", "B"]


@pytest.mark.parametrize("b", [(1.0, 3.0), (1.3, 2.0)])
def test_shared_row_refuses_overlapping_tracks(layout, b):
    top = layout.create_cell("top")
    above = [Terminal("B", x, 8.0, "bottom") for x in b]
    with pytest.raises(LayoutError, match="overlap or end too close"):
        channel.route(top, spread("A", 0.0, 1.0), above, 2.0, [channel.Shared(("A", "B"))])


def test_a_lengthened_track_ends_on_the_drawing_grid():
    # terminals 15 nm apart put the middle of the track between grid points
    left, right = channel.span("A", spread("A", 0.0, 0.015))
    for end in (left, right):
        assert end / 0.005 == pytest.approx(round(end / 0.005), abs=1e-6)
    assert right - left == pytest.approx(0.725)
    assert left <= -0.145 and right >= 0.16
