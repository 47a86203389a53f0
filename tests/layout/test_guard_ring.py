import pytest

from molcap import LayoutError
from molcap.guard_ring import guard_ring
from conftest import polygons, region


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


def test_ptap_ring_closed(cell):
    outer = guard_ring(cell, (0.0, 0.0, 10.0, 5.0), "ptap")
    assert outer == (-0.5, -0.5, 10.5, 5.5)
    active = region(cell, "Activ")
    assert active.count() == 1
    assert polygons(active)[0].holes() == 1
    assert polygons(region(cell, "Metal1"))[0].holes() == 1
    assert region(cell, "Cont").count() > 40
    assert not region(cell, "pSD").is_empty()
    assert region(cell, "NWell").is_empty()


def test_ntap_ring_on_a_well(cell):
    guard_ring(cell, (0.0, 0.0, 10.0, 5.0), "ntap")
    well = region(cell, "NWell")
    assert well.count() == 1 and polygons(well)[0].holes() == 0
    assert region(cell, "pSD").is_empty()


def test_ntap_ring_width_limit(cell):
    guard_ring(cell, (0.0, 0.0, 4.0, 4.0), "ntap", 1.0)
    with pytest.raises(LayoutError, match="under 1.0"):
        guard_ring(cell, (0.0, 0.0, 4.0, 4.0), "ntap", 0.99)


def test_ptap_ring_width_limit(cell):
    guard_ring(cell, (0.0, 0.0, 4.0, 4.0), "ptap", 0.3)
    with pytest.raises(LayoutError, match="under 0.3"):
        guard_ring(cell, (0.0, 0.0, 4.0, 4.0), "ptap", 0.29)


def test_bad_ring_refused(cell):
    with pytest.raises(LayoutError, match="empty"):
        guard_ring(cell, (0.0, 0.0, 0.0, 4.0))
    with pytest.raises(LayoutError, match="unknown ring"):
        guard_ring(cell, (0.0, 0.0, 4.0, 4.0), "psub")
