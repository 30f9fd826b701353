import os

import klayout.db as db
import pytest

from hayfet import draw, kits, spiral_model
from hayfet.__main__ import make_instance
from hayfet.kits import KitError
from hayfet.prims import mim_array

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = ["mim_1p", "mim_3p", "mim_20p"]

# the kits' MIM models, read off their files for this test. SKY130 (parameters_cap_{nom,high,low}.spice):
# C = sw_cap_mim_ca (w + dw) (l + dw), ca in F/um2 and dw in m. IHP (cornerCAP.lib, capacitors_mod.lib):
# C = cap_carea w l + CJSW 2 (w + l), CJSW = 40 aF/um in every corner
SKY130_CORNERS = {"typ": (2.0e-15, 0.15e-6), "high": (2.0e-15 + 2.3e-16, 0.15e-6 + 0.95e-7),
                  "low": (2.0e-15 - 2.2e-16, 0.15e-6 - 0.95e-7)}
IHP_CORNERS = {"typ": 1.5e-15, "high": 1.1 * 1.5e-15, "low": 0.9 * 1.5e-15}
IHP_CJSW_F_UM = 40e-18


def model_c_f(kit_name, units, side_um, corner):
    if kit_name == "sky130":
        ca, dw_m = SKY130_CORNERS[corner]
        return units * ca * (side_um + dw_m * 1e6) ** 2
    return units * (IHP_CORNERS[corner] * side_um ** 2 + IHP_CJSW_F_UM * 4 * side_um)


# sizes

@pytest.mark.parametrize("rows, columns, side_um, damp_ohm, says", [
    (0, 2, 11.03, None, "rows 0"),
    (2, 0, 11.03, None, "columns 0"),
    (17, 2, 11.03, None, "rows 17"),
    (2, 17, 11.03, None, "columns 17"),
    (2.0, 2, 11.03, None, "rows 2.0"),
    (True, 2, 11.03, None, "rows True"),
    (2, 2, 1.99, None, "unit side 1.99"),
    (2, 2, 30.01, None, "unit side 30.01"),
    (2, 2, 11.035, None, "off the 0.01 um grid"),
    (2, 2, "11", None, "a number of um"),
    (2, 2, 11.03, 0.0, "a positive number"),
    (2, 2, 11.03, -10.0, "a positive number"),
])
def test_sizes_past_each_limit_are_refused(kit, rows, columns, side_um, damp_ohm, says):
    with pytest.raises(mim_array.SizeError, match=says):
        mim_array.check_sizes(kit, rows, columns, side_um, damp_ohm)


@pytest.mark.parametrize("rows, columns, side_um", [(1, 1, 2.0), (16, 16, 30.0), (1, 16, 2.01), (16, 1, 29.99)])
def test_sizes_at_the_limits_are_accepted(kit, rows, columns, side_um):
    mim_array.check_sizes(kit, rows, columns, side_um)


def test_damping_resistor_just_past_its_highest_value_is_refused(kit):
    r = kit.MIM_DAMP_RES
    highest = mim_array.damp_ohm_of(kit, r["w_min_um"], r["l_min_um"])
    assert mim_array.damp_sizes(kit, highest)[0] == pytest.approx(r["w_min_um"])
    with pytest.raises(mim_array.SizeError, match="at most"):
        mim_array.damp_sizes(kit, highest + 0.01)


@pytest.mark.parametrize("r_ohm", [10.0, 3.0, 50.0])
def test_damping_resistor_is_the_narrowest_on_the_grid_at_or_under_its_value(kit, r_ohm):
    w_um, l_um, ohm = mim_array.damp_sizes(kit, r_ohm)
    grid = kit.MIM_DAMP_RES["grid_um"]
    assert l_um == kit.MIM_DAMP_RES["l_min_um"]
    assert abs(w_um / grid - round(w_um / grid)) < 1e-6
    assert ohm <= r_ohm + 1e-4
    assert mim_array.damp_ohm_of(kit, w_um - grid, l_um) > r_ohm


def test_a_damping_resistor_taller_than_the_array_is_refused(kit, tmp_path):
    with pytest.raises(mim_array.SizeError, match="taller than the array"):
        mim_array.mim_array(kit, 1, 1, 2.0, str(tmp_path), name="mim_small", damp_ohm=1.0)


# hand value

@pytest.mark.parametrize("rows, columns, side_um", [(1, 1, 2.0), (2, 2, 11.03), (3, 4, 28.72), (16, 16, 30.0)])
@pytest.mark.parametrize("corner", ["typ", "high", "low"])
def test_hand_value_against_the_models_written_here(kit, rows, columns, side_um, corner):
    assert mim_array.hand_c_f(kit, rows, columns, side_um, corner) == pytest.approx(
        model_c_f(kit.NAME, rows * columns, side_um, corner), rel=1e-9)


