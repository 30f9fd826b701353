import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from characterisation import sweep, tables  # noqa: E402
from hayfet import draw, kits  # noqa: E402
from hayfet.__main__ import make_instance  # noqa: E402
from hayfet.prims import mirror, rf_mos  # noqa: E402

KIT_NAMES = ["sky130", "ihp"]
CELLS = ["mirror_n", "mirror_p"]


# sizes

@pytest.mark.parametrize("n", [1, 2, 40])
def test_ratio_at_its_limits_accepted(kit, n):
    unit_fingers = 2 if n % 2 == 0 else 4
    assert mirror.check_sizes(kit, "nmos", n, 2.0, 1.0, unit_fingers) == unit_fingers * (n + 1) + 2


@pytest.mark.parametrize("n", [0, 41, -2, 2.5, 2.0, "2", True])
def test_ratio_past_its_limits_refused(kit, n):
    with pytest.raises(mirror.SizeError, match="ratio n"):
        mirror.check_sizes(kit, "nmos", n, 2.0, 1.0, 4)


@pytest.mark.parametrize("unit_fingers", [0, 1, 3, 2.0])
def test_unit_of_no_whole_drain_columns_refused(kit, unit_fingers):
    with pytest.raises(mirror.SizeError, match="unit_fingers"):
        mirror.check_sizes(kit, "nmos", 4, 2.0, 1.0, unit_fingers)


@pytest.mark.parametrize("n", [1, 3, 39])
def test_odd_ratio_on_two_finger_units_refused(kit, n):
    with pytest.raises(mirror.SizeError, match="centre"):
        mirror.check_sizes(kit, "nmos", n, 2.0, 1.0, 2)
    mirror.check_sizes(kit, "nmos", n, 2.0, 1.0, 4)


def test_fingers_past_the_generator_limit_refused(kit):
    # 40 units of 6 fingers and the reference's are 248 fingers
    with pytest.raises(mirror.SizeError, match="fingers"):
        mirror.check_sizes(kit, "nmos", 40, 2.0, 1.0, 6)


@pytest.mark.parametrize("name", ["w_um", "l_um"])
def test_size_off_the_generators_grid_refused(kit, name):
    sizes = {"w_um": 2.0, "l_um": 1.0}
    sizes[name] += kit.GENERATOR_GRID_UM / 2
    with pytest.raises(mirror.SizeError, match="grid"):
        mirror.check_sizes(kit, "nmos", 2, sizes["w_um"], sizes["l_um"])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_under_the_kits_least_refused(kit, kind):
    with pytest.raises(mirror.SizeError, match="finger width"):
        mirror.check_sizes(kit, kind, 2, kit.W_MIN_UM[kind] - kit.GENERATOR_GRID_UM, 1.0)


def test_length_under_the_kits_least_refused(kit):
    with pytest.raises(mirror.SizeError, match="length"):
        mirror.check_sizes(kit, "nmos", 2, 2.0, kit.L_MIN_UM["nmos"] - kit.GENERATOR_GRID_UM)


def test_unknown_kind_refused(kit):
    with pytest.raises(mirror.SizeError, match="kind"):
        mirror.check_sizes(kit, "npn", 2, 2.0, 1.0)


# The least finger width is the two straps' on IHP, and on SKY130 the output bus's via2 row (found by drawing).
@pytest.mark.parametrize("kit_name, least_um", [("sky130", 1.48), ("ihp", 1.72)])
def test_least_width_for_the_buses(kit_name, least_um, tmp_path):
    kit = kits.load(kit_name)
    mirror.mirror(kit, "nmos", 2, least_um, kit.L_MIN_UM["nmos"], str(tmp_path))
    with pytest.raises(mirror.SizeError, match="finger width|bus"):
        mirror.mirror(kit, "nmos", 2, round(least_um - kit.GENERATOR_GRID_UM, 2), kit.L_MIN_UM["nmos"], str(tmp_path))


# interdigitation

def mean(values):
    return sum(values) / len(values)


@pytest.mark.parametrize("n, unit_fingers", [(1, 4), (2, 2), (3, 4), (4, 2), (7, 4), (40, 2), (40, 4)])
def test_common_centroid_order(n, unit_fingers):
    roles = mirror.finger_roles(n, unit_fingers)
    assert roles[0] == roles[-1] == "dummy"
    assert roles.count("dummy") == 2
    assert roles.count("REF") == unit_fingers and roles.count("OUT") == unit_fingers * n
    centre = (len(roles) - 1) / 2
    for role in ("REF", "OUT"):
        assert mean([i for i, r in enumerate(roles) if r == role]) == pytest.approx(centre)
    # the reference's fingers lie together in the middle
    where = [i for i, r in enumerate(roles) if r == "REF"]
    assert where == list(range(where[0], where[0] + unit_fingers))


