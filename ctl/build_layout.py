import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("MOLCAP_ROOT", Path.cwd())).resolve()
sys.path.insert(0, str(ROOT))

from ctl import comparator, netlist  # noqa: E402
from molcap import tech  # noqa: E402

BUILDERS = {comparator.NAME: comparator.build}


def main(names, netlists, output):
    output.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in BUILDERS:
            raise SystemExit(f"no layout generator for {name}")
        ports, devices = netlist.read_subcircuit((netlists / f"{name}.spice").read_text(), name)
        layout = tech.new_layout()
        cell = BUILDERS[name](layout, ports, devices)
        layout.write(str(output / f"{name}.gds"))
        print(f"{name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


main(os.environ.get("CELLS", " ".join(BUILDERS)).split(), ROOT / "build" / "netlist", ROOT / "build" / "gds")
