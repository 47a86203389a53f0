import re
from dataclasses import dataclass

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)")
MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


class NetlistError(ValueError):
    """A netlist line that the layout can't take."""


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int

    @property
    def device(self):
        return MODELS[self.model]


def to_si(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number with a SPICE scale")
    return float(match.group(1)) * SCALE[match.group(2)]


def to_um(text):
    try:
        metres = to_si(text)
    except NetlistError as error:
        raise NetlistError(f"size {error}") from None
    if metres < 0:
        raise NetlistError(f"size {text!r} is negative")
    return round(metres / 1e-6, 4)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def body(text, name):
    """Ports of subcircuit name and the lines inside it, as lists of words."""
    ports, lines, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    return ports, lines


def read_subcircuit(text, name):
    """Ports and transistors of subcircuit name."""
    ports, lines = body(text, name)
    devices = {}
    for words in lines:
        keyword = words[0].lower()
        if keyword.startswith("x"):
            device = read_device(words)
            devices[device.name] = device
        elif not keyword.startswith("."):
            raise NetlistError(f"{name}: line {' '.join(words)!r} is no transistor")
    return ports, devices


def read_device(words):
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6 or plain[5] not in MODELS:
        raise NetlistError(f"line {' '.join(words)!r} is no sg13_hv transistor with four nets")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{plain[0]} has no {key}")
    if parameters.get("m", "1") != "1":
        raise NetlistError(f"{plain[0]} has m={parameters['m']}: draw the devices one by one")
    ng = parameters.get("ng", "1")
    if not ng.isdigit():
        raise NetlistError(f"{plain[0]} has ng={ng}")
    return Device(plain[0][1:], plain[5], *plain[1:5], to_um(parameters["w"]), to_um(parameters["l"]), int(ng))


@dataclass
class Instance:
    name: str
    cell: str
    nets: list
    parameters: dict


def read_instances(text, name):
    """Ports and subcircuit instances of subcircuit name, for cells built of other cells."""
    ports, lines = body(text, name)
    instances = {}
    for words in lines:
        line = " ".join(words)
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{name}: line {line!r} is no subcircuit instance")
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if len(plain) < 3:
            raise NetlistError(f"{name}: line {line!r} has no nets")
        if parameters.get("m", "1") != "1":
            raise NetlistError(f"{plain[0]} has m={parameters['m']}: repeat the instance")
        if plain[0] in instances:
            raise NetlistError(f"{name}: {plain[0]} appears twice")
        instances[plain[0]] = Instance(plain[0], plain[-1], plain[1:-1], parameters)
    return ports, instances
