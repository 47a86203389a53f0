from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ctl import netlist, slice, timing
from ctl.timing import on_grid
from molcap import channel
from molcap.route import box, pin, via_stack
from molcap.tech import LayoutError, layer, rule
from molcap.transistor import Terminal

NAME = "ctl_adc5"
SUPPLIES = ("VDD", "VSS")
INPUTS = ("VIN", "CLK")
FALLING = {"SAMPLE", "CLEAR", "CLK"}
QUIET = {"VIN"}

SLICE_GAP = 3.0
CELL_CLEARANCE = 1.0
STRAP_WIDTH = 4.0
STRAP_MARGIN = 0.5
SUPPLY_PITCH = 8.0
SEARCH_STEP = 0.005

# Bus rows sit two track pitches apart. At one pitch the bus was a sixth of the converter's
# supply charge per cycle, most of it the coupling between neighbouring rows.
ROW_SPACING = 2
TRACK_EXTENSION = 5.0

# Verticals that cross a slice's P and N tracks keep this far from their ends, or run on the
# slice's axis, so that each top plate sees the same wiring.
PLATE_CLEARANCE = 2.0

CHECKED = ("Metal3", "Metal4", "Metal5", "Via3", "Via4")


@dataclass
class Placed:
    """A cell of the converter, where it sits and the channel that holds its ports' tracks."""

    instance: object
    cell: object
    routed: object
    x: float
    y: float
    binding: dict

    def track(self, port):
        y = self.routed.tracks[port] + self.y
        left, right = self.routed.extents[port]
        return left + self.x, right + self.x, y


@dataclass
class Vertical:
    """A Metal5 wire from a cell's track to the bus channel."""

    net: str
    x: float
    y: float
    width: float
    upward: bool
    piece: object = None


@dataclass
class Obstacles:
    """Boxes in um on the checked layers, in the converter's coordinates."""

    boxes: dict = field(default_factory=lambda: {name: [] for name in CHECKED})

    def add_cell(self, cell, dx, dy):
        for name in CHECKED:
            shapes = cell.begin_shapes_rec(layer(cell.layout(), name))
            while not shapes.at_end():
                found = shapes.shape().dbbox().transformed(shapes.dtrans()).moved(dx, dy)
                self.boxes[name].append(found)
                shapes.next()

    def clear(self, name, wanted, spacing, own=None):
        """Whether wanted keeps spacing from every box on its layer but the track own, on Metal3."""
        return all(other.right <= wanted.left - spacing + 1e-9 or other.left >= wanted.right + spacing - 1e-9
                   or other.top <= wanted.bottom - spacing + 1e-9 or other.bottom >= wanted.top + spacing - 1e-9
                   or (name == "Metal3" and own is not None and other.touches(own))
                   for other in self.boxes[name])

    def add(self, name, found):
        self.boxes[name].append(found)


def read(text, folder):
    """The converter's ports and its instances, each with its cell's netlist read from folder."""
    ports, instances = netlist.read_instances(text, NAME)
    missing = [port for port in SUPPLIES + INPUTS if port not in ports]
    if missing:
        raise LayoutError(f"{NAME} has no port {', '.join(missing)}")
    found = []
    for instance in instances.values():
        if not (slice.matches(instance.cell) or instance.cell == timing.NAME):
            raise LayoutError(f"{NAME}: no layout for {instance.cell}")
        path = Path(folder) / f"{instance.cell}.spice"
        if not path.is_file():
            raise LayoutError(f"{NAME}: {path} is missing")
        cell_text = path.read_text()
        cell_ports, _ = netlist.read_instances(cell_text, instance.cell)
        if len(cell_ports) != len(instance.nets):
            raise LayoutError(f"{NAME}: {instance.name} has {len(instance.nets)} nets, "
                              f"{instance.cell} {len(cell_ports)} ports")
        found.append((instance, cell_text, dict(zip(cell_ports, instance.nets))))
    if sum(1 for instance, _, _ in found if instance.cell == timing.NAME) != 1:
        raise LayoutError(f"{NAME} needs one {timing.NAME}")
    return ports, found


