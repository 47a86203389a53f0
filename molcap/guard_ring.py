from molcap.route import box
from molcap.tech import LayoutError, rule

KINDS = ("ptap", "ntap")


def default_width(kind):
    return 1.0 if kind == "ntap" else 0.5


def contact_row(cell, start, end, fixed, along_x):
    """Contacts centred on a line from start to end at the kit's contact pitch."""
    size = rule("Cnt_a")
    pitch = size + rule("Cnt_b")
    count = int((end - start - size) / pitch + 1e-9) + 1
    if count < 1:
        return
    first = start + (end - start - (count - 1) * pitch - size) / 2
    for index in range(count):
        low = round(first + index * pitch, 3)
        if along_x:
            box(cell, "Cont", low, fixed - size / 2, low + size, fixed + size / 2)
        else:
            box(cell, "Cont", fixed - size / 2, low, fixed + size / 2, low + size)


def guard_ring(cell, region, kind="ptap", width=None):
    """A closed tap ring whose inner edge lies on region (x1, y1, x2, y2 in um).

    A ptap ring ties the substrate. An ntap ring also draws the N-well over the whole region,
    so the devices inside sit in one well tied by the ring.
    """
    if kind not in KINDS:
        raise LayoutError(f"unknown ring kind {kind!r}: use ptap or ntap")
    width = default_width(kind) if width is None else width
    smallest = rule("Cnt_a") + 2 * rule("Cnt_c")
    if kind == "ntap":
        smallest = max(smallest, rule("NBL_a"))
    if width < smallest - 1e-9:
        raise LayoutError(f"{kind} ring of {width} um is under {smallest} um")
    x1, y1, x2, y2 = region
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise LayoutError(f"ring region {region} is empty")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        box(cell, "Activ", *side)
        box(cell, "Metal1", *side)

    gap = rule("Cnt_b")
    middle = width / 2
    inset = max(rule("Cnt_c"), rule("Cnt_g2"))
    contact_row(cell, outer[0] + inset, outer[2] - inset, y1 - middle, True)
    contact_row(cell, outer[0] + inset, outer[2] - inset, y2 + middle, True)
    contact_row(cell, y1 + gap, y2 - gap, x1 - middle, False)
    contact_row(cell, y1 + gap, y2 - gap, x2 + middle, False)

    if kind == "ptap":
        margin = rule("pSD_c1")
        box(cell, "pSD", outer[0] - margin, outer[1] - margin, outer[2] + margin, y1 + margin)
        box(cell, "pSD", outer[0] - margin, y2 - margin, outer[2] + margin, outer[3] + margin)
        box(cell, "pSD", outer[0] - margin, y1, x1 + margin, y2)
        box(cell, "pSD", x2 - margin, y1, outer[2] + margin, y2)
    else:
        margin = rule("NW_e")
        box(cell, "NWell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    return outer

