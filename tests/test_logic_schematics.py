import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))

import logic  # noqa: E402


def test_committed_schematics_are_the_script_output(tmp_path):
    logic.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        committed = ROOT / "xschem" / name
        assert committed.is_file(), f"{name} is typed out by xschem/logic.py but not committed"
        assert committed.read_text() == (tmp_path / name).read_text(), f"{name} differs from xschem/logic.py's output"


def test_every_gate_device_is_a_3v3_device():
    for name, (_, _, devices) in logic.GATES.items():
        for device, model, *_, w, l, ng in devices:
            assert model in ("n", "p"), f"{name}.{device}"
            assert l >= 0.45, f"{name}.{device} is shorter than the 3.3 V devices allow"
            assert w / ng >= 0.3, f"{name}.{device} has fingers under 0.3 um"


def test_every_timing_net_is_driven_once():
    outputs = {name: outs for name, (_, outs, _) in logic.GATES.items()}
    driven = {}
    for instance, cell, nets in logic.timing_instances():
        inputs = logic.GATES[cell][0]
        for pin, net in zip(inputs + outputs[cell], nets):
            if pin in outputs[cell]:
                assert net not in driven, f"{net} is driven by {driven.get(net)} and {instance}"
                driven[net] = instance
    used = {net for _, cell, nets in logic.timing_instances() for pin, net in zip(logic.GATES[cell][0], nets)}
    assert used - set(driven) == set(logic.TIMING_INPUTS)
    assert set(logic.TIMING_OUTPUTS) <= set(driven)


def test_a_wrong_net_count_is_refused():
    with pytest.raises(ValueError, match="Xbad"):
        logic.cell_schematic("t", ["A"], ["Y"], [("Xbad", "ctl_inv", ["A"])], {"ctl_inv": (["IN"], ["OUT"])})


def test_slice_symbols_do_not_descend():
    for k in range(logic.BITS):
        text = (ROOT / "xschem" / f"ctl_slice{k}.sym").read_text()
        assert re.search(r"type=primitive", text), f"ctl_slice{k}.sym would make xschem look for a schematic"
