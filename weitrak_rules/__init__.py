"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn cell."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
GROWTH_STEP_UM = 0.5

# rule, layer, wider than (um), run above (um), least space (um)
WIDE_METAL_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


@dataclass
class RuleResult:
    rule: str
    limit_um: float
    violations: int = 0
    worst_um: float | None = None
    places: list = field(default_factory=list)

    @property
    def passed(self):
        return self.violations == 0


def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def point_to_edge_um(point, edge, dbu):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length2))
    return math.hypot(point.x - (x1 + t * dx), point.y - (y1 + t * dy)) * dbu


def check_latchup(layout, top):
    """Every part of N+ active in the p-well lies within 20 um of a p+ tie in the p-well."""
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    result = RuleResult("LU.b", TIE_REACH_UM)
    if nact_fet.is_empty():
        return result

    # grown in small octagonal steps, so the reach follows a circle closely
    reach = ptap.dup()
    steps = int(round(TIE_REACH_UM / GROWTH_STEP_UM))
    for _ in range(steps):
        reach = reach.sized(um(layout, GROWTH_STEP_UM), 1)
    outside = (nact_fet - reach).merged()
    if outside.is_empty():
        return result

    tie_edges = list(ptap.edges().each())
    result.violations = outside.count()
    for polygon in outside.each():
        far = 0.0
        for point in polygon.each_point_hull():
            if tie_edges:
                near = min(point_to_edge_um(point, edge, layout.dbu) for edge in tie_edges)
            else:
                near = math.inf
            far = max(far, near)
        box = polygon.bbox()
        result.places.append((box.left * layout.dbu, box.bottom * layout.dbu, far))
        result.worst_um = far if result.worst_um is None else max(result.worst_um, far)
    return result


def check_wide_metal(layout, top):
    """Space beside a wide line over a long parallel run."""
    results = []
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        result = RuleResult(rule, space)
        metal = region(layout, top, layer)
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        if not wide.is_empty():
            pairs = metal.separation_check(
                wide, um(layout, space), False, db.Metrics.Euclidian, None,
                um(layout, run) + 1, None)
            for pair in pairs.each():
                distance = pair.distance() * layout.dbu
                box = pair.bbox()
                result.places.append((box.left * layout.dbu, box.bottom * layout.dbu, distance))
                result.worst_um = distance if result.worst_um is None else min(result.worst_um, distance)
            result.violations = pairs.count()
        results.append(result)
    return results


def check_cell(path):
    layout, top = load_top(path)
    return top.name, [check_latchup(layout, top)] + check_wide_metal(layout, top)
