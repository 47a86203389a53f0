import re
from collections import Counter

import klayout.db as db

from ctl import comparator, netlist
from ctl.comparator import CHANNEL_CLEARANCE, DEVICE_GAP, NTAP_WIDTH, PTAP_WIDTH, RING_CLEARANCE
from ctl.netlist import Device
from molcap import channel
from molcap.cap_array import assign, cap_array
from molcap.route import box, via_stack
from molcap.tech import LayoutError, layer, rule
from molcap.transistor import Terminal, place

PATTERN = re.compile(r"ctl_slice(\d+)$")
LEAVES = ("ctl_top_reset", "ctl_sampler", "ctl_bit_driver", "ctl_bit_latch", "ctl_inv")
UNIT = {"w": "2.2e-6", "l": "2.2e-6"}

# comparator ports whose tracks the strip reaches by drops, besides the top plates on INP and INN
COMPARATOR_DROPS = ["STROBE", "ONE", "ZERO", "VALID", "VDD", "VDD", "VSS", "VSS"]

# comparator tracks that may run on outward past their last wire, as nothing else shares their row
OUTWARD = {"STROBE": (True, True), "VALID": (True, True), "ONE": (True, False), "ZERO": (False, True)}
EDGE_CLEARANCE = 0.5

ARRAY_GAP = 2.0
EXIT_CLEARANCE = 2.0
STRIP_GAP = 0.6
AXIS_GAP = 5.0
RING_TIES = 4
SEARCH_STEP = 0.005
KEEP_OUT = 3.0


def matches(name):
    return PATTERN.fullmatch(name) is not None


def read(text, name):
    """The slice's ports, its row's unit counts by (top, bottom) net, its transistors and its comparator."""
    ports, instances = netlist.read_instances(text, name)
    rows = [i for i in instances.values() if i.cell.startswith("ctl_row")]
    comparators = [i for i in instances.values() if i.cell == comparator.NAME]
    if len(rows) != 1 or len(comparators) != 1:
        raise LayoutError(f"{name} needs one capacitor row and one comparator")
    row = rows[0]
    row_ports, units = netlist.read_instances(text, row.cell)
    binding = dict(zip(row_ports, row.nets))
    for unit in units.values():
        if unit.cell != "cap_cmim" or unit.parameters != UNIT or len(unit.nets) != 2:
            raise LayoutError(f"{row.cell}: {unit.name} is not a 2.2 um unit capacitor")
        if not set(unit.nets) <= set(binding):
            raise LayoutError(f"{row.cell}: {unit.name} has a plate on a net inside the row")
    counts = Counter((binding[u.nets[0]], binding[u.nets[1]]) for u in units.values())

    devices = {}
    for instance in instances.values():
        if instance in (row, comparators[0]):
            continue
        if instance.cell not in LEAVES:
            raise LayoutError(f"{name}: no layout for {instance.cell}")
        leaf_ports, leaf_devices = netlist.read_subcircuit(text, instance.cell)
        binding = dict(zip(leaf_ports, instance.nets))
        prefix = instance.name[1:]
        for device in leaf_devices.values():
            nets = [binding.get(n, f"{prefix}_{n}") for n in (device.drain, device.gate, device.source, device.bulk)]
            if nets[3] != ("VDD" if device.device == "pmosHV" else "VSS"):
                raise LayoutError(f"{name}: {prefix}.{device.name} has its body on {nets[3]}")
            key = f"{prefix}_{device.name}"
            devices[key] = Device(key, device.model, *nets, device.w, device.l, device.ng)

    found = comparators[0]
    cells_ports, cells_devices = netlist.read_subcircuit(text, comparator.NAME)
    wiring = dict(zip(cells_ports, found.nets))
    return ports, counts, devices, (cells_ports, cells_devices, wiring)


def arrays(name, counts):
    """Group nets and weights of the P and N arrays, checked against what cap_array draws."""
    upper = [b for t, b in counts if t == "P" and re.fullmatch(r"B\d+", b)]
    if ("P", "BA") not in counts:
        raise LayoutError(f"{name}: the P array has no input group BA")
    plus = ["BA"] + sorted(upper, key=lambda b: -int(b[1:]))
    inner = counts[("P", "VSS")]
    weights_p = [counts[("P", b)] for b in plus]
    weights_n = [counts[("N", "BT")], counts[("N", "VSS")] - inner]
    known = {("P", b) for b in plus} | {("P", "VSS"), ("N", "BT"), ("N", "VSS"), ("VSS", "VSS")}
    if set(counts) - known:
        raise LayoutError(f"{name}: units on {sorted(set(counts) - known)} belong to no array")
    grid_p, grid_n = assign(weights_p), assign(weights_n)
    if (grid_p.rows, grid_p.columns) != (grid_n.rows, grid_n.columns):
        raise LayoutError(f"{name}: the P and N arrays fall on different grids, so they can't be mirror images")
    if grid_p.inner_dummies() != inner or grid_n.inner_dummies() != inner:
        raise LayoutError(f"{name}: the netlist's {inner} inner dummies a side differ from the arrays'")
    ring = (grid_p.rows + 2) * (grid_p.columns + 2) - grid_p.rows * grid_p.columns
    if counts[("VSS", "VSS")] != 2 * ring:
        raise LayoutError(f"{name}: the netlist has {counts[('VSS', 'VSS')]} ring dummies, the arrays {2 * ring}")
    return plus, weights_p, weights_n


