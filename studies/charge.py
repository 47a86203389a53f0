import argparse
import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# the study scripts import the sign-off benches' own modules
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import power  # noqa: E402
from conversion import BenchError, ngspice, start_point  # noqa: E402
from conversion_cost import read_supply  # noqa: E402
from ctl.netlist import NetlistError, joined_lines  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = "ctl_adc5"
BLOCKS = ["arrays", "comparators", "timing"]
SCHEMATIC = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in [TOP] + [f"ctl_slice{k}" for k in range(5)]]
CELLS = [f"ctl_slice{k}" for k in range(5)] + ["ctl_timing"]
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
CAPACITORS = ("cap_cmim",)
SUPPLY = "vdd"
CLOSURE = 0.05
DEPTH = 20
INTEGRAL = re.compile(r"^(q_\w+)\s+=\s+(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", re.M)


@dataclass
class Leaf:
    name: str
    nets: list
    model: str
    rest: list
    path: tuple

    @property
    def is_transistor(self):
        return self.model in TRANSISTORS

    @property
    def is_shorted(self):
        """A transistor whose drain, gate and source share one net, as dummies do, which LVS leaves out.

        No current flows through its channel, so it stays on its nets in no block.
        """
        return self.is_transistor and self.nets[0] == self.nets[1] == self.nets[2]

    def key(self):
        """What names a transistor in any netlist of the converter: model, gate, the pair of channel ends and body."""
        drain, gate, source, body = self.nets
        return self.model, gate, frozenset((drain, source)), body

    def line(self, block=None):
        nets = [f"{SUPPLY}_{block}" if block and net == SUPPLY else net for net in self.nets]
        name = "_".join((self.name,) + self.path)
        return " ".join([name] + nets + ([self.model] if self.model else []) + self.rest)


def read_subcircuits(paths):
    """Ports and element lines of every subcircuit of the files, lower case.

    A subcircuit defined again must be the same, as the slices' netlists each carry their own
    copies of the shared cells.
    """
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error.strerror}") from None
        try:
            joined = joined_lines(text)
        except NetlistError as error:
            raise BenchError(f"{path}: {error}") from None
        name, ports, lines = None, None, []
        for line in joined:
            words = line.lower().split()
            if words[0] == ".subckt":
                if name is not None:
                    raise BenchError(f"{path}: subcircuit {words[1]} starts inside {name}")
                name, ports, lines = words[1], words[2:], []
            elif words[0] == ".ends":
                if name is None:
                    raise BenchError(f"{path}: .ends outside a subcircuit")
                if name in found and found[name] != (ports, lines):
                    raise BenchError(f"{path}: subcircuit {name} differs from its earlier definition")
                found[name] = (ports, lines)
                name = None
            elif words[0] in (".end", ".global") or name is None and words[0].startswith("."):
                continue
            elif name is None:
                raise BenchError(f"{path}: {line!r} stands outside any subcircuit")
            else:
                lines.append(words)
        if name is not None:
            raise BenchError(f"{path}: subcircuit {name} has no .ends")
    if not found:
        raise BenchError(f"no subcircuit in {', '.join(map(str, paths))}")
    return found


def replaced(base, cells):
    """The subcircuits of base with those of cells in their place, each with the same ports."""
    merged = dict(base)
    for name, (ports, lines) in cells.items():
        if name not in base:
            raise BenchError(f"the converter has no subcircuit {name} to replace")
        if base[name][0] != ports:
            raise BenchError(f"{name}: the extracted ports {ports} differ from the schematic's {base[name][0]}")
        merged[name] = (ports, lines)
    return merged


def flatten(subcircuits, top=TOP):
    """Every element of top as a leaf, its nets named by the instance path as signoff names them."""
    if top not in subcircuits:
        raise BenchError(f"no subcircuit {top}")
    leaves = []

    def walk(name, binding, path):
        if len(path) > DEPTH:
            raise BenchError(f"subcircuits nest deeper than {DEPTH} levels at {'.'.join(path)}")
        ports, lines = subcircuits[name]

        def net(word):
            if word in binding:
                return binding[word]
            return word if word == "0" else "_".join(path + (word,))

        for words in lines:
            head = words[0]
            if head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                rest = [word for word in words[1:] if "=" in word]
                if len(plain) < 2:
                    raise BenchError(f"{name}: {' '.join(words)!r} has no nets")
                model, nets = plain[-1], [net(word) for word in plain[:-1]]
                if model in subcircuits:
                    inner = subcircuits[model][0]
                    if len(inner) != len(nets):
                        raise BenchError(f"{name}: {head} gives {len(nets)} nets to {model}'s {len(inner)} ports")
                    walk(model, dict(zip(inner, nets)), path + (head,))
                elif model in TRANSISTORS and len(nets) == 4 or model in CAPACITORS and len(nets) == 2:
                    leaves.append(Leaf(head, nets, model, rest, path))
                else:
                    raise BenchError(f"{name}: {' '.join(words)!r} is no transistor, unit capacitor or subcircuit")
            elif head[0] == "c" and len(words) == 4:
                leaves.append(Leaf(head, [net(words[1]), net(words[2])], "", [words[3]], path))
            else:
                raise BenchError(f"{name}: {' '.join(words)!r} is no element that the converter holds")

    ports = subcircuits[top][0]
    walk(top, {port: port for port in ports}, ())
    return ports, leaves


