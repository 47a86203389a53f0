import math
from dataclasses import dataclass, field

from molcap.route import box, pin, via_stack
from molcap.tech import LayoutError, rule

TRACK_METAL = "Metal3"
STUB_BELOW = "Metal2"
STUB_ABOVE = "Metal4"
DROP_METAL = "Metal5"
GRID = 0.005


@dataclass
class Channel:
    """Where a routed channel put each net's track, and the wires that enter it."""

    tracks: dict
    extents: dict
    below: list = field(default_factory=list)
    above: list = field(default_factory=list)
    drops: list = field(default_factory=list)

    def clear(self, net, x, others=(), span=None):
        """Whether a drop can land on net's track at x, clear of every wire from above and of others.

        span replaces the track's drawn extent where the parent runs the track on itself.
        """
        left, right = span or self.extents[net]
        reach = rule("Vn_a") / 2 + rule("Vn_c1")
        if not left + reach <= x <= right - reach:
            return False
        taken = [t.x for t in self.above + self.drops] + list(others)
        return all(abs(x - other) >= pitch() - 1e-9 for other in taken)

    def free_places(self, net, count, clearance=None):
        """Places on net's track where a drop can land clear of every wire from above."""
        left, right = self.extents[net]
        reach = rule("Vn_a") / 2 + rule("Vn_c1")
        return free_places(self.above + self.drops, left + reach, right - reach, count, clearance)


@dataclass(frozen=True)
class Shared:
    """A row whose tracks belong to several nets, left to right, with the end spacing between them."""

    nets: tuple

    def __iter__(self):
        return iter(self.nets)


def pitch():
    return round(rule("Mn_a") + rule("Mn_b") + 0.03, 3)


def height(rows):
    """Height of a channel with these rows of tracks, with a track's margin on both sides."""
    return round((len(rows) + 1) * pitch(), 3)


def base(net):
    """The net that a track belongs to: VSS.1 is a second track of VSS."""
    return net.split(".")[0]


def check_spacing(terminals, where):
    spaced = sorted(terminals, key=lambda t: t.x)
    least = rule("Mn_a") + rule("Mn_b")
    for left, right in zip(spaced, spaced[1:]):
        if right.x - left.x < least - 1e-9:
            raise LayoutError(
                f"{where}: wires of {left.net} at x={left.x} and {right.net} at x={right.x} are closer than {least} um"
            )


def free_places(terminals, start, end, count, clearance=None):
    """Up to count places between start and end, clear of every terminal's wire."""
    clearance = pitch() if clearance is None else clearance
    taken = sorted(t.x for t in terminals)
    places = []
    x = start
    while x <= end and len(places) < count:
        if all(abs(x - other) >= clearance for other in taken + places):
            places.append(round(x, 3))
            x += 2 * clearance
        else:
            x += 0.005
    return places


def span(net, terminals):
    """The extent of net's track over its terminals, at least long enough for the metal's area rule."""
    xs = [t.x for t in terminals if t.net == net]
    if not xs:
        raise LayoutError(f"net {net} has a track but no terminal")
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    left, right = min(xs) - reach, max(xs) + reach
    shortest = rule("Mn_d") / rule("Mn_a")
    if right - left < shortest:
        # two terminals an odd number of grid steps apart put the middle between grid points, so
        # the lengthened ends step outward onto the drawing grid
        middle = (left + right) / 2
        left = math.floor(round((middle - shortest / 2) / GRID, 6)) * GRID
        right = math.ceil(round((middle + shortest / 2) / GRID, 6)) * GRID
    return round(left, 3), round(right, 3)


def pack(nets, terminals):
    """Shared rows for nets, by left-edge packing: each net in the first row where it fits.

    Nets are taken by the left end of their tracks, so the count of rows is the largest number
    of tracks that any vertical line crosses, with the end spacing counted as overlap.
    """
    if len(set(nets)) != len(nets):
        raise LayoutError("a net is given twice for packing")
    gap = rule("Mn_b")
    extents = {net: span(net, terminals) for net in nets}
    rows, ends = [], []
    for net in sorted(nets, key=lambda n: (extents[n], n)):
        left, right = extents[net]
        index = next((i for i, end in enumerate(ends) if end + gap <= left + 1e-9), None)
        if index is None:
            rows.append([net])
            ends.append(right)
        else:
            rows[index].append(net)
            ends[index] = right
    return [Shared(tuple(row)) for row in rows]


def shared_segments(row, terminals):
    """Extents of a shared row's tracks, checked for the end spacing between neighbours."""
    found = {net: span(net, terminals) for net in row}
    ordered = sorted(row, key=lambda n: found[n])
    for first, second in zip(ordered, ordered[1:]):
        if found[second][0] - found[first][1] < rule("Mn_b") - 1e-9:
            raise LayoutError(f"row {' | '.join(row)}: the tracks of {first} and {second} overlap or end too close")
    return found


