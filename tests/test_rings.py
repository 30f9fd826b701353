"""The guard-ring check: the clean ring passes; each planted fault, a missing or garbled input fails.

The planted rings are the clean ring with one thing taken away, made here in code from guard_ring.guard_ring.
"""

import klayout.db as db
import pytest

from hayfet import draw
from hayfet.checks import rings
from hayfet.prims import guard_ring


def clean(kit):
    layout, cell, _ = guard_ring.guard_ring(kit, 6.0, 4.0, "p")
    return layout, cell


def cut_box(layout, cell, kit, name, x1, y1, x2, y2):
    """Removes every shape of layer `name` inside the box (um), trimming those that cross it."""
    index = draw.layer(layout, kit, name)
    box = db.Box(draw.dbu(kit, x1), draw.dbu(kit, y1), draw.dbu(kit, x2), draw.dbu(kit, y2))
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def faults(kit, layout, cell, nets=("B",)):
    return rings.check_cell(kit, layout, cell, list(nets))


def test_clean_ring_passes(kit):
    assert faults(kit, *clean(kit)) == []


def test_ring_with_a_gap_fails(kit):
    layout, cell = clean(kit)
    cut_box(layout, cell, kit, "tap", 2.9, 3.0, 3.1, 6.0)
    assert any("closed tap rings" in f for f in faults(kit, layout, cell))


def test_side_without_contacts_fails(kit):
    layout, cell = clean(kit)
    cut = kit.CUT_BELOW[kit.CONDUCTORS[0]]
    cut_box(layout, cell, kit, cut, 6.0, 0.0, 7.0, 4.0)
    assert any("no contact on its right side" in f for f in faults(kit, layout, cell))


def test_open_m1_strap_fails(kit):
    layout, cell = clean(kit)
    cut_box(layout, cell, kit, "m1", -1.0, 1.9, 0.0, 2.1)
    assert any("not a closed ring" in f for f in faults(kit, layout, cell))


def test_contact_without_m1_fails(kit):
    layout, cell = clean(kit)
    cut_box(layout, cell, kit, "m1", -1.0, 1.0, 0.0, 3.0)
    assert any("contacts without m1" in f for f in faults(kit, layout, cell))


def test_missing_label_fails(kit):
    layout, cell = clean(kit)
    cell.shapes(draw.layer(layout, kit, "m1.label")).clear()
    assert any("no label of B" in f for f in faults(kit, layout, cell))


def test_label_of_another_net_fails(kit):
    layout, cell = clean(kit)
    assert any("no label of VSS" in f for f in faults(kit, layout, cell, ["VSS"]))


def test_second_ring_expected_fails(kit):
    layout, cell = clean(kit)
    assert any("1 closed tap rings, expected 2" in f for f in faults(kit, layout, cell, ["B", "VDD"]))


def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(rings.RingError, match="no GDS"):
        rings.check(kit.NAME, str(tmp_path / "absent.gds"), "guard_ring", ["B"])


def test_garbled_gds_fails(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(rings.RingError):
        rings.check(kit.NAME, str(path), "guard_ring", ["B"])


def test_missing_cell_fails(kit, tmp_path):
    layout, cell = clean(kit)
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    with pytest.raises(rings.RingError, match="no cell"):
        rings.check(kit.NAME, path, "other_cell", ["B"])


def test_command_line_fails_on_a_fault(kit, tmp_path, capsys):
    layout, cell = clean(kit)
    cell.shapes(draw.layer(layout, kit, "m1.label")).clear()
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    assert rings.main([kit.NAME, path, "guard_ring", "B"]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


def test_command_line_passes_the_clean_ring(kit, tmp_path):
    layout, cell = clean(kit)
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    assert rings.main([kit.NAME, path, "guard_ring", "B"]) == 0
