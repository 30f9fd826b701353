import re
import tomllib
from pathlib import Path

import pytest

from hayfet import kits
from hayfet.checks import rings
from hayfet.prims import cascode, guard_ring, rf_mos

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "sweep_sizes.toml").read_text())["case"]
DRAWN = [case for case in CASES if case["expect"] == "drawn"]
REFUSED = [case for case in CASES if case["expect"] == "refused"]


def case_id(case):
    return "-".join([case["kit"], case["prim"]] + [str(value) for value in case["sizes"].values()])


def draw_case(case, build_dir):
    kit = kits.load(case["kit"])
    sizes = case["sizes"]
    if case["prim"] == "rf_mos":
        return rf_mos.rf_mos(kit, sizes["kind"], sizes["w_um"], sizes["l_um"], sizes["fingers"], build_dir)
    if case["prim"] == "cascode":
        return cascode.cascode(kit, sizes["w_um"], sizes["l_um"], sizes["fingers"], build_dir)
    if case["prim"] == "guard_ring":
        return guard_ring.guard_ring(kit, sizes["inner_w_um"], sizes["inner_h_um"], sizes["kind"])
    raise ValueError(f"no primitive {case['prim']!r}")


def test_case_file_is_whole():
    """Every case names its kit, primitive, sizes and one outcome, with the instance or message that goes with it."""
    assert len(CASES) == 18
    for case in CASES:
        assert case["kit"] in kits.names(), case
        assert case["prim"] in ("rf_mos", "cascode", "guard_ring"), case
        assert case["sizes"], case
        assert case["expect"] in ("drawn", "refused"), case
        assert ("instance" in case) == (case["expect"] == "drawn"), case
        assert ("message" in case) == (case["expect"] == "refused"), case


def test_unknown_primitive_fails(tmp_path):
    with pytest.raises(ValueError, match="no primitive"):
        draw_case({"kit": "sky130", "prim": "mirror", "sizes": {}}, str(tmp_path))


@pytest.mark.parametrize("case", DRAWN, ids=case_id)
def test_drawn(case, tmp_path):
    """The primitive draws the case, and its ring passes the ring check that stands in for a lone ring's LVS."""
    layout, cell, text = draw_case(case, str(tmp_path))
    assert text.startswith(".subckt ")
    assert rings.check_cell(kits.load(case["kit"]), layout, cell, ["B"]) == []


@pytest.mark.parametrize("case", REFUSED, ids=case_id)
def test_refused(case, tmp_path):
    error = guard_ring.SizeError if case["prim"] == "guard_ring" else rf_mos.SizeError
    with pytest.raises(error, match=re.escape(case["message"])):
        draw_case(case, str(tmp_path))


@pytest.mark.parametrize("case", DRAWN, ids=case_id)
def test_held_by_signoff(case):
    """A drawn case's instance is a cell of the kit's prims configuration, drawn by the same primitive and kind."""
    config = tomllib.loads((ROOT / "signoff" / f"prims_{case['kit']}.toml").read_text())
    assert case["instance"] in config["library"]["cells"]
    instance = kits.load(case["kit"]).INSTANCES[case["instance"]]
    assert instance["prim"] == case["prim"]
    assert instance.get("kind") == case["sizes"].get("kind")
