import klayout.db as db

from ctl import comparator, netlist
from ctl.comparator import CHANNEL_CLEARANCE, DEVICE_GAP, NTAP_WIDTH, PTAP_WIDTH, RING_CLEARANCE
from ctl.netlist import Device
from molcap import channel
from molcap.tech import LayoutError
from molcap.transistor import Terminal, place, transistor

NAME = "ctl_timing"
SUPPLIES = ("VDD", "VSS")
BODIES = {"nmosHV": "VSS", "pmosHV": "VDD"}

TIE_PITCH = 20.0
TIE_MARGIN = 0.5
SEARCH_STEP = 0.005
GRID = 0.005


def read(text):
    """The cell's ports and its gates in netlist order, each as its nmos and its pmos devices.

    Devices are named after their instance and their own name, and a gate's inner nets after
    its instance too, so Xreset_nand's STACK becomes reset_nand_STACK.
    """
    ports, instances = netlist.read_instances(text, NAME)
    missing = [net for net in SUPPLIES if net not in ports]
    if missing:
        raise LayoutError(f"{NAME} has no port {', '.join(missing)}")
    gates = []
    for instance in instances.values():
        gate_ports, gate_devices = netlist.read_subcircuit(text, instance.cell)
        if len(gate_ports) != len(instance.nets):
            raise LayoutError(f"{NAME}: {instance.name} has {len(instance.nets)} nets, {instance.cell} {len(gate_ports)} ports")
        if not gate_devices:
            raise LayoutError(f"{NAME}: {instance.cell} holds no transistor")
        binding = dict(zip(gate_ports, instance.nets))
        prefix = instance.name[1:]
        rows = {kind: [] for kind in BODIES}
        for device in gate_devices.values():
            nets = [binding.get(n, f"{prefix}_{n}") for n in (device.drain, device.gate, device.source, device.bulk)]
            if nets[3] != BODIES[device.device]:
                raise LayoutError(f"{NAME}: {prefix}.{device.name} has its body on {nets[3]}")
            key = f"{prefix}_{device.name}"
            rows[device.device].append(Device(key, device.model, *nets, device.w, device.l, device.ng))
        gates.append((rows["nmosHV"], rows["pmosHV"]))

    used = {n for nmos, pmos in gates for d in nmos + pmos for n in (d.drain, d.gate, d.source)}
    idle = [port for port in ports if port not in used and port not in SUPPLIES]
    if idle:
        raise LayoutError(f"{NAME}: ports {', '.join(idle)} reach no device")
    return ports, gates


def on_grid(x):
    return round(round(x / GRID) * GRID, 3)


def row_width(blocks):
    return sum(block.bbox()[2] - block.bbox()[0] for block in blocks) + DEVICE_GAP * (len(blocks) - 1)


def place_row(parent, blocks, start, y):
    terminals = []
    edge = start
    for block in blocks:
        left, _, right, _ = block.bbox()
        terminals += place(parent, block, on_grid(edge - left), y)
        edge += right - left + DEVICE_GAP
    return terminals


def free_near(target, taken, start, end):
    """The place nearest target between start and end that keeps a track pitch from every x in taken."""
    step = channel.pitch()
    for index in range(int((end - start) / SEARCH_STEP) + 1):
        for x in (target + index * SEARCH_STEP, target - index * SEARCH_STEP):
            if start <= x <= end and all(abs(x - other) >= step - 1e-9 for other in taken):
                return round(x, 3)
    raise LayoutError(f"{NAME}: no room for a ring tie near x={target:.2f}")


def ties(region, outer, side, net, terminals):
    """Ties from the side of a ring that faces the channel to a supply track, one every TIE_PITCH."""
    y = (region[1] + outer[1]) / 2 if side == "bottom" else (region[3] + outer[3]) / 2
    start, end = on_grid(outer[0] + TIE_MARGIN), on_grid(outer[2] - TIE_MARGIN)
    count = max(2, int((end - start) / TIE_PITCH) + 1)
    taken = [t.x for t in terminals]
    chosen = []
    for index in range(count):
        chosen.append(free_near(on_grid(start + index * (end - start) / (count - 1)), taken + chosen, start, end))
    return [Terminal(net, x, round(y, 3), side) for x in chosen]


def build(layout, text):
    return draw(layout, text)[0]


def draw(layout, text):
    """The cell and the channel that joins its two rows, with every port's track."""
    ports, gates = read(text)
    top = layout.create_cell(NAME)

    # one column per gate, nmos over pmos, gate bars toward the channel
    columns = []
    for nmos, pmos in gates:
        upper = [transistor(layout, f"{NAME}_{d.name}", d.device, d.w, d.l, d.ng, d.drain, d.gate, d.source, "bottom")
                 for d in nmos]
        lower = [transistor(layout, f"{NAME}_{d.name}", d.device, d.w, d.l, d.ng, d.drain, d.gate, d.source, "top")
                 for d in pmos]
        columns.append((upper, lower, max(row_width(upper), row_width(lower))))
    length = sum(width for _, _, width in columns) + DEVICE_GAP * (len(columns) - 1)

    # rows centred on x = 0, where the full supply tracks are centred too
    def place_side(pick):
        before = comparator.cells_in(top)
        terminals, edge = [], -length / 2
        for column in columns:
            blocks, width = column[pick], column[2]
            terminals += place_row(top, blocks, edge + (width - row_width(blocks)) / 2, 0.0)
            edge += width + DEVICE_GAP
        return terminals, comparator.placed_since(top, before)

    below, pmos_instances = place_side(1)
    above, nmos_instances = place_side(0)
    p_region, p_outer = comparator.ringed(top, pmos_instances, "ntap", NTAP_WIDTH)

    # packed rows between the supply tracks, vdd next to the pmos
    bottom = p_outer[3] + CHANNEL_CLEARANCE
    nets = sorted({t.net for t in above + below} - set(SUPPLIES))
    rows = ["VDD"] + channel.pack(nets, above + below) + ["VSS"]

    lift = bottom + channel.height(rows) + CHANNEL_CLEARANCE + PTAP_WIDTH + RING_CLEARANCE
    lift -= comparator.extent(nmos_instances).bottom
    for instance in nmos_instances:
        instance.transform(db.DTrans(0.0, lift))
    above = [t.moved(0.0, lift) for t in above]
    n_region, n_outer = comparator.ringed(top, nmos_instances, "ptap", PTAP_WIDTH)

    # ring ties to the supply tracks
    above += ties(n_region, n_outer, "bottom", "VSS", above)
    below += ties(p_region, p_outer, "top", "VDD", below)

    routed_channel = channel.route(top, below, above, bottom, rows, 0.0, ports, full=SUPPLIES)
    return top, routed_channel
