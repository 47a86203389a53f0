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
