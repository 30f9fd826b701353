"""Guard ring: a closed, contacted ring of substrate tap (kind p) or n-well tap (kind n) around a given box,
strapped in metal 1, with a pin for its net. Also the m1 strap of the ring that Magic's MOS generator draws.
"""

import klayout.db as db

from hayfet import draw

PORTS = ["B"]


class SizeError(ValueError):
    """A ring that this primitive cannot draw."""


def ring_sides(outer, width_um):
    """The four sides of a ring as boxes: bottom and top full length, left and right between them."""
    x1, y1, x2, y2 = outer
    t = width_um
    return [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1 + t, x1 + t, y2 - t), (x2 - t, y1 + t, x2, y2 - t)]


def ring_rects(cell, kit, layer_name, outer, width_um):
    for side in ring_sides(outer, width_um):
        draw.rect(cell, kit, layer_name, *side)


def ring_cuts(cell, kit, cut, outer, width_um, inset_um):
    """Cut arrays along a ring of width width_um, inset inset_um from its edges; the side arrays keep the
    cut spacing from the corner arrays."""
    x1, y1, x2, y2 = outer
    t, e = width_um, inset_um
    space = kit.CUT[cut]["space_um"]
    draw.cut_array(cell, kit, cut, x1 + e, y1 + e, x2 - e, y1 + t - e)
    draw.cut_array(cell, kit, cut, x1 + e, y2 - t + e, x2 - e, y2 - e)
    draw.cut_array(cell, kit, cut, x1 + e, y1 + t - e + space, x1 + t - e, y2 - t + e - space)
    draw.cut_array(cell, kit, cut, x2 - t + e, y1 + t - e + space, x2 - e, y2 - t + e - space)


def min_width_um(kit):
    """The narrowest tap ring that holds one row of the first contact, and of every cut up to m1."""
    need = 0.0
    below = "tap"
    for name in kit.CONDUCTORS[:kit.CONDUCTORS.index("m1") + 1]:
        cut = kit.CUT[kit.CUT_BELOW[name]]
        need = max(need, cut["size_um"] + 2 * max(cut["below_um"][below], cut["above_um"]))
        below = name
    return draw.snap_up(kit, need)


def draw_ring(cell, kit, outer, width_um, kind):
    """Tap, implant (and n-well for kind n), contacts and every conductor up to m1 along a ring."""
    ring_rects(cell, kit, "tap", outer, width_um)
    implant = kit.TAP_IMPLANT[kind]
    enc = kit.TAP["implant_enc_um"]
    if implant:
        x1, y1, x2, y2 = outer
        ring_rects(cell, kit, implant, (x1 - enc, y1 - enc, x2 + enc, y2 + enc), width_um + 2 * enc)
    if kind == "n":
        enc = kit.TAP["nwell_enc_um"]
        x1, y1, x2, y2 = outer
        ring_rects(cell, kit, "nwell", (x1 - enc, y1 - enc, x2 + enc, y2 + enc), width_um + 2 * enc)
    below = "tap"
    for name in kit.CONDUCTORS[:kit.CONDUCTORS.index("m1") + 1]:
        cut = kit.CUT_BELOW[name]
        inset = max(kit.CUT[cut]["below_um"][below], kit.CUT[cut]["above_um"])
        ring_cuts(cell, kit, cut, outer, width_um, inset)
        ring_rects(cell, kit, name, outer, width_um)
        below = name


def ring_pin(cell, kit, outer, net):
    """The ring's port: a pin and label on the middle of its bottom side in m1."""
    x1, y1, x2, y2 = outer["box"]
    t = outer["width_um"]
    xm = (x1 + x2) / 2
    draw.pin(cell, kit, "m1", net, xm - t, y1, xm + t, y1 + t)


def generator_ring(cell, kit):
    """The ring that the MOS generator drew, on the kit's RING_METAL: its outer box and width in um."""
    region = db.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), kit, kit.RING_METAL))).merged()
    rings = [p for p in region.each() if p.holes() == 1]
    if len(rings) != 1:
        raise draw.DrawError(f"{cell.name}: {len(rings)} closed rings on {kit.RING_METAL}, expected one")
    poly = rings[0]
    outer = poly.bbox()
    hole = db.Polygon(list(poly.each_point_hole(0))).bbox()
    u = kit.DBU_UM
    return {"box": (outer.left * u, outer.bottom * u, outer.right * u, outer.top * u),
            "width_um": (hole.left - outer.left) * u}


def strap_generator_ring(cell, kit):
    """Straps the generator's ring in m1 where it stops below m1 (contacts along it, m1 grown over them)."""
    ring = generator_ring(cell, kit)
    if kit.RING_METAL == "m1":
        return ring
    cut = kit.CUT_BELOW["m1"]
    grow = kit.CUT[cut]["above_um"]
    ring_cuts(cell, kit, cut, ring["box"], ring["width_um"], kit.CUT[cut]["below_um"][kit.RING_METAL])
    x1, y1, x2, y2 = ring["box"]
    m1 = {"box": (x1 - grow, y1 - grow, x2 + grow, y2 + grow), "width_um": ring["width_um"] + 2 * grow}
    ring_rects(cell, kit, "m1", m1["box"], m1["width_um"])
    return m1


def guard_ring(kit, inner_w_um, inner_h_um, kind="p", width_um=None, name="guard_ring"):
    """A ring of width width_um (default: the narrowest that holds its contacts) around an inner box of
    inner_w_um x inner_h_um with its lower-left corner at the origin; returns (layout, cell, subcircuit)."""
    if kind not in kit.TAP_IMPLANT:
        raise SizeError(f"kind {kind!r}: a guard ring is 'p' (substrate tap) or 'n' (n-well tap)")
    least = min_width_um(kit)
    width_um = least if width_um is None else width_um
    if width_um < least:
        raise SizeError(f"ring width {width_um} um: at least {least} um on kit {kit.NAME}")
    if inner_w_um < kit.WIDTH_UM["m1"] or inner_h_um < kit.WIDTH_UM["m1"]:
        raise SizeError(f"inner box {inner_w_um} x {inner_h_um} um is too small")
    layout = draw.new_layout(kit)
    cell = layout.create_cell(name)
    t = width_um
    outer = (-t, -t, inner_w_um + t, inner_h_um + t)
    draw_ring(cell, kit, outer, t, kind)
    ring_pin(cell, kit, {"box": outer, "width_um": t}, "B")
    return layout, cell, f".subckt {name} B\n.ends\n"