def block_of(path):
    """The block of a leaf by its instance path, or None when the path does not tell."""
    if not path:
        return None
    if path[0] == "xtiming":
        return "timing"
    if not path[0].startswith("xslice") or len(path) < 2:
        return None
    part = path[1]
    if part in ("xcomparator", "xlatch"):
        return "comparators"
    if part in ("xreset", "xsampler", "xrow", "xclear_b") or part.startswith("xdriver_"):
        return "arrays"
    raise BenchError(f"{'.'.join(path)} belongs to no block")


def known_blocks(leaves):
    """The blocks of the schematic's transistors by key."""
    found = {}
    for leaf in leaves:
        if leaf.is_transistor:
            block = block_of(leaf.path)
            if block is None:
                raise BenchError(f"the schematic's {leaf.name} at {'.'.join(leaf.path) or 'the top'} is in no block")
            found.setdefault(leaf.key(), set()).add(block)
    return found


def assign(leaves, known):
    """The block of every transistor, by its path or else by the schematic transistor with its nets."""
    found = {}
    for leaf in leaves:
        if not leaf.is_transistor or leaf.is_shorted:
            continue
        block = block_of(leaf.path)
        if block is None:
            blocks = known.get(leaf.key(), set())
            if not blocks:
                raise BenchError(f"{leaf.name}: no transistor of the schematic has the nets {' '.join(leaf.nets)}")
            if len(blocks) > 1:
                raise BenchError(f"{leaf.name}: transistors of the blocks {', '.join(sorted(blocks))} share its nets")
            block = next(iter(blocks))
        found[id(leaf)] = block
    return found


def block_netlist(ports, leaves, blocks):
    """The flat converter with each block's transistors on a supply of its own behind a 0 V source."""
    if SUPPLY not in ports:
        raise BenchError(f"the converter has no port {SUPPLY}")
    lines = [f".subckt {TOP} " + " ".join(ports)]
    lines += [f"vblock_{block} {SUPPLY}_{block} {SUPPLY} 0" for block in BLOCKS]
    lines += [leaf.line(blocks.get(id(leaf))) for leaf in leaves]
    return "\n".join(lines + [".ends"]) + "\n"


def measures():
    start, end = power.WINDOW_NS
    return [f"meas tran q_{block} INTEG i(v.xdut.vblock_{block}) FROM={start:.12g}n TO={end:.12g}n" for block in BLOCKS]


def read_blocks(text):
    """The charge drawn by each block over the window, in pC, from what a run printed."""
    window = tuple(bound * 1e-9 for bound in power.WINDOW_NS)
    found = {}
    for name, *numbers in INTEGRAL.findall(text):
        block = name.lower()[2:]
        if block not in BLOCKS:
            raise BenchError(f"the run printed a charge of {name}, which is no block")
        if block in found:
            raise BenchError(f"the run printed the charge of {block} twice")
        try:
            charge, start, end = (float(number) for number in numbers)
        except ValueError:
            raise BenchError(f"the charge of {block} {' '.join(numbers)!r} is not three numbers") from None
        if not all(math.isfinite(number) for number in (charge, start, end)):
            raise BenchError(f"the charge of {block} is not finite")
        if not all(math.isclose(got, wanted, rel_tol=1e-6) for got, wanted in zip((start, end), window)):
            raise BenchError(f"the charge of {block} was integrated from {start:.6g} s to {end:.6g} s")
        found[block] = -charge * 1e12
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise BenchError(f"the run printed no charge of {', '.join(missing)}")
    return found


def closure(blocks, total):
    """The share of the total that the blocks leave unexplained, refused past CLOSURE."""
    if not total > 0:
        raise BenchError(f"the total charge {total:.6g} pC is not positive")
    share = abs(sum(blocks.values()) - total) / total
    if share > CLOSURE:
        raise BenchError(f"the blocks add up to {sum(blocks.values()):.4g} pC against the total {total:.4g} pC, "
                         f"{100 * share:.2f} % apart, past {100 * CLOSURE:.0f} %")
    return share


