"""klayout.db helpers: rectangles, cut arrays, via stacks, straps, pins and labels, all on the kit's grid.

Coordinates are in um; each helper snaps to the kit's grid and writes database units. `kit` is a module of
hayfet.kits, from which only the tables LAYER, CUT, CUT_BELOW, CONDUCTORS, GRID_UM and DBU_UM are read.
"""

import math

import klayout.db as db


class DrawError(ValueError):
    """A shape that cannot be drawn to the kit's rules (a box too small for one cut, an unknown layer)."""


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    return layout


def dbu(kit, value_um):
    """um -> database units, on the kit's grid (nearest grid point)."""
    steps = round(value_um / kit.GRID_UM)
    return int(round(steps * kit.GRID_UM / kit.DBU_UM))


def snap_down(kit, value_um):
    return math.floor(value_um / kit.GRID_UM + 1e-9) * kit.GRID_UM


def snap_up(kit, value_um):
    return math.ceil(value_um / kit.GRID_UM - 1e-9) * kit.GRID_UM


def layer(layout, kit, name):
    if name not in kit.LAYER:
        raise DrawError(f"kit {kit.NAME} has no layer {name!r}")
    number, datatype = kit.LAYER[name]
    return layout.layer(number, datatype)


def rect(cell, kit, name, x1, y1, x2, y2):
    """A rectangle on layer `name` from (x1, y1) to (x2, y2) um."""
    box = db.Box(dbu(kit, min(x1, x2)), dbu(kit, min(y1, y2)), dbu(kit, max(x1, x2)), dbu(kit, max(y1, y2)))
    if box.width() <= 0 or box.height() <= 0:
        raise DrawError(f"empty rectangle on {name}: ({x1}, {y1}) to ({x2}, {y2}) um")
    cell.shapes(layer(cell.layout(), kit, name)).insert(box)
    return box


def _count(length_um, size_um, space_um):
    return int(math.floor((length_um + space_um) / (size_um + space_um) + 1e-9))


def cut_array(cell, kit, cut, x1, y1, x2, y2):
    """As many cuts of `cut` as fit in the box (x1, y1, x2, y2), centred, at the kit's spacing.

    The box is where cuts may lie: callers shrink the metal boxes by the enclosure first. Returns the count.
    """
    rule = kit.CUT[cut]
    size = rule["size_um"]
    space = rule["space_um"]
    nx = _count(x2 - x1, size, space)
    ny = _count(y2 - y1, size, space)
    if nx < 1 or ny < 1:
        raise DrawError(f"no {cut} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    if min(nx, ny) >= rule.get("array_nr", 10**9):
        space = rule["space_array_um"]
        nx, ny = _count(x2 - x1, size, space), _count(y2 - y1, size, space)
    pitch = size + space
    # Centre the array, keeping the lower-left cut on the grid.
    x0 = snap_down(kit, (x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap_down(kit, (y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * pitch, y0 + j * pitch
            rect(cell, kit, cut, cx, cy, cx + size, cy + size)
    return nx * ny


def enclosure_below(kit, cut, below):
    return kit.CUT[cut]["below_um"][below]


def via_stack(cell, kit, bottom, top, x1, y1, x2, y2):
    """Metal on every conductor from `bottom` to `top` over the box, with a cut array between each pair.

    `bottom` is a conductor, or 'diff', 'tap' or 'poly' for the first contact; the cut arrays are inset by the
    larger of the two enclosures, so a box too small for one cut is an error, never a silent gap.
    """
    conductors = kit.CONDUCTORS
    if top not in conductors:
        raise DrawError(f"{top!r} is not a conductor of kit {kit.NAME}")
    first = 0 if bottom not in conductors else conductors.index(bottom) + 1
    last = conductors.index(top)
    if first > last:
        raise DrawError(f"no stack from {bottom} up to {top}")
    if bottom in conductors:
        rect(cell, kit, bottom, x1, y1, x2, y2)
    below = bottom
    for name in conductors[first:last + 1]:
        cut = kit.CUT_BELOW[name]
        inset = max(kit.CUT[cut]["below_um"][below], kit.CUT[cut]["above_um"])
        cut_array(cell, kit, cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        rect(cell, kit, name, x1, y1, x2, y2)
        below = name


def pin(cell, kit, metal, net, x1, y1, x2, y2):
    """A port: the pin shape over the metal where the kit has a pin layer, and the net's label at its centre."""
    rect(cell, kit, metal, x1, y1, x2, y2)
    if metal + ".pin" in kit.LAYER:
        rect(cell, kit, metal + ".pin", x1, y1, x2, y2)
    text = db.Text(net, db.Trans(dbu(kit, (x1 + x2) / 2), dbu(kit, (y1 + y2) / 2)))
    cell.shapes(layer(cell.layout(), kit, metal + ".label")).insert(text)


def bbox_um(cell, kit, name=None):
    """The bounding box of a cell, or of its shapes on one layer (hierarchy included), in um."""
    if name is None:
        box = cell.bbox()
    else:
        box = db.Region(cell.begin_shapes_rec(layer(cell.layout(), kit, name))).bbox()
    if box.empty():
        raise DrawError(f"cell {cell.name} has nothing on {name or 'any layer'}")
    return (box.left * kit.DBU_UM, box.bottom * kit.DBU_UM, box.right * kit.DBU_UM, box.top * kit.DBU_UM)


def shapes_um(cell, kit, name):
    """The merged shapes of one layer (hierarchy included), as (bbox in um, is a plain box, holes), sorted."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), kit, name))).merged()
    shapes = []
    for poly in region.each():
        b = poly.bbox()
        box = (b.left * kit.DBU_UM, b.bottom * kit.DBU_UM, b.right * kit.DBU_UM, b.top * kit.DBU_UM)
        shapes.append((box, poly.is_box(), poly.holes()))
    return sorted(shapes)
