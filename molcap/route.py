import math

from molcap.tech import METALS, LayoutError, layer, metal_index, rule, to_dbu

VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def box(cell, name, x1, y1, x2, y2, purpose="drawing"):
    """A rectangle in um on a kit layer."""
    import klayout.db as db

    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"empty rectangle on {name}: ({x1}, {y1}) to ({x2}, {y2})")
    index = layer(cell.layout(), name, purpose)
    cell.shapes(index).insert(db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))


def strap(cell, metal, start, end, width=None):
    """A straight wire of metal from start to end, both (x, y) in um, ends squared over the points."""
    metal_index(metal)
    smallest = metal_width(metal)
    width = smallest if width is None else width
    if width < smallest - 1e-9:
        raise LayoutError(f"{metal} strap of {width} um is under the minimum width {smallest} um")
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise LayoutError("a strap runs along x or along y")
    half = width / 2
    box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def metal_width(metal):
    return {"Metal1": rule("M1_a"), "TopMetal1": rule("TM1_a")}.get(metal, rule("Mn_a"))


def metal_area(metal):
    return {"Metal1": rule("M1_d"), "TopMetal1": 0.0}.get(metal, rule("Mn_d"))


def via_rules(level):
    """Cut size and the enclosures (all sides, two opposite sides) by the metal below and above."""
    if level == 0:
        return rule("V1_a"), (rule("V1_c"), rule("V1_c1")), (rule("Mn_c"), rule("Mn_c1"))
    if level < 4:
        return rule("Vn_a"), (rule("Vn_c"), rule("Vn_c1")), (rule("Mn_c"), rule("Mn_c1"))
    if level == 4:
        return rule("TV1_a"), (rule("TV1_c"), rule("TV1_c")), (rule("TV1_d"), rule("TV1_d"))
    raise LayoutError("via stacks reach from Metal1 to TopMetal1")


def pad_size(metal, cut, enclosure, shape):
    """Width and height of a metal pad around one cut, meeting width, enclosure and area."""
    side, ends = enclosure
    if shape == "square":
        edge = max(cut + 2 * ends, metal_width(metal), math.sqrt(metal_area(metal)))
        edge = math.ceil(edge * 100 - 1e-6) / 100
        return edge, edge
    if shape == "tall":
        width = max(cut + 2 * side, metal_width(metal))
        height = max(cut + 2 * ends, metal_area(metal) / width)
        return round(width, 3), math.ceil(height * 100 - 1e-6) / 100
    raise LayoutError(f"pad shape {shape!r} is square or tall")


def via_stack(cell, x, y, bottom, top, shape="square"):
    """Vias from metal bottom up to metal top centred on (x, y), with a pad on every metal in between.

    The end pads are drawn too, so the stack stands alone; shape 'tall' gives narrow pads for
    stacks on a fine pitch.
    """
    low, high = metal_index(bottom), metal_index(top)
    if low >= high:
        raise LayoutError(f"a via stack runs from a lower metal to a higher one, not {bottom} to {top}")
    if high > metal_index("TopMetal1"):
        raise LayoutError("via stacks reach from Metal1 to TopMetal1")
    pads = {}
    for level in range(low, high):
        cut, below, above = via_rules(level)
        half = cut / 2
        box(cell, VIAS[level], x - half, y - half, x + half, y + half)
        for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
            size = pad_size(metal, cut, enclosure, shape)
            pads[metal] = tuple(max(a, b) for a, b in zip(pads.get(metal, (0, 0)), size))
    for metal, (width, height) in pads.items():
        box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    return pads


def pin(cell, metal, x1, y1, x2, y2, name):
    """A labelled pin: the rectangle on the metal, its pin shape and the net's name as text."""
    import klayout.db as db

    metal_index(metal)
    if not name or any(character.isspace() for character in name):
        raise LayoutError(f"pin name {name!r} is empty or holds a space")
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal, x1, y1, x2, y2, "pin")
    text = db.Text(name, db.Trans(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2)))
    cell.shapes(layer(cell.layout(), metal, "pin")).insert(text)
    cell.shapes(layer(cell.layout(), metal, "text")).insert(text)
