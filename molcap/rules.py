import math
from typing import NamedTuple

import klayout.db as db

from molcap.tech import LayoutError, deck_rule, layer, to_dbu

LATCH_UP = "LU.b"
GUARD_RING = "guard ring"
WIDE_METALS = {
    "M1": ["Metal1"],
    "Mn": ["Metal2", "Metal3", "Metal4", "Metal5"],
    "TM2": ["TopMetal2"],
}
SPACING_KEYS = [("M1", "e"), ("M1", "f"), ("Mn", "e"), ("Mn", "f"), ("TM2", "bR")]
GUARD_KINDS = ("pair", "devices")
CIRCLE_POINTS = 256


class Violation(NamedTuple):
    rule: str
    x: float
    y: float
    figure: float
    limit: float
    what: str

    @property
    def excess(self):
        """How far the figure lies past its limit: spaces fall short of theirs, the rest exceed."""
        return self.figure - self.limit if self.rule in (LATCH_UP, GUARD_RING) else self.limit - self.figure

    def line(self, cell):
        return f"{cell}: {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.what}"


class SpacingRule(NamedTuple):
    name: str
    metal: str
    width: float
    run: float
    space: float


def spacing_rules():
    found = []
    for group, suffix in SPACING_KEYS:
        key = f"{group}_{suffix}"
        for metal in WIDE_METALS[group]:
            name = f"M{metal[-1]}.{suffix}" if group == "Mn" else f"{group}.{suffix}"
            found.append(SpacingRule(name, metal, deck_rule(f"{key}_w"), deck_rule(f"{key}_cr"), deck_rule(key)))
    return found


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def wide_spacing(cell):
    dbu = cell.layout().dbu
    found = []
    for rule in spacing_rules():
        metal = shapes(cell, rule.metal)
        half = to_dbu(rule.width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # a run counts only when it is longer than the rule's, so the projection starts 1 nm above it
        pairs = metal.separation_check(wide, to_dbu(rule.space), False, db.Metrics.Projection, None,
                                       to_dbu(rule.run) + 1, None)
        seen = set()
        for pair in pairs.each():
            area = pair.bbox()
            key = (area.left, area.bottom, area.right, area.top)
            if key in seen:
                continue
            seen.add(key)
            centre = area.center()
            space = pair.distance() * dbu
            found.append(Violation(
                rule.name, centre.x * dbu, centre.y * dbu, space, rule.space,
                f"space {space:.3f} um beside {rule.metal} wider than {rule.width:g} um over a run above "
                f"{rule.run:g} um, least {rule.space:g} um"))
    return found


def substrate_ties(cell):
    active = shapes(cell, "Activ")
    return ((active & shapes(cell, "pSD")) - shapes(cell, "NWell")).interacting(shapes(cell, "Cont"))


def well_ties(cell):
    active = shapes(cell, "Activ")
    return ((active & shapes(cell, "NWell")) - shapes(cell, "pSD")).interacting(shapes(cell, "Cont"))


def disc(radius):
    """A polygon about the origin that holds the whole disc of the radius, in database units."""
    # one unit more than the circumscribed polygon keeps the disc inside once the corners are rounded
    outer = radius / math.cos(math.pi / CIRCLE_POINTS) + 1
    points = [db.Point(round(outer * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def distance_to(point, polygons):
    nearest = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            nearest = min(nearest, segment_distance(point, edge))
    return nearest


def latch_up(cell):
    dbu = cell.layout().dbu
    reach = deck_rule("LU_b")
    nplus = shapes(cell, "Activ") - shapes(cell, "pSD") - shapes(cell, "NWell")
    if nplus.is_empty():
        return []
    ties = substrate_ties(cell)

    # the disc is drawn a little larger than the reach, so every flagged point lies past it
    covered = ties.minkowski_sum(disc(reach / dbu)).merged() if not ties.is_empty() else db.Region()
    tie_polygons = list(ties.each())
    found = []
    for piece in (nplus - covered).each():
        worst, place = -1.0, None
        for point in piece.each_point_hull():
            distance = distance_to(point, tie_polygons) * dbu
            if distance > worst:
                worst, place = distance, point
        if math.isinf(worst):
            what = f"N+ active with no substrate tie in the cell, most {reach:g} um"
        else:
            what = f"N+ active {worst:.3f} um from the nearest substrate tie, most {reach:g} um"
        found.append(Violation(LATCH_UP, place.x * dbu, place.y * dbu, worst, reach, what))
    return found


def placements(cell, guarded):
    """Every placement of a guarded cell under cell, with its transformation into cell."""
    holds = {}

    def holds_guarded(child):
        if child.cell_index() not in holds:
            holds[child.cell_index()] = bool(guarded(child.name)) or any(
                holds_guarded(instance.cell) for instance in child.each_inst())
        return holds[child.cell_index()]

    found = []

    def walk(parent, trans):
        if guarded(parent.name):
            found.append((parent, trans))
        for instance in parent.each_inst():
            if holds_guarded(instance.cell):
                for element in instance.cell_inst.each_cplx_trans():
                    walk(instance.cell, trans * element)

    walk(cell, db.ICplxTrans())
    return found


def gates(cell):
    return shapes(cell, "GatPoly") & shapes(cell, "Activ")


def ring_holes(cell):
    """The openings of every closed ring of contacted ties, one region each."""
    holes = []
    for polygon in (substrate_ties(cell) | well_ties(cell)).merged().each():
        for index in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return holes


def guard_rings(cell, guarded):
    """Guarded cells are named by guarded(name): 'pair' needs all its gates in one ring, 'devices'
    needs each gate in some ring."""
    dbu = cell.layout().dbu
    holes = ring_holes(cell)
    anywhere = db.Region()
    for hole in holes:
        anywhere += hole
    anywhere.merge()
    found = []
    count = 0
    for child, trans in placements(cell, guarded):
        kind = guarded(child.name)
        if kind not in GUARD_KINDS:
            raise LayoutError(f"guard kind {kind!r} of {child.name} is not one of {', '.join(GUARD_KINDS)}")
        placed = gates(child).transformed(trans)
        if placed.is_empty():
            raise LayoutError(f"guarded cell {child.name} holds no transistor gate")
        count += 1
        if kind == "pair":
            loose = min((placed.not_inside(hole) for hole in holes), key=lambda left: left.count(),
                        default=placed)
            what = "gates outside the one closed tie ring that the pair needs"
        else:
            loose = placed.not_inside(anywhere)
            what = "gates outside every closed tie ring"
        if loose.is_empty():
            continue
        centre = loose.bbox().center()
        found.append(Violation(GUARD_RING, centre.x * dbu, centre.y * dbu, loose.count(), 0,
                               f"{loose.count()} of {placed.count()} {child.name} {what}"))
    return found, count


def check(cell, guarded):
    """Violations of the three own rules in cell, and the number of guarded placements checked."""
    found, count = guard_rings(cell, guarded)
    return latch_up(cell) + wide_spacing(cell) + found, count


def family(violation):
    if violation.rule in (LATCH_UP, GUARD_RING):
        return violation.rule
    return "wide-metal spacing"


def worst(violations):
    """The violation that lies furthest past its limit in each family of rules."""
    found = {}
    for violation in violations:
        key = family(violation)
        if key not in found or violation.excess > found[key].excess:
            found[key] = violation
    return found
