from hayfet import draw
from hayfet.prims import guard_ring, rf_mos

PORTS = ["REF", "OUT", "S", "B"]
N_MAX = 40


class SizeError(rf_mos.SizeError):
    """A mirror that this primitive cannot draw."""


def total_fingers(n, unit_fingers):
    """Reference and output units, and a dummy finger at each end."""
    return unit_fingers * (n + 1) + 2


def check_sizes(kit, kind, n, w_um, l_um, unit_fingers=2):
    """The generator's finger count; raises SizeError for a mirror that cannot be drawn."""
    if isinstance(n, bool) or not isinstance(n, int) or not 1 <= n <= N_MAX:
        raise SizeError(f"ratio n {n!r}: a whole number from 1 to {N_MAX}")
    if isinstance(unit_fingers, bool) or not isinstance(unit_fingers, int) or unit_fingers < 2 or unit_fingers % 2:
        raise SizeError(f"unit_fingers {unit_fingers!r}: an even whole number, at least 2 (a unit is whole "
                        f"drain columns, each shared by two fingers)")
    if n * unit_fingers // 2 % 2:
        raise SizeError(f"ratio n {n} with {unit_fingers} fingers a unit: the reference's drain columns cannot sit "
                        f"at the centre (an odd n needs a multiple of 4 fingers a unit)")
    fingers = total_fingers(n, unit_fingers)
    try:
        rf_mos.check_sizes(kit, kind, w_um, l_um, fingers, straps=2)
    except rf_mos.SizeError as error:
        raise SizeError(f"mirror 1 : {n} of {fingers} fingers: {error}") from None
    return fingers


def column_nets(n, unit_fingers=2):
    """Net of each diffusion column, left to right: sources on the odd columns and at both ends, drains on the
    even ones, the reference's drain columns in the middle and the output's either side."""
    fingers = total_fingers(n, unit_fingers)
    columns = unit_fingers // 2
    ref_first = columns * n // 2
    nets = []
    for k in range(fingers + 1):
        if k % 2 or k in (0, fingers):
            nets.append("S")
        else:
            slot = k // 2 - 1
            nets.append("REF" if ref_first <= slot < ref_first + columns else "OUT")
    return nets


def finger_gates(n, unit_fingers=2):
    """Gate net of each finger (finger i lies between columns i and i + 1); the end fingers are dummies."""
    fingers = total_fingers(n, unit_fingers)
    return ["S" if i in (0, fingers - 1) else "REF" for i in range(fingers)]


def finger_roles(n, unit_fingers=2):
    """Each finger as 'dummy', 'REF' or 'OUT', by its drain column."""
    nets = column_nets(n, unit_fingers)
    gates = finger_gates(n, unit_fingers)
    roles = []
    for i, gate in enumerate(gates):
        if gate == "S":
            roles.append("dummy")
        else:
            roles.append(next(net for net in (nets[i], nets[i + 1]) if net != "S"))
    return roles


def subckt(kit, name, kind, n, w_um, l_um, unit_fingers=2):
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        kit.mos_line("ref", "REF", "REF", "S", "B", kind, w_um, l_um, unit_fingers),
        kit.mos_line("out", "OUT", "REF", "S", "B", kind, w_um, l_um, unit_fingers * n),
        ".ends", ""])


def gate_bar(cell, kit, heads, outward_up):
    """An m1 bar over a row of gate heads, grown away from the device to hold via1, with via1 and m2 over it."""
    cut = kit.CUT["via1"]
    need = cut["size_um"] + 2 * max(cut["below_um"]["m1"], cut["above_um"])
    x1, x2 = min(h[0] for h in heads), max(h[2] for h in heads)
    y1, y2 = min(h[1] for h in heads), max(h[3] for h in heads)
    if y2 - y1 < need:
        y1, y2 = (y1, draw.snap_up(kit, y1 + need)) if outward_up else (draw.snap_down(kit, y2 - need), y2)
    draw.via_stack(cell, kit, "m1", "m2", x1, y1, x2, y2)
    return x1, y1, x2, y2


def tie_dummy(cell, kit, column, head):
    """A dummy's gate head joined in m1 to the outer source column beside it."""
    x1, x2 = min(column[0], head[0]), max(column[2], head[2])
    if head[1] > column[3]:
        draw.rect(cell, kit, "m1", column[0], column[3] - kit.WIDTH_UM["m1"], column[2], head[3])
    else:
        draw.rect(cell, kit, "m1", column[0], head[1], column[2], column[1] + kit.WIDTH_UM["m1"])
    draw.rect(cell, kit, "m1", x1, head[1], x2, head[3])


def wide_cap_um(kit, metal):
    """The tallest line on `metal` that keeps the plain spacing to its neighbours."""
    return kit.WIDE_LINE_UM.get(metal, float("inf")) - kit.GRID_UM


