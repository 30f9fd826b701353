"""The SKY130 spiral bench's netlist (hayfet.measure.spiral_swap): it differs from signoff's extracted netlist only
at the spiral, and no capacitance is counted twice. The extracted netlist is signoff's, from a run of
signoff/prims_sky130.toml on 2026-12-23 (tests/fixtures/sky130_spiral_extracted.spice)."""

import os

import pytest

from hayfet import kits, spiral_model
from hayfet.measure import spiral_bench, spiral_swap

FIXTURE = os.path.join(os.path.dirname(__file__), "fixtures", "sky130_spiral_extracted.spice")
STAND_IN = "sky130_fd_pr__res_generic_m5"


def extracted():
    with open(FIXTURE) as f:
        return f.read()


def test_differs_only_at_the_spiral():
    before = extracted()
    after, nodes, removed_f = spiral_swap.swap(before, "spiral", STAND_IN, "spiral_model_tt")
    gone, added = spiral_swap.differences(before, after)
    # Gone: the stand-in and Magic's two capacitors of the spiral nets to the substrate; added: the model's instance.
    assert gone == ["Cw0 LA untied_substrate 6.9558e-16", "Cw1 LB untied_substrate 1.3237e-13",
                    "R0 LB LA sky130_fd_pr__res_generic_m5 w=8 l=4"]
    assert added == ["XR0_model LA LB 0 spiral_model_tt"]
    assert nodes == ("LA", "LB")
    # The two removed capacitors: 0.69558 + 132.37 fF (a hand calculation).
    assert removed_f == pytest.approx(133.06558e-15)


def test_no_capacitance_counted_twice():
    after, _, _ = spiral_swap.swap(extracted(), "spiral", STAND_IN, "spiral_model_tt")
    for line in after.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            assert not ({words[1], words[2]} & {"LA", "LB"}), line


def test_removed_capacitance_near_the_models_oxide_capacitance():
    """A second method for the model's Cox: Magic's capacitance of the coil, which the swap removes (within 10 %)."""
    kit = kits.load("sky130")
    record = spiral_model.spiral_record(kit, 3, 8.0, 2.0, 150.0)
    _, _, removed_f = spiral_swap.swap(extracted(), "spiral", STAND_IN, "spiral_model_tt")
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
    text = extracted().replace("6.9558e-16", "lots")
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
