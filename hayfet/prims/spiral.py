"""Square spiral inductor on the kit's thickest top metal, its underpass on the metal below with via arrays at
both ends, drawn with klayout.db on the kit's grid; pins LA (outer end) and LB (inner end, brought out under the
turns) at the bottom. The drawn parameters go beside the layout (build/KIT/CELL.json) for the model and the check.

The coil centreline, with a_k = d/2 - w/2 - k (w + s): from (-a_0, -a_0 - lead) up, then for each turn k the
corners (-a_k, a_k), (a_k, a_k), (a_k, -a_k), (-a_{k+1}, -a_k); the underpass runs from the inner end
(-a_n, -a_{n-1}) straight down at x = -a_n to y = -a_0 - lead. lead = 2 (w + s).

How LVS sees it is the kit's: SPIRAL["lvs"] is "inductor" (the kit's inductor device recognised from its
marker, pins and texts, with a substrate terminal SUB from a tap ring around it) or "resistor" (a marked segment
of the outer lead, which the kit extracts as a metal resistor that keeps the two ends apart).
"""

import json
import os

import klayout.db as db

from hayfet import draw
from hayfet.prims import guard_ring


class SizeError(ValueError):
    """A spiral that this primitive cannot draw."""


def centreline(turns, w_um, s_um, d_um):
    """Coil points, underpass points (um) and the lead length, as the module's docstring gives them."""
    p = w_um + s_um
    a = [d_um / 2 - w_um / 2 - k * p for k in range(turns + 1)]
    lead = 2 * p
    coil = [(-a[0], -a[0] - lead)]
    for k in range(turns):
        coil += [(-a[k], a[k]), (a[k], a[k]), (a[k], -a[k]), (-a[k + 1], -a[k])]
    underpass = [(-a[turns], -a[turns - 1]), (-a[turns], -a[0] - lead)]
    return coil, underpass, lead


def segments(points, w_um, layer_name):
    return [{"layer": layer_name, "x1": x1, "y1": y1, "x2": x2, "y2": y2, "w_um": w_um}
            for (x1, y1), (x2, y2) in zip(points, points[1:])]


def check_sizes(kit, turns, w_um, s_um, d_um):
    rule = kit.SPIRAL
    if not isinstance(turns, int) or turns < 1:
        raise SizeError(f"turns {turns!r}: a whole number, at least 1")
    if w_um < rule["w_min_um"]:
        raise SizeError(f"width {w_um} um: at least {rule['w_min_um']} um on kit {kit.NAME}")
    if s_um < kit.SPACE_UM[rule["metal"]]:
        raise SizeError(f"spacing {s_um} um: at least {kit.SPACE_UM[rule['metal']]} um on kit {kit.NAME}")
    for name, value in (("width", w_um / 2), ("spacing", s_um), ("outer size", d_um / 2)):
        if abs(value / kit.GRID_UM - round(value / kit.GRID_UM)) > 1e-6:
            raise SizeError(f"{name} {value} um is off the {kit.GRID_UM} um grid (width and size count in halves)")
    inner = d_um - 2 * turns * w_um - 2 * (turns - 1) * s_um
    if inner < rule["inner_min_um"]:
        raise SizeError(f"inner diameter {inner:.2f} um: at least {rule['inner_min_um']} um (turns, width and "
                        f"spacing fill the outer size {d_um} um)")
    return inner


def path_polygon(kit, points, w_um):
    """A path of width w_um through the points, square ends flush at the start and extended w/2 at the end."""
    dbu = kit.DBU_UM
    path = db.Path([db.Point(draw.dbu(kit, x), draw.dbu(kit, y)) for x, y in points], draw.dbu(kit, w_um),
                   0, draw.dbu(kit, w_um / 2))
    return path.polygon()


def via_box(cell, kit, x, y, w_um):
    """The via stack from the underpass metal to the coil metal over a w x w square centred at (x, y)."""
    rule = kit.SPIRAL
    h = w_um / 2
    draw.via_stack(cell, kit, rule["underpass_metal"], rule["metal"], x - h, y - h, x + h, y + h)


