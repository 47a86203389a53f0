import sys
from dataclasses import dataclass, field
from pathlib import Path

from ctl.netlist import MODELS, SCALE, Device, NetlistError, joined_lines, read_device, to_si

# the kit's defaults of sg13_hv_nmos and sg13_hv_pmos, which a test compares with its model cards
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6

MAGIC_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l", "pre_layout")
# A merged device is m copies of one finger with the mean junctions of its fingers, since the kit hands m to the model as
# the multiplier of the whole device. Written with ng instead, two fingers of 2 um at tt with the channel on had 1.5 %
# more drain capacitance than the same fingers apart.
WRITTEN_PARAMETERS = ("w", "l", "m", "ad", "as", "pd", "ps", "pre_layout")

# The kit reads a source area at or under this as none given and computes all four junctions itself. A finger that
# Magic writes with as=0 is therefore summed with the junctions that the kit gives it, and no merged source area is
# left at or under it.
GIVEN = 1e-50


def value(text, name):
    try:
        number = to_si(text)
    except NetlistError as error:
        raise NetlistError(f"{name}: {error}") from None
    if number < 0:
        raise NetlistError(f"{name}: {text!r} is negative")
    return number


@dataclass
class Junction:
    area: float = 0.0
    perimeter: float = 0.0

    def add(self, other):
        self.area += other.area
        self.perimeter += other.perimeter


@dataclass
class Finger:
    device: Device
    drain_junction: Junction
    source_junction: Junction

    @property
    def key(self):
        device = self.device
        return device.model, device.gate, device.bulk, device.l, device.w, tuple(sorted((device.drain, device.source)))


@dataclass
class Merged:
    first: Finger
    fingers: int = 0
    on_drain: Junction = field(default_factory=Junction)
    on_source: Junction = field(default_factory=Junction)

    def add(self, finger):
        self.fingers += 1
        if finger.device.drain in (finger.device.source, self.first.device.drain):
            self.on_drain.add(finger.drain_junction)
            self.on_source.add(finger.source_junction)
        else:
            self.on_drain.add(finger.source_junction)
            self.on_source.add(finger.drain_junction)

    def line(self):
        first, count = self.first.device, self.fingers
        return (f"X{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model}"
                f" w={first.w:g}u l={first.l:g}u m={count}"
                f" ad={number(self.on_drain.area / count, 'p')} as={number(self.on_source.area / count, 'p')}"
                f" pd={number(self.on_drain.perimeter / count, 'u')} ps={number(self.on_source.perimeter / count, 'u')}"
                f" pre_layout=0")


def number(amount, unit):
    return f"{amount / SCALE[unit]:.9g}{unit}"


def kit_junction(w):
    """Drain or source junction that the kit computes for one finger given no areas."""
    width = max(w, WMIN)
    return Junction(width * Z1, 2 * (width + Z1))


def read_finger(words):
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(parameters) != sum("=" in word for word in words) or set(parameters) != set(MAGIC_PARAMETERS):
        raise NetlistError(f"{words[0]}: parameters {sorted(parameters)} are not Magic's {sorted(MAGIC_PARAMETERS)}")
    if parameters["pre_layout"] != "0":
        raise NetlistError(f"{words[0]}: pre_layout={parameters['pre_layout']} on an extracted device")
    device = read_device(words)
    if device.w <= 0 or device.l <= 0:
        raise NetlistError(f"{words[0]}: w={parameters['w']} l={parameters['l']}")
    drain_junction = Junction(value(parameters["ad"], words[0]), value(parameters["pd"], words[0]))
    source_junction = Junction(value(parameters["as"], words[0]), value(parameters["ps"], words[0]))
    if source_junction.area <= GIVEN:
        drain_junction = source_junction = kit_junction(device.w * 1e-6)
    return Finger(device, drain_junction, source_junction)


def merge(text, cell):
    """The netlist with each set of parallel fingers written as one device."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise NetlistError(f"the netlist holds {len(starts)} .subckt and {len(ends)} .ends lines, not one of each")
    head, inside, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]
    if len(head[-1].split()) < 2:
        raise NetlistError("the .subckt line has no name")
    if head[-1].split()[1] != cell:
        raise NetlistError(f"the netlist's subcircuit is {head[-1].split()[1]}, not {cell}")
    if any(not line.startswith(".") for line in head[:-1] + tail[1:]):
        raise NetlistError("the netlist has devices outside its subcircuit")

    merged, body, names = {}, [], set()
    for line in inside:
        words = line.split()
        if words[0] in names:
            raise NetlistError(f"{words[0]} appears twice")
        names.add(words[0])
        plain = [word for word in words if "=" not in word]
        if words[0][0].lower() == "x" and plain[-1] in MODELS:
            finger = read_finger(words)
            if finger.key not in merged:
                merged[finger.key] = Merged(finger)
                body.append(merged[finger.key])
            merged[finger.key].add(finger)
        elif words[0][0].lower() in "xc":
            body.append(line)
        else:
            raise NetlistError(f"line {line!r} is neither a transistor, a capacitor nor a subcircuit")

    fingers = sum(item.fingers for item in merged.values())
    out = [f"* {cell}, signoff's extraction with parallel fingers merged by ctl/fingers.py",
           f"* {fingers} MOS fingers written as {len(merged)} devices"]
    out += head
    out += [item.line() if isinstance(item, Merged) else item for item in body]
    out += tail
    return "\n".join(out) + "\n", fingers, len(merged)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m ctl.fingers CELL EXTRACTED MERGED")
    cell, source, target = argv[1:]
    path = Path(source)
    if not path.is_file():
        raise SystemExit(f"no extraction {source}")
    try:
        text, fingers, devices = merge(path.read_text(), cell)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
