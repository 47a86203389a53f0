import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ctl.netlist import NetlistError, joined_lines, to_si  # noqa: E402
from molcap.tech import rules  # noqa: E402

PIECE = re.compile(r"__[0-9]+$")
CONVERTER = "ctl_adc5"
ROWS = 5


class BalanceError(ValueError):
    """An extracted netlist that the balance can't be read from."""


def value(text):
    try:
        return to_si(text)
    except NetlistError as error:
        raise BalanceError(str(error)) from None


def node(net):
    """The node that a net or one of its rc pieces (NET__1, NET__2) belongs to."""
    return PIECE.sub("", net.lower())


def unit_farads(w, l):
    """A MIM unit's capacitance from the kit's area and edge figures, at the typical corner."""
    area = value(rules()["cmim_caspec"])
    edge = value(rules()["cmim_cpspec"])
    return area * w * l + edge * 2 * (w + l)


def read(text):
    """Name, units by (top, bottom) node and wiring capacitance by node pair, from a flat extracted subcircuit."""
    units, wiring, inside, seen = Counter(), Counter(), False, 0
    name = size = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            seen += 1
            if seen > 1:
                raise BalanceError("the netlist holds more than one subcircuit")
            if len(words) < 2:
                raise BalanceError(f"subcircuit line {line!r} has no name")
            name, inside = words[1].lower(), True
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
            wiring[tuple(sorted(map(node, plain[1:3])))] += value(plain[3])
        elif keyword.startswith("x") and plain[-1] == "cap_cmim":
            if len(plain) != 4:
                raise BalanceError(f"MIM line {line!r} has not two plates")
            found = (value(parameters.get("w", "")), value(parameters.get("l", "")))
            if size and not all(math.isclose(a, b) for a, b in zip(found, size)):
                raise BalanceError("the MIM units differ in size")
            size = found
            units[(node(plain[1]), node(plain[2]))] += 1
    if not units:
        raise BalanceError("the netlist holds no MIM unit")
    return name, units, wiring, size


def row(units, wiring, size, prefix, label):
    """Figures of the row whose nets are prefix + p, n, ba and bt, named with label after the quantity."""
    p, n, ba, bt = (prefix + net for net in ("p", "n", "ba", "bt"))
    plates = {plate: sum(count for (top, _), count in units.items() if top == plate) for plate in (p, n)}
    if not plates[p] or not plates[n]:
        raise BalanceError(f"the netlist has no units on {p.upper()} or on {n.upper()}")
    ca = units[(p, ba)]
    ct = units[(n, bt)]
    if not ca or not ct:
        raise BalanceError(f"the netlist has no CA units on {ba.upper()} or no CT units on {bt.upper()}")
    bits = round(math.log2(ca))
    if 2 ** bits != ca:
        raise BalanceError(f"CA of {ca} units on {ba.upper()} is no power of two")

    load = {plate: sum(c for pair, c in wiring.items() if plate in pair) for plate in (p, n)}
    difference = load[p] - load[n]
    total_n = plates[n] * unit_farads(*size) + load[n]

    # the P node's extra capacitance scales the input and feedback terms, so the threshold moves
    # by 2^N CT/CA dC/Ctot of VA, which is 31 dC/Ctot LSB in row 0
    shift = 2 ** bits * ct / ca * difference / total_n
    return {f"c_p{label}_ff": load[p] * 1e15, f"c_n{label}_ff": load[n] * 1e15,
            f"dc{label}_ff": difference * 1e15, f"ctot{label}_ff": total_n * 1e15, f"shift{label}_lsb": shift}


def balance(text):
    name, *extracted = read(text)
    if name != CONVERTER:
        return row(*extracted, "", "")

    # Magic names the nets inside a slice instance after it, so P of Xslice3 is xslice3_p.
    figures = {}
    for k in range(ROWS):
        figures |= row(*extracted, f"xslice{k}_", k)
    return figures


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        sys.exit(f"error: SIGNOFF_NETLIST ({path!r}) names no netlist")
    try:
        figures = balance(Path(path).read_text())
    except (BalanceError, NetlistError) as error:
        sys.exit(f"error: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