@pytest.mark.parametrize("corner", ["typ", "high", "low"])
def test_testbench_expression_equals_the_hand_value(kit, corner):
    """The expression that the testbenches evaluate, with the corner's model parameters put in."""
    text = mim_array.spice_c_expression(kit, 3, 4, 11.03)
    if kit.NAME == "sky130":
        ca, dw_m = SKY130_CORNERS[corner]
        names = {"sw_cap_mim_ca": ca, "sw_cap_mim_dw": dw_m}
    else:
        names = {"cap_carea": IHP_CORNERS[corner]}
    assert eval(text, {}, names) == pytest.approx(mim_array.hand_c_f(kit, 3, 4, 11.03, corner), rel=1e-9)


def test_instances_hold_the_value_of_their_names(kit):
    for name, target_f in (("mim_1p", 1e-12), ("mim_3p", 3e-12), ("mim_20p", 20e-12)):
        sizes = kit.INSTANCES[name]
        c_f = mim_array.hand_c_f(kit, sizes["rows"], sizes["columns"], sizes["side_um"])
        assert abs(c_f / target_f - 1) < 1e-3, (name, c_f)


# kit files

def test_garbled_cap_corner_file_fails():
    ihp = kits.load("ihp")
    path = os.path.join(CASES, "mim_corner_cap_garbled.lib")
    assert ihp.mim_carea(path, "cap_typ") == 1.5e-15
    with pytest.raises(KitError, match="not a product of numbers"):
        ihp.mim_carea(path, "cap_wcs")
    with pytest.raises(KitError, match="sets no cap_carea"):
        ihp.mim_carea(path, "cap_bcs")


def test_sky130_cap_corner_of_another_form_fails():
    with pytest.raises(KitError, match="sw_cap_mim_ca"):
        kits.load("sky130").mim_corner(os.path.join(CASES, "mim_parameters_cap_garbled.spice"))


def test_generator_without_both_halves_fails(kit):
    path = os.path.join(CASES, "mim_cap_device_no_halves.tcl")
    with pytest.raises(KitError, match="box grow n"):
        kit.mim_generator_grid_um(path, "sg13g2::cap_device")
    with pytest.raises(KitError, match="lacks"):
        kit.mim_generator_grid_um(path, "sg13g2::no_such_device")
    with pytest.raises(OSError):
        kit.mim_generator_grid_um(os.path.join(CASES, "no_such_file.tcl"), "sg13g2::cap_device")


def test_resistor_draw_without_end_contact_spacing_fails():
    with pytest.raises(KitError, match="res_to_endcont"):
        kits.load("sky130").mim_res_endcont_um(os.path.join(CASES, "mim_res_draw_no_endcont.tcl"))


# layout rules

def unit(bottom, mim, plate, others=()):
    return {"bottom": bottom, "mim": mim, "plate": plate, "others": list(others)}


def test_pitch_takes_the_largest_need_in_either_order(kit):
    space, top_space = kit.MIM_ARRAY["mim_space_um"], kit.MIM_ARRAY["top_space_um"]
    by_bottom = unit((0, 0, 20, 20), (5, 5, 10, 10), (6, 6, 9, 9))
    by_mim = unit((0, 0, 10, 10), (0, 0, 10, 10), (4, 4, 6, 6))
    by_plate = unit((0, 0, 10, 10), (0, 0, 10, 10), (0, 0, 10, 8))
    by_other = unit((0, 0, 10, 10), (0, 0, 10, 10), (1, 1, 8, 9), [(9, 1, 14, 9)])
    assert mim_array.pitch_um(kit, by_bottom) == pytest.approx((20, 20))
    assert mim_array.pitch_um(kit, by_mim) == pytest.approx((10 + space, 10 + space))
    assert mim_array.pitch_um(kit, by_plate)[0] == pytest.approx(10 + max(space, top_space))
    assert mim_array.pitch_um(kit, by_other)[0] == pytest.approx(14 + top_space - 1)


def test_unit_geometry_needs_one_top_plate(kit):
    array = kit.MIM_ARRAY
    layout = draw.new_layout(kit)
    cell = layout.create_cell("unit")
    draw.rect(cell, kit, array["bottom_metal"], 0, 0, 12, 12)
    draw.rect(cell, kit, array["mim"], 1, 1, 11, 11)
    with pytest.raises(draw.DrawError, match="0 top plates"):
        mim_array.unit_geometry(cell, kit)
    draw.rect(cell, kit, array["top_metal"], 2, 2, 10, 10)
    draw.rect(cell, kit, array["top_metal"], 12.5, 2, 13.5, 10)
    found = mim_array.unit_geometry(cell, kit)
    assert found["plate"] == pytest.approx((2, 2, 10, 10)) and found["others"] == [pytest.approx((12.5, 2, 13.5, 10))]
    draw.rect(cell, kit, array["top_metal"], 10.5, 10.5, 10.9, 10.9)
    with pytest.raises(draw.DrawError, match="2 top plates"):
        mim_array.unit_geometry(cell, kit)


def test_wiring_inductance_is_the_sum_of_its_bars():
    paths = [(30.0, 10.0), (20.0, 9.6), (0.0, 5.0), (-1.0, 5.0)]
    expected = (spiral_model.bar_self_nh(30.0, 10.0, 0.0) + spiral_model.bar_self_nh(20.0, 9.6, 0.0)) * 1e-9
    assert mim_array.wiring_l_h(paths) == pytest.approx(expected)
    assert mim_array.wiring_l_h(list(reversed(paths))) == pytest.approx(expected)