@pytest.mark.parametrize("n, unit_fingers", [(2, 2), (3, 4), (40, 2)])
def test_columns_alternate_source_and_drain(n, unit_fingers):
    nets = mirror.column_nets(n, unit_fingers)
    gates = mirror.finger_gates(n, unit_fingers)
    assert len(nets) == len(gates) + 1
    assert nets[0] == nets[1] == nets[-1] == nets[-2] == "S"
    for i, gate in enumerate(gates):
        pair = {nets[i], nets[i + 1]}
        assert pair == {"S"} if gate == "S" else ("S" in pair and len(pair) == 2)


def test_two_finger_order_written_out():
    assert mirror.column_nets(2, 2) == ["S", "S", "OUT", "S", "REF", "S", "OUT", "S", "S"]
    assert mirror.finger_roles(2, 2) == ["dummy", "OUT", "OUT", "REF", "REF", "OUT", "OUT", "dummy"]


# the drawn instances

@pytest.fixture(scope="module", params=[(k, c) for k in KIT_NAMES for c in CELLS], ids=lambda p: f"{p[0]}-{p[1]}")
def drawn(request, tmp_path_factory):
    kit_name, cell_name = request.param
    kit = kits.load(kit_name)
    layout, cell, text = make_instance(kit, cell_name, str(tmp_path_factory.mktemp(cell_name)))
    return kit, cell_name, layout, cell, text


def labels(layout, cell, kit):
    names = set()
    for metal in kit.CONDUCTORS:
        if metal + ".label" in kit.LAYER:
            found = db.Texts(cell.begin_shapes_rec(draw.layer(layout, kit, metal + ".label")))
            names |= {t.string for t in found.each()}
    return names


def test_every_port_is_labelled(drawn):
    kit, cell_name, layout, cell, text = drawn
    assert text.splitlines()[0].split()[2:] == mirror.PORTS
    assert set(mirror.PORTS) <= labels(layout, cell, kit)


def m1_pieces(layout, cell, kit):
    return list(db.Region(cell.begin_shapes_rec(draw.layer(layout, kit, "m1"))).merged().each())


def piece_at(pieces, kit, x_um, y_um):
    point = db.Point(draw.dbu(kit, x_um), draw.dbu(kit, y_um))
    found = [p for p in pieces if p.inside(point)]
    assert len(found) == 1, f"m1 at ({x_um}, {y_um}) um: {len(found)} pieces"
    return found[0]


