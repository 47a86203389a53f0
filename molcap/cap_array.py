import math
from dataclasses import dataclass

from molcap import devices
from molcap.route import box, pin
from molcap.tech import LayoutError, rule, to_dbu
from molcap.transistor import Block, Terminal

DUMMY = -1
UNIT = 2.2
TRACK_PITCH = 0.42
TRUNK_PITCH = 0.5
TRUNK_GAP = 0.6
EXIT_DROP = 3.5
RING_TIE_GAPS = 2
TOUCH_PENALTY = 0.5


@dataclass(frozen=True)
class Assignment:
    """Group index of every unit of the active grid, row 0 at the bottom; DUMMY for an inner dummy."""

    weights: tuple
    grid: tuple

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    def units(self, group):
        return [(r, c) for r, line in enumerate(self.grid) for c, found in enumerate(line) if found == group]

    def centroid_error(self, group):
        """Offset of a group's centroid from the grid's centre, in pitches along x and y."""
        units = self.units(group)
        if not units:
            raise LayoutError(f"group {group} has no unit")
        dx = sum(c for _, c in units) / len(units) - (self.columns - 1) / 2
        dy = sum(r for r, _ in units) / len(units) - (self.rows - 1) / 2
        return round(dx, 9), round(dy, 9)

    def inner_dummies(self):
        return len(self.units(DUMMY))

    def text(self):
        names = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
        return "\n".join(
            "".join("." if found == DUMMY else names[found % len(names)] for found in line)
            for line in reversed(self.grid)
        )


@dataclass
class CapArray(Block):
    assignment: Assignment = None


def check_weights(weights):
    if isinstance(weights, (str, bytes)) or not hasattr(weights, "__iter__"):
        raise LayoutError(f"weights must be a list of whole numbers, not {weights!r}")
    weights = list(weights)
    if not weights:
        raise LayoutError("a capacitor array needs at least one weight")
    for weight in weights:
        if isinstance(weight, bool) or not isinstance(weight, int):
            raise LayoutError(f"weight {weight!r} is not a whole number of units")
        if weight <= 0:
            raise LayoutError(f"weight {weight} is not a positive number of units")
    return tuple(weights)


