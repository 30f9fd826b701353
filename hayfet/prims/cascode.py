"""Cascode pair: a common-source device M2 and its cascode M3 sharing the middle diffusion X.

One generator device of 2 x fingers fingers, its columns in the order S X D X S X D ...: each X column is the
drain of an M2 finger and the source of an M3 finger beside it. Gate heads are pads of their own; M2's (gate G)
are joined at the bottom, M3's (gate VCAS) at the top, each finger contacted at that one end. Three m2 straps
cross the fingers: S and D leave at the right, X stays inside (labelled X for probing). The substrate ring is
the generator's, moved out to leave room for the gate vias, and strapped in m1.

Pins: D, S on m2 at the right; G, VCAS on m2 at the left; B on the ring's m1.
"""

from hayfet import draw
from hayfet.prims import guard_ring, rf_mos

PORTS = ["D", "VCAS", "G", "S", "B"]


def subckt(kit, name, w_um, l_um, fingers):
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        kit.mos_line("3", "D", "VCAS", "X", "B", "nmos", w_um, l_um, fingers),
        kit.mos_line("2", "X", "G", "S", "B", "nmos", w_um, l_um, fingers),
        ".ends", ""])


def column_net(k):
    """Net of diffusion column k (0 at the left)."""
    return "X" if k % 2 else ("S" if k % 4 == 0 else "D")


def finger_gate(i):
    """Gate net of finger i, which lies between columns i and i + 1."""
    return "G" if i % 4 in (0, 3) else "VCAS"


def head_pads(cell, kit, heads, outward_up, via):
    """Each gate head's m1 grown outward and sideways to hold a via1 (which also meets the m1 area rule on
    a head left without one), and with `via` the via1 and m2; returns the grown boxes."""
    cut = kit.CUT["via1"]
    need = cut["size_um"] + 2 * max(cut["below_um"]["m1"], cut["above_um"])
    boxes = []
    for x1, y1, x2, y2 in heads:
        xc = (x1 + x2) / 2
        xa, xb = draw.snap_down(kit, xc - need / 2), draw.snap_up(kit, xc + need / 2)
        xa, xb = min(xa, x1), max(xb, x2)
        height = max(need, y2 - y1, draw.snap_up(kit, kit.MIN_AREA_UM2["m1"] / (xb - xa)))
        ya, yb = (y1, y1 + height) if outward_up else (y2 - height, y2)
        if via:
            draw.via_stack(cell, kit, "m1", "m2", xa, ya, xb, yb)
        else:
            draw.rect(cell, kit, "m1", xa, ya, xb, yb)
        boxes.append((xa, ya, xb, yb))
    return boxes


def cascode(kit, w_um, l_um, fingers, build_dir, name="cascode"):
    """M2 and M3 of `fingers` fingers each, w_um x l_um; returns (layout, cell, subcircuit text)."""
    rf_mos.check_sizes(kit, "nmos", w_um, l_um, 2 * fingers, straps=3)
    layout = draw.new_layout(kit)
    cell = rf_mos.draw_mos(layout, kit, name, "nmos", w_um, l_um, 2 * fingers, build_dir, joined_gates=False,
                           y_to_guard_um=kit.Y_TO_GUARD_VIA_UM)
    columns, top, bottom, y_mid = rf_mos.device_geometry(cell, kit, head_metal="m1")
    if len(columns) != 2 * fingers + 1 or len(top) != 2 * fingers or len(bottom) != 2 * fingers:
        raise draw.DrawError(f"{name}: {len(columns)} columns, {len(top)} and {len(bottom)} gate heads "
                             f"for {2 * fingers} fingers")
    ring = guard_ring.strap_generator_ring(cell, kit)
    x_right = ring["box"][2] + rf_mos.PIN_LEN_UM
    x_left = ring["box"][0] - rf_mos.PIN_LEN_UM
    h, space = rf_mos.STRAP_H_UM, kit.SPACE_UM["m2"]

    # Straps from the bottom: S, X, D; X is centred on the device.
    by_net = {net: [c for k, c in enumerate(columns) if column_net(k) == net] for net in ("S", "X", "D")}
    ys = {"X": y_mid - h / 2, "S": y_mid - h / 2 - space - h, "D": y_mid + h / 2 + space}
    for net, y in ys.items():
        rf_mos.strap(cell, kit, by_net[net], y, y + h, None if net == "X" else x_right)
    draw.pin(cell, kit, "m2", "S", x_right - rf_mos.PIN_LEN_UM / 2, ys["S"], x_right, ys["S"] + h)
    draw.pin(cell, kit, "m2", "D", x_right - rf_mos.PIN_LEN_UM / 2, ys["D"], x_right, ys["D"] + h)
    xc = (by_net["X"][0][0] + by_net["X"][0][2]) / 2
    cell.shapes(draw.layer(layout, kit, "m2.label")).insert(
        draw.db.Text("X", draw.db.Trans(draw.dbu(kit, xc), draw.dbu(kit, ys["X"] + h / 2))))

    # Gates: M3's heads joined at the top (VCAS), M2's at the bottom (G), each bar carried left over the ring.
    top = sorted(top)
    bottom = sorted(bottom)
    for net, heads, up in (("VCAS", top, True), ("G", bottom, False)):
        head_pads(cell, kit, [b for i, b in enumerate(heads) if finger_gate(i) != net], up, via=False)
        boxes = head_pads(cell, kit, [b for i, b in enumerate(heads) if finger_gate(i) == net], up, via=True)
        y1, y2 = min(b[1] for b in boxes), max(b[3] for b in boxes)
        draw.rect(cell, kit, "m2", x_left, y1, max(b[2] for b in boxes), y2)
        draw.pin(cell, kit, "m2", net, x_left, y1, x_left + rf_mos.PIN_LEN_UM / 2, y2)
    guard_ring.ring_pin(cell, kit, ring, "B")
    return layout, cell, subckt(kit, name, w_um, l_um, fingers)