def spiral(kit, turns, w_um, s_um, d_um, build_dir=None, name="spiral"):
    """A square spiral; returns (layout, top cell, subcircuit text). With build_dir it also writes CELL.json."""
    inner = check_sizes(kit, turns, w_um, s_um, d_um)
    rule = kit.SPIRAL
    layout = draw.new_layout(kit)
    top = layout.create_cell(name)
    coil_cell = layout.create_cell(f"{name}_coil")
    coil, under, lead = centreline(turns, w_um, s_um, d_um)

    coil_cell.shapes(draw.layer(layout, kit, rule["metal"])).insert(path_polygon(kit, coil, w_um))
    # The underpass: its own path between two w x w via stacks, one under the coil's inner end, one at the pin.
    coil_cell.shapes(draw.layer(layout, kit, rule["underpass_metal"])).insert(
        db.Path([db.Point(draw.dbu(kit, x), draw.dbu(kit, y)) for x, y in under], draw.dbu(kit, w_um),
                draw.dbu(kit, w_um / 2), draw.dbu(kit, w_um / 2)).polygon())
    (xi, yi), (xo, yo) = under
    via_box(coil_cell, kit, xi, yi, w_um)
    via_box(coil_cell, kit, xo, yo + w_um / 2, w_um)
    cuts = db.Region(coil_cell.begin_shapes_rec(draw.layer(layout, kit, rule["via"]))).count()

    pin_a = (coil[0][0], coil[0][1])
    pin_b = (xo, yo)
    half = w_um / 2
    y_pin = pin_a[1]
    x1, x2 = -d_um / 2, d_um / 2
    y2 = d_um / 2
    if rule["lvs"] == "inductor":
        # The kit's inductor device: marker and blocks over the coil, pins and texts at the two ends (kept in the
        # coil's own cell, as the kit's PCell keeps them, so that the top cell's labels name the nets).
        for marker in rule["markers"]:
            draw.rect(coil_cell, kit, marker, x1, y_pin, x2, y2)
        for net, (x, y) in (("LA", pin_a), ("LB", pin_b)):
            draw.rect(coil_cell, kit, "ind.pin", x - half, y, x + half, y + 1.0)
            coil_cell.shapes(draw.layer(layout, kit, "ind.text")).insert(
                db.Text(net, db.Trans(draw.dbu(kit, x), draw.dbu(kit, y + 0.5))))
        coil_cell.shapes(draw.layer(layout, kit, "text")).insert(
            db.Text(rule["device"], db.Trans(draw.dbu(kit, 0), draw.dbu(kit, 0))))
    else:
        # A marked stretch of the outer lead: the kit's metal resistor, which keeps LA and LB apart in LVS.
        draw.rect(coil_cell, kit, rule["metal"] + ".res", pin_a[0] - half, y_pin + rule["res_start_um"],
                  pin_a[0] + half, y_pin + rule["res_start_um"] + rule["res_len_um"])

    top.insert(db.CellInstArray(coil_cell.cell_index(), db.Trans()))
    # The pins: a 2 um stub of the coil metal below each end, outside the inductor marker.
    for net, (x, y) in (("LA", pin_a), ("LB", pin_b)):
        draw.pin(top, kit, rule["metal"], net, x - half, y - 2.0, x + half, y)
    ports = ["LA", "LB"]
    ring = None
    if rule["lvs"] == "inductor":
        # The substrate terminal: a tap ring around the coil at the kit's keep-out, labelled SUB.
        gap = rule["ring_gap_um"]
        t = guard_ring.min_width_um(kit)
        ring = (x1 - gap - t, y_pin - gap - t, x2 + gap + t, y2 + gap + t)
        guard_ring.draw_ring(top, kit, ring, t, "p")
        guard_ring.ring_pin(top, kit, {"box": ring, "width_um": t}, "SUB")
        ports.append("SUB")

    record = {"cell": name, "kit": kit.NAME, "origin_um": [0.0, 0.0], "turns": turns, "w_um": w_um, "s_um": s_um, "d_um": d_um,
              "inner_um": inner, "lead_um": lead, "metal": rule["metal"], "underpass_metal": rule["underpass_metal"],
              "via": rule["via"], "segments": segments(coil, w_um, rule["metal"]),
              "underpass": segments(under, w_um, rule["underpass_metal"]), "vias": {rule["via"]: cuts},
              "ports": {"LA": list(pin_a), "LB": list(pin_b)}, "ring": ring}
    if rule["lvs"] == "resistor":
        record["stand_in"] = {"w_um": w_um, "l_um": rule["res_len_um"]}
    if build_dir:
        os.makedirs(build_dir, exist_ok=True)
        with open(os.path.join(build_dir, f"{name}.json"), "w") as f:
            json.dump(record, f, indent=1)
    return layout, top, subckt(kit, name, record)


def subckt(kit, name, record):
    """The LVS view: the kit's inductor device with the drawn w, s, inner diameter and turns, or the marked
    metal resistor that stands in for the coil."""
    rule = kit.SPIRAL
    if rule["lvs"] == "inductor":
        line = kit.inductor_line("1", "LA", "LB", "SUB", record["w_um"], record["s_um"], record["inner_um"],
                                 record["turns"])
        return f".subckt {name} LA LB SUB\n{line}\n.ends\n"
    line = kit.metal_res_line("1", "LA", "LB", rule["metal"], record["w_um"], rule["res_len_um"])
    return f".subckt {name} LA LB\n{line}\n.ends\n"
