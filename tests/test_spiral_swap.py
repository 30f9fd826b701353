import os
import shutil
import subprocess

import pytest

from hayfet import kits, spiral_model
from hayfet.measure import spiral_bench, spiral_swap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "sky130_spiral_magic_form.spice")
STAND_IN = "sky130_fd_pr__res_generic_m5"


def extracted():
    with open(CASE) as f:
        return f.read()


@pytest.fixture(scope="module")
def magic_netlist(tmp_path_factory):
    """signoff's extraction of the built spiral instance, made now (a second or so)."""
    assert shutil.which("signoff"), "signoff is not on PATH: the spiral cannot be extracted"
    assert os.path.isfile(os.path.join(ROOT, "build", "sky130", "spiral.gds")), "run make all first"
    out = tmp_path_factory.mktemp("extracted")
    # --out as well as --to: its default is the configuration's own run folder, which extract empties
    done = subprocess.run(["signoff", "extract", "signoff/prims_sky130.toml", "spiral", "--out", str(out / "run"),
                           "--to", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    path = out / "spiral.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def test_differs_only_at_the_spiral():
    before = extracted()
    after, nodes, removed_f = spiral_swap.swap(before, "spiral", STAND_IN, "spiral_model_tt")
    gone, added = spiral_swap.differences(before, after)
    # Gone: the stand-in and Magic's two capacitors of the spiral nets to the substrate; added: the model's instance.
    assert gone == ["Cw0 LA untied_substrate 1.0e-15", "Cw1 LB untied_substrate 1.32e-13",
                    "R0 LB LA sky130_fd_pr__res_generic_m5 w=8 l=4"]
    assert added == ["XR0_model LA LB 0 spiral_model_tt"]
    assert nodes == ("LA", "LB")
    # the two removed capacitors, 1.0 + 132 fF
    assert removed_f == pytest.approx(133.0e-15)


def no_capacitance_on_the_coil(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            assert not ({words[1], words[2]} & {"LA", "LB"}), line


def test_no_capacitance_counted_twice():
    after, _, _ = spiral_swap.swap(extracted(), "spiral", STAND_IN, "spiral_model_tt")
    no_capacitance_on_the_coil(after)


def test_extracted_netlist_differs_only_at_the_spiral(magic_netlist):
    after, nodes, removed_f = spiral_swap.swap(magic_netlist, "spiral", STAND_IN, "spiral_model_tt")
    gone, added = spiral_swap.differences(magic_netlist, after)
    assert nodes == ("LA", "LB")
    assert added == ["XR0_model LA LB 0 spiral_model_tt"]
    assert [l.split()[0][0] for l in gone] == ["C", "C", "R"]
    assert removed_f > 0
    no_capacitance_on_the_coil(after)


def test_removed_capacitance_near_the_models_oxide_capacitance(magic_netlist):
    """A second method for the model's Cox: Magic's capacitance of the coil, which the swap removes (within 10 %)."""
    kit = kits.load("sky130")
    record = spiral_model.spiral_record(kit, 3, 8.0, 2.0, 150.0)
    _, _, removed_f = spiral_swap.swap(magic_netlist, "spiral", STAND_IN, "spiral_model_tt")
    assert spiral_model.capacitances(kit, record, "tt")["cox_ff"] == pytest.approx(removed_f * 1e15, rel=0.10)


def test_no_stand_in_fails():
    text = extracted().replace(STAND_IN, "sky130_fd_pr__res_generic_m4")
    with pytest.raises(spiral_swap.SwapError, match="0 stand-ins"):
        spiral_swap.swap(text, "spiral", STAND_IN, "m")


def test_two_stand_ins_fail():
    text = extracted().replace("R0 LB LA", "R0 LB LA sky130_fd_pr__res_generic_m5 w=8 l=4\nR1 LB LA", 1)
    with pytest.raises(spiral_swap.SwapError, match="2 stand-ins"):
        spiral_swap.swap(text, "spiral", STAND_IN, "m")


def test_missing_cell_fails():
    with pytest.raises(spiral_swap.SwapError, match="no .subckt other"):
        spiral_swap.swap(extracted(), "other", STAND_IN, "m")


def test_garbled_capacitor_value_fails():
    text = extracted().replace("1.0e-15", "lots")
    with pytest.raises(spiral_swap.SwapError, match="not a SPICE value"):
        spiral_swap.swap(text, "spiral", STAND_IN, "m")


def test_bench_output_missing_a_figure_fails():
    with pytest.raises(RuntimeError, match="no q"):
        spiral_bench.parse("l_nh = 2.1\nr_ohm = 9.0\n")


def test_bench_output_read():
    assert spiral_bench.parse("l_nh = 2.1\nr_ohm = 9.5\nq = 5.58\n") == {"l_nh": 2.1, "r_ohm": 9.5, "q": 5.58}


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    record = os.path.join(os.path.dirname(os.path.dirname(__file__)), "build", "sky130", "spiral.json")
    assert spiral_bench.main(["sky130", record]) == 1
