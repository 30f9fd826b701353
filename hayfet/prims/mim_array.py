import os

import klayout.db as db

from hayfet import draw, magic, spiral_model

PORTS = ["TOP", "BOT"]
# units a side at most, since signoff's extraction of 256 MIM units takes minutes
UNITS_MAX = 16
# pin stubs left of the array
PIN_LEN_UM = 2.0
# widest top bus
BUS_W_MAX_UM = 10.0
# damping resistor to the plane, bridged in the bottom metal
RES_GAP_UM = 1.0


class SizeError(ValueError):
    """An array that the kit's MIM generator or this primitive cannot draw."""


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _off_grid(value, grid):
    return abs(value / grid - round(value / grid)) > 1e-6


def check_sizes(kit, rows, columns, side_um, damp_ohm=None):
    for name, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= UNITS_MAX:
            raise SizeError(f"{name} {value!r}: a whole number from 1 to {UNITS_MAX}")
    if not _number(side_um):
        raise SizeError(f"unit side {side_um!r}: a number of um")
    mim, array = kit.LNA_MIM, kit.MIM_ARRAY
    if not mim["side_min_um"] <= side_um <= mim["side_max_um"]:
        raise SizeError(f"unit side {side_um} um: from {mim['side_min_um']:g} to {mim['side_max_um']:g} um, the "
                        f"limits of Magic's {array['generator']} on kit {kit.NAME}")
    if _off_grid(side_um, array["grid_um"]):
        raise SizeError(f"unit side {side_um} um is off the {array['grid_um']:g} um grid on which Magic's "
                        f"{array['generator']} draws on kit {kit.NAME}")
    if damp_ohm is not None:
        damp_sizes(kit, damp_ohm)


# hand value

def unit_c_f(kit, side_um, cap_corner="typ"):
    """One square unit by the kit's model at a cap corner: the area and perimeter terms of its electrical side."""
    m = kit.MIM_ARRAY["corners"][cap_corner]
    side = side_um + m["dw_um"]
    return m["c_area_f_um2"] * side * side + m["c_perimeter_f_um"] * 4 * side


def hand_c_f(kit, rows, columns, side_um, cap_corner="typ"):
    return rows * columns * unit_c_f(kit, side_um, cap_corner)


def spice_c_expression(kit, rows, columns, side_um):
    """The hand value in the model's own corner parameters, for a testbench that runs at any corner."""
    unit = kit.MIM_ARRAY["spice_unit_c"].format(w=f"{side_um:g}", l=f"{side_um:g}")
    return f"{rows * columns} * ({unit})"


# damping resistor

def damp_ohm_of(kit, w_um, l_um):
    """The damping resistor at tt: its heads and body by the kit's model."""
    r = kit.MIM_DAMP_RES
    return r["head_ohm_um"] / w_um + r["rsh_ohm"] * (l_um + r.get("dl_um", 0.0)) / (w_um + r["dw_um"])


def damp_sizes(kit, r_ohm):
    """(w, l, R): the damping resistor at its least length, widened on the generator's grid to r_ohm or just
    under, and its resistance to 0.1 mohm."""
    r = kit.MIM_DAMP_RES
    if not _number(r_ohm) or r_ohm <= 0:
        raise SizeError(f"damping resistance {r_ohm!r}: a positive number of ohm")
    l_um, grid = r["l_min_um"], r["grid_um"]
    highest = damp_ohm_of(kit, r["w_min_um"], l_um)
    if r_ohm > highest:
        raise SizeError(f"damping resistance {r_ohm} ohm: at most {highest:.1f} ohm, the {r['device']} of least "
                        f"width {r['w_min_um']:g} um and length {l_um:g} um on kit {kit.NAME}")
    # the least whole number of grid steps at or under r_ohm; R falls as w grows
    low = high = round(r["w_min_um"] / grid)
    while damp_ohm_of(kit, high * grid, l_um) > r_ohm:
        low, high = high, high * 2
    while low < high:
        middle = (low + high) // 2
        low, high = (middle + 1, high) if damp_ohm_of(kit, middle * grid, l_um) > r_ohm else (low, middle)
    w_um = round(high * grid, 6)
    return w_um, l_um, round(damp_ohm_of(kit, w_um, l_um), 4)


# views

def schematic_sizes(kit, sizes):
    """The sizes that an instance's schematic reads beside its table entry: the unit count and the resistor."""
    found = {"units": sizes["rows"] * sizes["columns"]}
    if sizes.get("damp_ohm") is not None:
        found["damp_w_um"], found["damp_l_um"], found["damp_r_ohm"] = damp_sizes(kit, sizes["damp_ohm"])
    return found


