import klayout.db as db
import pytest

from hayfet import draw, kits
from hayfet.__main__ import make_instance
from hayfet.prims import rf_mos

CELLS = ["rf_mos_n", "rf_mos_p", "rf_mos_1f", "cascode", "guard_ring", "guard_ring_n", "guard_ring_n_small",
         "guard_ring_p_small", "spiral"]


def shapes_by_layer(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted((t.string, t.x, t.y) for t in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            found[(info.layer, info.datatype)] = (region, texts)
    return found


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_two_builds_give_the_same_layout(kit_name, cell_name, tmp_path):
    kit = kits.load(kit_name)
    first = make_instance(kit, cell_name, str(tmp_path / "a"))
    second = make_instance(kit, cell_name, str(tmp_path / "b"))
    a, b = shapes_by_layer(first[0], first[1]), shapes_by_layer(second[0], second[1])
    assert sorted(a) == sorted(b)
    for key in a:
        assert (a[key][0] ^ b[key][0]).is_empty(), f"layer {key} differs"
        assert a[key][1] == b[key][1], f"texts on {key} differ"
    assert first[2] == second[2]


def labels(layout, cell, kit):
    names = set()
    for metal in kit.CONDUCTORS:
        if metal + ".label" in kit.LAYER:
            names |= {t.string for t in db.Texts(cell.begin_shapes_rec(draw.layer(layout, kit, metal + ".label"))).each()}
    return names


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_every_port_is_labelled(kit_name, cell_name, tmp_path):
    kit = kits.load(kit_name)
    layout, cell, text = make_instance(kit, cell_name, str(tmp_path))
    ports = text.splitlines()[0].split()[2:]
    assert ports and set(ports) <= labels(layout, cell, kit)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("cell_name", ["rf_mos_n", "rf_mos_p", "rf_mos_1f"])
def test_every_finger_is_contacted_at_both_ends(kit_name, cell_name, tmp_path):
    """LVS can't see a gate contacted at one end only: count the contacts on each finger's poly, above and
    below its diffusion."""
    kit = kits.load(kit_name)
    layout, cell, _ = make_instance(kit, cell_name, str(tmp_path))
    fingers = kit.INSTANCES[cell_name]["fingers"]
    poly = db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, "poly"))).merged()
    diff = db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, "diff"))).merged()
    cut = db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, kit.CUT_BELOW[kit.CONDUCTORS[0]])))
    gates = [p for p in poly.each() if not (db.Region(p) & diff).is_empty()]
    assert len(gates) == fingers
    device = (poly & diff).bbox()
    for gate in gates:
        on_gate = cut & db.Region(gate)
        above = [c for c in on_gate.each() if c.bbox().bottom >= device.top]
        below = [c for c in on_gate.each() if c.bbox().top <= device.bottom]
        assert above and below, f"finger at x = {gate.bbox().center().x * kit.DBU_UM} um"


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_n_ring_holds_the_pmos(kit_name, tmp_path):
    """guard_ring_n's inner box is rf_mos_p's n-well with, on each side, the n-well spacing between nets and the
    ring's n-well enclosure of its tap (to the grid step), and the PMOS's whole cell fits in it."""
    kit = kits.load(kit_name)
    layout, cell, _ = make_instance(kit, "rf_mos_p", str(tmp_path))
    nwell = db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, "nwell"))).bbox()
    margin_um = kit.TAP["nwell_space_other_net_um"] + kit.TAP["nwell_enc_um"]
    ring = kit.INSTANCES["guard_ring_n"]
    assert ring["kind"] == "n"
    for inner_um, well_dbu, cell_dbu in ((ring["inner_w_um"], nwell.width(), cell.bbox().width()),
                                         (ring["inner_h_um"], nwell.height(), cell.bbox().height())):
        assert inner_um == pytest.approx(well_dbu * kit.DBU_UM + 2 * margin_um, abs=kit.GRID_UM)
        assert inner_um >= well_dbu * kit.DBU_UM + 2 * margin_um - 1e-9
        assert cell_dbu * kit.DBU_UM <= inner_um


def test_subcircuit_lines(tmp_path):
    """The primitive's subcircuit in the kit's device syntax, written out for one size on each kit."""
    sky130, ihp = kits.load("sky130"), kits.load("ihp")
    assert rf_mos.subckt(sky130, "m", "nmos", 4.0, 0.15, 20).splitlines()[1] == \
        "X1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 m=1"
    assert rf_mos.subckt(ihp, "m", "pmos", 2.0, 0.13, 8).splitlines()[1] == \
        "M1 D G S B sg13_lv_pmos w=16u l=0.13u ng=8 m=1"
