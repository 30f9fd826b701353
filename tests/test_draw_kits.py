"""draw.py's cut arrays and grid, and the kit readers, against values worked by hand."""

import pytest

from hayfet import draw, kits


def test_cut_array_count_by_hand():
    """SKY130 via1: 0.15 um cuts at 0.17 um spacing; 1.0 um holds floor((1.0 + 0.17) / 0.32) = 3 a row."""
    kit = kits.load("sky130")
    layout = draw.new_layout(kit)
    cell = layout.create_cell("t")
    assert draw.cut_array(cell, kit, "via1", 0, 0, 1.0, 0.5) == 3 * 2
    # Centred: 3 cuts span 3 x 0.15 + 2 x 0.17 = 0.79 um, so the first starts at (1.0 - 0.79) / 2 = 0.105 um.
    first = sorted(draw.shapes_um(cell, kit, "via1"))[0][0]
    assert first[0] == pytest.approx(0.105)


def test_cut_array_takes_the_array_spacing_at_three_by_three():
    """IHP Via1: 0.22 um spacing, 0.29 um in an array of 3 x 3 or more (V1_b1)."""
    kit = kits.load("ihp")
    layout = draw.new_layout(kit)
    cell = layout.create_cell("t")
    # 1.0 um: (1.0 + 0.22) / 0.41 = 2.97 -> 2 a row at the plain spacing: a 2 x 2 array.
    assert draw.cut_array(cell, kit, "via1", 0, 0, 1.0, 1.0) == 4
    # 1.3 um: 3 a row at 0.22 (1.52 / 0.41 = 3.7), and at 0.29 still 3 (1.59 / 0.48 = 3.3): 3 x 3.
    assert draw.cut_array(cell, kit, "via1", 2.0, 0, 3.3, 1.3) == 9
    cuts = sorted(b[0] for b in draw.shapes_um(cell, kit, "via1") if b[0][0] >= 2.0)
    assert cuts[1][1] - cuts[0][3] == pytest.approx(0.29)


def test_no_cut_fits_is_an_error():
    kit = kits.load("sky130")
    layout = draw.new_layout(kit)
    cell = layout.create_cell("t")
    with pytest.raises(draw.DrawError, match="no via1 fits"):
        draw.cut_array(cell, kit, "via1", 0, 0, 0.149, 1.0)


def test_grid_snapping():
    kit = kits.load("sky130")
    assert draw.dbu(kit, 0.1234) == 125
    assert draw.dbu(kit, -0.1224) == -120


def test_layers_read_from_the_kits_files():
    """Layer numbers as the kits' layer tables give them: SKY130 met1 68/20, IHP Metal1 8/0, TopMetal2 134/0."""
    assert kits.load("sky130").LAYER["m1"] == (68, 20)
    assert kits.load("sky130").LAYER["m1.label"] == (68, 5)
    assert kits.load("ihp").LAYER["m1"] == (8, 0)
    assert kits.load("ihp").LAYER["tm2"] == (134, 0)


def test_garbled_layer_file_fails(tmp_path):
    path = tmp_path / "bad.lyp"
    path.write_text("<layer-properties><properties><name>x</name></properties></layer-properties>")
    with pytest.raises(kits.KitError, match="no layer"):
        kits.read_lyp(str(path))


def test_missing_kit_file_fails():
    with pytest.raises(kits.KitError, match="missing"):
        kits.kit_file("nokit", "libs.tech", "absent.lyp")