def subckt(kit, name, rows, columns, side_um, damp_ohm=None):
    """The array as its schematic holds it: the units as one device of m units, and the damping resistor between
    the bottom plates (PLATE) and BOT."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    bottom = "BOT" if damp_ohm is None else "PLATE"
    lines.append(kit.mim_line("C1", "TOP", bottom, side_um, side_um, rows * columns))
    if damp_ohm is not None:
        lines.append(kit.mim_damp_res_line("R1", "PLATE", "BOT", *damp_sizes(kit, damp_ohm)))
    return "\n".join(lines + [".ends", ""])


def wiring_l_h(paths):
    """A bound on the inductance between the pins: the partial self-inductances of the straps along the longest
    path to the farthest unit and back, as (length, width) bars of no thickness. The mutual inductance of the
    top and bottom paths, whose currents run opposite, would lower it."""
    return sum(spiral_model.bar_self_nh(length, width, 0.0) for length, width in paths if length > 0) * 1e-9


def write_bench_params(kit, path, name, rows, columns, side_um, l_wiring_h):
    """The parameters that the testbenches of this array read: its hand value and its wiring inductance."""
    with open(path, "w") as f:
        f.write(f"* {name} on {kit.NAME}: written by python -m hayfet build (hayfet.prims.mim_array) for the "
                "testbenches\n")
        f.write(f".param {name}_c_hand_f = {{{spice_c_expression(kit, rows, columns, side_um)}}}\n")
        f.write(f".param {name}_l_wiring_h = {l_wiring_h:.4g}\n")


# layout

def _generator_cell(layout, kit, name, generator, params, build_dir):
    gds = magic.run_generator(kit, name, generator, params, build_dir)
    cell = layout.create_cell(name)
    magic.read_flat(gds, cell)
    return cell


def draw_unit(layout, kit, name, side_um, build_dir):
    array = kit.MIM_ARRAY
    params = {"w": side_um, "l": side_um, **array["generator_params"]}
    return _generator_cell(layout, kit, name, array["generator"], params, build_dir)


def unit_geometry(unit, kit):
    """The unit's MIM box, bottom-plate box, top plate (the top metal over the MIM) and other top-metal boxes."""
    array = kit.MIM_ARRAY
    mim = draw.bbox_um(unit, kit, array["mim"])
    bottom = draw.bbox_um(unit, kit, array["bottom_metal"])
    plates, others = [], []
    for box, plain, holes in draw.shapes_um(unit, kit, array["top_metal"]):
        inside = mim[0] <= box[0] and mim[1] <= box[1] and box[2] <= mim[2] and box[3] <= mim[3]
        (plates if inside and plain else others).append(box)
    if len(plates) != 1:
        raise draw.DrawError(f"{unit.name}: {len(plates)} top plates over the MIM, expected one")
    return {"mim": mim, "bottom": bottom, "plate": plates[0], "others": others}


def pitch_um(kit, unit):
    """Unit pitch in x and y: bottom plates abut, the MIM layers keep their spacing, and in x the column straps
    keep the wide top metal's spacing from each other and from the units' other top metal."""
    space, top_space = kit.MIM_ARRAY["mim_space_um"], kit.MIM_ARRAY["top_space_um"]
    mim, bottom, plate = unit["mim"], unit["bottom"], unit["plate"]
    px = max([bottom[2] - bottom[0], mim[2] - mim[0] + space, plate[2] - plate[0] + top_space]
             + [box[2] + top_space - plate[0] for box in unit["others"]])
    py = max(bottom[3] - bottom[1], mim[3] - mim[1] + space)
    return draw.snap_up(kit, px), draw.snap_up(kit, py)