def ties(region, outer, side, nets, taken):
    """Ties from the side of a ring that faces the channel to supply tracks, clear of every other wire."""
    y = (region[1] + outer[1]) / 2 if side == "bottom" else (region[3] + outer[3]) / 2
    places = channel.free_places([Terminal("", x, 0.0, "") for x in taken], outer[0] + 0.5, outer[2] - 0.5, 200)
    if len(places) < len(nets):
        raise LayoutError(f"no room for {len(nets)} ties on a ring side")
    chosen = [places[round(i * (len(places) - 1) / max(1, len(nets) - 1))] for i in range(len(nets))]
    return [Terminal(net, x, round(y, 3), side) for net, x in zip(nets, chosen)]


def build(layout, text, name):
    return draw(layout, text, name)[0]


def draw(layout, text, name):
    """The slice's cell and the channel that joins its strip, with every port's track."""
    ports, counts, devices, (cells_ports, cells_devices, wiring) = read(text, name)
    plus, weights_p, weights_n = arrays(name, counts)
    top = layout.create_cell(name)
    step = channel.pitch()

    # comparator at the origin
    cmp_cell, routed = comparator.draw(layout, cells_ports, cells_devices)
    top.insert(db.CellInstArray(cmp_cell.cell_index(), db.Trans()))
    cmp_box = cmp_cell.dbbox()

    # arrays above it, N left and P mirrored right
    array_n = cap_array(layout, f"{name}_array_n", weights_n, ["BT", "VSS"], "N", pins=False)
    array_p = cap_array(layout, f"{name}_array_p", weights_p, plus, "P", pins=False)
    ring_right = array_n.cell.dbbox_per_layer(layer(layout, "Metal5")).right
    exit_local = [t for t in array_n.terminals if t.net == "N"][0].y
    y_arrays = round(cmp_box.top + EXIT_CLEARANCE - exit_local, 3)
    dx = round(-ARRAY_GAP / 2 - ring_right, 3)
    from_arrays = place(top, array_n, dx, y_arrays) + place(top, array_p, -dx, y_arrays, mirror=True)
    exits = {t.net: t for t in from_arrays if t.net in ("N", "P")}
    trunks = [t for t in from_arrays if t.net not in ("N", "P")]

    # strip of switches, drivers and latch below the comparator: nmos on top, pmos under the channel
    nmos = {k: d for k, d in devices.items() if d.device == "nmosHV"}
    pmos = {k: d for k, d in devices.items() if d.device == "pmosHV"}

    def on_left(key):
        device = devices[key]
        if "N" in (device.drain, device.source):
            return True
        if "P" in (device.drain, device.source):
            return False
        instance = key.split("_M")[0]
        return instance in ("sampler", "driver_T", "clear_b") or (instance == "latch" and "ZERO" not in key)

    def ordered(group, left):
        keys = [k for k in group if on_left(k) == left]
        return sorted(keys, key=lambda k: (not ("N" in (devices[k].drain, devices[k].source)
                                                    or "P" in (devices[k].drain, devices[k].source)), k))

    before = comparator.cells_in(top)
    above = comparator.half_row(layout, top, devices, ordered(nmos, True), "bottom", -AXIS_GAP, 0.0, False, name)
    above += comparator.half_row(layout, top, devices, ordered(nmos, False), "bottom", -AXIS_GAP, 0.0, True, name)
    nmos_instances = comparator.placed_since(top, before)
    lift = cmp_box.bottom - STRIP_GAP - PTAP_WIDTH - RING_CLEARANCE - comparator.extent(nmos_instances).top
    for instance in nmos_instances:
        instance.transform(db.DTrans(0.0, lift))
    above = [t.moved(0.0, lift) for t in above]
    n_region, n_outer = comparator.ringed(top, nmos_instances, "ptap", PTAP_WIDTH)

    channel_top = n_outer[1] - CHANNEL_CLEARANCE
    rows = channel_rows(devices, ports, {wiring[port] for port in ["INP", "INN"] + COMPARATOR_DROPS})
    bottom = channel_top - channel.height(rows)

    before = comparator.cells_in(top)
    below = comparator.half_row(layout, top, devices, ordered(pmos, True), "top", -DEVICE_GAP / 2, 0.0, False, name)
    below += comparator.half_row(layout, top, devices, ordered(pmos, False), "top", -DEVICE_GAP / 2, 0.0, True, name)
    pmos_instances = comparator.placed_since(top, before)
    drop_by = bottom - CHANNEL_CLEARANCE - NTAP_WIDTH - RING_CLEARANCE - comparator.extent(pmos_instances).top
    for instance in pmos_instances:
        instance.transform(db.DTrans(0.0, drop_by))
    below = [t.moved(0.0, drop_by) for t in below]
    p_region, p_outer = comparator.ringed(top, pmos_instances, "ntap", NTAP_WIDTH)

    # drops: trunks straight down, the comparator's tracks at places clear of both channels
    taken = [t.x for t in above]
    drops = []
    for trunk in trunks:
        if any(abs(trunk.x - x) < step for x in taken):
            raise LayoutError(f"{name}: the {trunk.net} trunk lands among the strip's wires")
        via_stack(top, trunk.x, trunk.y, "Metal3", "Metal5", "tall")
        drops.append(trunk)
    chosen = [t.x for t in drops]

    def strip_clear(x):
        return all(abs(x - other) >= step - 1e-9 for other in taken + chosen)

    left, right = routed.extents["INP"]
    candidates = [round(left + i * SEARCH_STEP, 3) for i in range(int((right - left) / SEARCH_STEP) + 1)]
    pair = [x for x in candidates if routed.clear("INP", x, chosen) and routed.clear("INN", -x, chosen + [x])
            and strip_clear(x) and strip_clear(-x) and -2 * x >= step]
    if not pair:
        raise LayoutError(f"{name}: no mirrored places for the P and N drops")
    x_n = max(pair)
    for port, x in (("INP", x_n), ("INN", -x_n)):
        net = wiring[port]
        channel.land(top, x, routed.tracks[port])
        exit_point = exits[net]
        half = rule("Mn_a") / 2
        box(top, channel.DROP_METAL, min(exit_point.x, x) - half, exit_point.y - half, max(exit_point.x, x) + half,
            exit_point.y + half)
        drops.append(Terminal(net, x, exit_point.y, "top"))
        chosen.append(x)

    # other drops keep away from the top-plate drops, which would otherwise couple to one side only
    for port in COMPARATOR_DROPS:
        net = wiring[port]
        drawn = routed.extents[port]
        left, right = drawn
        if port in OUTWARD:
            outer_left, outer_right = OUTWARD[port]
            left = cmp_box.left + EDGE_CLEARANCE if outer_left else left
            right = cmp_box.right - EDGE_CLEARANCE if outer_right else right
        wanted = [t.x for t in above + below if t.net == net]
        target = sum(wanted) / len(wanted) if wanted else (right if sum(1 for d in drops if d.net == net) % 2 else left)
        candidates = sorted((round(left + i * SEARCH_STEP, 3) for i in range(int((right - left) / SEARCH_STEP) + 1)),
                            key=lambda x: abs(x - target))
        x = next((x for x in candidates if routed.clear(port, x, chosen, (left, right)) and strip_clear(x)
                  and min(abs(x - x_n), abs(x + x_n)) >= KEEP_OUT), None)
        if x is None:
            raise LayoutError(f"{name}: no place for the drop of {net}")
        y = routed.tracks[port]
        reach = rule("Vn_a") / 2 + rule("Vn_c1")
        if not drawn[0] <= x <= drawn[1]:
            half = rule("Mn_a") / 2
            box(top, channel.TRACK_METAL, min(x - reach, drawn[1]), y - half, max(x + reach, drawn[0]), y + half)
        channel.land(top, x, y)
        drops.append(Terminal(net, x, y, "top"))
        chosen.append(x)

    # ring ties to the supply tracks
    above += ties(n_region, n_outer, "bottom", ["VSS"] * RING_TIES, taken + chosen)
    supply = ["VDD", "VDD.1"] * (RING_TIES // 2)
    below += ties(p_region, p_outer, "top", supply, [t.x for t in below])

    # ASSIST_B runs the whole width, so that its drop to the bus lands clear of the top-plate tracks
    # and leaves the axis to RST_B
    routed_channel = channel.route(top, below, above, bottom, rows, 0.0, ports, full=("VSS", "VDD", "ASSIST_B"),
                                   drops=drops)
    return top, routed_channel


def channel_rows(devices, ports, dropped):
    """Tracks from the pmos side up: the top-plate pair between quiet supplies, the latch last.

    Between them the nets that fall at the sampling edge lie together, then those that rise at it
    or later, so that few neighbours swing against each other.
    """
    nets = {n for d in devices.values() for n in (d.drain, d.gate, d.source)} | set(ports) | set(dropped)
    upper = sorted((n for n in nets if re.fullmatch(r"Z\d+", n)), key=lambda n: -int(n[1:]))
    first = ["VDD", ("N", "P"), "VDD.1", "VIN", "BA", "BT", "SAMPLE", "CLEAR"] + ["B" + z[1:] for z in upper]
    first += ["RST_B", "ASSIST_B", "SAMPLE_B", "HOLD"] + upper + ["SET_ONE", "SET_ZERO"]
    last = ["ONE", "ZERO", "STROBE", "VALID", "VSS"]
    placed = {n for entry in first + last for n in ([entry] if isinstance(entry, str) else entry)}
    inner = sorted(n for n in nets - placed if n not in ("VDD", "VSS"))
    return first + inner + last
