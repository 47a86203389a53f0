import pytest

from molcap import LayoutError, route
from conftest import region, texts


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


def test_strap_along_x(cell):
    route.strap(cell, "Metal2", (0.0, 0.0), (5.0, 0.0), 0.3)
    box = region(cell, "Metal2").bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-150, -150, 5150, 150)


def test_strap_refuses_a_slant_and_a_thin_wire(cell):
    with pytest.raises(LayoutError, match="along x or along y"):
        route.strap(cell, "Metal2", (0.0, 0.0), (1.0, 1.0))
    with pytest.raises(LayoutError, match="minimum width"):
        route.strap(cell, "Metal1", (0.0, 0.0), (1.0, 0.0), 0.15)
    with pytest.raises(LayoutError, match="not a metal"):
        route.strap(cell, "Metal9", (0.0, 0.0), (1.0, 0.0))


@pytest.mark.parametrize("bottom, top, cuts", [("Metal1", "Metal2", ["Via1"]), ("Metal2", "Metal5", ["Via2", "Via3", "Via4"])])
def test_via_stack_between_metals(cell, bottom, top, cuts):
    route.via_stack(cell, 1.0, 1.0, bottom, top)
    for name in ["Via1", "Via2", "Via3", "Via4"]:
        assert region(cell, name).is_empty() == (name not in cuts)
    assert not region(cell, bottom).is_empty() and not region(cell, top).is_empty()


def test_tall_pads_keep_area(cell):
    pads = route.via_stack(cell, 0.0, 0.0, "Metal1", "Metal4", "tall")
    for metal, (width, height) in pads.items():
        assert width * height >= route.metal_area(metal) - 1e-9
        assert width < 0.25


def test_via_stack_refuses_downward(cell):
    with pytest.raises(LayoutError, match="lower metal"):
        route.via_stack(cell, 0.0, 0.0, "Metal3", "Metal2")


def test_pin_labelled(cell):
    route.pin(cell, "Metal3", 0.0, 0.0, 1.0, 0.2, "OUTP")
    assert texts(cell, "Metal3") == ["OUTP"]
    assert not region(cell, "Metal3", "pin").is_empty()
    with pytest.raises(LayoutError, match="space"):
        route.pin(cell, "Metal3", 0.0, 0.0, 1.0, 0.2, "A B")
