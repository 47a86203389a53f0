from pathlib import Path

import pytest

from ctl import comparator, netlist
from molcap import LayoutError
from conftest import texts

NETLIST = Path("build/netlist/ctl_comparator.spice")


@pytest.fixture
def parts():
    assert NETLIST.is_file(), "run make netlist first"
    return netlist.read_subcircuit(NETLIST.read_text(), comparator.NAME)


def test_comparator_drawn_with_every_port(layout, parts):
    cell = comparator.build(layout, *parts)
    assert texts(cell, "Metal3") == sorted(comparator.PORTS)


def test_comparator_refuses_a_changed_schematic(layout, parts):
    ports, devices = parts
    fewer = {name: device for name, device in devices.items() if name != "MV2N"}
    with pytest.raises(LayoutError, match="MV2N"):
        comparator.build(layout, ports, fewer)
    with pytest.raises(LayoutError, match="ports"):
        comparator.build(layout, list(reversed(ports)), devices)