def segments(rows, terminals, axis, full=()):
    """The extent of every track, mirrored about axis so that both halves of a row load alike.

    Tracks of the nets in full run the whole width of the channel.
    """
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    widest = max(max(axis - t.x, t.x - axis) for t in terminals) + reach
    found = {}
    for row in rows:
        if isinstance(row, Shared):
            found.update(shared_segments(row, terminals))
            continue
        nets = [row] if isinstance(row, str) else list(row)
        spans = []
        for net in nets:
            xs = [t.x for t in terminals if t.net == net]
            if not xs:
                raise LayoutError(f"net {net} has a track but no terminal")
            spans.append((min(xs) - reach, max(xs) + reach))
        if len(nets) == 1:
            (left, right), = spans
            half = widest if base(nets[0]) in full else max(axis - left, right - axis)
            found[nets[0]] = (axis - half, axis + half)
            continue
        (left_start, left_end), (right_start, right_end) = spans
        if left_end > axis or right_start < axis:
            raise LayoutError(f"row {nets[0]} | {nets[1]}: {nets[0]} must lie left of x={axis} and {nets[1]} right of it")
        start = min(left_start, 2 * axis - right_end)
        end = max(left_end, 2 * axis - right_start)
        if 2 * (axis - end) < rule("Mn_b") - 1e-9:
            raise LayoutError(f"row {nets[0]} | {nets[1]}: the two tracks meet at the axis")
        found[nets[0]] = (start, end)
        found[nets[1]] = (2 * axis - end, 2 * axis - start)
    return found


def land(cell, x, y):
    """Vias from a Metal3 track at (x, y) up to a Metal5 drop, on a narrow Metal4 pad."""
    cut = rule("Vn_a") / 2
    half = rule("Mn_a") / 2
    tall = max(rule("Vn_a") + 2 * rule("Vn_c1"), rule("Mn_d") / rule("Mn_a")) / 2
    box(cell, "Via3", x - cut, y - cut, x + cut, y + cut)
    box(cell, STUB_ABOVE, x - half, y - tall, x + half, y + tall)
    box(cell, "Via4", x - cut, y - cut, x + cut, y + cut)


def drop(cell, x, low, high):
    """A Metal5 wire from low up to high at x, long enough past both ends to enclose a via."""
    half = rule("Mn_a") / 2
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    box(cell, DROP_METAL, x - half, low - reach, x + half, high + reach)


def route(cell, below, above, bottom, rows, axis=0.0, ports=(), full=(), drops=()):
    """Join terminals below and above a channel whose lowest edge is at bottom.

    Each row holds one net's track, two nets' tracks left and right of axis, or the tracks of a
    Shared row, each as long as its net's terminals need. Wires from below run in Metal2, wires
    from above in Metal4, tracks in Metal3, and the tracks of the nets in full run the whole width.
    A drop is a Metal5 wire from its terminal's y down to its net's track.
    """
    order = [net for row in rows for net in ([row] if isinstance(row, str) else row)]
    if len(set(order)) != len(order):
        raise LayoutError("a net has two rows: name a second track NET.1")
    nets = {t.net for t in below} | {t.net for t in above} | {t.net for t in drops}
    missing = nets - set(order)
    if missing:
        raise LayoutError(f"channel rows lack {', '.join(sorted(missing))}")
    check_spacing(below, "wires from below")
    check_spacing(list(above) + list(drops), "wires from above and drops")
    step = pitch()
    tracks = {}
    for index, row in enumerate(rows):
        for net in [row] if isinstance(row, str) else row:
            tracks[net] = round(bottom + (index + 1) * step, 3)
    extents = segments(rows, list(below) + list(above) + list(drops), axis, full)
    half = rule("Mn_a") / 2
    reach = rule("Vn_a") / 2 + rule("Vn_c1")
    cut = rule("Vn_a") / 2

    for terminal in below:
        y = tracks[terminal.net]
        if y < terminal.y:
            raise LayoutError(f"terminal of {terminal.net} at y={terminal.y} lies above its track")
        via_stack(cell, terminal.x, terminal.y, "Metal1", STUB_BELOW, "tall")
        box(cell, STUB_BELOW, terminal.x - half, terminal.y, terminal.x + half, y + reach)
        box(cell, "Via2", terminal.x - cut, y - cut, terminal.x + cut, y + cut)
    for terminal in above:
        y = tracks[terminal.net]
        if y > terminal.y:
            raise LayoutError(f"terminal of {terminal.net} at y={terminal.y} lies below its track")
        via_stack(cell, terminal.x, terminal.y, "Metal1", STUB_ABOVE, "tall")
        box(cell, STUB_ABOVE, terminal.x - half, y - reach, terminal.x + half, terminal.y)
        box(cell, "Via3", terminal.x - cut, y - cut, terminal.x + cut, y + cut)

    for terminal in drops:
        y = tracks[terminal.net]
        if y > terminal.y:
            raise LayoutError(f"drop of {terminal.net} at y={terminal.y} starts below its track")
        land(cell, terminal.x, y)
        drop(cell, terminal.x, y, terminal.y)

    for net in order:
        left, right = extents[net]
        box(cell, TRACK_METAL, left, tracks[net] - half, right, tracks[net] + half)
        if net in ports:
            width = min(1.0, right - left)
            pin(cell, TRACK_METAL, left, tracks[net] - half, left + width, tracks[net] + half, base(net))
    return Channel(tracks, extents, list(below), list(above), list(drops))
