import os
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))

import shared_start  # noqa: E402
from conversion import BenchError  # noqa: E402

NODE_SET = ".nodeset v(d0)=3.6\n.nodeset v(xdut.xslice4_xlatch_one_stack)=2.52858\n"


def point(tmp_path, vdd="3.6"):
    folder = tmp_path / "point"
    folder.mkdir()
    (folder / "header.spice").write_text(f"* ff_cold\n.temp -40\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(".subckt ctl_adc5 VIN\n.ends ctl_adc5\n")
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / ".spiceinit").write_text("set num_threads=1\n")
    node_set = tmp_path / "start.nodeset"
    node_set.write_text(NODE_SET)
    return node_set, folder, spice


def test_the_given_node_set_is_copied_into_the_run(tmp_path):
    node_set, _, _ = point(tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    start, cpu_s = shared_start.given_start(node_set)(folder, "header", "cells", 3.6, 1.8)
    assert (start, cpu_s) == (folder / "start.nodeset", 0.0)
    assert start.read_text() == NODE_SET


@pytest.mark.parametrize("text, says", [
    ("", "holds no node voltage"),
    (".nodeset v(d0)=3.6\n.ic v(d1) = 0\n", "is not a node voltage"),
    (".nodeset v(d0)=nan\n", "is not a node voltage"),
    (".nodeset v(d0)=3.6x\n", "is not a node voltage"),
])
def test_a_garbled_node_set_fails(tmp_path, text, says):
    path = tmp_path / "start.nodeset"
    path.write_text(text)
    with pytest.raises(BenchError, match=says):
        shared_start.given_start(path)


def test_a_missing_node_set_fails(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        shared_start.given_start(tmp_path / "start.nodeset")


def test_the_bench_runs_with_the_given_start_in_the_point_environment(tmp_path, monkeypatch):
    node_set, folder, spice = point(tmp_path)
    seen = {}

    def main(arguments):
        seen["arguments"] = arguments
        seen["start"] = bench.start_point(os.environ["SIGNOFF_DIR"], None, None, 3.6, 1.8)
        seen["environment"] = {name: os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")}

    bench = types.SimpleNamespace(main=main, start_point=None)
    monkeypatch.setitem(sys.modules, "metastable", bench)
    # the study sets the bench's environment in its own process, so the test gives it a copy
    monkeypatch.setattr(os, "environ", {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")})
    out = tmp_path / "out"
    shared_start.main(["shared_start", str(node_set), str(folder), str(spice), str(out), "metastable", "4"])
    assert seen["arguments"] == ["4"]
    assert seen["start"] == (out.resolve() / "start.nodeset", 0.0)
    assert seen["environment"] == {"SIGNOFF_NETLIST": str(out.resolve() / "cells.spice"), "SIGNOFF_VDD": "3.6",
                                   "SPICE_USERINIT_DIR": str(spice.resolve())}
    assert (out / "cells.spice").read_text() == (folder / "cells.spice").read_text()


@pytest.mark.parametrize("bench", ["power", "offset"])
def test_other_benches_are_refused(tmp_path, bench):
    node_set, folder, spice = point(tmp_path)
    with pytest.raises(SystemExit, match="usage"):
        shared_start.main(["shared_start", str(node_set), str(folder), str(spice), str(tmp_path / "out"), bench])


def test_a_point_without_its_netlist_fails(tmp_path):
    node_set, folder, spice = point(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(SystemExit, match="cells.spice does not exist"):
        shared_start.main(["shared_start", str(node_set), str(folder), str(spice), str(tmp_path / "out"), "timing"])


def test_a_header_without_its_supply_fails(tmp_path):
    node_set, folder, spice = point(tmp_path)
    (folder / "header.spice").write_text("* ff_cold\n")
    with pytest.raises(SystemExit, match="sets vdd 0 times"):
        shared_start.main(["shared_start", str(node_set), str(folder), str(spice), str(tmp_path / "out"), "timing"])