def test_diode_and_dummies_drawn_in_m1(drawn, tmp_path):
    """Each reference drain column is one m1 piece with the active gate heads above it; each dummy's heads are one
    piece with the outer source column."""
    kit, cell_name, layout, cell, text = drawn
    sizes = kit.INSTANCES[cell_name]
    nets = mirror.column_nets(sizes["n"], sizes["unit_fingers"])
    # the generator's device as this primitive reads it, before its own shapes
    bare = draw.new_layout(kit)
    bare_cell = rf_mos.draw_mos(bare, kit, "bare", sizes["kind"], sizes["w_um"], sizes["l_um"], len(nets) - 1,
                                str(tmp_path), joined_gates=False, y_to_guard_um=kit.Y_TO_GUARD_VIA_UM)
    columns, top, bottom, _ = rf_mos.device_geometry(bare_cell, kit, head_metal="m1")
    top = sorted(top)
    pieces = m1_pieces(layout, cell, kit)

    def centre(box):
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    gate = piece_at(pieces, kit, *centre(top[len(top) // 2]))
    for column, net in zip(columns, nets):
        if net == "REF":
            assert piece_at(pieces, kit, *centre(column)) == gate
        elif net == "OUT":
            assert piece_at(pieces, kit, *centre(column)) != gate
    for head, column in ((top[0], columns[0]), (top[-1], columns[-1]), (sorted(bottom)[0], columns[0])):
        assert piece_at(pieces, kit, *centre(head)) == piece_at(pieces, kit, *centre(column))
        assert piece_at(pieces, kit, *centre(head)) != gate


def number(word):
    """A parameter's value written one way: W=8.0 and W=8, l=4.0u and l=4u are the same size."""
    match = re.fullmatch(r"(\w+)=([-\d.e+]+)(u?)", word)
    return f"{match[1]}={float(match[2]):g}{match[3]}" if match else word


def devices(text):
    """The .subckt line and the sorted device lines without instance names."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[head].split(), sorted(" ".join(number(w) for w in line.split()[1:]) for line in lines[head + 1:end])


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("cell_name", CELLS)
def test_xschem_netlist_equals_the_primitive(kit_name, cell_name, tmp_path):
    path = ROOT / "build" / kit_name / f"{cell_name}.spice"
    assert path.is_file(), f"{path} is missing: run make KIT={kit_name} build/{kit_name}/{cell_name}.spice first"

    own = make_instance(kits.load(kit_name), cell_name, str(tmp_path))[2]
    assert devices(path.read_text()) == devices(own)


def test_subcircuit_lines():
    sky130, ihp = kits.load("sky130"), kits.load("ihp")
    assert mirror.subckt(sky130, "m", "nmos", 40, 4.0, 2.0).splitlines()[1:3] == [
        "Xref REF REF S B sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 m=1",
        "Xout OUT REF S B sky130_fd_pr__nfet_01v8 L=2 W=320 nf=80 m=1"]
    assert mirror.subckt(ihp, "m", "pmos", 2, 16.0, 2.0, 4).splitlines()[1:3] == [
        "Mref REF REF S B sg13_lv_pmos w=64u l=2u ng=4 m=1",
        "Mout OUT REF S B sg13_lv_pmos w=128u l=2u ng=8 m=1"]


# the ratio against a hand calculation from the characterisation tables

def hand_ratio(rows, corner, vdd_v, n, unit_w_um, iref_a):
    """Reference VGS and the 1 : n ratio of a least-length mirror by the tables: the output at VDD/2 (a row of the
    table), the reference at VDS = VGS, which the table's gds carries it down to from VDD/2:
        Iref = (id - gds (VDD/2 - VGS)) W,   ratio = n id / (id - gds (VDD/2 - VGS)).
    VGS is linear between the two rows that bracket Iref; no extrapolation."""
    vds = sweep.vds_points(vdd_v)[0]
    chosen = sorted((r for r in rows if r["corner"] == corner and abs(r["vds_v"] - vds) <= tables.VDS_MATCH_V
                     and r["vsb_v"] == 0.0), key=lambda r: r["vgs_v"])

    def reference_a(row):
        return (row["id_a_per_um"] - row["gds_s_per_um"] * (vds - row["vgs_v"])) * unit_w_um

    for a, b in zip(chosen, chosen[1:]):
        low, high = reference_a(a) - iref_a, reference_a(b) - iref_a
        if low <= 0 <= high and high > low:
            share = -low / (high - low)
            point = {k: a[k] + share * (b[k] - a[k]) for k in ("vgs_v", "id_a_per_um", "gds_s_per_um")}
            drop = point["gds_s_per_um"] * (vds - point["vgs_v"])
            return point["vgs_v"], n * point["id_a_per_um"] / (point["id_a_per_um"] - drop)
    raise tables.TableError(f"no two rows at {corner}, VDS {vds:g} V bracket a reference of {iref_a:g} A")


def bench_on_least_length(kit, tmp_path):
    """benches/prims/mirror_n.sp on the primitive's own subcircuit at the tables' finger and least length, tt."""
    corner = next(c for c in sweep.corners(kit) if c["name"] == "tt")
    m = sweep.model(kit)
    sub = mirror.subckt(kit, "mirror_n", "nmos", 40, sweep.FINGER_W_UM, kit.L_MIN_UM["nmos"])
    # ngspice instantiates the kit's subcircuit from an X line only (on IHP mos_line writes xschem's M form).
    sub = "\n".join("X" + line if line[:1] in "Mm" else line for line in sub.splitlines())
    bench = (ROOT / "benches" / "prims" / "mirror_n.sp").read_text().splitlines()
    lines = [bench[0], f".lib {m['lib']} {m['section'][corner['process']]}", f".temp {corner['temp_c']:g}",
             f".param vdd={corner['vdd_v']:g}", sub] + bench[1:]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text(sweep.init_text(kit))
    (tmp_path / "bench.spice").write_text("\n".join(lines) + "\n")
    log = sweep.run_ngspice(kit, str(tmp_path), "bench")
    found = dict(re.findall(r"^(ratio|vgs_v)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"ratio", "vgs_v"}, f"the bench printed {sorted(found)}"
    return float(found["vgs_v"]), float(found["ratio"])


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_ratio_against_the_tables(kit_name, tmp_path):
    """At the tables' own finger and length the bench's ratio is the tables' within 0.2 %, a tenth of the VDS term
    (SKY130 +2.9 %, IHP -0.9 % at tt)."""
    kit = kits.load(kit_name)
    rows = tables.read_table(ROOT / "characterisation" / f"{kit_name}_nmos.csv")
    vgs_hand, ratio_hand = hand_ratio(rows, "tt", kit.VDD_V, 40, 2 * sweep.FINGER_W_UM, 100e-6)
    vgs_bench, ratio_bench = bench_on_least_length(kit, tmp_path)
    assert abs(ratio_hand / 40 - 1) > 0.005, "the case needs a VDS term to test"
    assert vgs_bench == pytest.approx(vgs_hand, abs=0.002)
    assert ratio_bench == pytest.approx(ratio_hand, rel=0.002)


def test_hand_ratio_without_bracketing_rows_fails():
    rows = tables.read_table(ROOT / "characterisation" / "sky130_nmos.csv")
    with pytest.raises(tables.TableError, match="bracket"):
        hand_ratio(rows, "tt", 1.8, 40, 4.0, 1.0)
    with pytest.raises(tables.TableError, match="bracket"):
        hand_ratio(rows, "nocorner", 1.8, 40, 4.0, 100e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_hand_ratio_takes_rows_in_any_order(reverse):
    rows = tables.read_table(ROOT / "characterisation" / "ihp_nmos.csv")
    first = hand_ratio(rows, "tt", 1.2, 40, 4.0, 100e-6)
    assert hand_ratio(rows[::-1] if reverse else rows, "tt", 1.2, 40, 4.0, 100e-6) == first