# drawn instances

def region(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, name))).merged()


@pytest.fixture(scope="module", params=[(k, c) for k in ("sky130", "ihp") for c in CELLS],
                ids=lambda p: f"{p[0]}-{p[1]}")
def drawn(request, tmp_path_factory):
    kit_name, cell_name = request.param
    kit = kits.load(kit_name)
    folder = tmp_path_factory.mktemp(f"{kit_name}_{cell_name}")
    layout, cell, text = make_instance(kit, cell_name, str(folder))
    return kit, cell_name, layout, cell, text, str(folder)


def test_drawn_ports_are_labelled_at_the_left(drawn):
    kit, cell_name, layout, cell, text, _ = drawn
    array = kit.MIM_ARRAY
    plane_left = region(layout, cell, kit, array["mim"]).bbox().left
    for net, metal in (("TOP", array["top_metal"]), ("BOT", array["bottom_metal"])):
        texts = [t for t in db.Texts(cell.begin_shapes_rec(draw.layer(layout, kit, metal + ".label"))).each()
                 if t.string == net]
        assert len(texts) == 1, (net, metal)
        assert texts[0].x < plane_left
        pin_layer = metal + ".pin" if metal + ".pin" in kit.LAYER else metal
        assert region(layout, cell, kit, pin_layer).interacting(db.Region(texts[0].bbox().enlarged(1, 1))).count()
    assert text.splitlines()[0].split()[2:] == mim_array.PORTS


def test_drawn_units_are_the_instance_sizes(drawn):
    kit, cell_name, layout, cell, _, _ = drawn
    sizes = kit.INSTANCES[cell_name]
    mims = list(region(layout, cell, kit, kit.MIM_ARRAY["mim"]).each())
    assert len(mims) == sizes["rows"] * sizes["columns"]
    for mim in mims:
        box = mim.bbox()
        assert mim.is_box()
        assert box.width() * kit.DBU_UM == pytest.approx(sizes["side_um"])
        assert box.height() * kit.DBU_UM == pytest.approx(sizes["side_um"])


def test_straps_add_under_one_percent_between_the_plates(drawn):
    """The top net's metal over the bottom plane outside the units, by Magic's overlap capacitance of the two
    metals: under 1 % of the hand value. The bottom net's own top metal (SKY130's contact strips) is left out."""
    kit, cell_name, layout, cell, _, _ = drawn
    array = kit.MIM_ARRAY
    top = region(layout, cell, kit, array["top_metal"])
    label = [t for t in db.Texts(cell.begin_shapes_rec(draw.layer(layout, kit, array["top_metal"] + ".label")))
             .each() if t.string == "TOP"][0]
    top_net = top.interacting(db.Region(label.bbox().enlarged(1, 1)))
    over = (top_net & region(layout, cell, kit, array["bottom_metal"])) - region(layout, cell, kit, array["mim"])
    c_f = over.area() * kit.DBU_UM ** 2 * array["top_bottom_overlap_af_um2"] * 1e-18
    sizes = kit.INSTANCES[cell_name]
    assert c_f < 0.01 * mim_array.hand_c_f(kit, sizes["rows"], sizes["columns"], sizes["side_um"])


def test_bench_parameters_are_written(drawn):
    kit, cell_name, _, _, _, folder = drawn
    with open(os.path.join(folder, f"{cell_name}.bench.spice")) as f:
        lines = f.read().splitlines()
    sizes = kit.INSTANCES[cell_name]
    assert lines[0].startswith(f"* {cell_name} on {kit.NAME}: written by python -m hayfet build")
    expression = mim_array.spice_c_expression(kit, sizes["rows"], sizes["columns"], sizes["side_um"])
    assert lines[1] == f".param {cell_name}_c_hand_f = {{{expression}}}"
    name, value = lines[2].split()[1], float(lines[2].split("=")[1])
    assert name == f"{cell_name}_l_wiring_h" and 1e-12 < value < 1e-9


# schematics

def devices(text):
    """The device lines between .subckt and .ends, instance names dropped, a resistor's ends in either order."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    found = []
    for line in lines[head + 1:end]:
        words = line.split()[1:]
        if "res" in line.lower():
            words[:2] = sorted(words[:2])
        found.append(" ".join(words))
    return lines[head].split(), sorted(found)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_xschem_netlist_equals_the_primitive(kit_name, cell_name):
    path = os.path.join(ROOT, "build", kit_name, f"{cell_name}.spice")
    assert os.path.isfile(path), f"{path} is missing: run make all first"
    kit = kits.load(kit_name)
    sizes = kit.INSTANCES[cell_name]
    with open(path) as f:
        drawn_devices = devices(f.read())
    own = mim_array.subckt(kit, cell_name, sizes["rows"], sizes["columns"], sizes["side_um"], sizes.get("damp_ohm"))
    assert drawn_devices == devices(own)
