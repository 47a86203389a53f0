from molcap.route import box, pin, via_stack
from molcap.tech import LayoutError, rule

TRACK_METAL = "Metal3"
STUB_BELOW = "Metal2"
STUB_ABOVE = "Metal4"


def pitch():
    return round(rule("Mn_a") + rule("Mn_b") + 0.03, 3)


def height(nets):
    """Height of a channel for these nets, one track each, with a track's margin on both sides."""
    return round((len(nets) + 1) * pitch(), 3)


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


def route(cell, below, above, bottom, order, ports=()):
    """Join terminals below and above a channel whose lowest edge is at bottom, one track per net.

    Wires from below run in Metal2, wires from above in Metal4, tracks in Metal3.
    Returns the y of each net's track.
    """
    nets = {t.net for t in below} | {t.net for t in above}
    missing = nets - set(order)
    if missing:
        raise LayoutError(f"channel order lacks {', '.join(sorted(missing))}")
    check_spacing(below, "wires from below")
    check_spacing(above, "wires from above")
    step = pitch()
    tracks = {net: round(bottom + (index + 1) * step, 3) for index, net in enumerate(order)}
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

    for net in order:
        xs = [t.x for t in below + above if t.net == net]
        if not xs:
            raise LayoutError(f"net {net} has a track but no terminal")
        left, right = min(xs) - reach, max(xs) + reach
        if net in ports:
            right = max(right, left + 1.0)
        box(cell, TRACK_METAL, left, tracks[net] - half, right, tracks[net] + half)
        if net in ports:
            pin(cell, TRACK_METAL, left, tracks[net] - half, left + 1.0, tracks[net] + half, net)
    return tracks
