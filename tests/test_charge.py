import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import charge  # noqa: E402
from conversion import BenchError  # noqa: E402

SCHEMATIC = """\
.subckt ctl_adc5 VIN CLK VDD VSS
Xslice0 VIN CLK VDD VSS ctl_slice0
Xtiming CLK VDD VSS ctl_timing
.ends
.subckt ctl_slice0 VIN HOLD VDD VSS
Xreset N HOLD VDD ctl_top_reset
Xlatch HOLD ONE VDD VSS ctl_bit_latch
XC1 N VIN cap_cmim w=2.2e-6 l=2.2e-6
.ends
.subckt ctl_top_reset N RST_B VDD
XM1 N RST_B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends
.subckt ctl_bit_latch SET ONE VDD VSS
XM1 ONE_B SET VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XM2 ONE ONE_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends
.subckt ctl_timing CLK VDD VSS
XM1 CLK_B CLK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
"""

# the same converter extracted flat, with a finger split off, a shorted dummy and wiring
EXTRACTED = """\
* ctl_adc5, extracted
.subckt ctl_adc5 VIN CLK VDD VSS
X0 VDD clk xtiming_clk_b VDD sg13_hv_pmos w=1u l=0.45u
X1 xtiming_clk_b clk VDD VDD sg13_hv_pmos w=1u l=0.45u
X2 xslice0_n clk VDD VDD sg13_hv_pmos w=1u l=0.45u
X3 xslice0_xlatch_one_b clk VDD VDD sg13_hv_pmos w=4u l=0.45u
X4 xslice0_one xslice0_xlatch_one_b VSS VSS sg13_hv_nmos w=2u l=0.45u
X5 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
X6 xslice0_n VIN cap_cmim l=2.2u w=2.2u
Cw0 clk VDD 8.8f
.ends
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def blocks_of(tmp_path, text):
    known = charge.known_blocks(charge.flatten(charge.read_subcircuits([written(tmp_path, "s.spice", SCHEMATIC)]))[1])
    ports, leaves = charge.flatten(charge.read_subcircuits([written(tmp_path, "e.spice", text)]))
    found = charge.assign(leaves, known)
    return {leaf.name: found.get(id(leaf)) for leaf in leaves}, ports, leaves, found


def test_the_schematic_names_nets_by_instance_path(tmp_path):
    _, leaves = charge.flatten(charge.read_subcircuits([written(tmp_path, "s.spice", SCHEMATIC)]))
    latch = [leaf for leaf in leaves if leaf.path == ("xslice0", "xlatch")]
    assert [leaf.nets for leaf in latch] == [["xslice0_xlatch_one_b", "clk", "vdd", "vdd"],
                                             ["xslice0_one", "xslice0_xlatch_one_b", "vss", "vss"]]


def test_extracted_transistors_take_the_blocks_of_the_schematic_ones(tmp_path):
    blocks, *_ = blocks_of(tmp_path, EXTRACTED)
    assert blocks == {"x0": "timing", "x1": "timing", "x2": "arrays", "x3": "comparators", "x4": "comparators",
                      "x5": None, "x6": None, "cw0": None}


def test_each_block_gets_its_own_supply(tmp_path):
    _, ports, leaves, found = blocks_of(tmp_path, EXTRACTED)
    text = charge.block_netlist(ports, leaves, found)
    assert "vblock_timing vdd_timing vdd 0" in text
    assert "x2 xslice0_n clk vdd_arrays vdd_arrays sg13_hv_pmos w=1u l=0.45u" in text
    assert "x5 vss vss vss vss sg13_hv_nmos w=1u l=1u" in text
    assert "cw0 clk vdd 8.8f" in text


def test_a_transistor_that_the_schematic_lacks_is_refused(tmp_path):
    with pytest.raises(BenchError, match="x3: no transistor of the schematic"):
        blocks_of(tmp_path, EXTRACTED.replace("X3 xslice0_xlatch_one_b clk", "X3 xslice0_xlatch_one_b hold"))


def test_nets_that_two_blocks_share_are_refused(tmp_path):
    # the latch's pmos now has the nets of the reset's, so X2 matches both
    schematic = SCHEMATIC.replace("Xlatch HOLD ONE VDD VSS", "Xlatch HOLD N VDD VSS")
    schematic = schematic.replace("XM1 ONE_B SET VDD VDD", "XM1 ONE SET VDD VDD")
    known = charge.known_blocks(charge.flatten(charge.read_subcircuits([written(tmp_path, "s.spice", schematic)]))[1])
    ports, leaves = charge.flatten(charge.read_subcircuits([written(tmp_path, "e.spice", EXTRACTED)]))
    with pytest.raises(BenchError, match="x2: transistors of the blocks arrays, comparators share its nets"):
        charge.assign(leaves, known)


def test_the_inverter_before_the_ct_driver_is_in_the_arrays():
    assert charge.block_of(("xslice3", "xclear_b", "xmn")) == "arrays"


def test_a_part_of_a_slice_in_no_block_is_refused(tmp_path):
    with pytest.raises(BenchError, match="xslice0.xmystery belongs to no block"):
        charge.block_of(("xslice0", "xmystery"))


def test_a_subcircuit_defined_twice_differently_is_refused(tmp_path):
    first = written(tmp_path, "a.spice", SCHEMATIC)
    second = written(tmp_path, "b.spice", SCHEMATIC.replace("CLK VDD VDD sg13_hv_pmos w=2u", "CLK VDD VDD sg13_hv_pmos w=3u"))
    with pytest.raises(BenchError, match="ctl_timing differs from its earlier definition"):
        charge.read_subcircuits([first, second])


def test_an_extracted_cell_with_other_ports_is_refused(tmp_path):
    base = charge.read_subcircuits([written(tmp_path, "s.spice", SCHEMATIC)])
    cells = charge.read_subcircuits([written(tmp_path, "c.spice", ".subckt ctl_timing CLK VSS VDD\n.ends\n")])
    with pytest.raises(BenchError, match="extracted ports"):
        charge.replaced(base, cells)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        charge.read_subcircuits([tmp_path / "absent.spice"])


def test_an_element_that_the_converter_does_not_hold_is_refused(tmp_path):
    with pytest.raises(BenchError, match="is no element"):
        charge.flatten(charge.read_subcircuits([written(tmp_path, "e.spice",
                                                        EXTRACTED.replace("Cw0 clk VDD 8.8f", "R1 clk VDD 1k"))]))


PRINTED = """\
q_arrays            =  -1.00000e-11 from=  1.00000e-09 to=  3.20100e-06
q_comparators       =  -2.00000e-11 from=  1.00000e-09 to=  3.20100e-06
q_timing            =  -1.50000e-11 from=  1.00000e-09 to=  3.20100e-06
"""


def test_block_charges_are_read_in_pc():
    assert charge.read_blocks(PRINTED) == pytest.approx({"arrays": 10.0, "comparators": 20.0, "timing": 15.0})


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("q_timing            =  -1.50000e-11", "q_timing            =  -1.5x0000e-11"),
     "not three numbers"),
    ("\n".join(PRINTED.splitlines()[:2]), "no charge of timing"),
    (PRINTED + PRINTED.splitlines()[0] + "\n", "arrays twice"),
    (PRINTED.replace("to=  3.20100e-06", "to=  3.00100e-06", 1), "integrated from"),
    (PRINTED + "q_bus = -1e-12 from= 1e-09 to= 3.201e-06\n", "no block"),
    ("", "no charge of arrays"),
])
def test_a_garbled_or_missing_charge_is_refused(text, message):
    with pytest.raises(BenchError, match=message):
        charge.read_blocks(text)


def test_blocks_within_five_percent_of_the_total_close():
    assert charge.closure({"arrays": 10.0, "comparators": 20.0, "timing": 17.75}, 50.0) == pytest.approx(0.045)


def test_blocks_just_past_five_percent_of_the_total_are_refused():
    with pytest.raises(BenchError, match="5.10 % apart"):
        charge.closure({"arrays": 10.0, "comparators": 20.0, "timing": 17.45}, 50.0)


def test_blocks_over_the_total_are_refused_too():
    with pytest.raises(BenchError, match="5.10 % apart"):
        charge.closure({"arrays": 10.0, "comparators": 20.0, "timing": 22.55}, 50.0)


@pytest.mark.parametrize("blocks, expected", [
    ({"arrays": 12.0, "comparators": 11.0, "timing": 3.0}, "arrays"),
    ({"arrays": 11.0, "comparators": 12.0, "timing": 3.0}, "comparators"),
    ({"arrays": 3.0, "comparators": 11.0, "timing": 12.0}, "timing"),
])
def test_the_largest_block_is_named_in_either_order(blocks, expected):
    assert charge.largest(blocks) == expected


def test_no_block_to_pick_is_refused():
    with pytest.raises(BenchError):
        charge.largest({})


def test_the_report_gives_the_charge_a_cycle_and_the_bus():
    results = {"cells": ({"arrays": 160.0, "comparators": 192.0, "timing": 256.0}, 609.6, 0.0, 16, 1.0, 662),
               "extracted": ({"arrays": 176.0, "comparators": 208.0, "timing": 288.0}, 673.6, 0.0, 16, 1.0, 662)}
    text = charge.report(results)
    assert "| arrays | 10.00 | 11.00 |" in text
    assert "| total | 38.10 | 42.10 |" in text
    assert "| rest, through the supply's own wiring | 0.10 | 0.10 |" in text
    assert "bus, the extraction less the cells: 4.00 pC a cycle" in text
    assert "  of it through timing: 2.00 pC a cycle" in text
    assert "largest block timing" in text


def test_a_garbled_netlist_is_refused(tmp_path):
    with pytest.raises(BenchError, match="continuation line comes first"):
        charge.read_subcircuits([written(tmp_path, "e.spice", "+ X0 a b c d sg13_hv_nmos\n" + EXTRACTED)])
