"""Sizes just past each limit are refused with a clear error; the made-up kit nokit is refused."""

import pytest

from hayfet import kits
from hayfet.__main__ import main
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


def test_unknown_kind_refused(kit):
    with pytest.raises(rf_mos.SizeError, match="kind"):
        rf_mos.check_sizes(kit, "njfet", 4.0, kit.L_MIN_UM["nmos"], 4)


def test_finger_too_narrow_for_the_straps_refused(kit):
    """Two straps fit in the least finger that check_sizes passes; one grid step less is refused."""
    room = 2 * rf_mos.STRAP_H_UM + 3 * kit.SPACE_UM["m2"]
    least = round(room / kit.GRID_UM) * kit.GRID_UM
    least = least if least >= room - 1e-9 else least + kit.GRID_UM
    rf_mos.check_sizes(kit, "nmos", least, kit.L_MIN_UM["nmos"], 4)
    with pytest.raises(rf_mos.SizeError, match="straps"):
        rf_mos.check_sizes(kit, "nmos", least - kit.GRID_UM, kit.L_MIN_UM["nmos"], 4)


def test_cascode_needs_three_straps(kit, tmp_path):
    w_um = 2 * rf_mos.STRAP_H_UM + 3 * kit.SPACE_UM["m2"] + 0.1
    with pytest.raises(rf_mos.SizeError, match="3 straps"):
        cascode.cascode(kit, round(w_um / kit.GRID_UM) * kit.GRID_UM, kit.L_MIN_UM["nmos"], 4, str(tmp_path))


def test_guard_ring_narrower_than_its_contacts_refused(kit):
    least = guard_ring.min_width_um(kit)
    guard_ring.guard_ring(kit, 5.0, 5.0, "p", width_um=least)
    with pytest.raises(guard_ring.SizeError, match="ring width"):
        guard_ring.guard_ring(kit, 5.0, 5.0, "p", width_um=least - kit.GRID_UM)


def test_guard_ring_unknown_kind_refused(kit):
    with pytest.raises(guard_ring.SizeError, match="kind"):
        guard_ring.guard_ring(kit, 5.0, 5.0, "x")
