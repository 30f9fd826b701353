import math
import re

import klayout.db as db
import pytest

from hayfet import draw, kits
from hayfet.__main__ import main
from hayfet.checks import rings
from hayfet.prims import cascode, guard_ring, rf_mos


def test_nokit_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


def test_nokit_refused_on_the_command_line(capsys):
    assert main(["build", "nokit", "rf_mos_n", "--out", "/nonexistent"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_cell_refused(kit, capsys):
    assert main(["build", kit.NAME, "no_such_cell", "--out", "/nonexistent"]) == 1


def test_zero_fingers_refused(kit, tmp_path):
    with pytest.raises(rf_mos.SizeError, match="fingers 0"):
        rf_mos.rf_mos(kit, "nmos", 4.0, kit.L_MIN_UM["nmos"], 0, str(tmp_path))


def test_fingers_past_the_generator_limit_refused(kit, tmp_path):
    with pytest.raises(rf_mos.SizeError, match="fingers"):
        rf_mos.rf_mos(kit, "nmos", 4.0, kit.L_MIN_UM["nmos"], kit.FINGERS_MAX + 1, str(tmp_path))


def test_width_under_the_kit_minimum_refused(kit, tmp_path):
    w_um = kit.W_MIN_UM["nmos"] - kit.GRID_UM
    with pytest.raises(rf_mos.SizeError, match="finger width"):
        rf_mos.check_sizes(kit, "nmos", w_um, kit.L_MIN_UM["nmos"], 4)


def test_length_under_the_kit_minimum_refused(kit):
    with pytest.raises(rf_mos.SizeError, match="length"):
        rf_mos.check_sizes(kit, "nmos", 4.0, kit.L_MIN_UM["nmos"] - kit.GRID_UM, 4)


def test_width_off_grid_refused(kit):
    with pytest.raises(rf_mos.SizeError, match="grid"):
        rf_mos.check_sizes(kit, "nmos", 4.0 + kit.GRID_UM / 2, kit.L_MIN_UM["nmos"], 4)


def test_generator_grid_is_twice_magics(kit):
    """Magic's internal grid is 5 nm on both kits, and the generators centre the device on it."""
    assert kit.GENERATOR_GRID_UM == pytest.approx(0.01)


@pytest.mark.parametrize("name,step_um,drawn", [("w_um", 0.005, "4.01"), ("l_um", 0.005, "0.21"),
                                                ("w_um", 0.0025, "4"), ("l_um", 0.0075, "0.21")])
def test_size_off_the_generators_grid_refused(kit, name, step_um, drawn):
    """A size on the generator's grid passes; one off it is refused, naming the size that Magic draws for it
    (probed: w 4.005, 4.0025 and l 0.205, 0.2075 are drawn as 4.01, 4.0, 0.21 and 0.21 um on both kits)."""
    sizes = {"w_um": 4.0, "l_um": 0.2}
    rf_mos.check_sizes(kit, "nmos", sizes["w_um"], sizes["l_um"], 4)
    sizes[name] += step_um
    with pytest.raises(rf_mos.SizeError, match=rf"off the 0\.01 um grid .* \(it would draw {drawn} um\)"):
        rf_mos.check_sizes(kit, "nmos", sizes["w_um"], sizes["l_um"], 4)


def test_cascode_off_the_generators_grid_refused(kit, tmp_path):
    with pytest.raises(rf_mos.SizeError, match="length 0.205 um is off"):
        cascode.cascode(kit, 4.0, 0.205, 4, str(tmp_path))


def generator_files(kit):
    if kit.NAME == "sky130":
        return (kits.kit_file(kit.PDK, "libs.tech", "magic", "sky130A.tcl"), "sky130::mos_device", kit.MAGICRC,
                kits.kit_file(kit.PDK, "libs.tech", "magic", "sky130A.tech"))
    return (kits.kit_file(kit.PDK, "libs.tech", "magic", "ihp-sg13g2-fet.tcl"), "sg13g2::mos_device", kit.MAGICRC,
            kits.kit_file(kit.PDK, "libs.tech", "magic", "ihp-sg13g2-cifout.tech"))


def copy_without(tmp_path, path, text):
    """A copy of a kit file with one text taken out."""
    with open(path) as f:
        content = f.read()
    assert text in content
    copy = tmp_path / "garbled"
    copy.write_text(content.replace(text, ""))
    return str(copy)


def test_generator_grid_read_from_the_kit(kit):
    assert kits.generator_grid_um(*generator_files(kit)) == kit.GENERATOR_GRID_UM


@pytest.mark.parametrize("part,text,message", [
    (0, "box grow e ${hl}um", "lacks 'box grow e"),
    (0, "set hw [/ $w 2.0]", "lacks 'set hw"),
    (2, "scalegrid 1 2", "scalegrid"),
    (3, " nanometers", "scalefactor N nanometers"),
])
def test_generator_grid_from_garbled_files_fails(kit, tmp_path, part, text, message):
    files = list(generator_files(kit))
    files[part] = copy_without(tmp_path, files[part], text)
    with pytest.raises(kits.KitError, match=re.escape(message)):
        kits.generator_grid_um(*files)


def test_generator_grid_from_a_missing_file_fails(kit, tmp_path):
    files = list(generator_files(kit))
    files[0] = str(tmp_path / "absent.tcl")
    with pytest.raises(OSError):
        kits.generator_grid_um(*files)


def test_unknown_generator_proc_fails(kit):
    files = list(generator_files(kit))
    files[1] = "nokit::mos_device"
    with pytest.raises(kits.KitError, match="lacks"):
        kits.generator_grid_um(*files)


def test_unknown_kind_refused(kit):
    with pytest.raises(rf_mos.SizeError, match="kind"):
        rf_mos.check_sizes(kit, "njfet", 4.0, kit.L_MIN_UM["nmos"], 4)


def test_finger_too_narrow_for_the_straps_refused(kit):
    """Two straps fit in the least finger that check_sizes passes; one grid step less is refused."""
    room = 2 * rf_mos.STRAP_H_UM + 3 * kit.SPACE_UM["m2"]
    grid = kit.GENERATOR_GRID_UM
    least = math.ceil(room / grid - 1e-6) * grid
    rf_mos.check_sizes(kit, "nmos", least, kit.L_MIN_UM["nmos"], 4)
    with pytest.raises(rf_mos.SizeError, match="straps"):
        rf_mos.check_sizes(kit, "nmos", least - grid, kit.L_MIN_UM["nmos"], 4)


def test_cascode_needs_three_straps(kit, tmp_path):
    w_um = 2 * rf_mos.STRAP_H_UM + 3 * kit.SPACE_UM["m2"] + 0.1
    grid = kit.GENERATOR_GRID_UM
    with pytest.raises(rf_mos.SizeError, match="3 straps"):
        cascode.cascode(kit, round(w_um / grid) * grid, kit.L_MIN_UM["nmos"], 4, str(tmp_path))


def test_guard_ring_narrower_than_its_contacts_refused(kit):
    least = guard_ring.min_width_um(kit)
    guard_ring.guard_ring(kit, 5.0, 5.0, "p", width_um=least)
    with pytest.raises(guard_ring.SizeError, match="ring width"):
        guard_ring.guard_ring(kit, 5.0, 5.0, "p", width_um=least - kit.GRID_UM)


def test_guard_ring_unknown_kind_refused(kit):
    with pytest.raises(guard_ring.SizeError, match="kind"):
        guard_ring.guard_ring(kit, 5.0, 5.0, "x")


def region_of(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, name))).merged()


