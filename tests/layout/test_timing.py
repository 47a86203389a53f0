import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ctl import timing
from ctl.netlist import NetlistError
from molcap import LayoutError, tech
from conftest import region, texts

NETLIST = Path.cwd() / "build" / "netlist" / "ctl_timing.spice"


@pytest.fixture(scope="module")
def text():
    assert NETLIST.is_file(), "run make netlist first"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def drawn(text):
    layout = tech.new_layout()
    return layout, timing.build(layout, text)


@pytest.fixture
def built(drawn):
    return drawn[1]


def subcircuits(text):
    """Instance lines by subcircuit, read with plain patterns rather than the layout's reader."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)(.*?)^\.ends", text.replace("\n+", ""), re.M | re.S):
        found[match.group(1)] = [line.split() for line in match.group(2).splitlines() if line.startswith("X")]
    return found


def test_every_port_pinned(built, text):
    ports = text.replace("\n+", "").split(".subckt ctl_timing ")[1].splitlines()[0].split()
    assert len(ports) == 30
    assert texts(built, "Metal3") == sorted(ports)


def test_every_device_drawn_once(built, text):
    cells = subcircuits(text)
    models = {}
    for words in cells["ctl_timing"]:
        for device in cells[words[-1]]:
            models[f"ctl_timing_{words[0][1:]}_{device[0][1:]}"] = device[5]
    drawn = [instance.cell.name for instance in built.each_inst()]
    assert len(drawn) == len(models) == 225
    assert sorted(drawn) == sorted(models)
    assert Counter(models.values()) == Counter({"sg13_hv_nmos": 113, "sg13_hv_pmos": 112})


def test_pmos_in_the_well_and_nmos_out_of_it(built, text):
    well = region(built, "NWell")
    cells = subcircuits(text)
    models = {f"ctl_timing_{words[0][1:]}_{device[0][1:]}": device[5]
              for words in cells["ctl_timing"] for device in cells[words[-1]]}
    for instance in built.each_inst():
        inside = not (well & db.Region(instance.bbox())).is_empty()
        assert inside == (models[instance.cell.name] == "sg13_hv_pmos"), instance.cell.name


def test_strip_is_long_and_low(built):
    box = built.dbbox()
    assert box.width() <= 420.0
    assert box.height() < box.width() / 10


def test_supply_tracks_run_the_whole_strip(built):
    devices = db.Box()
    for instance in built.each_inst():
        devices += instance.bbox()
    widths = sorted((polygon.bbox().width() for polygon in region(built, "Metal3").each()), reverse=True)
    assert widths[1] >= devices.width() - 2000
    assert widths[2] < devices.width() / 2


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, error, match", [
    ("XMN OUT IN VSS VSS sg13_hv_nmos w=1u", "XMN OUT IN VSS VDD sg13_hv_nmos w=1u", LayoutError, "body on VDD"),
    ("Xdone DONE_B DONE VDD VSS ctl_inv_x4", "Xdone DONE_B DONE VDD VSS ctl_inv_x4 m=2", NetlistError, "repeat"),
    ("Xdone DONE_B DONE VDD VSS ctl_inv_x4", "Xdone DONE_B DONE VDD VSS ctl_inv_x16", NetlistError, "no subcircuit"),
    ("Xdone DONE_B DONE VDD VSS ctl_inv_x4", "Xdone DONE_B DONE VDD ctl_inv_x4", LayoutError, "3 nets"),
    ("D0 DONE VDD VSS\n", "D0 DONE SPARE VDD VSS\n", LayoutError, "SPARE reach no device"),
    ("D0 DONE VDD VSS\n", "D0 DONE VDD GND\n", LayoutError, "no port VSS"),
    ("XMP OUT IN VDD VDD sg13_hv_pmos w=2u", "XMP OUT IN VDD VDD sg13_lv_pmos w=2u", NetlistError, "no sg13_hv"),
])
def test_netlist_the_layout_cannot_match_refused(text, old, new, error, match):
    with pytest.raises(error, match=match):
        timing.build(tech.new_layout(), edited(text, old, new))
