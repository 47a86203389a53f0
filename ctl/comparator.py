from molcap import channel
from molcap.diff_pair import diff_pair
from molcap.guard_ring import guard_ring
from molcap.route import box
from molcap.tech import LayoutError, layer
from molcap.transistor import Terminal, place, transistor

NAME = "ctl_comparator"
PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "ONE", "ZERO", "VALID", "VDD", "VSS"]
PAIR = ("M1", "M2")
PAIR_PATTERN = "AABBBBAA"
NMOS_ROW = ["MI1", "MN1", "MT", "MN2", "MI2", "MF2", "MF4", "MB1N", "MB2N", "MB3N", "MB4N", "MV1N", "MV2N"]
PMOS_ROW = ["MR3", "MR1", "MP1", "MP2", "MR2", "MR4", "MF1", "MF3", "MB1P", "MB2P", "MB3P", "MB4P", "MV1P", "MV2P"]
TRACKS = [
    "VSS", "TAIL", "INP", "INN", "DINP", "DINN", "RINP", "RINN", "NV", "STROBE",
    "OUTN", "OUTP", "FONE", "FZERO", "ONEB", "ZEROB", "ONE", "ZERO", "VALID", "VDD",
]
DEVICE_GAP = 0.5
RING_CLEARANCE = 0.3
CHANNEL_CLEARANCE = 0.3
RING_TIES = 3


def row(layout, parent, devices, names, side, x, y):
    terminals = []
    for name in names:
        device = devices[name]
        block = transistor(layout, f"{NAME}_{name}", device.device, device.w, device.l, device.ng,
                           device.drain, device.gate, device.source, side)
        left, bottom, right, _ = block.bbox()
        terminals += place(parent, block, x - left, y)
        x += right - left + DEVICE_GAP
    return terminals


def extent(cell, instances_from):
    import klayout.db as db

    area = db.DBox()
    for instance in list(cell.each_inst())[instances_from:]:
        area += instance.dbbox()
    return area.left, area.bottom, area.right, area.top


def ringed(parent, first_instance, kind, width=None):
    x1, y1, x2, y2 = extent(parent, first_instance)
    cover(parent, first_instance, "ThickGateOx")
    region = (x1 - RING_CLEARANCE, y1 - RING_CLEARANCE, x2 + RING_CLEARANCE, y2 + RING_CLEARANCE)
    return region, guard_ring(parent, region, kind, width)


def ring_ties(terminals, region, outer, net, side):
    if side == "top":
        y = (region[3] + outer[3]) / 2
    else:
        y = (region[1] + outer[1]) / 2
    places = channel.free_places(terminals, outer[0] + 0.5, outer[2] - 0.5, RING_TIES * 50)
    chosen = places[:: max(1, len(places) // RING_TIES)][:RING_TIES]
    return [Terminal(net, x, round(y, 3), side) for x in chosen]


def build(layout, ports, devices):
    if ports != PORTS:
        raise LayoutError(f"{NAME} ports are {ports}, the layout draws {PORTS}")
    expected = set(PAIR) | set(NMOS_ROW) | set(PMOS_ROW)
    if set(devices) != expected:
        raise LayoutError(f"{NAME} devices differ from the layout's: {sorted(set(devices) ^ expected)}")
    a, b = devices[PAIR[0]], devices[PAIR[1]]
    if (a.w, a.l, a.ng, a.source, a.bulk) != (b.w, b.l, b.ng, b.source, b.bulk):
        raise LayoutError(f"{NAME}: the input pair's devices differ")
    if 2 * a.ng != len(PAIR_PATTERN):
        raise LayoutError(f"{NAME}: {a.ng} fingers a side don't fit the pattern {PAIR_PATTERN}")

    top = layout.create_cell(NAME)

    # input pair in its own ring
    nets = {"DA": a.drain, "DB": b.drain, "GA": a.gate, "GB": b.gate, "S": a.source}
    pair = diff_pair(layout, f"{NAME}_pair", a.w / a.ng, a.l, PAIR_PATTERN, nets)
    below = place(top, pair, -pair.bbox()[0], 0.0)
    pair_region, pair_outer = ringed(top, 0, "ptap")
    below += ring_ties(below, pair_region, pair_outer, "VSS", "top")

    # latch and logic nmos
    start = len(list(top.each_inst()))
    x = pair_outer[2] + RING_CLEARANCE + 0.5 + 1.0
    nmos = row(layout, top, devices, NMOS_ROW, "top", x, 0.0)
    region, outer = ringed(top, start, "ptap")
    below += nmos + ring_ties(nmos, region, outer, "VSS", "top")

    # channel and pmos in one well
    bottom = max(pair_outer[3], outer[3]) + CHANNEL_CLEARANCE
    channel_top = bottom + channel.height(TRACKS)
    start = len(list(top.each_inst()))
    pmos = row(layout, top, devices, PMOS_ROW, "bottom", 0.0, 0.0)
    x1, y1, _, _ = extent(top, start)
    shift_y = channel_top + CHANNEL_CLEARANCE + 1.0 + RING_CLEARANCE - y1
    for instance in list(top.each_inst())[start:]:
        instance.transform(db_trans(0.0, shift_y))
    pmos = [t.moved(0.0, shift_y) for t in pmos]
    region, outer = ringed(top, start, "ntap")
    above = pmos + ring_ties(pmos, region, outer, "VDD", "bottom")

    channel.route(top, below, above, bottom, TRACKS, ports=PORTS)
    return top


def cover(parent, first_instance, name):
    """One rectangle of a layer over all that the instances draw of it, so that close shapes merge."""
    import klayout.db as db

    index = layer(parent.layout(), name)
    area = db.Box()
    for instance in list(parent.each_inst())[first_instance:]:
        area += instance.cell.bbox_per_layer(index).transformed(instance.trans)
    if area.empty():
        raise LayoutError(f"no {name} to cover")
    parent.shapes(index).insert(area)


def db_trans(dx, dy):
    import klayout.db as db

    return db.DTrans(dx, dy)