def holes_in(kit, ring, name):
    layout, cell, _ = ring
    return sum(poly.holes() for poly in region_of(layout, cell, kit, name).each())


def test_guard_ring_least_inner_side(kit):
    """The least inner side draws as the width and as the height; a grid step less is refused either way."""
    side, _ = guard_ring.least_inner_um(kit)
    for sizes in ((side, 2.0), (2.0, side)):
        guard_ring.guard_ring(kit, *sizes, "p")
    for sizes in ((side - kit.GRID_UM, 2.0), (2.0, side - kit.GRID_UM)):
        with pytest.raises(guard_ring.SizeError, match=f"at least {side:g} um a side"):
            guard_ring.guard_ring(kit, *sizes, "p")


def test_guard_ring_least_hole_area(kit):
    """At the least side, the other side that gives the least hole area draws; a grid step less is refused."""
    side, area = guard_ring.least_inner_um(kit)
    other = draw.snap_up(kit, area / side)
    assert other - kit.GRID_UM >= side
    for sizes in ((side, other), (other, side)):
        guard_ring.guard_ring(kit, *sizes, "p")
    for sizes in ((side, other - kit.GRID_UM), (other - kit.GRID_UM, side)):
        with pytest.raises(guard_ring.SizeError, match=f"and {area:g} um2"):
            guard_ring.guard_ring(kit, *sizes, "p")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_least_rings_pass_the_ring_check(kit, kind):
    """A side too short for the cuts above the first contact keeps its first contacts and its m1 (SKY130: licon
    without mcon); the ring check passes."""
    side, area = guard_ring.least_inner_um(kit)
    other = draw.snap_up(kit, area / side)
    for sizes in ((side, other), (other, side)):
        layout, cell, _ = guard_ring.guard_ring(kit, *sizes, kind)
        assert rings.check_cell(kit, layout, cell, ["B"]) == []


