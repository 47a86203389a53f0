import pytest

from molcap import LayoutError
from molcap.cap_array import cap_array
from conftest import region, texts

NETS = ["BA", "B4", "B3", "B2", "B1"]


@pytest.fixture
def row_zero(layout):
    return cap_array(layout, "row_zero_p", [32, 16, 8, 4, 2], NETS, "P")


def test_every_unit_and_the_ring_drawn(row_zero):
    found = row_zero.assignment
    assert region(row_zero.cell, "MIM").count() == (found.rows + 2) * (found.columns + 2)


def test_pins_on_metal(row_zero):
    assert texts(row_zero.cell, "Metal3") == sorted(NETS + ["VSS"])
    assert texts(row_zero.cell, "Metal5") == ["P"]
    assert {t.net for t in row_zero.terminals} == set(NETS) | {"P", "VSS"}


def test_topmetal1_straps_cover_every_column(row_zero, layout):
    import klayout.db as db

    straps = region(row_zero.cell, "TopMetal1")
    dbu = layout.dbu
    found = row_zero.assignment
    pitch = 3.64
    for c in range(1, found.columns + 1):
        x = round(c * pitch / dbu)
        probe = db.Region(db.Box(x - round(0.82 / dbu), round(pitch / dbu), x + round(0.82 / dbu), round(found.rows * pitch / dbu)))
        assert (probe - straps).is_empty()
    assert straps.width_check(round(1.64 / dbu)).is_empty()


def test_one_bottom_plate_net_per_group(row_zero):
    trunks = region(row_zero.cell, "Metal3")
    assert trunks.count() == len(NETS) + 1


def test_wider_pitch_accepted(layout):
    found = cap_array(layout, "wide", [4, 4], ["A", "B"], "T", pitch=4.0)
    assert found.cell.dbbox().width() > 4 * 4.0


@pytest.mark.parametrize("pitch", [3.63, 3.605])
def test_narrow_or_off_grid_pitch_refused(layout, pitch):
    with pytest.raises(LayoutError):
        cap_array(layout, "narrow", [4, 4], ["A", "B"], "T", pitch=pitch)


@pytest.mark.parametrize("weights, nets", [([], []), ([4, 0], ["A", "B"]), ([4, -4], ["A", "B"]), ([4, 2.5], ["A", "B"]),
                                           ([4, 4], ["A"]), ([4, 4], ["A", "A"]), ([4, 4], ["A", "T"])])
def test_bad_weights_or_nets_refused(layout, weights, nets):
    with pytest.raises(LayoutError):
        cap_array(layout, "bad", weights, nets, "T")
    assert layout.cell("bad") is None


def test_other_kit_refused(layout):
    with pytest.raises(LayoutError):
        cap_array(layout, "bad", [4, 4], ["A", "B"], "T", kit="nokit")


def test_group_on_the_dummy_net_shares_its_trunk(layout):
    found = cap_array(layout, "row_zero_n", [31, 31], ["BT", "VSS"], "N")
    assert texts(found.cell, "Metal3") == ["BT", "VSS"]
    assert region(found.cell, "Metal3").count() == 2


def test_bottom_plate_tracks_of_two_groups_run_far_apart(layout):
    found = cap_array(layout, "row_zero_n", [31, 31], ["BT", "VSS"], "N")
    tracks = region(found.cell, "Metal4")
    assert tracks.space_check(round(0.6 / layout.dbu)).is_empty()
