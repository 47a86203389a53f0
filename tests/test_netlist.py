from pathlib import Path

import pytest

from ctl.netlist import NetlistError, read_instances, read_subcircuit, to_um

CASE = (Path(__file__).parent / "cases" / "netlist_two_devices.spice").read_text()


def test_reads_one_subcircuit():
    ports, devices = read_subcircuit(CASE, "pair_cell")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert sorted(devices) == ["MN", "MP"]
    n = devices["MN"]
    assert (n.drain, n.gate, n.source, n.bulk, n.w, n.l, n.ng) == ("Y", "A", "VSS", "VSS", 2.0, 0.5, 2)
    assert devices["MP"].device == "pmosHV"


@pytest.mark.parametrize("text, um", [("2u", 2.0), ("500n", 0.5), ("0.45u", 0.45), ("1e-6", 1.0), ("2.2U", 2.2)])
def test_sizes(text, um):
    assert to_um(text) == pytest.approx(um)


@pytest.mark.parametrize("text", ["2x", "u", "", "1..2u", "-2u"])
def test_garbled_size_refused(text):
    with pytest.raises(NetlistError):
        to_um(text)


def test_missing_subcircuit_refused():
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_subcircuit(CASE, "absent")


@pytest.mark.parametrize(
    "line, says",
    [
        ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=1u m=2", "m=2"),
        ("XM1 Y A VSS VSS sg13_hv_nmos l=1u", "no w"),
        ("XM1 Y A VSS sg13_hv_nmos w=1u l=1u", "four nets"),
        ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=1u", "four nets"),
        ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=1u ng=two", "ng=two"),
        ("R1 A Y 1k", "no transistor"),
    ],
)
def test_bad_lines_refused(line, says):
    with pytest.raises(NetlistError, match=says):
        read_subcircuit(f".subckt c A Y VDD VSS\n{line}\n.ends\n", "c")


def test_leading_continuation_refused():
    with pytest.raises(NetlistError, match="continuation"):
        read_subcircuit("+ w=1u\n.subckt c A\n.ends\n", "c")


def test_reads_instances_of_cells():
    text = ".subckt top A B VSS\nXone A B VSS part\nXtwo B A VSS part\nXC1 A VSS cap_cmim w=2.2e-6 l=2.2e-6\n.ends\n"
    ports, instances = read_instances(text, "top")
    assert ports == ["A", "B", "VSS"]
    assert instances["Xtwo"].cell == "part" and instances["Xtwo"].nets == ["B", "A", "VSS"]
    assert instances["XC1"].parameters == {"w": "2.2e-6", "l": "2.2e-6"}


@pytest.mark.parametrize("line", ["Xone A B VSS part m=2", "R1 A B 1k", "Xone part"])
def test_instances_refused(line):
    with pytest.raises(NetlistError):
        read_instances(f".subckt top A B VSS\n{line}\n.ends\n", "top")


def test_instance_named_twice_refused():
    with pytest.raises(NetlistError):
        read_instances(".subckt top A B\nXone A B part\nXone B A part\n.ends\n", "top")
