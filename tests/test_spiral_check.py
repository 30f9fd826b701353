"""The spiral check: the clean spiral passes; one turn fewer, a width one grid step wider, a spacing changed, the
spiral missing, the model missing or garbled, and a spiral with no model each fail.

The planted layouts are spirals drawn here by the primitive at sizes other than the model's; the model is the
drawn record of the clean spiral (the JSON the primitive writes beside its layout)."""

import json

import pytest

from hayfet import draw
from hayfet.checks import spiral as check
from hayfet.prims import spiral

CLEAN = {"turns": 3, "w_um": 8.0, "s_um": 2.0, "d_um": 150.0}


def build(kit, tmp_path, tag, **sizes):
    """Writes the spiral of the given sizes (the clean ones by default) to tmp_path/tag/; returns GDS, model."""
    args = dict(CLEAN, **sizes)
    folder = tmp_path / tag
    layout, cell, _ = spiral.spiral(kit, args["turns"], args["w_um"], args["s_um"], args["d_um"], str(folder))
    gds = folder / "spiral.gds"
    layout.write(str(gds))
    return str(gds), str(folder / "spiral.json")


def faults(kit, gds, models):
    return check.check(kit.NAME, gds, "spiral", models)


def test_clean_spiral_passes(kit, tmp_path):
    gds, model = build(kit, tmp_path, "clean")
    assert faults(kit, gds, [model]) == []


def test_one_turn_fewer_fails(kit, tmp_path):
    _, model = build(kit, tmp_path, "clean")
    gds, _ = build(kit, tmp_path, "planted", turns=2)
    assert any("turns" in f for f in faults(kit, gds, [model]))


def test_width_one_grid_step_wider_fails(kit, tmp_path):
    """The coil's metal joined with a copy moved one grid step right: every vertical strip is one step wider."""
    import klayout.db as db
    gds, model = build(kit, tmp_path, "clean")
    layout = db.Layout()
    layout.read(gds)
    index = draw.layer(layout, kit, kit.SPIRAL["metal"])
    cell = layout.cell("spiral_coil")
    coil = db.Region(cell.shapes(index))
    cell.shapes(index).insert(coil.moved(draw.dbu(kit, kit.GRID_UM), 0))
    layout.write(gds)
    assert any("width" in f for f in faults(kit, gds, [model]))


def test_width_two_grid_steps_wider_fails(kit, tmp_path):
    """The primitive drawn one grid step wider on each side (a width drawn in halves changes by two steps)."""
    _, model = build(kit, tmp_path, "clean")
    gds, _ = build(kit, tmp_path, "planted", w_um=CLEAN["w_um"] + 2 * kit.GRID_UM)
    assert any("width" in f for f in faults(kit, gds, [model]))


def test_spacing_changed_fails(kit, tmp_path):
    _, model = build(kit, tmp_path, "clean")
    gds, _ = build(kit, tmp_path, "planted", s_um=CLEAN["s_um"] + kit.GRID_UM)
    assert any("spacing" in f for f in faults(kit, gds, [model]))


def test_outer_size_changed_fails(kit, tmp_path):
    _, model = build(kit, tmp_path, "clean")
    gds, _ = build(kit, tmp_path, "planted", d_um=CLEAN["d_um"] + 2 * kit.GRID_UM)
    assert any("outer size" in f for f in faults(kit, gds, [model]))


def test_spiral_missing_fails(kit, tmp_path):
    gds, model = build(kit, tmp_path, "clean")
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    layout.clear_layer(draw.layer(layout, kit, kit.SPIRAL["metal"]))
    layout.write(gds)
    assert any("no spiral" in f for f in faults(kit, gds, [model]))


def test_model_missing_fails(kit, tmp_path):
    gds, _ = build(kit, tmp_path, "clean")
    with pytest.raises(check.SpiralError, match="no model file"):
        faults(kit, gds, [str(tmp_path / "absent.json")])


def test_model_garbled_fails(kit, tmp_path):
    gds, model = build(kit, tmp_path, "clean")
    with open(model) as f:
        record = json.load(f)
    record["w_um"] = "eight"
    with open(model, "w") as f:
        json.dump(record, f)
    with pytest.raises(check.SpiralError, match="garbled"):
        faults(kit, gds, [model])


def test_spiral_with_no_model_fails(kit, tmp_path):
    gds, _ = build(kit, tmp_path, "clean")
    assert any("has no model" in f for f in faults(kit, gds, []))


def test_missing_gds_fails(kit, tmp_path):
    _, model = build(kit, tmp_path, "clean")
    assert check.main([kit.NAME, str(tmp_path / "absent.gds"), "spiral", model]) == 1


def test_command_line_passes_the_clean_spiral(kit, tmp_path):
    gds, model = build(kit, tmp_path, "clean")
    assert check.main([kit.NAME, gds, "spiral", model]) == 0
