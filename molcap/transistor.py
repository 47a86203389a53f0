from dataclasses import dataclass, field

from molcap import devices
from molcap.route import box
from molcap.tech import LayoutError, layer, rule, to_dbu


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    side: str

    def moved(self, dx, dy):
        return Terminal(self.net, self.x + dx, self.y + dy, self.side)


@dataclass
class Block:
    """A drawn cell with the points where its nets are taken out, in the cell's own um."""

    cell: object
    terminals: list = field(default_factory=list)

    def bbox(self):
        extent = self.cell.dbbox()
        return extent.left, extent.bottom, extent.right, extent.top


def shapes_um(cell, name):
    import klayout.db as db

    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    boxes = [polygon.bbox() for polygon in region.merged().each()]
    dbu = cell.layout().dbu
    return sorted((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in boxes)


def bar_offset():
    return rule("Gat_c") + rule("Gat_b")


def bar_height():
    return rule("Cnt_a") + 2 * rule("Cnt_d")


def gate_bar(cell, fingers, members, side, width, contact_finger, span=None):
    """Join the member fingers by a poly bar beyond the side of the active area, with one contact.

    The bar runs over the fingers of span, which defaults to the members, so that two bars of a
    pair can be drawn alike.
    """
    if not members:
        raise LayoutError("a gate bar needs at least one finger")
    chosen = [fingers[index] for index in members]
    extent = [fingers[index] for index in (span or members)]
    height = bar_height()
    if side == "top":
        bottom = width + bar_offset()
        top = bottom + height
        for x1, _, x2, _ in chosen:
            box(cell, "GatPoly", x1, width, x2, bottom)
    elif side == "bottom":
        top = -bar_offset()
        bottom = top - height
        for x1, _, x2, _ in chosen:
            box(cell, "GatPoly", x1, top, x2, 0.0)
    else:
        raise LayoutError(f"side {side!r} is top or bottom")
    box(cell, "GatPoly", min(f[0] for f in extent), bottom, max(f[2] for f in extent), top)

    x1, _, x2, _ = fingers[contact_finger]
    x = round((x1 + x2) / 2, 3)
    y = round((bottom + top) / 2, 3)
    contact_pad(cell, x, y)
    return x, y


def contact_pad(cell, x, y):
    half = rule("Cnt_a") / 2
    box(cell, "Cont", x - half, y - half, x + half, y + half)
    pad = max(rule("M1_d") ** 0.5, rule("Cnt_a") + 2 * rule("M1_c1")) + 0.01
    pad = round(pad, 2)
    box(cell, "Metal1", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    return pad


def transistor(layout, name, device, w, l, ng, drain, gate, source, side="top", kit=devices.KIT):
    """One nmosHV or pmosHV with its gates joined on the side toward the wiring.

    Diffusion columns alternate source and drain from the left, so a device of even ng has
    sources at both ends.
    """
    core = devices.mos(layout, device, w, l, ng, kit)
    cell = layout.create_cell(name)
    import klayout.db as db

    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    fingers = shapes_um(core, "GatPoly")
    columns = shapes_um(core, "Metal1")
    if len(fingers) != ng or len(columns) != ng + 1:
        raise LayoutError(f"{device} w={w} l={l} ng={ng} drew {len(fingers)} gates and {len(columns)} diffusions")
    finger_width = w / ng
    cover_bar(cell, core, "ThickGateOx", side, finger_width, rule("TGO_c"))
    if device == "pmosHV":
        cover_bar(cell, core, "pSD", side, finger_width, rule("pSD_c"))

    x, y = gate_bar(cell, fingers, list(range(ng)), side, finger_width, ng // 2)
    terminals = [Terminal(gate, x, y, side)]
    terminals += column_terminals(columns, [source if i % 2 == 0 else drain for i in range(ng + 1)], side, finger_width)
    return Block(cell, terminals)


def column_terminals(columns, nets, side, width):
    reach = rule("V1_a") / 2 + rule("V1_c1")
    y = width - reach if side == "top" else reach
    return [Terminal(net, round((x1 + x2) / 2, 3), round(y, 3), side) for (x1, _, x2, _), net in zip(columns, nets) if net]


def cover_bar(cell, core, name, side, width, margin):
    """Extend the core's layer over the gate bar, so that the bar has one doping and one oxide."""
    x1, y1, x2, y2 = shapes_um(core, name)[0]
    reach = bar_offset() + bar_height() + margin
    if side == "top":
        box(cell, name, x1, y1, x2, max(y2, width + reach))
    else:
        box(cell, name, x1, min(y1, -reach), x2, y2)


def place(parent, block, dx, dy, mirror=False):
    """Insert a block into parent at (dx, dy) um, mirrored in x if asked, and return its terminals there."""
    import klayout.db as db

    rotation = db.Trans.M90 if mirror else db.Trans.R0
    parent.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(rotation, to_dbu(dx), to_dbu(dy))))
    if mirror:
        return [Terminal(t.net, round(dx - t.x, 3), round(t.y + dy, 3), t.side) for t in block.terminals]
    return [terminal.moved(dx, dy) for terminal in block.terminals]
