"""Spiral check: each square spiral in the GDS has the turns, width, spacing and outer size of its model, to
within less than one grid step; every spiral has a model and every model a spiral.

    python -m hayfet.checks.spiral KIT GDS CELL MODEL.json [MODEL.json ...]    exit 1 and a line a fault

A spiral is a polygon on the kit's spiral metal whose bounding box is at least SPIRAL["inner_min_um"] across.
It is measured on two rays from the centre of its outer square, to the right and upward: each turn crosses each
ray once, so the crossings give the turns, their lengths the width and the gaps between them the spacing. The
outer size is the width of the coil's bounding box (the leads leave downward). A missing or unreadable GDS,
cell or model file fails; a model is matched to the spiral whose centre lies within one pitch of its own.
"""

import os
import sys

import klayout.db as db

from hayfet import kits, spiral_model
from hayfet.checks.rings import RingError, read_cell, region


class SpiralError(RuntimeError):
    """A model file that is missing or cannot be read."""


def read_model(path):
    """The model's record, read and checked by the model's own reader (hayfet.spiral_model.read_spiral)."""
    if not os.path.isfile(path):
        raise SpiralError(f"no model file at {path}")
    try:
        model = spiral_model.read_spiral(path)
    except spiral_model.SpiralModelError as error:
        raise SpiralError(f"model file {path} is garbled: {error}") from error
    model.setdefault("origin_um", [0.0, 0.0])
    return model


def crossings(coil, box):
    """Intervals (dbu) where the coil crosses a thin ray box, along the ray's long direction, sorted."""
    hits = (coil & db.Region(box)).merged()
    horizontal = box.width() > box.height()
    spans = sorted((p.bbox().left, p.bbox().right) if horizontal else (p.bbox().bottom, p.bbox().top)
                   for p in hits.each())
    return spans


def measure(coil_poly, dbu):
    """Turns, width, spacing and outer size (um) of one coil polygon, measured on its two rays."""
    coil = db.Region(coil_poly)
    box = coil_poly.bbox()
    cx = (box.left + box.right) // 2
    cy = box.top - box.width() // 2
    right = crossings(coil, db.Box(cx, cy - 1, box.right + 1, cy + 1))
    up = crossings(coil, db.Box(cx - 1, cy, cx + 1, box.top + 1))
    found = {"outer_um": box.width() * dbu, "turns_right": len(right), "turns_up": len(up)}
    spans = right + up
    found["w_um"] = sorted({round((b - a) * dbu, 6) for a, b in spans})
    gaps = [(c[0] - p[1]) * dbu for side in (right, up) for p, c in zip(side, side[1:])]
    found["s_um"] = sorted({round(g, 6) for g in gaps})
    return found, ((box.left + box.right) / 2 * dbu, cy * dbu)


def check_cell(kit, layout, cell, models):
    """Faults, as lines: each model against the spiral at its place, and spirals with no model."""
    rule = kit.SPIRAL
    metal = region(layout, cell, kit, rule["metal"])
    least = rule["inner_min_um"] / layout.dbu
    coils = [p for p in metal.each() if p.bbox().width() >= least and p.bbox().height() >= least]
    measured = [measure(p, layout.dbu) for p in coils]
    # The drawing lies on the grid, so a change of one grid step is a fault: half a step is the tolerance.
    grid = kit.GRID_UM / 2
    faults, used = [], set()
    for model in models:
        name = model.get("cell", "spiral")
        pitch = model["w_um"] + model["s_um"]
        ox, oy = model["origin_um"]
        match = [i for i, (_, (x, y)) in enumerate(measured)
                 if abs(x - ox) <= pitch and abs(y - oy) <= pitch and i not in used]
        if not match:
            faults.append(f"{name}: no spiral in {cell.name} near ({ox:g}, {oy:g}) um, where its model puts it")
            continue
        used.add(match[0])
        found, _ = measured[match[0]]
        if found["turns_right"] != model["turns"] or found["turns_up"] != model["turns"]:
            faults.append(f"{name}: {found['turns_right']} turns on the right ray and {found['turns_up']} upward, "
                          f"the model has {model['turns']}")
        if len(found["w_um"]) != 1 or abs(found["w_um"][0] - model["w_um"]) > grid:
            faults.append(f"{name}: width {found['w_um']} um, the model has {model['w_um']} um")
        if model["turns"] > 1 and (len(found["s_um"]) != 1 or abs(found["s_um"][0] - model["s_um"]) > grid):
            faults.append(f"{name}: spacing {found['s_um']} um, the model has {model['s_um']} um")
        if abs(found["outer_um"] - model["d_um"]) > grid:
            faults.append(f"{name}: outer size {found['outer_um']:g} um, the model has {model['d_um']} um")
    for i, (found, (x, y)) in enumerate(measured):
        if i not in used:
            faults.append(f"{cell.name}: a spiral at ({x:g}, {y:g}) um has no model")
    return faults


def check(kit_name, gds_path, cell_name, model_paths):
    kit = kits.load(kit_name)
    models = [read_model(p) for p in model_paths]
    layout, cell = read_cell(gds_path, cell_name)
    return check_cell(kit, layout, cell, models)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        faults = check(args[0], args[1], args[2], args[3:])
    except (RingError, SpiralError, kits.KitError) as error:
        print(f"spiral: FAIL {error}")
        return 1
    for fault in faults:
        print(f"spiral: FAIL {fault}")
    if faults:
        return 1
    print(f"spiral: PASS {args[2]}: {len(args) - 3} spiral(s) as their models, to less than one grid step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
