import klayout.db as db

from ctl.netlist import Device
from molcap import channel
from molcap.diff_pair import diff_pair
from molcap.guard_ring import guard_ring
from molcap.tech import LayoutError, layer
from molcap.transistor import Terminal, place, transistor

NAME = "ctl_comparator"
PORTS = ["INP", "INN", "STROBE", "OUTP", "OUTN", "ONE", "ZERO", "VALID", "VDD", "VSS"]
PAIR = ("M1", "M2")
PAIR_PATTERN = "AABBBBAA"
TAIL_DUMMY = "MT_DUMMY"

# partners stand at mirror places, listed from the axis outward
NMOS_LEFT = ["MI1", "MN1", "MF2", "MB1N", "MB2N", "MV1N", "MT"]
NMOS_RIGHT = ["MI2", "MN2", "MF4", "MB3N", "MB4N", "MV2N", TAIL_DUMMY]
PMOS_LEFT = ["MP1", "MR1", "MR3", "MF1", "MB1P", "MB2P", "MV1P"]
PMOS_RIGHT = ["MP2", "MR2", "MR4", "MF3", "MB3P", "MB4P", "MV2P"]

# quiet supply tracks stand between the tracks of nets that must load alike, and no wire of a
# switching net ends between the OUTN and OUTP tracks, where it would run beside one of them only
ROWS = [
    "VSS", "TAIL", ("DINP", "DINN"), ("INP", "INN"), "VSS.1", ("RINP", "RINN"), "VDD.1", "OUTN", "VSS.2",
    "OUTP", "VDD.2", "STROBE", ("FONE", "FZERO"), ("ONEB", "ZEROB"), ("ONE", "ZERO"), "NV", "VALID", "VDD",
]
GROUND_TRACKS = ["VSS", "VSS.1", "VSS.2"]
SUPPLY_TRACKS = ["VDD", "VDD.1", "VDD.2"]

DEVICE_GAP = 0.5
RING_CLEARANCE = 0.3
RING_GAP = 0.6
CHANNEL_CLEARANCE = 0.3
PTAP_WIDTH = 0.5
NTAP_WIDTH = 1.0


def check(ports, devices):
    if ports != PORTS:
        raise LayoutError(f"{NAME} ports are {ports}, the layout draws {PORTS}")
    expected = set(PAIR) | set(NMOS_LEFT + NMOS_RIGHT + PMOS_LEFT + PMOS_RIGHT) - {TAIL_DUMMY}
    if set(devices) != expected:
        raise LayoutError(f"{NAME} devices differ from the layout's: {sorted(set(devices) ^ expected)}")
    for left, right in zip(NMOS_LEFT + PMOS_LEFT + [PAIR[0]], NMOS_RIGHT + PMOS_RIGHT + [PAIR[1]]):
        a, b = devices[left], devices.get(right, devices[left])
        if (a.model, a.w, a.l, a.ng) != (b.model, b.w, b.l, b.ng):
            raise LayoutError(f"{NAME}: {left} and {right} stand at mirror places but differ in size")
    pair = devices[PAIR[0]]
    if 2 * pair.ng != len(PAIR_PATTERN):
        raise LayoutError(f"{NAME}: {pair.ng} fingers a side don't fit the pattern {PAIR_PATTERN}")


def half_row(layout, parent, devices, names, side, start, y, mirror, prefix=NAME):
    """Devices from start outward to the left, or mirrored to the right."""
    terminals = []
    edge = start
    for name in names:
        device = devices[name]
        block = transistor(layout, f"{prefix}_{name}", device.device, device.w, device.l, device.ng,
                           device.drain, device.gate, device.source, side)
        left, _, right, _ = block.bbox()
        dx = edge - right
        terminals += place(parent, block, -dx if mirror else dx, y, mirror)
        edge -= right - left + DEVICE_GAP
    return terminals


def cells_in(parent):
    return {instance.cell_index for instance in parent.each_inst()}


def placed_since(parent, before):
    """Instances of the cells that parent did not hold when before was taken."""
    return [instance for instance in parent.each_inst() if instance.cell_index not in before]


def extent(instances):
    area = db.DBox()
    for instance in instances:
        area += instance.dbbox()
    return area


def cover(parent, instances, name):
    """One rectangle of a layer over all that the instances draw of it, so that close shapes merge."""
    index = layer(parent.layout(), name)
    area = db.Box()
    for instance in instances:
        area += instance.cell.bbox_per_layer(index).transformed(instance.trans)
    if area.empty():
        raise LayoutError(f"no {name} to cover")
    parent.shapes(index).insert(area)


