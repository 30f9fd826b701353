import math

from hayfet import draw, magic
from hayfet.prims import guard_ring

PORTS = ["D", "G", "S", "B"]
# Source and drain straps: height, and the clearance that the pins keep outside the ring.
STRAP_H_UM = 0.5
PIN_LEN_UM = 1.0


class SizeError(ValueError):
    """A size that the kit's generator or this primitive cannot draw."""


def check_sizes(kit, kind, w_um, l_um, fingers, straps=2):
    if kind not in kit.DEVICE:
        raise SizeError(f"kind {kind!r}: rf_mos draws {', '.join(sorted(kit.DEVICE))}")
    if not isinstance(fingers, int) or fingers < 1 or fingers > kit.FINGERS_MAX:
        raise SizeError(f"fingers {fingers!r}: from 1 to {kit.FINGERS_MAX} on kit {kit.NAME}")
    if not kit.W_MIN_UM[kind] <= w_um <= kit.W_MAX_UM:
        raise SizeError(f"finger width {w_um} um: from {kit.W_MIN_UM[kind]} to {kit.W_MAX_UM} um on kit {kit.NAME}")
    if l_um < kit.L_MIN_UM[kind]:
        raise SizeError(f"length {l_um} um: at least {kit.L_MIN_UM[kind]} um on kit {kit.NAME}")
    grid = kit.GENERATOR_GRID_UM
    for name, value in (("finger width", w_um), ("length", l_um)):
        if abs(value / grid - round(value / grid)) > 1e-6:
            # Magic snaps each half of the size to half this grid, a half step up (probed on both kits).
            drawn = math.floor(value / grid + 0.5 + 1e-9) * grid
            raise SizeError(f"{name} {value} um is off the {grid:g} um grid on which Magic's generator draws w and "
                            f"l on kit {kit.NAME} (it would draw {drawn:g} um)")
    strap_room = straps * STRAP_H_UM + (straps + 1) * kit.SPACE_UM["m2"]
    if w_um < strap_room:
        raise SizeError(f"finger width {w_um} um: under {strap_room:.2f} um the {straps} straps across the fingers "
                        f"do not fit")


def subckt(kit, name, kind, w_um, l_um, fingers):
    return "\n".join([f".subckt {name} {' '.join(PORTS)}",
                      kit.mos_line("1", "D", "G", "S", "B", kind, w_um, l_um, fingers), ".ends", ""])


def device_geometry(cell, kit, head_metal=None):
    """Finger columns (m1 boxes, left to right), gate heads above and below, and the device's middle height."""
    poly = draw.bbox_um(cell, kit, "poly")
    y_mid = (poly[1] + poly[3]) / 2
    fingers, top, bottom = [], [], []
    for box, plain, holes in draw.shapes_um(cell, kit, "m1"):
        if plain and box[1] < y_mid < box[3] and box[2] - box[0] < 1.0:
            fingers.append(box)
    for box, plain, holes in draw.shapes_um(cell, kit, head_metal or kit.GATE_HEAD_METAL):
        if holes or not (poly[0] - 0.5 < box[0] and box[2] < poly[2] + 0.5):
            continue
        if box[1] > y_mid:
            top.append(box)
        elif box[3] < y_mid:
            bottom.append(box)
    if len(fingers) < 2 or not top or not bottom:
        raise draw.DrawError(f"{cell.name}: generator output not understood ({len(fingers)} columns, "
                             f"{len(top)} top and {len(bottom)} bottom gate heads)")
    return sorted(fingers), top, bottom, y_mid


def _span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def gate_bar(cell, kit, heads, outward_up):
    """One m2 bar over a row of gate heads: on a kit whose generator stops at m1, an m1 bar and via1 first."""
    x1, y1, x2, y2 = _span(heads)
    if kit.GATE_HEAD_METAL == "m1":
        # The generator's m1 pads are smaller than a via1 needs: the bar grows away from the device, and about
        # its middle where a lone finger's head is narrower than the via.
        cut = kit.CUT["via1"]
        need = cut["size_um"] + 2 * max(cut["below_um"]["m1"], cut["above_um"])
        if y2 - y1 < need:
            if outward_up:
                y2 = y1 + need
            else:
                y1 = y2 - need
        if x2 - x1 < need:
            x1 = draw.snap_down(kit, (x1 + x2 - need) / 2)
            x2 = x1 + draw.snap_up(kit, need)
        draw.via_stack(cell, kit, "m1", "m2", x1, y1, x2, y2)
    else:
        draw.rect(cell, kit, "m2", x1, y1, x2, y2)
    return x1, y1, x2, y2