def order(found):
    """Slices from the most significant row on the left, so that each Z rail runs one way."""
    slices = [entry for entry in found if slice.matches(entry[0].cell)]
    return sorted(slices, key=lambda entry: -int(slice.PATTERN.fullmatch(entry[0].cell).group(1)))


def search(obstacles, track, end, width, target, allowed=lambda x: True, stubs=(), extend=0.0):
    """The landing nearest target on a track, with its Metal5 wire to end clear of every obstacle.

    A stub is the x of a Metal4 wire that already lands on the track with its own via, where a
    Via4 and the Metal5 wire are all that a landing adds. Past the track's ends, up to extend,
    a landing takes a Metal3 piece that carries the track out to it.
    """
    left, right, y = track
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    cut = rule("Vn_a") / 2
    half = rule("Mn_a") / 2
    tall = max(rule("Vn_a") + 2 * rule("Vn_c1"), rule("Mn_d") / rule("Mn_a")) / 2
    spacings = {"Metal3": rule("Mn_b"), "Via3": rule("Vn_b"), "Via4": rule("Vn_b"), "Metal4": rule("Mn_b"),
                "Metal5": rule("Mn_e")}
    inside = (left + reach + width / 2, right - reach - width / 2)
    start, stop = inside[0] - extend, inside[1] + extend
    own = db.DBox(left, y - half, right, y + half)
    steps = int(max(abs(target - start), abs(stop - target)) / SEARCH_STEP) + 1
    candidates = [(x, True) for x in sorted(stubs, key=lambda x: abs(x - target))]
    candidates += [(round(target + sign * i * SEARCH_STEP, 3), False) for i in range(steps) for sign in (1, -1)]
    for x, stub in candidates:
        if not start - 1e-9 <= x <= stop + 1e-9 or not allowed(x):
            continue
        shapes = {
            "Via4": db.DBox(x - cut, y - cut, x + cut, y + cut),
            "Metal5": db.DBox(x - width / 2, min(y, end) - reach, x + width / 2, max(y, end) + reach),
        }
        if not stub:
            shapes["Via3"] = db.DBox(x - cut, y - cut, x + cut, y + cut)
            shapes["Metal4"] = db.DBox(x - half, y - tall, x + half, y + tall)
        if x < inside[0] - 1e-9:
            shapes["Metal3"] = db.DBox(x - reach - width / 2, y - half, left, y + half)
        elif x > inside[1] + 1e-9:
            shapes["Metal3"] = db.DBox(right, y - half, x + reach + width / 2, y + half)
        if all(obstacles.clear(name, found, spacings[name], own) for name, found in shapes.items()):
            for name, found in shapes.items():
                obstacles.add(name, found)
            return x, shapes.get("Metal3")
    return None, None


def phase(row):
    """Rows of nets that fall at the sampling edge first, then the input, then the nets that rise."""
    nets = set(row)
    return 0 if nets & FALLING else 1 if nets & QUIET else 2


def spread(left, right, pitch):
    count = max(2, int((right - left) / pitch) + 1)
    return [left + index * (right - left) / (count - 1) for index in range(count)]


