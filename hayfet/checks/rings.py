"""Guard-ring check: a cell's guard rings are closed, contacted along every side, strapped in a closed m1 ring
that covers every contact, and labelled with their net.

It stands in for LVS of a cell that holds only a ring (signoff's LVS refuses a schematic with no device), and
reads the GDS only:

    python -m hayfet.checks.rings KIT GDS CELL NET [NET ...]    one ring a net; exit 1 and a line a fault

A ring is a tap-layer polygon with one hole. Every fault is reported; a missing or unreadable GDS or cell fails.
"""

import os
import sys

import klayout.db as db

from hayfet import draw, kits


class RingError(RuntimeError):
    """A GDS or cell that cannot be read."""


def read_cell(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise RingError(f"no GDS at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RingError(f"unreadable GDS {gds_path}: {error}") from error
    if not layout.has_cell(cell_name):
        raise RingError(f"{gds_path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, kit, name):
    number, datatype = kit.LAYER[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sides(poly):
    """The four sides of a ring polygon as regions: its outer box less the hole's box, cut at the hole's edges."""
    outer = poly.bbox()
    hole = db.Polygon(list(poly.each_point_hole(0))).bbox()
    ring = db.Region(poly)
    boxes = {"bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             "top": db.Box(outer.left, hole.top, outer.right, outer.top),
             "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
             "right": db.Box(hole.right, hole.bottom, outer.right, hole.top)}
    return {name: ring & db.Region(box) for name, box in boxes.items()}


def check_cell(kit, layout, cell, nets):
    """Faults of the cell's rings, as lines; `nets` names the net of each ring expected, one ring a net."""
    faults = []
    tap = region(layout, cell, kit, "tap")
    rings = [p for p in tap.each() if p.holes() == 1]
    contact = region(layout, cell, kit, kit.CUT_BELOW[kit.CONDUCTORS[0]])
    m1 = region(layout, cell, kit, "m1")
    labels = []
    index = layout.find_layer(*kit.LAYER["m1.label"])
    if index is not None:
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            if it.shape().is_text():
                point = it.trans() * it.shape().text.trans.disp
                labels.append((it.shape().text.string, db.Box(point, point).enlarged(1)))
            it.next()
    if len(rings) != len(nets):
        faults.append(f"{cell.name}: {len(rings)} closed tap rings, expected {len(nets)} ({' '.join(nets)})")
    used = set()
    for poly in rings:
        name = f"{cell.name}: ring at {poly.bbox().to_dtype(layout.dbu)}"
        for side, part in sides(poly).items():
            if (contact & part).is_empty():
                faults.append(f"{name}: no contact on its {side} side")
        ring_m1 = m1.interacting(db.Region(poly))
        if not any(p.holes() for p in ring_m1.each()):
            faults.append(f"{name}: its m1 strap is not a closed ring")
        bare = (contact & db.Region(poly)) - m1
        if not bare.is_empty():
            faults.append(f"{name}: {bare.count()} contacts without m1 over them")
        hits = sorted({text for text, box in labels if not (ring_m1 & db.Region(box)).is_empty()})
        net = [t for t in hits if t in nets and t not in used]
        if not net:
            faults.append(f"{name}: no label of {' or '.join(nets)} on its m1")
        else:
            used.add(net[0])
    return faults


def check(kit_name, gds_path, cell_name, nets):
    kit = kits.load(kit_name)
    layout, cell = read_cell(gds_path, cell_name)
    return check_cell(kit, layout, cell, nets)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        faults = check(args[0], args[1], args[2], args[3:])
    except (RingError, kits.KitError) as error:
        print(f"rings: FAIL {error}")
        return 1
    for fault in faults:
        print(f"rings: FAIL {fault}")
    if faults:
        return 1
    print(f"rings: PASS {args[2]}: {len(args) - 3} ring(s) closed, contacted on every side, strapped in m1, labelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
