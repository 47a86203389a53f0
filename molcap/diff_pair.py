import klayout.db as db

from molcap import devices
from molcap.route import box, via_stack
from molcap.tech import LayoutError, rule
from molcap.transistor import Block, Terminal, column_terminals, contact_pad, cover_bar, gate_bar, shapes_um

ROLES = ("DA", "DB", "GA", "GB", "S")
STRAP_METAL = "Metal3"
STRAP_SPACING = 0.9
FINGER_WIDTH_MIN = 2 * STRAP_SPACING


def check_pattern(pattern):
    if not pattern or set(pattern) - {"A", "B"} or "A" not in pattern or "B" not in pattern:
        raise LayoutError(f"pattern {pattern!r} must hold the letters A and B only, both of them")
    places = {letter: [i for i, c in enumerate(pattern) if c == letter] for letter in "AB"}
    if len(places["A"]) != len(places["B"]):
        raise LayoutError(f"pattern {pattern!r} gives A and B unequal finger counts")
    centres = {letter: sum(p) / len(p) for letter, p in places.items()}
    if abs(centres["A"] - centres["B"]) > 1e-9:
        raise LayoutError(f"pattern {pattern!r} is not common-centroid: A at {centres['A']}, B at {centres['B']}")


def diffusions(pattern):
    """Net role of each diffusion, left to right, starting from the shared source."""
    roles = ["S"]
    for index, letter in enumerate(pattern):
        drain = "D" + letter
        if roles[-1] == "S":
            roles.append(drain)
        elif roles[-1] == drain:
            roles.append("S")
        else:
            raise LayoutError(
                f"pattern {pattern!r}: finger {index} ({letter}) would share a diffusion with the other device's drain"
            )
    if roles[-1] != "S":
        raise LayoutError(f"pattern {pattern!r} ends on a drain: each run of fingers must be even")
    return roles


def diff_pair(layout, name, finger_width, l, pattern, nets, dummies=1, device="nmosHV", kit=devices.KIT):
    """An interdigitated pair in one strip, with end dummies whose gate, drain and source are the shared source.

    Gate A is joined above the strip and gate B below it, by bars of equal length. The drains of
    each side are joined by equal straps across the strip, and every wire leaves upward: A's drain
    and gate from the leftmost of their places, B's from the rightmost.
    """
    check_pattern(pattern)
    if set(nets) != set(ROLES):
        raise LayoutError(f"diff_pair needs nets for {', '.join(ROLES)}")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies must be a whole number, not {dummies!r}")
    if finger_width < FINGER_WIDTH_MIN - 1e-9:
        raise LayoutError(f"finger width {finger_width:g} um leaves no room for the drain straps (under {FINGER_WIDTH_MIN} um)")
    roles = diffusions(pattern)
    count = len(pattern) + 2 * dummies
    core = devices.mos(layout, device, finger_width * count, l, count, kit)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    fingers = shapes_um(core, "GatPoly")
    columns = shapes_um(core, "Metal1")
    cover_bar(cell, core, "ThickGateOx", "top", finger_width, rule("TGO_c"))
    cover_bar(cell, core, "ThickGateOx", "bottom", finger_width, rule("TGO_c"))

    a_fingers = [dummies + i for i, c in enumerate(pattern) if c == "A"]
    b_fingers = [dummies + i for i, c in enumerate(pattern) if c == "B"]
    active = list(range(dummies, count - dummies))
    ga = gate_bar(cell, fingers, a_fingers, "top", finger_width, a_fingers[0], active)
    gb = gate_bar(cell, fingers, b_fingers, "bottom", finger_width, b_fingers[-1], active)

    for index in list(range(dummies)) + list(range(count - dummies, count)):
        tie_dummy(cell, fingers[index], columns[0 if index < dummies else -1])

    column_roles = ["S"] * dummies + roles + ["S"] * dummies
    places = {role: [i for i, r in enumerate(column_roles) if r == role] for role in ("DA", "DB")}
    strap_drains(cell, columns, places, finger_width)
    exposed = {places["DA"][0], places["DB"][-1]}
    column_nets = [nets[role] if role == "S" or index in exposed else "" for index, role in enumerate(column_roles)]

    terminals = [Terminal(nets["GA"], *ga, "top"), Terminal(nets["GB"], *gb, "top")]
    terminals += column_terminals(columns, column_nets, "top", finger_width)
    return Block(cell, terminals)


def strap_drains(cell, columns, places, width):
    """Join each side's drains by a strap across the same columns, so both straps load alike."""
    centre = [round((x1 + x2) / 2, 3) for x1, _, x2, _ in columns]
    every = places["DA"] + places["DB"]
    left, right = centre[min(every)], centre[max(every)]
    half = rule("Mn_a") / 2
    # the upper strap's vias keep clear of the vias that take the drains out at the top
    high = round(width - rule("V1_c1") - 1.5 * rule("V1_a") - rule("V1_b") - 0.05, 3)
    for role, y in (("DA", round(high - STRAP_SPACING, 3)), ("DB", high)):
        box(cell, STRAP_METAL, left - half, y - half, right + half, y + half)
        for index in places[role]:
            pads = via_stack(cell, centre[index], y, "Metal1", STRAP_METAL, "tall")
            # widen the column up to its top so that no notch opens between this pad and the next
            pad_width, pad_height = pads["Metal1"]
            box(cell, "Metal1", centre[index] - pad_width / 2, y - pad_height / 2, centre[index] + pad_width / 2, width)


def tie_dummy(cell, finger, column):
    """Contact a dummy gate below the strip and join it in Metal1 to the outer diffusion."""
    x1, _, x2, _ = finger
    top = -(rule("Gat_c") + rule("Gat_b"))
    bottom = top - (rule("Cnt_a") + 2 * rule("Cnt_d"))
    box(cell, "GatPoly", x1, bottom, x2, 0.0)
    x = round((x1 + x2) / 2, 3)
    y = round((top + bottom) / 2, 3)
    pad = contact_pad(cell, x, y)
    c1, _, c2, _ = column
    box(cell, "Metal1", min(c1, x - pad / 2), y - pad / 2, max(c2, x + pad / 2), y + pad / 2)
    box(cell, "Metal1", c1, y, c2, 0.0)
