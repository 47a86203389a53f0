from pathlib import Path

import klayout.db as db
import pytest

from ctl import slice
from molcap import LayoutError, tech
from conftest import texts

NETLISTS = Path.cwd() / "build" / "netlist"
TOP_PLATE = ["MIM", "Vmim", "TopMetal1", "TopMetal2"]


def netlist(bit):
    return (NETLISTS / f"ctl_slice{bit}.spice").read_text()


@pytest.fixture(scope="module")
def built():
    found = {}
    for bit in range(5):
        layout = tech.new_layout()
        found[bit] = (layout, slice.build(layout, netlist(bit), f"ctl_slice{bit}"))
    return found


@pytest.mark.parametrize("bit", range(5))
def test_every_port_pinned(built, bit):
    _, cell = built[bit]
    ports = netlist(bit).split(f".subckt ctl_slice{bit} ")[1].splitlines()[0].split()
    assert texts(cell, "Metal3") == sorted(ports)


@pytest.mark.parametrize("bit", range(5))
def test_top_plates_are_mirror_images(built, bit):
    layout, cell = built[bit]
    arrays = {i.cell.name[-1]: i for i in cell.each_inst() if i.cell.name.startswith(f"ctl_slice{bit}_array_")}
    assert sorted(arrays) == ["n", "p"]
    for name in TOP_PLATE:
        index = tech.layer(layout, name)
        n_side = db.Region(arrays["n"].cell.begin_shapes_rec(index)).transformed(arrays["n"].trans)
        p_side = db.Region(arrays["p"].cell.begin_shapes_rec(index)).transformed(arrays["p"].trans)
        assert not n_side.is_empty()
        assert (n_side.transformed(db.Trans.M90) ^ p_side).is_empty()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("XCPBA_1 P BA cap_cmim w=2.2e-6 l=2.2e-6\n", ""),
    ("XCNRING_1 VSS VSS cap_cmim w=2.2e-6 l=2.2e-6\n", ""),
    ("XCPBA_1 P BA cap_cmim w=2.2e-6 l=2.2e-6", "XCPBA_1 P BA cap_cmim w=2.3e-6 l=2.2e-6"),
    ("XCPBA_1 P BA", "XCPBA_1 P BX"),
    ("ctl_bit_latch\n", "ctl_other_latch\n"),
])
def test_netlist_the_layout_cannot_match_refused(old, new):
    text = edited(netlist(0), old, new)
    with pytest.raises(LayoutError):
        slice.build(tech.new_layout(), text, "ctl_slice0")
