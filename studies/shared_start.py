import importlib
import math
import os
import re
import shutil
import sys
from pathlib import Path

# the study scripts import the sign-off benches' own modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import BenchError  # noqa: E402
from conversion_cost import read_supply  # noqa: E402

BENCHES = ("timing", "metastable")
NODE_SET = re.compile(r"\.nodeset v\((\S+)\)=(\S+)")


def given_start(node_set):
    """A start_point that hands every conversion the node set of another run in place of its own operating point."""
    try:
        text = Path(node_set).read_text()
    except OSError as error:
        raise BenchError(f"{node_set}: {error.strerror}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{node_set} holds no node voltage")
    for line in lines:
        found = NODE_SET.fullmatch(line)
        try:
            volts = float(found.group(2)) if found else math.nan
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts):
            raise BenchError(f"{node_set}: {line!r} is not a node voltage")

    def start_point(folder, header, netlist, vdd, volts, stimulus=None):
        copy = Path(folder, "start.nodeset")
        shutil.copyfile(node_set, copy)
        return copy, 0.0

    return start_point


def main(argv):
    if len(argv) < 6 or argv[5] not in BENCHES:
        raise SystemExit("usage: python3 studies/shared_start.py NODESET POINT SPICE OUT {timing|metastable ROW}")
    node_set, point, spice, out, bench, *arguments = argv[1:]
    header, cells = Path(point, "header.spice"), Path(point, "cells.spice")
    for path in (header, cells, Path(spice, ".spiceinit")):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    try:
        start_point = given_start(node_set)
        vdd = read_supply(header)
    except BenchError as error:
        raise SystemExit(f"error: {error}")

    Path(out).mkdir(parents=True, exist_ok=True)
    for path in (header, cells):
        shutil.copyfile(path, Path(out, path.name))
    os.environ.update(SIGNOFF_DIR=str(Path(out).resolve()), SIGNOFF_HEADER=str(Path(out, "header.spice").resolve()),
                      SIGNOFF_NETLIST=str(Path(out, "cells.spice").resolve()), SIGNOFF_VDD=f"{vdd:g}",
                      SPICE_USERINIT_DIR=str(Path(spice).resolve()))
    module = importlib.import_module(bench)
    module.start_point = start_point
    try:
        module.main(*([arguments] if bench == "metastable" else []))
    except BenchError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
