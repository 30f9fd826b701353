import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from hayfet import kits

USAGE = """usage: python -m hayfet.checks.latchup_space KIT GDS [CELL]

Measures the kit's latch-up tie distance and its spaces beside wide lines on one cell (the GDS's only top cell when
CELL is not given), printing each rule's least margin and where it lies. Exit 0 when every rule holds, 1 otherwise."""

# The tie's reach is drawn with arc points on the circle, rounded toward its centre, so a point counted within reach is
# within the radius and a distance found here is never short (and about 2 nm long at most).
CIRCLE_POINTS = 512


class RuleError(RuntimeError):
    """A kit, GDS or cell that the script cannot judge."""


@dataclass
class Verdict:
    rule: str
    faults: list = field(default_factory=list)
    margin_um: float | None = None
    where: str = ""
    detail: str = ""


def rule_table(kit_name):
    kit = kits.load(kit_name)
    table = getattr(kit, "RULE_SCRIPT", None)
    if table is None:
        raise RuleError(f"kit {kit_name} has no RULE_SCRIPT table, so its rules are not measured by this script")
    return table


def read_cell(gds_path, cell_name=None):
    if not os.path.isfile(gds_path):
        raise RuleError(f"no GDS at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {gds_path}: {error}") from error
    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise RuleError(f"{gds_path} has {len(tops)} top cells ({' '.join(tops)}): name one")
        cell_name = tops[0]
    if not layout.has_cell(cell_name):
        raise RuleError(f"{gds_path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def regions(layout, cell, table):
    found = {}
    for name, (number, datatype) in table["layers"].items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found


def um(value_dbu, dbu):
    return f"{value_dbu * dbu:.3f}"


def place(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"


def grown(points, radius):
    """A convex polygon, its points clockwise, grown by radius: its sides moved out and an arc about each corner."""
    outline = []
    count = len(points)
    for index, corner in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % count]
        start = math.atan2(corner.x - before.x, before.y - corner.y)
        end = math.atan2(after.x - corner.x, corner.y - after.y)
        turn = (start - end) % (2 * math.pi)
        steps = max(1, math.ceil(turn / (2 * math.pi / CIRCLE_POINTS)))
        for step in range(steps + 1):
            angle = start - turn * step / steps
            outline.append(db.Point(corner.x + int(radius * math.cos(angle)), corner.y + int(radius * math.sin(angle))))
    return db.Polygon(outline)


def reach(ties, radius):
    """Points within radius (dbu) of the ties, as the union of their convex pieces grown by it."""
    parts = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            points = list(piece.each_point())
            if sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1])) > 0:
                points.reverse()
            parts.insert(grown(points, radius))
    return parts.merged()


def greatest_distance(nplus, ties):
    """The greatest distance (dbu) from a point of nplus to the nearest tie, and the part of nplus just beyond it.

    A bisection on the reach; beyond holds every point farther than the lower bound, and only the ties within reach
    of it take part."""
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    beyond = nplus - ties
    while high - low > 1:
        middle = (low + high) // 2
        near = ties.interacting(db.Region(beyond.bbox().enlarged(middle, middle)))
        rest = beyond - reach(near, middle)
        if rest.is_empty():
            high = middle
        else:
            low, beyond = middle, rest
    return high, beyond


def latchup(found, table, dbu):
    rule = table["latchup"]
    verdict = Verdict(rule["rule"])
    substrate = db.Region(found["diff"].bbox()) - found["nwell"] - found["pwell_block"]
    nplus = (found["diff"] - found["p_implant"] - found["n_implant_block"]) & substrate
    pplus = found["diff"] & found["p_implant"] & substrate
    ties = pplus.overlapping(found["cont"] & found[table["tie_metal"]])
    if nplus.is_empty():
        verdict.detail = "no N+ area outside a well: nothing to judge"
        return verdict
    if ties.is_empty():
        verdict.faults = [f"N+ at {place(p.bbox(), dbu)} has no substrate tie in the cell" for p in nplus.each()]
        verdict.detail = (f"no p+ {table['names']['diff']} in the substrate under a contact to "
                          f"{table['names'][table['tie_metal']]}")
        return verdict
    limit = round(rule["distance_um"] / dbu)
    for part in (nplus - reach(ties, limit)).each():
        corner, far = part.bbox().p1, part.bbox().p2
        verdict.faults.append(f"N+ at {place(part.bbox(), dbu)} lies beyond {rule['distance_um']:g} um of every "
                              f"substrate tie, from ({um(corner.x, dbu)}, {um(corner.y, dbu)}) to "
                              f"({um(far.x, dbu)}, {um(far.y, dbu)}) um")
    distance, beyond = greatest_distance(nplus, ties)
    verdict.margin_um = (limit - distance) * dbu
    verdict.where = f"{table['names']['diff']} {place(beyond.bbox(), dbu)}"
    verdict.detail = f"N+ {um(distance, dbu)} um from the nearest substrate tie, limit {rule['distance_um']:g} um"
    return verdict