def largest(blocks):
    """The block that draws the most, the first in BLOCKS order among equals."""
    if not blocks:
        raise BenchError("no block to pick from")
    return max(sorted(blocks, key=BLOCKS.index), key=lambda block: blocks[block])


def measure(form, paths, cells, header, spice, vdd, output):
    """One form's run: the charge of every block and the total over the power bench's window in pC, the
    blocks' closure, the codes equal to the model's, the CPU seconds and the count of transistors in blocks."""
    known = known_blocks(flatten(read_subcircuits(SCHEMATIC))[1])
    subcircuits = read_subcircuits(paths)
    if form == "cells":
        subcircuits = replaced(subcircuits, read_subcircuits(cells))
    ports, leaves = flatten(subcircuits)
    blocks = assign(leaves, known)

    folder = Path(output, form)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "blocks.spice"
    netlist.write_text(f"* {form} netlist of ctl_adc5 with a supply for each block, written by benches/charge.py\n"
                       + block_netlist(ports, leaves, blocks))
    os.environ["SPICE_USERINIT_DIR"] = str(Path(spice).resolve())
    node_set, start_cpu = start_point(folder, header.resolve(), netlist.resolve(), vdd, power.start_volts(vdd))
    deck = folder / "charge.sp"
    deck.write_text(power.deck(header.resolve(), netlist.resolve(), vdd, node_set=node_set.resolve(),
                               measures=measures()))
    printed, cpu = ngspice(deck, folder / "charge.log", f"the {form} run")
    values = power.read(printed)
    power.check_periods(values)
    right = sum(code == model for _, code, model in power.codes(values, vdd))
    charges = read_blocks(printed)
    total = -values["charge"] * 1e12
    return charges, total, closure(charges, total), right, start_cpu + cpu, sum(id(leaf) in blocks for leaf in leaves)


def report(results):
    """The table of charge a cycle by block and form, the bus as the extraction less the cells, and the largest blocks."""
    forms = list(results)
    cycles = power.CONVERSIONS

    def row(name, values):
        return f"| {name} | " + " | ".join(f"{value / cycles:.2f}" for value in values) + " |"

    lines = ["| block | " + " | ".join(f"{form}, pC a cycle" for form in forms) + " |", "|---|" + "---|" * len(forms)]
    for block in BLOCKS:
        lines.append(row(block, [results[form][0][block] for form in forms]))
    lines.append(row("rest, through the supply's own wiring",
                     [results[form][1] - sum(results[form][0].values()) for form in forms]))
    lines.append(row("total", [results[form][1] for form in forms]))
    for form in forms:
        charges, total, share, right, cpu, transistors = results[form]
        lines.append(f"{form}: {transistors} transistors in blocks, closure {100 * share:.2f} %, "
                     f"{right} of {cycles} codes equal to the model's, {cpu:.1f} CPU-s, "
                     f"largest block {largest(charges)}")
    if "cells" in results and "extracted" in results:
        bus = results["extracted"][1] - results["cells"][1]
        lines.append(f"bus, the extraction less the cells: {bus / cycles:.2f} pC a cycle")
        for block in BLOCKS:
            extra = results["extracted"][0][block] - results["cells"][0][block]
            lines.append(f"  of it through {block}: {extra / cycles:.2f} pC a cycle")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="supply charge of ctl_adc5 by block over the power bench's window")
    parser.add_argument("simulation", help="the folder of a signoff sim of the power bench")
    parser.add_argument("point", help="such as ff_cold_vdd_3.6")
    parser.add_argument("--forms", default="schematic,cells,extracted")
    parser.add_argument("--output", default="build/charge")
    parser.add_argument("--cells", default="build/extracted", help="the folder of signoff's extractions of the cells")
    options = parser.parse_args(arguments)
    forms = options.forms.split(",")
    unknown = [form for form in forms if form not in ("schematic", "cells", "extracted")]
    if unknown:
        parser.error(f"no form {', '.join(unknown)}")

    folder = Path(options.simulation, "spec", "power", options.point)
    header, cells = folder / "header.spice", folder / "cells.spice"
    spice = Path(options.simulation, "spice")
    for path in (header, cells, spice / ".spiceinit"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    vdd = read_supply(header)
    paths = {"schematic": SCHEMATIC, "cells": SCHEMATIC, "extracted": [cells]}
    output = Path(options.output, options.point)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(forms)) as pool:
        cells = [Path(options.cells, f"{cell}.spice") for cell in CELLS]
        futures = {form: pool.submit(measure, form, paths[form], cells, header, spice, vdd, output) for form in forms}
        concurrent.futures.wait(futures.values())
    print(report({form: future.result() for form, future in futures.items()}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        sys.exit(f"error: {error}")