def build(layout, text, folder):
    ports, found = read(text, folder)
    top = layout.create_cell(NAME)
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    supply_width = rule("TV1_a") + 2 * rule("TV1_c")
    far = 1e6

    # slices in a row, bottoms level at y = 0
    slices = []
    for instance, cell_text, binding in order(found):
        cell, routed = slice.draw(layout, cell_text, instance.cell)
        slices.append(Placed(instance, cell, routed, 0.0, 0.0, binding))
    total = sum(p.cell.dbbox().width() for p in slices) + SLICE_GAP * (len(slices) - 1)
    edge = on_grid(-total / 2)
    for placed in slices:
        bounds = placed.cell.dbbox()
        placed.x, placed.y = on_grid(edge - bounds.left), on_grid(-bounds.bottom)
        edge += bounds.width() + SLICE_GAP

    # ctl_timing under them, placed at y = 0 until the channel's height is known
    instance, cell_text, binding = next(entry for entry in found if entry[0].cell == timing.NAME)
    cell, routed = timing.draw(layout, cell_text)
    logic = Placed(instance, cell, routed, 0.0, 0.0, binding)

    # landings on every slice port, wires straight down
    joined = reached(found)
    verticals = []
    for placed in slices:
        obstacles = Obstacles()
        obstacles.add_cell(placed.cell, placed.x, placed.y)
        plates = [placed.routed.extents[net] for net in ("N", "P")]
        keep = max(abs(x) for extent in plates for x in extent) + PLATE_CLEARANCE
        plate_row = placed.routed.tracks["P"]

        def allowed(x, port, width, placed=placed, keep=keep, plate_row=plate_row):
            local = x - placed.x
            return placed.routed.tracks[port] < plate_row or abs(local) < 1e-9 or abs(local) - width / 2 >= keep - 1e-9

        # the shortest tracks first, since RST_B reaches only the axis
        wanted = [port for port, net in placed.binding.items() if port not in SUPPLIES and net in joined]
        for port in sorted(wanted, key=lambda port: (placed.track(port)[1] - placed.track(port)[0], port)):
            net = placed.binding[port]
            track = placed.track(port)
            x, _ = search(obstacles, track, -far, rule("Mn_a"), placed.x,
                          lambda x, port=port: allowed(x, port, rule("Mn_a")))
            if x is None:
                raise LayoutError(f"{NAME}: no landing for {port} of {placed.instance.name}")
            verticals.append(Vertical(net, x, track[2], rule("Mn_a"), False))
        for port in SUPPLIES:
            track = placed.track(port)
            for target in spread(track[0] + 2.0, track[1] - 2.0, SUPPLY_PITCH):
                x, _ = search(obstacles, track, -far, supply_width, on_grid(target),
                              lambda x, port=port: allowed(x, port, supply_width))
                if x is not None and not any(v.net == port and abs(v.x - x) < SUPPLY_PITCH / 2 for v in verticals):
                    verticals.append(Vertical(port, x, track[2], supply_width, False))

    # landings on ctl_timing, wires straight up and clear of every slice's wire
    obstacles = Obstacles()
    obstacles.add_cell(logic.cell, logic.x, logic.y)
    for vertical in verticals:
        obstacles.add("Metal5", db.DBox(vertical.x - vertical.width / 2, -far, vertical.x + vertical.width / 2, far))
    for port, net in logic.binding.items():
        if port in SUPPLIES:
            continue
        if net not in joined and net not in ports:
            continue
        track = logic.track(port)
        others = [v.x for v in verticals if v.net == net]
        target = sum(others) / len(others) if others else (track[0] + track[1]) / 2
        stubs = [t.x + logic.x for t in logic.routed.above if t.net == port]
        x, piece = search(obstacles, track, far, rule("Mn_a"), on_grid(target), stubs=stubs, extend=TRACK_EXTENSION)
        if x is None:
            raise LayoutError(f"{NAME}: no landing for {port} of {logic.instance.name}")
        verticals.append(Vertical(net, x, track[2], rule("Mn_a"), True, piece))
    for port in SUPPLIES:
        track = logic.track(port)
        for target in spread(track[0] + 2.0, track[1] - 2.0, SUPPLY_PITCH):
            x, _ = search(obstacles, track, far, supply_width, on_grid(target))
            if x is not None and not any(v.net == port and v.upward and abs(v.x - x) < SUPPLY_PITCH / 2
                                         for v in verticals):
                verticals.append(Vertical(port, x, track[2], supply_width, True))

    # bus rows by left-edge packing, the ports' rows run out to the block's sides
    cells_left = on_grid(min(p.x + p.cell.dbbox().left for p in slices + [logic]))
    cells_right = on_grid(max(p.x + p.cell.dbbox().right for p in slices + [logic]))
    signals = [v for v in verticals if v.net not in SUPPLIES]
    terminals = [Terminal(v.net, v.x, 0.0, "top") for v in signals]
    for port in ports:
        if port in SUPPLIES:
            continue
        side = cells_left + reach if port in INPUTS else cells_right - reach
        terminals.append(Terminal(port, round(side, 3), 0.0, "top"))
    nets = sorted({t.net for t in terminals})
    single = [net for net in nets if len({t.x for t in terminals if t.net == net}) < 2]
    if single:
        raise LayoutError(f"{NAME}: nets {', '.join(single)} reach one place only")
    rows = sorted(channel.pack(nets, terminals), key=phase)
    step = ROW_SPACING * channel.pitch()
    rows_height = (len(rows) + 1) * step
    strap_room = 2 * STRAP_WIDTH + rule("TM1_b") + 2 * STRAP_MARGIN
    height = on_grid(max(rows_height, strap_room))

    # the channel under the slices, ctl_timing under the channel
    channel_top = -CELL_CLEARANCE
    channel_bottom = channel_top - height
    logic.y = on_grid(channel_bottom - CELL_CLEARANCE - logic.cell.dbbox().top)
    for vertical in verticals:
        if vertical.upward:
            vertical.y += logic.y
    row_y = {}
    first = channel_top - (height - rows_height) / 2 - step
    for index, row in enumerate(rows):
        for net in row:
            row_y[net] = on_grid(first - index * step)
    straps = {"VDD": channel_top - STRAP_MARGIN - STRAP_WIDTH / 2,
              "VSS": channel_bottom + STRAP_MARGIN + STRAP_WIDTH / 2}

    for placed in slices + [logic]:
        top.insert(db.DCellInstArray(placed.cell.cell_index(), db.DTrans(placed.x, placed.y)))

    # verticals: landing, wire, and a via on the net's row or a stack on its strap
    half = rule("Mn_a") / 2
    cut = rule("Vn_a") / 2
    for vertical in verticals:
        channel.land(top, vertical.x, vertical.y)
        if vertical.piece is not None:
            piece = vertical.piece.moved(0.0, logic.y)
            box(top, "Metal3", piece.left, piece.bottom, piece.right, piece.top)
        end = straps[vertical.net] if vertical.net in SUPPLIES else row_y[vertical.net]
        low, high = sorted((vertical.y, end))
        box(top, "Metal5", vertical.x - vertical.width / 2, low - reach, vertical.x + vertical.width / 2, high + reach)
        if vertical.net in SUPPLIES:
            via_stack(top, vertical.x, end, "Metal5", "TopMetal1")
        else:
            box(top, "Via4", vertical.x - cut, end - cut, vertical.x + cut, end + cut)

    # rows and pins
    for row in rows:
        for net in row:
            left, right = channel.span(net, terminals)
            y = row_y[net]
            box(top, "Metal4", left, y - half, right, y + half)
            if net in ports:
                width = min(1.0, right - left)
                start = left if net in INPUTS else right - width
                pin(top, "Metal4", start, y - half, start + width, y + half, net)

    # supply straps across the block, pinned at the left
    for net, y in straps.items():
        box(top, "TopMetal1", cells_left, y - STRAP_WIDTH / 2, cells_right, y + STRAP_WIDTH / 2)
        pin(top, "TopMetal1", cells_left, y - STRAP_WIDTH / 2, cells_left + STRAP_WIDTH, y + STRAP_WIDTH / 2, net)
    return top


def reached(found):
    """Nets that reach more than one instance."""
    count = {}
    for _, _, binding in found:
        for other in set(binding.values()):
            count[other] = count.get(other, 0) + 1
    return {other for other, number in count.items() if number > 1}