def overlap(edge, other):
    """The length of other's projection onto edge that falls within edge (dbu)."""
    length = edge.length()
    if length == 0:
        return 0.0
    dx, dy = edge.dx() / length, edge.dy() / length
    ends = sorted((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy for point in (other.p1, other.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def beside_wide(metal, wide_edges, distance, run):
    """The metal's space pairs under distance (dbu) in which one side runs along a wide line for more than run.

    The pairs come from the metal's own space check, so a line in between shields as it does on the wafer. A check of
    the metal against its wide part alone would find no pair between two wide lines, whose coincident edges shield
    each other."""
    found = []
    for pair in metal.space_check(distance, metrics=db.Metrics.Projection).each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, other) > run for part in (db.Edges([edge]) & wide_edges).each()):
                found.append(pair)
                break
    return sorted(found, key=lambda p: (p.distance(), p.bbox().center().x, p.bbox().center().y))


def wide_space(found, spec, table, dbu):
    verdict = Verdict(spec["rule"])
    metal, name = found[spec["metal"]], table["names"][spec["metal"]]
    lines = metal - found[spec["exempt"]] if spec["exempt"] else metal
    half = round(spec["width_um"] / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        verdict.detail = f"no {name} line wider than {spec['width_um']:g} um: nothing to judge"
        return verdict
    space, run = round(spec["space_um"] / dbu), round(spec["run_um"] / dbu)
    wide_edges = wide.edges()

    close = beside_wide(metal, wide_edges, space, run)
    for pair in close:
        verdict.faults.append(f"{name} space {um(pair.distance(), dbu)} um at {place(pair.bbox(), dbu)} beside a line "
                              f"wider than {spec['width_um']:g} um over a run above {spec['run_um']:g} um, "
                              f"limit {spec['space_um']:g} um")
    near = close + [p for p in beside_wide(metal, wide_edges, 2 * space, run) if p.distance() >= space]
    if not near:
        verdict.detail = (f"no {name} within {2 * spec['space_um']:g} um of a line wider than {spec['width_um']:g} um "
                          f"over a run above {spec['run_um']:g} um: margin above {spec['space_um']:g} um")
        return verdict
    least = min(near, key=lambda p: (p.distance(), p.bbox().center().x, p.bbox().center().y))
    verdict.margin_um = (least.distance() - space) * dbu
    verdict.where = f"{name} {place(least.bbox(), dbu)}"
    verdict.detail = (f"space {um(least.distance(), dbu)} um beside a line wider than {spec['width_um']:g} um over "
                      f"a run above {spec['run_um']:g} um, limit {spec['space_um']:g} um")
    return verdict


def measure_cell(table, layout, cell):
    found = regions(layout, cell, table)
    dbu = layout.dbu
    return [latchup(found, table, dbu)] + [wide_space(found, spec, table, dbu) for spec in table["wide_space"]]


def measure(kit_name, gds_path, cell_name=None):
    table = rule_table(kit_name)
    layout, cell = read_cell(gds_path, cell_name)
    return cell.name, measure_cell(table, layout, cell)


def lines(cell_name, verdicts):
    out = []
    for verdict in verdicts:
        out += [f"latchup_space: FAIL {cell_name} {verdict.rule}: {fault}" for fault in verdict.faults]
    for verdict in verdicts:
        if verdict.margin_um is None:
            out.append(f"latchup_space: {cell_name} {verdict.rule}: {verdict.detail}")
        else:
            out.append(f"latchup_space: {cell_name} {verdict.rule}: least margin {verdict.margin_um:+.3f} um at "
                       f"{verdict.where} ({verdict.detail})")
    failed = [v.rule for v in verdicts if v.faults]
    if failed:
        out.append(f"latchup_space: FAIL {cell_name}: {' '.join(failed)} violated")
    else:
        out.append(f"latchup_space: PASS {cell_name}: {len(verdicts)} rules hold")
    return out


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        cell_name, verdicts = measure(*args)
    except (RuleError, kits.KitError) as error:
        print(f"latchup_space: FAIL {error}")
        return 1
    for line in lines(cell_name, verdicts):
        print(line)
    return 1 if any(v.faults for v in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main())