def mim_array(kit, rows, columns, side_um, build_dir, name="mim_array", damp_ohm=None):
    """rows x columns MIM units of side_um, with damp_ohm in series at BOT if given; returns (layout, cell,
    subcircuit text). With build_dir it also writes the testbenches' parameters, build_dir/CELL.bench.spice."""
    check_sizes(kit, rows, columns, side_um, damp_ohm)
    array = kit.MIM_ARRAY
    bottom_metal, top_metal = array["bottom_metal"], array["top_metal"]
    layout = draw.new_layout(kit)
    cell = layout.create_cell(name)
    unit_cell = draw_unit(layout, kit, f"{name}_unit", side_um, build_dir)
    unit = unit_geometry(unit_cell, kit)
    px, py = pitch_um(kit, unit)

    # units, the lower-left bottom plate at the origin
    x0, y0 = -unit["bottom"][0], -unit["bottom"][1]
    for i in range(columns):
        for j in range(rows):
            cell.insert(db.CellInstArray(unit_cell.cell_index(),
                                         db.Trans(draw.dbu(kit, x0 + i * px), draw.dbu(kit, y0 + j * py))))
    plane = (0.0, 0.0, (columns - 1) * px + unit["bottom"][2] - unit["bottom"][0],
             (rows - 1) * py + unit["bottom"][3] - unit["bottom"][1])

    # bottom plates
    draw.rect(cell, kit, bottom_metal, *plane)

    # top plates: a strap up each column to a bus above the plane, clear of the units' other top metal
    plate = (unit["plate"][0] + x0, unit["plate"][1] + y0, unit["plate"][2] + x0, unit["plate"][3] + y0)
    plate_w = plate[2] - plate[0]
    top_row = (rows - 1) * py
    bus_y1 = draw.snap_up(kit, max([top_row + y0 + box[3] + array["top_space_um"] for box in unit["others"]]
                                   + [plane[3]]))
    bus_w = draw.snap_down(kit, min(plate_w, BUS_W_MAX_UM))
    bus_y2 = bus_y1 + bus_w
    for i in range(columns):
        draw.rect(cell, kit, top_metal, plate[0] + i * px, plate[1], plate[2] + i * px, bus_y2)

    # pins at the left: BOT on the bottom metal (through the damping resistor if there is one), TOP on the bus
    if damp_ohm is None:
        bot_pin = (plane[0] - PIN_LEN_UM, plane[1], plane[0] - PIN_LEN_UM / 2, plane[1] + bus_w)
        draw.rect(cell, kit, bottom_metal, bot_pin[0], bot_pin[1], plane[0], bot_pin[3])
    else:
        bot_pin = damp_resistor(cell, kit, name, plane, damp_ohm, build_dir)
    x_pin = bot_pin[0]
    draw.rect(cell, kit, top_metal, x_pin, bus_y1, (columns - 1) * px + plate[2], bus_y2)
    draw.pin(cell, kit, top_metal, "TOP", x_pin, bus_y1, x_pin + PIN_LEN_UM / 2, bus_y2)
    draw.pin(cell, kit, bottom_metal, "BOT", *bot_pin)

    # the wiring's inductance: along the bus and down the far column, back along the bottom to the far row
    if build_dir:
        far_x = (columns - 1) * px + (plate[0] + plate[2]) / 2
        bot_y = (bot_pin[1] + bot_pin[3]) / 2
        paths = [(far_x - x_pin, bus_w), ((bus_y1 + bus_y2) / 2 - (plate[1] + plate[3]) / 2, plate_w),
                 (far_x - x_pin, bot_pin[3] - bot_pin[1]), (top_row + (plate[1] + plate[3]) / 2 - bot_y, plate_w)]
        write_bench_params(kit, os.path.join(build_dir, f"{name}.bench.spice"), name, rows, columns, side_um,
                           wiring_l_h(paths))
    return layout, cell, subckt(kit, name, rows, columns, side_um, damp_ohm)


def damp_resistor(cell, kit, name, plane, damp_ohm, build_dir):
    """The damping resistor left of the plane, turned a quarter so that its heads face left and right: the right
    head strapped to the plane, the left one to BOT. Returns the BOT pin's box."""
    r, bottom_metal = kit.MIM_DAMP_RES, kit.MIM_ARRAY["bottom_metal"]
    w_um, l_um, _ = damp_sizes(kit, damp_ohm)
    if w_um > plane[3] - plane[1]:
        raise SizeError(f"damping resistor {w_um:g} um wide: taller than the array's {plane[3] - plane[1]:.2f} um, "
                        f"beside which it is drawn")
    layout = cell.layout()
    params = {"w": w_um, "l": l_um, **r["generator_params"]}
    res = _generator_cell(layout, kit, f"{name}_res", r["generator"], params, build_dir)

    # its right edge RES_GAP_UM left of the plane, its lower edge level with the plane's
    turned = res.bbox().transformed(db.Trans(db.Trans.R90, 0, 0))
    place = db.Trans(db.Trans.R90, draw.dbu(kit, plane[0] - RES_GAP_UM) - turned.right,
                     draw.dbu(kit, plane[1]) - turned.bottom)
    cell.insert(db.CellInstArray(res.cell_index(), place))

    def placed_um(box):
        return (box.left * kit.DBU_UM, box.bottom * kit.DBU_UM, box.right * kit.DBU_UM, box.top * kit.DBU_UM)

    heads = [placed_um(db.Box(*[draw.dbu(kit, v) for v in head]).transformed(place))
             for head, plain, holes in draw.shapes_um(res, kit, "m1")]
    if len(heads) != 2:
        raise draw.DrawError(f"{res.name}: {len(heads)} m1 heads, expected two")
    left, right = sorted(heads)
    if r.get("marker"):
        over = db.Region(res.begin_shapes_rec(draw.layer(layout, kit, r["marker_over"]))).bbox()
        draw.rect(cell, kit, r["marker"], *placed_um(over.transformed(place)))

    # heads up to the bottom metal, the right one joined to the plane
    for head in (left, right):
        draw.via_stack(cell, kit, "m1", bottom_metal, *head)
    draw.rect(cell, kit, bottom_metal, right[0], right[1], plane[0], right[3])
    x_pin = left[0] - PIN_LEN_UM
    draw.rect(cell, kit, bottom_metal, x_pin, left[1], left[2], left[3])
    return (x_pin, left[1], x_pin + PIN_LEN_UM / 2, left[3])
