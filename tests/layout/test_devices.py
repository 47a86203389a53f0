import pytest

from molcap import LayoutError, devices
from conftest import region


def test_nmos_made(layout):
    cell = devices.nmos(layout, 4.0, 0.5, 2)
    assert region(cell, "Activ").bbox().width() == 2060
    assert region(cell, "GatPoly").count() == 2


def test_pmos_made_in_a_well(layout):
    cell = devices.pmos(layout, 2.0, 0.45)
    assert not region(cell, "NWell").is_empty()
    assert not region(cell, "pSD").is_empty()


@pytest.mark.parametrize(
    "w, l, ng, says",
    [
        (0.58, 0.5, 2, "under 0.3"),
        (0.605, 0.5, 1, "no multiple of 10 nm"),
        (1.0, 0.44, 1, "hv minimum"),
        (0.0, 0.5, 1, "positive"),
        (-1.0, 0.5, 1, "positive"),
        (1.0, 0.0, 1, "positive"),
        (1.0, 0.5, 0, "whole number"),
    ],
)
def test_bad_sizes_refused_and_nothing_drawn(layout, w, l, ng, says):
    with pytest.raises(LayoutError, match=says):
        devices.nmos(layout, w, l, ng)
    assert layout.cells() == 0


def test_sizes_just_inside_limits(layout):
    devices.nmos(layout, 0.6, 0.45, 2)
    devices.pmos(layout, 0.31, 0.45, 1)
    assert layout.cells() == 2


def test_unknown_device_refused(layout):
    with pytest.raises(LayoutError, match="unknown"):
        devices.mos(layout, "rppd", 1.0, 1.0)
    with pytest.raises(LayoutError, match="unknown"):
        devices.pcell(layout, "inductor2", {})
    assert layout.cells() == 0


def test_other_kit_refused(layout):
    with pytest.raises(LayoutError, match="nokit"):
        devices.nmos(layout, 1.0, 0.5, kit="nokit")
    assert layout.cells() == 0


def test_cmim_and_taps(layout):
    cap = devices.cmim(layout, 2.2, 2.2)
    assert region(cap, "MIM").bbox().width() == 2200
    assert not region(devices.ptap(layout, 1.0, 1.0), "pSD").is_empty()
    assert not region(devices.ntap(layout, 1.0, 1.0), "NWell").is_empty()


def test_narrow_ntap_refused(layout):
    with pytest.raises(LayoutError, match="NBL.a"):
        devices.ntap(layout, 0.99, 2.0)


def test_small_cmim_refused(layout):
    with pytest.raises(LayoutError, match="Mim.a"):
        devices.cmim(layout, 1.0, 2.2)


def test_via_stack(layout):
    cell = devices.via_stack(layout, "Metal1", "Metal3")
    assert not region(cell, "Via2").is_empty()
    with pytest.raises(LayoutError, match="bottom layer under"):
        devices.via_stack(layout, "Metal3", "Metal1")
    with pytest.raises(LayoutError, match="can't reach"):
        devices.via_stack(layout, "Metal1", "Metal9")