def bus_plates(kit, strap_box, device, middle, low):
    """The plates of one bus: every metal above m2 up to the kit's MIRROR_BUS_METAL, over the lower (low) or upper
    part of the device box from its edge to `middle`, each with the box where its cuts to the metal below go.
    Raises SizeError where a plate or its cuts do not fit."""
    conductors = kit.CONDUCTORS
    x1, x2 = device[0], device[2]
    below, below_box = "m2", strap_box
    plates = []
    for name in conductors[conductors.index("m3"):conductors.index(kit.MIRROR_BUS_METAL) + 1]:
        half_space = draw.snap_up(kit, kit.SPACE_UM[name] / 2)
        if low:
            box = (x1, device[1], x2, min(middle - half_space, device[1] + wide_cap_um(kit, name)))
        else:
            box = (x1, max(middle + half_space, device[3] - wide_cap_um(kit, name)), x2, device[3])
        cut = kit.CUT_BELOW[name]
        inset = max(kit.CUT[cut]["below_um"][below], kit.CUT[cut]["above_um"])
        cuts = (max(box[0], below_box[0]) + inset, max(box[1], below_box[1]) + inset,
                min(box[2], below_box[2]) - inset, min(box[3], below_box[3]) - inset)
        if box[3] - box[1] < kit.WIDTH_UM[name] - 1e-9 or cuts[3] - cuts[1] < kit.CUT[cut]["size_um"] - 1e-9:
            raise SizeError(f"the {'source' if low else 'output'} bus's {name} plate would be "
                            f"{box[3] - box[1]:.2f} um tall, too little for its width rule and a row of {cut}: "
                            f"the fingers are too narrow for the buses")
        plates.append((name, cut, box, cuts))
        below, below_box = name, box
    return plates


def mirror(kit, kind, n, w_um, l_um, build_dir, unit_fingers=2, name=None):
    """A 1 : n current mirror of unit_fingers fingers of w_um x l_um a unit; returns (layout, cell, subcircuit)."""
    name = name or f"mirror_{kind[0]}"
    fingers = check_sizes(kit, kind, n, w_um, l_um, unit_fingers)
    layout = draw.new_layout(kit)
    cell = rf_mos.draw_mos(layout, kit, name, kind, w_um, l_um, fingers, build_dir, joined_gates=False,
                           y_to_guard_um=kit.Y_TO_GUARD_VIA_UM)
    columns, top, bottom, y_mid = rf_mos.device_geometry(cell, kit, head_metal="m1")
    if len(columns) != fingers + 1 or len(top) != fingers or len(bottom) != fingers:
        raise draw.DrawError(f"{name}: {len(columns)} columns, {len(top)} and {len(bottom)} gate heads "
                             f"for {fingers} fingers")
    top, bottom = sorted(top), sorted(bottom)
    nets = column_nets(n, unit_fingers)
    ring = guard_ring.strap_generator_ring(cell, kit)
    x_right = ring["box"][2] + rf_mos.PIN_LEN_UM
    x_left = ring["box"][0] - rf_mos.PIN_LEN_UM
    space = kit.SPACE_UM["m2"]

    # gates, joined left of the ring; dummies tied to the end columns
    bars = [gate_bar(cell, kit, heads[1:-1], up) for heads, up in ((top, True), (bottom, False))]
    for heads in (top, bottom):
        tie_dummy(cell, kit, columns[0], heads[0])
        tie_dummy(cell, kit, columns[-1], heads[-1])
    join_w = max(kit.WIDTH_UM["m2"], rf_mos.STRAP_H_UM)
    for x1, y1, x2, y2 in bars:
        draw.rect(cell, kit, "m2", x_left, y1, x1, y2)
    draw.rect(cell, kit, "m2", x_left, bars[1][1], x_left + join_w, bars[0][3])
    draw.pin(cell, kit, "m2", "REF", x_left, y_mid - join_w / 2, x_left + join_w, y_mid + join_w / 2)

    # the reference's diode connection
    for column, net in zip(columns, nets):
        if net == "REF":
            overlap = kit.WIDTH_UM["m1"]
            draw.rect(cell, kit, "m1", column[0], column[3] - overlap, column[2], bars[0][1] + overlap)
            draw.rect(cell, kit, "m1", column[0], bars[1][3] - overlap, column[2], column[1] + overlap)

    # source and output straps, each under a bus of plates
    # The output's whole current runs along the device, and a drop along either net moves the ratio.
    y_low = max(columns[0][1], bars[1][3] + space)
    y_high = min(columns[0][3], bars[0][1] - space)
    # The source's strap takes two thirds, as its drop moves the outputs' VGS and the output's only their VDS.
    room = y_high - y_low - space
    source_top = draw.snap_down(kit, y_low + min(room * 2 / 3, wide_cap_um(kit, "m2")))
    out_bottom = draw.snap_up(kit, max(source_top + space, y_high - wide_cap_um(kit, "m2")))
    straps = {"S": (y_low, source_top), "OUT": (out_bottom, y_high)}
    device = (columns[0][0], bars[1][1], columns[-1][2], bars[0][3])
    middle = (source_top + out_bottom) / 2
    buses = {}
    for net, (y1, y2) in straps.items():
        own = [c for c, column_net in zip(columns, nets) if column_net == net]
        buses[net] = (own, bus_plates(kit, (own[0][0], y1, columns[-1][2], y2), device, middle, low=net == "S"))
    for net, (y1, y2) in straps.items():
        own, plates = buses[net]
        rf_mos.strap(cell, kit, own, y1, y2, x_right)
        draw.pin(cell, kit, "m2", net, x_right - rf_mos.PIN_LEN_UM / 2, y1, x_right, y2)
        for metal, cut, box, cuts in plates:
            draw.cut_array(cell, kit, cut, *cuts)
            draw.rect(cell, kit, metal, *box)

    guard_ring.ring_pin(cell, kit, ring, "B")
    return layout, cell, subckt(kit, name, kind, n, w_um, l_um, unit_fingers)