def test_guard_ring_off_grid_refused(kit):
    with pytest.raises(guard_ring.SizeError, match="inner width 5.0025 um is off"):
        guard_ring.guard_ring(kit, 5.0 + kit.GRID_UM / 2, 5.0)
    with pytest.raises(guard_ring.SizeError, match="inner height 5.0025 um is off"):
        guard_ring.guard_ring(kit, 5.0, 5.0 + kit.GRID_UM / 2)
    with pytest.raises(guard_ring.SizeError, match="ring width"):
        guard_ring.guard_ring(kit, 5.0, 5.0, width_um=guard_ring.min_width_um(kit) + kit.GRID_UM / 2)


def test_implant_hole_under_its_spacing_is_filled(kit):
    """The implant keeps its hole while the hole is as wide as the implant spacing, as the width or the height;
    a grid step less fills it."""
    least = kit.TAP["implant_space_um"] + 2 * kit.TAP["implant_enc_um"]
    kinds = [kind for kind, implant in kit.TAP_IMPLANT.items() if implant]
    assert kinds
    for kind in kinds:
        implant = kit.TAP_IMPLANT[kind]
        for sizes in ((least, 10.0), (10.0, least)):
            assert holes_in(kit, guard_ring.guard_ring(kit, *sizes, kind), implant) == 1, (kind, sizes)
        for sizes in ((least - kit.GRID_UM, 10.0), (10.0, least - kit.GRID_UM)):
            assert holes_in(kit, guard_ring.guard_ring(kit, *sizes, kind), implant) == 0, (kind, sizes)


def test_implant_hole_under_its_least_area_is_filled(kit):
    enc = kit.TAP["implant_enc_um"]
    hole = draw.snap_up(kit, math.sqrt(kit.TAP["implant_hole_um2"]))
    assert hole - kit.GRID_UM >= kit.TAP["implant_space_um"]
    implant = kit.TAP_IMPLANT["p"]
    assert holes_in(kit, guard_ring.guard_ring(kit, hole + 2 * enc, hole + 2 * enc, "p"), implant) == 1
    small = hole - kit.GRID_UM + 2 * enc
    assert holes_in(kit, guard_ring.guard_ring(kit, small, small, "p"), implant) == 0


def test_nwell_hole_under_its_spacing_is_filled(kit):
    least = kit.TAP["nwell_space_um"] + 2 * kit.TAP["nwell_enc_um"]
    for sizes in ((least, 10.0), (10.0, least)):
        assert holes_in(kit, guard_ring.guard_ring(kit, *sizes, "n"), "nwell") == 1, sizes
    for sizes in ((least - kit.GRID_UM, 10.0), (10.0, least - kit.GRID_UM)):
        assert holes_in(kit, guard_ring.guard_ring(kit, *sizes, "n"), "nwell") == 0, sizes


def nwell_sides_um(kit, ring):
    """The n-well ring's width on each side, and its hole's box, in um."""
    layout, cell, _ = ring
    polygons = list(region_of(layout, cell, kit, "nwell").each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    outer = polygons[0].bbox()
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    u = kit.DBU_UM
    sides = [(hole.left - outer.left) * u, (outer.right - hole.right) * u, (hole.bottom - outer.bottom) * u,
             (outer.top - hole.top) * u]
    return sides, (hole.left * u, hole.bottom * u, hole.right * u, hole.top * u)


@pytest.mark.parametrize("inner_w_um,inner_h_um", [(10.0, 8.0), (8.0, 10.0)])
def test_n_ring_well_is_at_least_the_wells_width(kit, inner_w_um, inner_h_um):
    """The n-well ring is at least the well's least width on every side, grown outward only: inward it keeps its
    enclosure of the tap. A ring already wide enough keeps the plain enclosure outside too."""
    enc = kit.TAP["nwell_enc_um"]
    sides, hole = nwell_sides_um(kit, guard_ring.guard_ring(kit, inner_w_um, inner_h_um, "n"))
    assert min(sides) >= kit.TAP["nwell_width_um"] - 1e-9, sides
    assert hole == pytest.approx((enc, enc, inner_w_um - enc, inner_h_um - enc))
    wide = draw.snap_up(kit, kit.TAP["nwell_width_um"])
    sides, _ = nwell_sides_um(kit, guard_ring.guard_ring(kit, inner_w_um, inner_h_um, "n", width_um=wide))
    assert sides == pytest.approx([wide + 2 * enc] * 4)
