import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def patched_copy(tmp_path, name):
    for folder in ("ctl", "molcap", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / name)], cwd=tmp_path, check=True)
    return tmp_path


def run(copy, code):
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, check=True)
    return done.stdout.split()


def test_ct_short_msb_moves_cd_and_loses_code_15(tmp_path):
    copy = patched_copy(tmp_path, "ct_short_msb.patch")
    msb = run(copy, "from ctl.weights import rows; r = rows(5)[0]; print(r.bit, r.ct, r.cd)")
    assert msb == ["4", "15", "17"]
    codes = run(copy, "from ctl.model import convert\n"
                      "print(*sorted({convert((c + 0.5) / 32 * 2.7, 2.7)[0] for c in range(32)}))")
    assert "15" not in codes and len(codes) == 31


def test_ct_short_msb_reaches_the_row_netlist(tmp_path):
    copy = patched_copy(tmp_path, "ct_short_msb.patch")
    subprocess.run([sys.executable, "spice/rows.py", str(tmp_path / "out")], cwd=copy, check=True)
    text = (tmp_path / "out" / "ctl_row4.spice").read_text()
    plates = Counter(tuple(line.split()[1:3]) for line in text.splitlines() if line.startswith("XCN"))
    assert plates[("N", "BT")] == 15
    assert plates[("N", "VSS")] == 17


def test_patches_say_that_they_are_deliberate():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug")
