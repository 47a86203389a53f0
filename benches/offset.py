import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from conversion import BenchError, read_supply  # noqa: E402

from ctl.model import transition  # noqa: E402

CODE = 15
LSB_PER_VDD = 1 / 32
FARTHEST_LSB = 2.5
LINE = re.compile(r"(?m)^va_transition\s*=(.*)$")


def read_transition(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    found = [value.strip() for value in LINE.findall(text)]
    if not found:
        raise BenchError(f"{path}: no va_transition line")
    if len(found) > 1:
        raise BenchError(f"{path}: {len(found)} va_transition lines ({', '.join(found)})")
    try:
        volts = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: va_transition is not a number: {found[0]!r}") from None
    if not math.isfinite(volts):
        raise BenchError(f"{path}: va_transition is {found[0]}")
    return volts


def offset_lsb(volts, vdd):
    model = float(transition(vdd, CODE).voltage)
    offset = (volts - model) / (vdd * LSB_PER_VDD)
    if abs(offset) > FARTHEST_LSB:
        raise BenchError(f"the transition at {volts:.6g} V lies {offset:.4g} LSB from the model's at {model:.6g} V, "
                         f"farther than the {FARTHEST_LSB} LSB that the widened bracket reaches")
    return offset


def main(folder, vdd_text):
    vdd = read_supply(vdd_text)
    volts = read_transition(Path(folder, "run.log"))
    print(f"offset_lsb = {offset_lsb(volts, vdd):.6g}")


if __name__ == "__main__":
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("error: SIGNOFF_DIR is not set")
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_VDD"))
    except BenchError as error:
        sys.exit(f"error: {error}")