def pairs_by_distance(rows, columns):
    """Point-symmetric pairs of cells, nearest the centre first and round each ring by angle, and the centre cell if there is one."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs, middle = [], None
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if (r, c) == partner:
                middle = (r, c)
            elif (r, c) < partner:
                distance = (r - centre[0]) ** 2 + (c - centre[1]) ** 2
                angle = math.atan2(r - centre[0], c - centre[1]) % math.pi
                pairs.append((round(distance, 9), round(angle, 9), (r, c), partner))
    pairs.sort()
    return [(a, b) for _, _, a, b in pairs], middle


def fill(weights, rows, columns):
    """One grid, or None when the weights don't fit it with every centroid within half a pitch."""
    if rows * columns < sum(weights):
        return None
    grid = [[DUMMY] * columns for _ in range(rows)]
    pairs, middle = pairs_by_distance(rows, columns)
    left = list(weights)

    # odd groups take the centre and then share the nearest pairs
    odd = sorted((g for g, w in enumerate(weights) if w % 2), key=lambda g: (-weights[g], g))
    if middle is not None and odd:
        group = odd.pop(0)
        grid[middle[0]][middle[1]] = group
        left[group] -= 1
    while odd:
        if not pairs:
            return None
        (r1, c1), (r2, c2) = pairs.pop(0)
        first = odd.pop(0)
        second = odd.pop(0) if odd else DUMMY
        grid[r1][c1] = first
        grid[r2][c2] = second
        for group in (first, second):
            if group != DUMMY:
                left[group] -= 1

    # the rest by largest deficit, less a penalty for touching a unit of the same group, so that
    # every group spreads from the centre outward and no two neighbours share a group where avoidable
    wanted = [w // 2 for w in left]
    total = sum(wanted)
    if total > len(pairs):
        return None
    given = [0] * len(weights)

    def touching(cells, group):
        return sum(
            1
            for r, c in cells
            for nr, nc in ((r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1))
            if 0 <= nr < rows and 0 <= nc < columns and grid[nr][nc] == group
        )

    for step, cells in enumerate(pairs[:total], start=1):
        candidates = [g for g in range(len(weights)) if given[g] < wanted[g]]
        group = max(candidates, key=lambda g: (wanted[g] * step / total - given[g] - TOUCH_PENALTY * touching(cells, g), -g))
        given[group] += 1
        for r, c in cells:
            grid[r][c] = group

    assignment = Assignment(tuple(weights), tuple(tuple(line) for line in grid))
    for group in range(len(weights)):
        dx, dy = assignment.centroid_error(group)
        if abs(dx) > 0.5 or abs(dy) > 0.5:
            return None
    return assignment


def assign(weights, rows=None):
    """A common-centroid assignment of the units of every weight, on the smallest grid that holds it."""
    weights = check_weights(weights)
    count = sum(weights)
    if rows is not None and (isinstance(rows, bool) or not isinstance(rows, int) or rows < 1):
        raise LayoutError(f"rows must be a positive whole number, not {rows!r}")
    shapes = set()
    for r in [rows] if rows else range(1, count + 1):
        least = math.ceil(count / r)
        shapes |= {(r, c) for c in range(least, least + 3)}
    # fewest units with the ring, then the squarest
    for r, c in sorted(shapes, key=lambda s: ((s[0] + 2) * (s[1] + 2), abs(s[0] - s[1]), s[0])):
        found = fill(weights, r, c)
        if found:
            return found
    raise LayoutError(f"no grid holds weights {list(weights)} with every centroid within half a pitch")


def least_pitch(unit=UNIT):
    """Unit pitch at which the Metal5 plates of neighbours keep the wide-metal space."""
    return round(unit + 2 * rule("Mim_c") + rule("Mn_e"), 3)


def cap_array(layout, name, weights, nets, top, dummy="VSS", rows=None, pitch=None, unit=UNIT, pins=True,
              kit=devices.KIT):
    """A common-centroid array of unit MIM capacitors with a ring of dummy units.

    Group g's bottom plates (Metal5) join on Metal4 tracks and a Metal3 trunk left of the ring,
    named nets[g]. Inner dummies and the ring take their bottom plates to the dummy net, and the
    ring its top plates too. A group may name the dummy net, and then shares its trunk. The active top plates share TopMetal1 straps over every column, which
    leave the array on TopMetal2 over the ring and come down to a Metal5 pad below its bottom
    right corner.
    """
    import klayout.db as db

    devices.check_kit(kit)
    weights = check_weights(weights)
    if len(nets) != len(weights):
        raise LayoutError(f"{len(weights)} weights need {len(weights)} nets, not {len(nets)}")
    if len(set(nets)) != len(nets) or top in nets or top == dummy:
        raise LayoutError("every group needs a net of its own, apart from the top plate")
    pitch = least_pitch(unit) if pitch is None else pitch
    if pitch < least_pitch(unit) - 1e-9:
        raise LayoutError(f"pitch {pitch} um is under {least_pitch(unit)} um, where Metal5 plates break Mn.e")
    if round(pitch * 1000) % 10:
        raise LayoutError("the pitch must be a multiple of 10 nm")
    assignment = assign(weights, rows)
    cell = layout.create_cell(name)
    net_of = {g: n for g, n in enumerate(nets)} | {DUMMY: dummy}
    rows_, columns = assignment.rows, assignment.columns
    plate = unit / 2 + rule("Mim_c")
    strap = rule("TM1_a") / 2

    def centre(r, c):
        return round(c * pitch, 3), round(r * pitch, 3)

    # units, the ring at index 0 and rows_ + 1
    unit_cell = devices.cmim(layout, unit, unit, kit)
    for r in range(rows_ + 2):
        for c in range(columns + 2):
            x, y = centre(r, c)
            cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(to_dbu(x - unit / 2), to_dbu(y - unit / 2))))

    # ring plates on Metal5 and TopMetal1
    far_x, far_y = centre(rows_ + 1, columns + 1)
    for low, high in ((0.0, 0.0), (far_y, far_y)):
        box(cell, "Metal5", -plate, low - plate, far_x + plate, high + plate)
        box(cell, "TopMetal1", -strap, low - strap, far_x + strap, high + strap)
    for low, high in ((0.0, 0.0), (far_x, far_x)):
        box(cell, "Metal5", low - plate, -plate, high + plate, far_y + plate)
        box(cell, "TopMetal1", low - strap, -strap, high + strap, far_y + strap)
    half = rule("TV1_a") / 2
    ties = [((c + 0.5) * pitch, 0.0) for c in spread(columns + 1, RING_TIE_GAPS)]
    ties += [((c + 0.5) * pitch, far_y) for c in spread(columns + 1, RING_TIE_GAPS)]
    ties += [(0.0, (r + 0.5) * pitch) for r in spread(rows_ + 1, RING_TIE_GAPS)]
    ties += [(far_x, (r + 0.5) * pitch) for r in spread(rows_ + 1, RING_TIE_GAPS)]
    for x, y in ties:
        box(cell, "TopVia1", x - half, y - half, x + half, y + half)

    # active top plates: a strap over every column joined along the first row
    first_x, first_y = centre(1, 1)
    last_x, last_y = centre(rows_, columns)
    for c in range(1, columns + 1):
        x, _ = centre(0, c)
        box(cell, "TopMetal1", x - strap, first_y - strap, x + strap, last_y + strap)
    box(cell, "TopMetal1", first_x - strap, first_y - strap, last_x + strap, first_y + strap)

    # top plate exit over the ring
    exit_x = last_x
    exit_y = round(-EXIT_DROP, 3)
    lead = rule("TM2_a") / 2
    box(cell, "TopMetal2", exit_x - lead, exit_y - lead, exit_x + lead, first_y + lead)
    for y in (first_y, exit_y):
        top_via(cell, exit_x, y)
    pad = round(rule("TV1_a") / 2 + rule("TV1_c"), 3)
    box(cell, "TopVia1", exit_x - half, exit_y - half, exit_x + half, exit_y + half)
    box(cell, "Metal5", exit_x - pad, exit_y - pad, exit_x + pad, exit_y + pad)
    terminals = [Terminal(top, exit_x, exit_y, "bottom")]

    # bottom plates down to one Metal4 track per group and unit row
    cut = rule("Vn_a") / 2
    wire = rule("Mn_a") / 2
    reach = cut + rule("Vn_c1")
    order = list(dict.fromkeys(list(nets) + [dummy]))
    trunk_x = {net: round(-plate - TRUNK_GAP - index * TRUNK_PITCH, 3) for index, net in enumerate(order)}
    trunk_span = {net: [] for net in order}
    for r in range(rows_):
        present = sorted({net_of[g] for g in assignment.grid[r]}, key=order.index)
        spacing = track_spacing(pitch, len(present))
        if (len(present) - 1) / 2 * spacing > plate - reach:
            raise LayoutError(f"{name}: {len(present)} nets in one row don't fit under a {2 * plate} um plate")
        _, y_row = centre(r + 1, 0)
        for slot, net in enumerate(present):
            y = round(y_row + (slot - (len(present) - 1) / 2) * spacing, 3)
            xs = [centre(r + 1, c + 1)[0] for c, found in enumerate(assignment.grid[r]) if net_of[found] == net]
            for x in xs:
                box(cell, "Via4", x - cut, y - cut, x + cut, y + cut)
            box(cell, "Metal4", trunk_x[net] - reach, y - wire, max(xs) + reach, y + wire)
            box(cell, "Via3", trunk_x[net] - cut, y - cut, trunk_x[net] + cut, y + cut)
            trunk_span[net].append(y)

    # ring plates to the dummy trunk
    ring_y = round(pitch / 2, 3)
    box(cell, "Via4", -cut, ring_y - cut, cut, ring_y + cut)
    box(cell, "Metal4", trunk_x[dummy] - reach, ring_y - wire, reach, ring_y + wire)
    box(cell, "Via3", trunk_x[dummy] - cut, ring_y - cut, trunk_x[dummy] + cut, ring_y + cut)
    trunk_span[dummy].append(ring_y)

    # trunks down to the pins below the ring
    for net in order:
        x = trunk_x[net]
        box(cell, "Metal3", x - wire, exit_y - wire, x + wire, max(trunk_span[net]) + reach)
        terminals.append(Terminal(net, x, exit_y, "bottom"))
        if pins:
            pin(cell, "Metal3", x - wire, exit_y - wire, x + wire, exit_y + wire + 0.5, net)
    if pins:
        pin(cell, "Metal5", exit_x - pad, exit_y - pad, exit_x + pad, exit_y + pad, top)
    return CapArray(cell, terminals, assignment)


