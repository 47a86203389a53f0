import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ctl.netlist import SCALE, joined_lines  # noqa: E402
from molcap.tech import rules  # noqa: E402

NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)")


class BalanceError(ValueError):
    """An extracted netlist that the balance can't be read from."""


def value(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise BalanceError(f"{text!r} is not a number with a SPICE scale")
    return float(match.group(1)) * SCALE[match.group(2)]


def unit_farads(w, l):
    """A MIM unit's capacitance from the kit's area and edge figures, at the typical corner."""
    area = value(rules()["cmim_caspec"])
    edge = value(rules()["cmim_cpspec"])
    return area * w * l + edge * 2 * (w + l)


def read(text):
    """Units by (top, bottom) net and wiring capacitance by net pair, from a flat extracted subcircuit."""
    units, wiring, inside, seen = Counter(), Counter(), False, 0
    size = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            seen += 1
            if seen > 1:
                raise BalanceError("the netlist holds more than one subcircuit")
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word.lower() for word in words if "=" not in word]
        if keyword.startswith("c"):
            if len(plain) != 4:
                raise BalanceError(f"capacitor line {line!r} is not C name a b value")
            wiring[tuple(sorted(plain[1:3]))] += value(plain[3])
        elif keyword.startswith("x") and plain[-1] == "cap_cmim":
            if len(plain) != 4:
                raise BalanceError(f"MIM line {line!r} has not two plates")
            found = (value(parameters.get("w", "")), value(parameters.get("l", "")))
            if size and not all(math.isclose(a, b) for a, b in zip(found, size)):
                raise BalanceError("the MIM units differ in size")
            size = found
            units[(plain[1], plain[2])] += 1
    if not units:
        raise BalanceError("the netlist holds no MIM unit")
    return units, wiring, size


def balance(text):
    units, wiring, size = read(text)
    plates = {node: sum(n for (top, _), n in units.items() if top == node) for node in ("p", "n")}
    if not plates["p"] or not plates["n"]:
        raise BalanceError("the netlist has no units on P or on N")
    ca = units[("p", "ba")]
    ct = units[("n", "bt")]
    if not ca or not ct:
        raise BalanceError("the netlist has no CA units on BA or no CT units on BT")
    bits = round(math.log2(ca))
    if 2 ** bits != ca:
        raise BalanceError(f"CA of {ca} units is no power of two")

    load = {node: sum(c for pair, c in wiring.items() if node in pair) for node in ("p", "n")}
    difference = load["p"] - load["n"]
    total_n = plates["n"] * unit_farads(*size) + load["n"]

    # the P node's extra capacitance scales the input and feedback terms, so the threshold moves
    # by 2^N CT/CA dC/Ctot of VA, which is 31 dC/Ctot LSB in row 0
    shift = 2 ** bits * ct / ca * difference / total_n
    return {"c_p_ff": load["p"] * 1e15, "c_n_ff": load["n"] * 1e15, "dc_ff": difference * 1e15,
            "ctot_ff": total_n * 1e15, "shift_lsb": shift}


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        sys.exit(f"error: SIGNOFF_NETLIST ({path!r}) names no netlist")
    try:
        figures = balance(Path(path).read_text())
    except BalanceError as error:
        sys.exit(f"error: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
