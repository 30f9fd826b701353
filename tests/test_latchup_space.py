import glob
import math
import re
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from hayfet.checks import latchup_space

TABLE = latchup_space.rule_table("ihp")
RULES = [TABLE["latchup"]["rule"]] + [spec["rule"] for spec in TABLE["wide_space"]]
# case cells sit this far apart in the deck's layout, beyond every rule's reach
PITCH_UM = 200.0
COLUMNS = 8

DECK_LU_NEAREST = ("hayfet:miss:deck_lu_b_nearest",
                   "the kit's deck flags an N+ area only when no part of it lies within 20 um of a tie")
DECK_LU_CONTACT = ("hayfet:miss:deck_lu_b_contact",
                   "the kit's deck counts p+ Activ in the substrate as a tie without a contact")
DECK_WIDE_PAIR = ("hayfet:miss:deck_wide_pair",
                  "the kit's deck finds no space between two wide lines (their coincident edges shield each other)")


def listed_miss(request, row, why):
    """A case that fails, kept in and listed in signoff/pending as `row`: strict, so a pass shows the row is stale."""
    request.applymarker(pytest.mark.xfail(reason=f"{row}: {why}", strict=True))


def box(cell, name, x1, y1, x2, y2):
    number, datatype = TABLE["layers"][name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, x1, y1, x2, y2, contact=True):
    box(cell, "diff", x1, y1, x2, y2)
    box(cell, "p_implant", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contact:
        middle = (x1 + x2) / 2
        box(cell, "m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
        y = y1 + 0.1
        while y + 0.26 < y2:
            box(cell, "cont", middle - 0.08, y, middle + 0.08, y + 0.16)
            y += 0.5


def nplus(cell, x1, x2, y=0.0):
    box(cell, "diff", x1, y - 0.15, x2, y + 0.15)


def latchup_case(nplus_um=None, ties_um=((-0.3, 0.0),), contact=True, nwell=False):
    def draw(cell):
        for x1, x2 in ties_um:
            tie(cell, x1, -10.0, x2, 10.0, contact)
        if nplus_um:
            nplus(cell, *nplus_um)
        if nwell:
            box(cell, "nwell", nplus_um[0] - 2.0, -3.0, nplus_um[1] + 2.0, 3.0)
    return draw


def two_areas(upper_x_um, lower_x_um):
    def draw(cell):
        tie(cell, -0.3, -10.0, 0.0, 10.0)
        nplus(cell, upper_x_um - 0.3, upper_x_um, 5.0)
        nplus(cell, lower_x_um - 0.3, lower_x_um, -5.0)
    return draw


def diagonal(near_um, side_um=0.15):
    """A square of N+ on the diagonal of a tie's corner, its nearest corner near_um from it."""
    def draw(cell):
        tie(cell, -1.0, -1.0, 0.0, 0.0)
        start = near_um / math.sqrt(2)
        box(cell, "diff", start, start, start + side_um, start + side_um)
    return draw


def pair_case(metal, wide_um, space_um, other_um, run_um, swapped=False, marker=None):
    """A line of wide_um and one of other_um, space_um apart and running side by side for run_um; swapped puts the
    second line below the first."""
    length = max(5.0, run_um + 4.0)

    def draw(cell):
        lower, upper = (other_um, wide_um) if swapped else (wide_um, other_um)
        lower_x, upper_x = (length - run_um, 0.0) if swapped else (0.0, length - run_um)
        box(cell, metal, lower_x, 0.0, lower_x + length, lower)
        box(cell, metal, upper_x, lower + space_um, upper_x + length, lower + space_um + upper)
        if marker:
            box(cell, marker, -1.0, -1.0, 2 * length + 1.0, lower + space_um + upper + 1.0)
    return draw


def neighbours(below_um, above_um):
    def draw(cell):
        box(cell, "m1", 0.0, -below_um - 0.16, 5.0, -below_um)
        box(cell, "m1", 0.0, 0.0, 5.0, 0.31)
        box(cell, "m1", 0.0, 0.31 + above_um, 5.0, 0.31 + above_um + 0.16)
    return draw


# name: drawing, the rules that the script must flag, and the listed miss where the kit's deck differs
CASES = {
    "lu_far_19p9": (latchup_case((19.6, 19.9)), set(), None),
    "lu_far_20p1": (latchup_case((19.8, 20.1)), {"LU.b"}, DECK_LU_NEAREST),
    "lu_near_20p1": (latchup_case((20.1, 20.4)), {"LU.b"}, None),
    "lu_no_tie": (latchup_case((5.0, 5.3), ties_um=()), {"LU.b"}, None),
    "lu_uncontacted_tie": (latchup_case((5.0, 5.3), contact=False), {"LU.b"}, DECK_LU_CONTACT),
    "lu_no_nplus": (latchup_case(), set(), None),
    "lu_in_nwell": (latchup_case((30.0, 30.3), nwell=True), set(), None),
    "lu_two_ties_near_right": (latchup_case((20.0, 20.3), ties_um=((-10.3, -10.0), (39.5, 39.8))), set(), None),
    "lu_two_ties_near_left": (latchup_case((20.0, 20.3), ties_um=((0.5, 0.8), (50.3, 50.6))), set(), None),
    "lu_diagonal_far_19p9": (diagonal(19.9 - 0.15 * math.sqrt(2)), set(), None),
    "lu_diagonal_near_20p1": (diagonal(20.1), {"LU.b"}, None),
    "lu_two_areas_far_below": (two_areas(10.3, 18.0), set(), None),
    "lu_two_areas_far_above": (two_areas(18.0, 10.3), set(), None),
    "m1e_base": (pair_case("m1", 0.31, 0.21, 0.16, 1.1), {"M1.e"}, None),
    "m1e_base_swapped": (pair_case("m1", 0.31, 0.21, 0.16, 1.1, swapped=True), {"M1.e"}, None),
    "m1e_width_0p29": (pair_case("m1", 0.29, 0.21, 0.16, 1.1), set(), None),
    "m1e_space_0p23": (pair_case("m1", 0.31, 0.23, 0.16, 1.1), set(), None),
    "m1e_run_0p9": (pair_case("m1", 0.31, 0.21, 0.16, 0.9), set(), None),
    "m1e_wide_pair": (pair_case("m1", 0.5, 0.21, 0.31, 2.0), {"M1.e"}, DECK_WIDE_PAIR),
    "m1e_wide_pair_swapped": (pair_case("m1", 0.5, 0.21, 0.31, 2.0, swapped=True), {"M1.e"}, DECK_WIDE_PAIR),
    "m1e_margin_below": (neighbours(0.25, 0.3), set(), None),
    "m1e_margin_above": (neighbours(0.3, 0.25), set(), None),
    "m2e_base": (pair_case("m2", 0.40, 0.23, 0.20, 1.1), {"M2.e"}, None),
    "m2e_width_0p38": (pair_case("m2", 0.38, 0.23, 0.20, 1.1), set(), None),
    "m2e_space_0p25": (pair_case("m2", 0.40, 0.25, 0.20, 1.1), set(), None),
    "m2e_run_0p9": (pair_case("m2", 0.40, 0.23, 0.20, 0.9), set(), None),
    "m3e_base": (pair_case("m3", 0.40, 0.23, 0.20, 1.1), {"M3.e"}, None),
    "m4e_base": (pair_case("m4", 0.40, 0.23, 0.20, 1.1), {"M4.e"}, None),
    "m5e_base": (pair_case("m5", 0.40, 0.23, 0.20, 1.1), {"M5.e"}, None),
    "m1f_base": (pair_case("m1", 10.1, 0.59, 0.20, 10.1), {"M1.f"}, None),
    "m1f_width_9p9": (pair_case("m1", 9.9, 0.59, 0.20, 10.1), set(), None),
    "m1f_space_0p61": (pair_case("m1", 10.1, 0.61, 0.20, 10.1), set(), None),
    "m1f_run_9p9": (pair_case("m1", 10.1, 0.59, 0.20, 9.9), set(), None),
    "m1f_wide_pair": (pair_case("m1", 12.0, 0.59, 10.5, 12.0), {"M1.f"}, DECK_WIDE_PAIR),
    "m1f_wide_pair_swapped": (pair_case("m1", 12.0, 0.59, 10.5, 12.0, swapped=True), {"M1.f"}, DECK_WIDE_PAIR),
    "m2f_base": (pair_case("m2", 10.1, 0.59, 0.20, 10.1), {"M2.f"}, None),
    "m2f_width_9p9": (pair_case("m2", 9.9, 0.59, 0.20, 10.1), set(), None),
    "m2f_space_0p61": (pair_case("m2", 10.1, 0.61, 0.20, 10.1), set(), None),
    "m2f_run_9p9": (pair_case("m2", 10.1, 0.59, 0.20, 9.9), set(), None),
    "m3f_base": (pair_case("m3", 10.1, 0.59, 0.20, 10.1), {"M3.f"}, None),
    "m4f_base": (pair_case("m4", 10.1, 0.59, 0.20, 10.1), {"M4.f"}, None),
    "m5f_base": (pair_case("m5", 10.1, 0.59, 0.20, 10.1), {"M5.f"}, None),
    "tm2_base": (pair_case("tm2", 5.1, 4.9, 2.0, 51.0), {"TM2.bR"}, None),
    "tm2_width_4p9": (pair_case("tm2", 4.9, 4.9, 2.0, 51.0), set(), None),
    "tm2_space_5p1": (pair_case("tm2", 5.1, 5.1, 2.0, 51.0), set(), None),
    "tm2_run_49": (pair_case("tm2", 5.1, 4.9, 2.0, 49.0), set(), None),
    "tm2_under_ind": (pair_case("tm2", 5.1, 4.9, 2.0, 51.0, marker="ind"), set(), None),
    "tm2_wide_pair": (pair_case("tm2", 6.0, 4.9, 5.1, 51.0), {"TM2.bR"}, DECK_WIDE_PAIR),
    "tm2_wide_pair_swapped": (pair_case("tm2", 6.0, 4.9, 5.1, 51.0, swapped=True), {"TM2.bR"}, DECK_WIDE_PAIR),
}


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Every case in a cell of its own, and a top cell that holds them all on a grid for the deck."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cases")
    places = {}
    for index, (name, (draw, _, _)) in enumerate(CASES.items()):
        cell = layout.create_cell(name)
        draw(cell)
        offset = db.DVector(PITCH_UM * (index % COLUMNS), PITCH_UM * (index // COLUMNS))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
        places[name] = cell.dbbox().moved(offset).enlarged(1.0)
    path = tmp_path_factory.mktemp("latchup_space") / "cases.gds"
    layout.write(str(path))
    return str(path), places


def where_um(verdict):
    x, y = re.search(r"\((-?[\d.]+), (-?[\d.]+)\) um", verdict.where).groups()
    return float(x), float(y)


def flagged(path, name):
    _, verdicts = latchup_space.measure("ihp", path, name)
    return {v.rule for v in verdicts if v.faults}, {v.rule: v for v in verdicts}


@pytest.mark.parametrize("name", CASES)
def test_script_flags_exactly_the_planted_rules(planted, name):
    found, _ = flagged(planted[0], name)
    assert found == CASES[name][1]


def test_latchup_margin_just_inside(planted):
    verdict = flagged(planted[0], "lu_far_19p9")[1]["LU.b"]
    assert verdict.margin_um == pytest.approx(0.1, abs=0.002)
    assert where_um(verdict) == pytest.approx((19.9, 0.0), abs=0.005)


def test_latchup_distance_is_euclidean(planted):
    # far corner of the N+ square on the diagonal: 19.9 um from the tie's corner, so 0.1 um of margin
    verdict = flagged(planted[0], "lu_diagonal_far_19p9")[1]["LU.b"]
    assert verdict.margin_um == pytest.approx(0.1, abs=0.002)
    assert where_um(verdict) == pytest.approx((19.9 / math.sqrt(2),) * 2, abs=0.005)


def test_latchup_margin_just_beyond(planted):
    assert flagged(planted[0], "lu_far_20p1")[1]["LU.b"].margin_um == pytest.approx(-0.1, abs=0.002)
    assert flagged(planted[0], "lu_near_20p1")[1]["LU.b"].margin_um == pytest.approx(-0.4, abs=0.002)


@pytest.mark.parametrize("name, y_um", [("lu_two_areas_far_below", -5.0), ("lu_two_areas_far_above", 5.0)])
def test_latchup_margin_is_the_farthest_area(planted, name, y_um):
    verdict = flagged(planted[0], name)[1]["LU.b"]
    assert verdict.margin_um == pytest.approx(2.0, abs=0.002)
    assert where_um(verdict) == pytest.approx((18.0, y_um), abs=0.005)


@pytest.mark.parametrize("name", ["lu_two_ties_near_right", "lu_two_ties_near_left"])
def test_latchup_nearest_tie_counts(planted, name):
    verdict = flagged(planted[0], name)[1]["LU.b"]
    assert verdict.margin_um == pytest.approx(0.5, abs=0.002)


def test_latchup_without_nplus_says_so(planted):
    verdict = flagged(planted[0], "lu_no_nplus")[1]["LU.b"]
    assert verdict.margin_um is None and "nothing to judge" in verdict.detail


def test_latchup_without_a_tie_fails(planted):
    verdict = flagged(planted[0], "lu_no_tie")[1]["LU.b"]
    assert verdict.margin_um is None and "no substrate tie" in verdict.faults[0]


@pytest.mark.parametrize("name, rule, margin_um", [
    ("m1e_base", "M1.e", -0.01), ("m1e_space_0p23", "M1.e", 0.01), ("m1f_base", "M1.f", -0.01),
    ("m1f_space_0p61", "M1.f", 0.01), ("tm2_base", "TM2.bR", -0.1), ("tm2_space_5p1", "TM2.bR", 0.1)])
def test_space_margin(planted, name, rule, margin_um):
    assert flagged(planted[0], name)[1][rule].margin_um == pytest.approx(margin_um, abs=1e-6)


@pytest.mark.parametrize("name, y_um", [("m1e_margin_below", -0.125), ("m1e_margin_above", 0.435)])
def test_space_margin_is_the_nearer_neighbour(planted, name, y_um):
    verdict = flagged(planted[0], name)[1]["M1.e"]
    assert verdict.margin_um == pytest.approx(0.03, abs=1e-6)
    assert verdict.where == f"Metal1 (2.500, {y_um:.3f}) um"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(latchup_space.RuleError, match="no GDS"):
        latchup_space.measure("ihp", str(tmp_path / "absent.gds"))
    assert latchup_space.main(["ihp", str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(latchup_space.RuleError):
        latchup_space.measure("ihp", str(path))
    assert latchup_space.main(["ihp", str(path)]) == 1


def test_missing_cell_fails(planted):
    with pytest.raises(latchup_space.RuleError, match="no cell"):
        latchup_space.measure("ihp", planted[0], "other_cell")


def test_several_top_cells_need_a_name(planted, tmp_path):
    layout = db.Layout()
    layout.read(planted[0])
    layout.create_cell("second_top")
    path = str(tmp_path / "two_tops.gds")
    layout.write(path)
    with pytest.raises(latchup_space.RuleError, match="2 top cells"):
        latchup_space.measure("ihp", path)


def test_unknown_kit_fails(planted):
    assert latchup_space.main(["nokit", planted[0], "m1e_base"]) == 1


def test_kit_without_a_rule_table_is_refused(planted, capsys):
    assert latchup_space.main(["sky130", planted[0], "m1e_base"]) == 1
    assert "has no RULE_SCRIPT table" in capsys.readouterr().out


def test_command_line_fails_on_a_violation(planted, capsys):
    assert latchup_space.main(["ihp", planted[0], "m1e_base"]) == 1
    out = capsys.readouterr().out
    assert "FAIL m1e_base M1.e: Metal1 space 0.210 um" in out
    assert "m1e_base M1.e: least margin -0.010 um at Metal1 (" in out


def test_command_line_passes_and_prints_every_rule(planted, capsys):
    assert latchup_space.main(["ihp", planted[0], "lu_far_19p9"]) == 0
    out = capsys.readouterr().out
    for rule in RULES:
        assert f"lu_far_19p9 {rule}: " in out
    assert "PASS lu_far_19p9" in out


@pytest.fixture(scope="module")
def deck_flags(planted, tmp_path_factory):
    """The rules that the kit's own deck flags in each case, from one flat run over every case."""
    path, places = planted
    run_dir = tmp_path_factory.mktemp("deck")
    deck = TABLE["deck"]
    command = [sys.executable, deck["runner"], f"--path={path}", "--topcell=cases", f"--run_dir={run_dir}",
               "--run_mode=flat", "--mp=1"] + [f"--table={table}" for table in deck["tables"]]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    reports = glob.glob(str(run_dir / "*.lyrdb"))
    assert result.returncode in (0, 1) and len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    assert "completed in" in result.stdout, result.stdout[-2000:]
    report = rdb.ReportDatabase("")
    report.load(reports[0])
    found = {name: set() for name in CASES}
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        if rule not in RULES:
            continue
        for value in item.each_value():
            if value.is_edge_pair():
                centre = value.edge_pair().bbox().center()
            elif value.is_polygon():
                centre = value.polygon().bbox().center()
            elif value.is_edge():
                centre = value.edge().bbox().center()
            else:
                centre = value.box().center()
            owners = [name for name, place in places.items() if place.contains(centre)]
            assert len(owners) == 1, (rule, str(value))
            found[owners[0]].add(rule)
    return found


@pytest.mark.parametrize("name", CASES)
def test_deck_flags_what_the_script_flags(deck_flags, planted, request, name):
    miss = CASES[name][2]
    if miss:
        listed_miss(request, *miss)
    assert deck_flags[name] == flagged(planted[0], name)[0]
