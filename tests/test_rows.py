import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from ctl.netlist import read_instances
from ctl.weights import rows

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"


def test_committed_netlists_are_the_script_output(tmp_path):
    subprocess.run([sys.executable, str(SPICE / "rows.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert made == sorted(path.name for path in SPICE.glob("*.spice"))
    for name in made:
        assert (tmp_path / name).read_text() == (SPICE / name).read_text()


@pytest.mark.parametrize("row", rows(5), ids=lambda row: f"row{row.bit}")
def test_units_of_each_row(row):
    text = (SPICE / f"ctl_row{row.bit}.spice").read_text()
    ports, instances = read_instances(text, f"ctl_row{row.bit}")
    assert ports[:2] == ["P", "N"] and ports[-1] == "VSS"
    plates = Counter(tuple(i.nets) for i in instances.values())
    assert all(i.cell == "cap_cmim" and i.parameters == {"w": "2.2e-6", "l": "2.2e-6"} for i in instances.values())
    assert plates[("P", "BA")] == row.ca
    assert all(plates[("P", f"B{j}")] == units for j, units in row.cj.items())
    assert plates[("N", "BT")] == row.ct
    assert plates[("P", "VSS")] == plates[("N", "VSS")] - row.cd
    assert sum(count for (top, _), count in plates.items() if top == "P") == sum(
        count for (top, _), count in plates.items() if top == "N")


@pytest.mark.parametrize("row", rows(5), ids=lambda row: f"slice{row.bit}")
def test_slice_wiring(row):
    text = (SPICE / f"ctl_slice{row.bit}.spice").read_text()
    ports, instances = read_instances(text, f"ctl_slice{row.bit}")
    zeros = [f"Z{j}" for j in sorted(row.cj, reverse=True)]
    assert ports == ["VIN", "RST_B", "ASSIST_B", "SAMPLE", "SAMPLE_B", "HOLD", "STROBE", "CLEAR"] + zeros + ["ONE", "ZERO", "VALID", "VDD", "VSS"]
    drivers = [i for i in instances.values() if i.cell == "ctl_bit_driver"]
    assert sorted(tuple(d.nets[:2]) for d in drivers) == sorted([("CLEAR_B", "BT")] + [(z, "B" + z[1:]) for z in zeros])
    assert instances["Xclear_b"].cell == "ctl_inv" and instances["Xclear_b"].nets[:2] == ["CLEAR", "CLEAR_B"]
    reset = instances["Xreset"]
    assert reset.cell == "ctl_top_reset"
    assert reset.nets == ["P", "N", "RST_B", "SAMPLE_B", "ASSIST_B", "VDD"]
    assert instances["Xcomparator"].nets[:2] == ["N", "P"]