def ringed(parent, instances, kind, width):
    area = extent(instances)
    cover(parent, instances, "ThickGateOx")
    region = (area.left - RING_CLEARANCE, area.bottom - RING_CLEARANCE,
              area.right + RING_CLEARANCE, area.top + RING_CLEARANCE)
    return region, guard_ring(parent, region, kind, width)


def ring_ties(terminals, region, outer, nets, side):
    """Ties from a ring's side to the supply tracks, at places that are free on both halves."""
    y = (region[3] + outer[3]) / 2 if side == "top" else (region[1] + outer[1]) / 2
    taken = terminals + [Terminal(t.net, -t.x, t.y, t.side) for t in terminals]
    places = channel.free_places(taken, outer[0] + 0.5, min(outer[2] - 0.5, -channel.pitch()), 100)
    if len(places) < len(nets):
        raise LayoutError(f"{NAME}: no room for {len(nets)} ties on a ring side")
    chosen = [places[round(i * (len(places) - 1) / max(1, len(nets) - 1))] for i in range(len(nets))]
    ties = [Terminal(net, x, round(y, 3), side) for net, x in zip(nets, chosen)]
    return ties + [Terminal(t.net, -t.x, t.y, side) for t in ties]


def build(layout, ports, devices):
    return draw(layout, ports, devices)[0]


def draw(layout, ports, devices):
    """The comparator cell and its routed channel, whose tracks a parent can reach with drops."""
    check(ports, devices)
    devices = dict(devices)
    tail = devices["MT"]
    devices[TAIL_DUMMY] = Device(TAIL_DUMMY, tail.model, "VSS", "VSS", "VSS", "VSS", tail.w, tail.l, tail.ng)
    top = layout.create_cell(NAME)

    # input pair on the axis in its own ring
    a, b = devices[PAIR[0]], devices[PAIR[1]]
    nets = {"DA": a.drain, "DB": b.drain, "GA": a.gate, "GB": b.gate, "S": a.source}
    pair = diff_pair(layout, f"{NAME}_pair", a.w / a.ng, a.l, PAIR_PATTERN, nets)
    x1, _, x2, _ = pair.bbox()
    below = place(top, pair, -(x1 + x2) / 2, 0.0)
    pair_region, pair_outer = ringed(top, list(top.each_inst()), "ptap", PTAP_WIDTH)
    below += ring_ties(below, pair_region, pair_outer, ["VSS"], "top")

    # latch and logic nmos, mirrored, each half in its own ring
    start = pair_outer[0] - RING_GAP - PTAP_WIDTH - RING_CLEARANCE
    before = cells_in(top)
    left = half_row(layout, top, devices, NMOS_LEFT, "top", start, 0.0, False)
    left_region, left_outer = ringed(top, placed_since(top, before), "ptap", PTAP_WIDTH)
    before = cells_in(top)
    right = half_row(layout, top, devices, NMOS_RIGHT, "top", start, 0.0, True)
    ringed(top, placed_since(top, before), "ptap", PTAP_WIDTH)
    below += left + right + ring_ties(left + right, left_region, left_outer, GROUND_TRACKS, "top")

    # channel, then the pmos in one well above it
    bottom = max(pair_outer[3], left_outer[3]) + CHANNEL_CLEARANCE
    floor = bottom + channel.height(ROWS) + CHANNEL_CLEARANCE + NTAP_WIDTH + RING_CLEARANCE
    before = cells_in(top)
    above = half_row(layout, top, devices, PMOS_LEFT, "bottom", -DEVICE_GAP / 2, 0.0, False)
    above += half_row(layout, top, devices, PMOS_RIGHT, "bottom", -DEVICE_GAP / 2, 0.0, True)
    pmos = placed_since(top, before)
    lift = floor - extent(pmos).bottom
    for instance in pmos:
        instance.transform(db.DTrans(0.0, lift))
    above = [t.moved(0.0, lift) for t in above]
    region, outer = ringed(top, pmos, "ntap", NTAP_WIDTH)
    above += ring_ties(above, region, outer, SUPPLY_TRACKS, "bottom")

    routed = channel.route(top, below, above, bottom, ROWS, 0.0, PORTS, full=("VSS", "VDD"))
    return top, routed