def strap(cell, kit, columns, y1, y2, x_end):
    """An m2 strap from the first column to x_end (None: to the last column), with a via1 column on each
    of `columns`."""
    cut = kit.CUT["via1"]
    enc = max(cut["below_um"]["m1"], cut["above_um"])
    for c in columns:
        cx = draw.snap_down(kit, (c[0] + c[2]) / 2 - cut["size_um"] / 2) + cut["size_um"] / 2
        half = cut["size_um"] / 2 + enc
        draw.rect(cell, kit, "m1", cx - half, y1, cx + half, y2)
        draw.cut_array(cell, kit, "via1", cx - cut["size_um"] / 2, y1 + enc, cx + cut["size_um"] / 2, y2 - enc)
    draw.rect(cell, kit, "m2", columns[0][0] - enc, y1, columns[-1][2] + enc if x_end is None else x_end, y2)


def draw_mos(layout, kit, name, kind, w_um, l_um, fingers, build_dir, **options):
    """Magic's device, flattened into a new cell `name` of `layout` (options: the kit's generator options)."""
    gds = magic.run_generator(kit, name, kit.GENERATOR[kind],
                              kit.mos_generator_params(w_um, l_um, fingers, **options), build_dir)
    cell = layout.create_cell(name)
    magic.read_flat(gds, cell)
    return cell


def rf_mos(kit, kind, w_um, l_um, fingers, build_dir, name=None):
    """A multi-finger MOS of `fingers` fingers of w_um x l_um; returns (layout, cell, subcircuit text)."""
    name = name or f"rf_mos_{kind[0]}"
    check_sizes(kit, kind, w_um, l_um, fingers)
    layout = draw.new_layout(kit)
    cell = draw_mos(layout, kit, name, kind, w_um, l_um, fingers, build_dir)
    columns, top, bottom, y_mid = device_geometry(cell, kit)
    if len(columns) != fingers + 1:
        raise draw.DrawError(f"{name}: {len(columns)} finger columns for {fingers} fingers")
    ring = guard_ring.strap_generator_ring(cell, kit)
    space = kit.SPACE_UM["m2"]
    x_right = ring["box"][2] + PIN_LEN_UM
    x_left = ring["box"][0] - PIN_LEN_UM

    # Source on the outer columns, drain on the inner ones: the two straps sit either side of the middle.
    half_gap = space / 2
    strap(cell, kit, columns[0::2], y_mid - half_gap - STRAP_H_UM, y_mid - half_gap, x_right)
    strap(cell, kit, columns[1::2], y_mid + half_gap, y_mid + half_gap + STRAP_H_UM, x_right)
    draw.pin(cell, kit, "m2", "S", x_right - PIN_LEN_UM / 2, y_mid - half_gap - STRAP_H_UM, x_right,
             y_mid - half_gap)
    draw.pin(cell, kit, "m2", "D", x_right - PIN_LEN_UM / 2, y_mid + half_gap, x_right,
             y_mid + half_gap + STRAP_H_UM)

    # Gate: bars over both rows of heads, carried left over the ring and joined there.
    tb = gate_bar(cell, kit, top, True)
    bb = gate_bar(cell, kit, bottom, False)
    join_w = max(kit.WIDTH_UM["m2"], 0.5)
    draw.rect(cell, kit, "m2", x_left, tb[1], tb[0], tb[3])
    draw.rect(cell, kit, "m2", x_left, bb[1], bb[0], bb[3])
    draw.rect(cell, kit, "m2", x_left, bb[1], x_left + join_w, tb[3])
    draw.pin(cell, kit, "m2", "G", x_left, y_mid - join_w / 2, x_left + join_w, y_mid + join_w / 2)

    guard_ring.ring_pin(cell, kit, ring, "B")
    return layout, cell, subckt(kit, name, kind, w_um, l_um, fingers)
