import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from ctl import fingers
from ctl.fingers import GIVEN, WRITTEN_PARAMETERS, merge, read_finger
from ctl.netlist import NetlistError, joined_lines

CASES = Path(__file__).parent / "cases" / "fingers"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def case(name):
    return (CASES / f"{name}.spice").read_text()


def devices(text):
    """name: (nets, parameters) of each MOS line."""
    found = {}
    for line in joined_lines(text):
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if plain[-1] in fingers.MODELS:
            found[plain[0]] = (plain[1:5], dict(word.split("=", 1) for word in words if "=" in word))
    return found


def junctions(text):
    """Junction area and perimeter on each net, as the kit reads them."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for line in joined_lines(text):
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if not words[0].startswith("X") or plain[-1] not in fingers.MODELS:
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        if "m" in parameters:
            copies = int(parameters["m"])
            drain = fingers.Junction(copies * fingers.value(parameters["ad"], "ad"), copies * fingers.value(parameters["pd"], "pd"))
            source = fingers.Junction(copies * fingers.value(parameters["as"], "as"), copies * fingers.value(parameters["ps"], "ps"))
        else:
            finger = read_finger(words)
            drain, source = finger.drain_junction, finger.source_junction
        for net, junction in ((plain[1], drain), (plain[3], source)):
            area[net] += junction.area
            perimeter[net] += junction.perimeter
    return area, perimeter


def test_parallel_fingers_become_one_device():
    text, count, merged = merge(case("pair"), "pair")
    assert (count, merged) == (6, 4)
    found = devices(text)
    assert sorted(found) == ["X0", "X2", "X4", "X5"]
    nets, parameters = found["X0"]
    assert nets == ["Y", "A", "mid", "VSS"]
    assert (parameters["w"], parameters["l"], parameters["m"]) == ("2u", "0.45u", "2")
    assert (parameters["ad"], parameters["pd"], parameters["as"], parameters["ps"]) == ("0.68p", "4.68u", "0.38p", "2.38u")
    nets, parameters = found["X2"]
    assert nets == ["mid", "B", "VSS", "VSS"]
    assert (parameters["ad"], parameters["as"], parameters["m"]) == ("0.38p", "0.68p", "2")


def test_fingers_in_both_orders_keep_each_net_its_junctions():
    lines = case("pair").splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X0 "))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    swapped = "\n".join(lines)
    text, _, _ = merge(swapped, "pair")
    nets, parameters = devices(text)["X1"]
    assert nets == ["mid", "A", "Y", "VSS"]
    assert (parameters["ad"], parameters["as"]) == ("0.38p", "0.68p")
    for original in (case("pair"), swapped):
        before = junctions(original)
        after = junctions(merge(original, "pair")[0])
        for net in ("Y", "mid", "VSS", "VDD"):
            assert after[0][net] == pytest.approx(before[0][net], rel=1e-9, abs=0)
            assert after[1][net] == pytest.approx(before[1][net], rel=1e-9, abs=0)


def test_one_finger_is_written_as_it_was():
    nets, parameters = devices(merge(case("pair"), "pair")[0])["X4"]
    assert nets == ["Y", "A", "VDD", "VDD"]
    assert parameters == {"w": "4u", "l": "0.45u", "m": "1", "ad": "1.36p", "as": "1.36p", "pd": "8.68u",
                          "ps": "8.68u", "pre_layout": "0"}


def test_capacitors_are_kept():
    text = merge(case("pair"), "pair")[0]
    for line in ("X6 Y VSS cap_cmim l=2.2u w=2.2u", "Cw0 Y VSS 1.5e-15", "Cw1 A B 2.5e-16"):
        assert line in text.splitlines()


def test_fingers_that_differ_in_length_body_width_or_kind_stay_apart():
    text, count, merged = merge(case("apart"), "apart")
    assert (count, merged) == (5, 5)
    assert all(parameters["m"] == "1" for _, parameters in devices(text).values())


def test_a_finger_without_source_area_gets_the_kit_junctions():
    found = devices(merge(case("dummy"), "dummy")[0])
    assert sorted(found) == ["X0", "X2"]
    parameters = found["X0"][1]
    assert (parameters["m"], parameters["ad"], parameters["pd"], parameters["as"], parameters["ps"]) == \
        ("2", "1.06p", "6.53u", "3.55435p", "39.44u")
    parameters = found["X2"][1]
    assert (parameters["ad"], parameters["pd"], parameters["as"], parameters["ps"]) == ("0.051p", "0.98u", "0.051p", "0.98u")


@pytest.mark.parametrize("source_area, computed", [("1e-50", True), ("0", True), ("1.1e-50", False)])
def test_source_area_at_the_kit_threshold(source_area, computed):
    words = f"X0 T G S VSS sg13_hv_nmos ad=0.76p pd=4.38u as={source_area} ps=1u w=4u l=1u pre_layout=0".split()
    finger = read_finger(words)
    assert (finger.source_junction.area == pytest.approx(4e-6 * 0.34e-6, rel=1e-9, abs=0)) is computed
    assert (finger.drain_junction.area == pytest.approx(0.76e-12, rel=1e-9, abs=0)) is not computed


@pytest.mark.parametrize("text, says", [
    ("* nothing\n", "0 .subckt"),
    (".subckt pair A\n.ends pair\n.subckt other B\n.ends other\n", "2 .subckt"),
    (".subckt other A\n.ends other\n", "not pair"),
    (".subckt\n.ends\n", "no name"),
    (".ends pair\n.subckt pair A\n", "not one of each"),
    ("X0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.subckt pair A\n.ends pair\n", "outside"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0 m=2\n.ends pair\n", "not Magic's"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n", "not Magic's"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1x pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n", "not a number"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=-1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n", "negative"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=0 l=1u pre_layout=0\n.ends pair\n", "w=0"),
    (".subckt pair A\nX0 A B C sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n", "four nets"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=1\n.ends pair\n", "pre_layout=1"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1p ad=2p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n",
     "not Magic's"),
    (".subckt pair A\nX0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n"
     "X0 A B C D sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0\n.ends pair\n", "twice"),
    (".subckt pair A\nR0 A B 1k\n.ends pair\n", "neither"),
])
def test_a_garbled_netlist_fails(text, says):
    with pytest.raises(NetlistError, match=re.escape(says)):
        merge(text, "pair")


def test_the_command_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged" / "pair.spice"
    fingers.main(["fingers", "pair", str(CASES / "pair.spice"), str(target)])
    assert target.read_text() == merge(case("pair"), "pair")[0]
    assert "6 fingers as 4 devices" in capsys.readouterr().out


@pytest.mark.parametrize("source, says", [("missing.spice", "no extraction"), ("apart.spice", "not pair")])
def test_the_command_fails_on_a_missing_or_wrong_netlist(tmp_path, source, says):
    with pytest.raises(SystemExit, match=says):
        fingers.main(["fingers", "pair", str(CASES / source), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def model_card(model):
    text = (KIT / "models" / "sg13g2_moshv_mod.lib").read_text()
    match = re.search(rf"(?ms)^\.subckt {model} d g s b\n\+([^\n]*)\n(.*?)^\.ends", text)
    assert match, f"no .subckt {model} in the kit's model card"
    return dict(word.split("=", 1) for word in match.group(1).split()), match.group(2)


@pytest.mark.parametrize("model", sorted(fingers.MODELS))
def test_written_parameters_are_the_kit_models(model):
    defaults, body = model_card(model)
    assert set(WRITTEN_PARAMETERS) <= set(defaults)
    assert (float(defaults["z1"]), float(defaults["z2"]), float(defaults["wmin"])) == (fingers.Z1, fingers.Z2, fingers.WMIN)
    assert f"(as <= {GIVEN:g})" in body
    assert "as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'" in body
    assert "as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'" in body
    assert "ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'" in body


def simulate(tmp_path, name, ports, drive, driven):
    """Currents into the ports of the fingers and of their merged copy at DC, then the AC current into port driven."""
    merged = merge(case(name), name)[0].replace(f".subckt {name} ", f".subckt {name}_merged ")
    (tmp_path / "merged.spice").write_text(merged.replace(f".ends {name}", f".ends {name}_merged"))
    osdi = KIT / "osdi" / "psp103.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    sources = [f"V{copy}{port} {copy}{port} 0 DC {volts} AC {1 if port == driven else 0}"
               for copy in ("f", "m") for port, volts in zip(ports, drive)]
    deck = "\n".join([
        f"* fingers against merged {name}",
        f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
        f".include {CASES / (name + '.spice')}",
        ".include merged.spice",
        *sources,
        f"Xf {' '.join('f' + port for port in ports)} {name}",
        f"Xm {' '.join('m' + port for port in ports)} {name}_merged",
        ".control",
        "op",
        *(f"print i(vf{port}) i(vm{port})" for port in ports),
        "ac lin 1 1e6 1e6",
        f"print imag(i(vf{driven})) imag(i(vm{driven}))",
        ".endc",
        ".end",
        ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    direct = re.findall(r"(?m)^i\(vf(\w+)\) = (\S+)\ni\(vm\1\) = (\S+)$", done.stdout)
    alternating = re.findall(r"(?m)^imag\(i\(vf(\w+)\)\) = (\S+)\nimag\(i\(vm\1\)\) = (\S+)$", done.stdout)
    assert [port for port, _, _ in direct] == [port.lower() for port in ports], done.stdout
    assert [port for port, _, _ in alternating] == [driven.lower()], done.stdout
    return ([(float(a), float(b)) for _, a, b in direct], [(float(a), float(b)) for _, a, b in alternating][0])


# the kit's junction leakage is not linear in the areas, so fingers of unequal junctions merged leak up to 0.4 % apart
# and DC is held to 0.1 fA
@pytest.mark.parametrize("name, ports, drive, driven", [
    ("pair", ["A", "B", "Y", "VDD", "VSS"], [1.4, 2.0, 1.7, 3.3, 0], "Y"),
    ("dummy", ["T", "VSS"], [1.2, 0], "T"),
])
def test_merged_fingers_simulate_as_the_fingers(tmp_path, name, ports, drive, driven):
    direct, alternating = simulate(tmp_path, name, ports, drive, driven)
    for fingered, merged in direct:
        assert merged == pytest.approx(fingered, rel=1e-6, abs=1e-16)
    assert alternating[1] == pytest.approx(alternating[0], rel=1e-6, abs=0)
    assert abs(alternating[0]) > 1e-9
