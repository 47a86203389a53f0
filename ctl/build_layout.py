import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("MOLCAP_ROOT", Path.cwd())).resolve()
sys.path.insert(0, str(ROOT))

from ctl import adc, comparator, netlist, slice, timing  # noqa: E402
from molcap import tech  # noqa: E402


def builder(name):
    if name == comparator.NAME:
        return lambda layout, text: comparator.build(layout, *netlist.read_subcircuit(text, name))
    if slice.matches(name):
        return lambda layout, text: slice.build(layout, text, name)
    if name == timing.NAME:
        return timing.build
    if name == adc.NAME:
        return lambda layout, text: adc.build(layout, text, ROOT / "build" / "netlist")
    raise SystemExit(f"no layout generator for {name}")


def main(names, netlists, output):
    output.mkdir(parents=True, exist_ok=True)
    for name in names:
        build = builder(name)
        layout = tech.new_layout()
        cell = build(layout, (netlists / f"{name}.spice").read_text())
        layout.write(str(output / f"{name}.gds"))
        print(f"{name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


main(os.environ["CELLS"].split(), ROOT / "build" / "netlist", ROOT / "build" / "gds")