def track_spacing(pitch, count):
    """Spacing of the bottom-plate tracks of one unit row, as wide as the row allows.

    The tracks of groups that switch at different times couple less the farther apart they run,
    so they spread over the unit pitch and keep a track pitch from the tracks of the next row and
    from the ring's tie. The spacing is a multiple of 10 nm, which keeps every track on the grid.
    """
    if count < 1:
        raise LayoutError("a unit row needs at least one track")
    if count == 1:
        return 0.0
    widest = min(pitch / count, (pitch - 2 * TRACK_PITCH) / (count - 1))
    spacing = math.floor(round(widest / 0.01, 6)) * 0.01
    if spacing < TRACK_PITCH:
        raise LayoutError(f"{count} tracks don't fit in a unit row of {pitch} um")
    return round(spacing, 2)


def spread(count, wanted):
    """Up to wanted indices of 0 .. count - 1, evenly spread."""
    if count <= wanted:
        return list(range(count))
    return sorted({round(i * (count - 1) / (wanted - 1)) for i in range(wanted)})


def top_via(cell, x, y):
    half = rule("TV2_a") / 2
    box(cell, "TopVia2", x - half, y - half, x + half, y + half)
    pad = round(half + rule("TV2_c"), 3)
    box(cell, "TopMetal1", x - pad, y - pad, x + pad, y + pad)
