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


def ring_or_plate(cell, kit, layer_name, outer, hole, space_um, hole_area_um2=0.0):
    """A layer from box `outer` in to box `hole`, or all of `outer` where the hole would be narrower than space_um
    or smaller than hole_area_um2."""
    x1, y1, x2, y2 = outer
    hx1, hy1, hx2, hy2 = hole
    if min(hx2 - hx1, hy2 - hy1) < space_um - 1e-9 or (hx2 - hx1) * (hy2 - hy1) < hole_area_um2 - 1e-9:
        draw.rect(cell, kit, layer_name, *outer)
        return
    for box in ((x1, y1, x2, hy1), (x1, hy2, x2, y2), (x1, hy1, hx1, hy2), (hx2, hy1, x2, hy2)):
        draw.rect(cell, kit, layer_name, *box)


def grown(box, by_um):
    x1, y1, x2, y2 = box
    return (x1 - by_um, y1 - by_um, x2 + by_um, y2 + by_um)


def ring_cuts(cell, kit, cut, outer, width_um, inset_um, every_side=True):
    """Cut arrays along a ring of width width_um, inset inset_um from its edges; the side arrays keep the
    cut spacing from the corner arrays. With every_side False, sides too short for one cut are left without."""
    x1, y1, x2, y2 = outer
    t, e = width_um, inset_um
    space = kit.CUT[cut]["space_um"]
    draw.cut_array(cell, kit, cut, x1 + e, y1 + e, x2 - e, y1 + t - e)
    draw.cut_array(cell, kit, cut, x1 + e, y2 - t + e, x2 - e, y2 - e)
    side_y1, side_y2 = y1 + t - e + space, y2 - t + e - space
    if every_side or side_y2 - side_y1 >= kit.CUT[cut]["size_um"] - 1e-9:
        draw.cut_array(cell, kit, cut, x1 + e, side_y1, x1 + t - e, side_y2)
        draw.cut_array(cell, kit, cut, x2 - t + e, side_y1, x2 - e, side_y2)


def min_width_um(kit):
    """The narrowest tap ring that holds one row of the first contact, and of every cut up to m1."""
    need = 0.0
    below = "tap"
    for name in kit.CONDUCTORS[:kit.CONDUCTORS.index("m1") + 1]:
        cut = kit.CUT[kit.CUT_BELOW[name]]
        need = max(need, cut["size_um"] + 2 * max(cut["below_um"][below], cut["above_um"]))
        below = name
    return draw.snap_up(kit, need)


def least_inner_um(kit):
    """The least inner side and area of a ring: the tap's spacing across the hole, a column of first contacts on
    each side between the corner arrays, and the least hole of every layer drawn as a ring."""
    cut = kit.CUT[kit.CUT_BELOW[kit.CONDUCTORS[0]]]
    column = cut["size_um"] + 2 * cut["space_um"] - 2 * max(cut["below_um"]["tap"], cut["above_um"])
    conductors = kit.CONDUCTORS[:kit.CONDUCTORS.index("m1") + 1]
    side = max([kit.TAP["diff_space_um"], column] + [kit.SPACE_UM[name] for name in conductors])
    area = max(kit.MIN_HOLE_AREA_UM2.get(name, 0.0) for name in ["tap"] + conductors)
    return draw.snap_up(kit, side), area


def draw_ring(cell, kit, outer, width_um, kind):
    """Tap, implant (and n-well for kind n), contacts and every conductor up to m1 along a ring."""
    t = width_um
    inner = grown(outer, -t)
    ring_rects(cell, kit, "tap", outer, t)

    # An implant or n-well hole under the kit's spacing or least hole is filled, so the ring leaves no notch.
    implant = kit.TAP_IMPLANT[kind]
    if implant:
        enc = kit.TAP["implant_enc_um"]
        ring_or_plate(cell, kit, implant, grown(outer, enc), grown(inner, -enc), kit.TAP["implant_space_um"],
                      kit.TAP["implant_hole_um2"])
    if kind == "n":
        # The n-well grows outward to its least width; inward it keeps its enclosure of the tap.
        enc = kit.TAP["nwell_enc_um"]
        out = max(enc, draw.snap_up(kit, kit.TAP["nwell_width_um"] - t - enc))
        ring_or_plate(cell, kit, "nwell", grown(outer, out), grown(inner, -enc), kit.TAP["nwell_space_um"])

    # The first contact lies on every side; a cut above it may leave out a short side, which the conductor
    # below joins to the corners.
    below = "tap"
    for name in kit.CONDUCTORS[:kit.CONDUCTORS.index("m1") + 1]:
        cut = kit.CUT_BELOW[name]
        inset = max(kit.CUT[cut]["below_um"][below], kit.CUT[cut]["above_um"])
        ring_cuts(cell, kit, cut, outer, t, inset, every_side=below == "tap")
        ring_rects(cell, kit, name, outer, t)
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


def check_sizes(kit, inner_w_um, inner_h_um, kind="p", width_um=None):
    """The ring width to draw (width_um, or by default the narrowest that holds its contacts); raises SizeError
    for a ring that this primitive cannot draw."""
    if kind not in kit.TAP_IMPLANT:
        raise SizeError(f"kind {kind!r}: a guard ring is 'p' (substrate tap) or 'n' (n-well tap)")
    least = min_width_um(kit)
    width_um = least if width_um is None else width_um
    if width_um < least - 1e-9:
        raise SizeError(f"ring width {width_um} um: at least {least:g} um on kit {kit.NAME}")
    for what, value in (("ring width", width_um), ("inner width", inner_w_um), ("inner height", inner_h_um)):
        if abs(value / kit.GRID_UM - round(value / kit.GRID_UM)) > 1e-6:
            raise SizeError(f"{what} {value} um is off the {kit.GRID_UM} um grid of kit {kit.NAME}")
    side, area = least_inner_um(kit)
    if min(inner_w_um, inner_h_um) < side - 1e-9 or inner_w_um * inner_h_um < area - 1e-9:
        raise SizeError(f"inner box {inner_w_um} x {inner_h_um} um: at least {side:g} um a side and {area:g} um2 "
                        f"on kit {kit.NAME} (the tap's spacing across the hole and a contact column on each side, "
                        f"{kit.RING_RULES['side']}; the least hole, {kit.RING_RULES['area']})")
    return width_um


def guard_ring(kit, inner_w_um, inner_h_um, kind="p", width_um=None, name="guard_ring"):
    """A ring of width width_um (default: the narrowest that holds its contacts) around an inner box of
    inner_w_um x inner_h_um with its lower-left corner at the origin; returns (layout, cell, subcircuit)."""
    t = check_sizes(kit, inner_w_um, inner_h_um, kind, width_um)
    layout = draw.new_layout(kit)
    cell = layout.create_cell(name)
    outer = (-t, -t, inner_w_um + t, inner_h_um + t)
    draw_ring(cell, kit, outer, t, kind)
    ring_pin(cell, kit, {"box": outer, "width_um": t}, "B")
    return layout, cell, f".subckt {name} B\n.ends\n"
