import klayout.db as db

from molcap import devices
from molcap.route import box
from molcap.tech import LayoutError
from molcap.tech import rule
from molcap.transistor import Block, Terminal, column_terminals, contact_pad, cover_bar, gate_bar, shapes_um

ROLES = ("DA", "DB", "GA", "GB", "S")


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

    Gate A is joined above the strip and gate B below it; every wire leaves upward.
    """
    check_pattern(pattern)
    if set(nets) != set(ROLES):
        raise LayoutError(f"diff_pair needs nets for {', '.join(ROLES)}")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies must be a whole number, not {dummies!r}")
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
    ga = gate_bar(cell, fingers, a_fingers, "top", finger_width, a_fingers[len(a_fingers) // 2])
    gb = gate_bar(cell, fingers, b_fingers, "bottom", finger_width, b_fingers[len(b_fingers) // 2])

    for index in list(range(dummies)) + list(range(count - dummies, count)):
        tie_dummy(cell, fingers[index], columns[0 if index < dummies else -1], finger_width)

    column_roles = ["S"] * dummies + roles + ["S"] * dummies
    terminals = [Terminal(nets["GA"], *ga, "top"), Terminal(nets["GB"], *gb, "top")]
    terminals += column_terminals(columns, [nets[role] for role in column_roles], "top", finger_width)
    return Block(cell, terminals)


def tie_dummy(cell, finger, column, width):
    """Contact a dummy gate below the strip and join it in Metal1 to the outer diffusion."""
    x1, _, x2, _ = finger
    top = -(rule("Gat_c") + rule("Gat_b"))
    bottom = top - (rule("Cnt_a") + 2 * rule("Cnt_d"))
    box(cell, "GatPoly", x1, bottom, x2, 0.0)
    x = round((x1 + x2) / 2, 3)
    y = round((top + bottom) / 2, 3)
    contact_pad(cell, x, y)
    c1, _, c2, _ = column
    pad = 0.31
    box(cell, "Metal1", min(c1, x - pad / 2), y - pad / 2, max(c2, x + pad / 2), y + pad / 2)
    box(cell, "Metal1", c1, y, c2, 0.0)
