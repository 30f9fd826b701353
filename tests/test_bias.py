import json
import math
import subprocess
from pathlib import Path

import pytest

from hayfet import kits
from hayfet.lna import bias as reference
from hayfet.lna import design, devices, sizing

ROOT = Path(__file__).resolve().parents[1]


def built_sizes(kit):
    path = ROOT / "build" / kit.NAME / "lna_sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make all first")
    return json.loads(path.read_text())


def test_mb1_has_m1s_gate_and_body_voltages(kit):
    s = built_sizes(kit)
    b = s["bias"]
    m1 = devices.device(kit, "nmos", "tt", "vdd", s["gm_id1"], b["vs1_v"])
    mb1 = devices.device_holding(kit, "nmos", "tt", "bias", "vgs_v", m1["vgs_v"], vsb_v=b["vs1_v"])
    # Rsb drops at the reference's current what Ls and the source drop at M1's
    i_pair = b["iref1_a"] * (1 + design.BIAS["cg_sink"])
    assert b["rsb_ohm"] * i_pair == pytest.approx(b["vs1_v"], rel=1e-9)
    assert b["vg1_v"] == pytest.approx(b["vs1_v"] + m1["vgs_v"], abs=1e-6)
    assert b["wb1_um"] == pytest.approx(b["iref1_a"] / mb1["id_a_per_um"], rel=1e-6)


def test_m1_to_mb1_takes_both_drain_voltages(kit):
    # at one VGS and VSB the density at 0.7 VDD is below that at VDD, so Mb1 is wider than W1 / cg_n
    s = built_sizes(kit)
    b = s["bias"]
    assert 0.5 < b["density_ratio"] < 1.0
    assert s["w1_um"] / b["wb1_um"] == pytest.approx(design.BIAS["cg_n"] * b["density_ratio"], rel=1e-3)


def test_rgm_from_the_run_near_the_tables_estimate(kit):
    # the run of the reference sets Rgm; the tables' estimate, which reads the twin at its own VSB, must be near
    b = built_sizes(kit)["bias"]
    assert abs(b["rgm_ohm"] / b["rgm_tables_ohm"] - 1) < 0.15


def test_source_drop_holds_the_port_across_ls(kit):
    s = built_sizes(kit)
    s["spirals"]["ls"] = sizing.spiral_of(kit, s["spirals"]["ls"]["d_um"])
    r_ls = reference.spiral_model.model(kit, s["spirals"]["ls"], "tt")["r_dc_ohm"]
    expected = 1e-3 * r_ls * design.RS_OHM / (r_ls + design.RS_OHM)
    assert reference.source_drop_v(kit, s, "tt", 1e-3) == pytest.approx(expected, rel=1e-12)


def test_cell_deck_holds_the_reference_alone(kit):
    s = built_sizes(kit)
    leaf = dict(sizing.leaf_sizes(kit, s), vg1_guess_v=0.6)
    deck = reference.cell_deck(kit, leaf, "ss_hot", leaf["rgm.l_um"])
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    names = {line.split()[0].lower().lstrip("x").lstrip("m") if line[:2].lower() == "xm" else
             line.split()[0].lower().lstrip("xr") for line in lines if line[:1] in "XxRr"}
    expected = {"p1", "p2", "t", "b1", "sk", "cl", "sh", "gm0", "gm1"}
    expected |= {f"sb{n}_{k}" for n in (1, 2) for k in range(kit.LNA_RSB["parallel"])}
    assert names == expected
    assert ".temp 85" in lines
    assert sum(n.startswith("gm") for n in names) == design.BIAS["rgm_parallel"]


def test_garbled_run_fails(kit, tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "vg1_v = 0.6\nvs1_v = 0.02\n"
        stderr = ""
    monkeypatch.setattr(reference.subprocess, "run", lambda *a, **k: Done())
    s = built_sizes(kit)
    leaf = dict(sizing.leaf_sizes(kit, s), vg1_guess_v=0.6)
    with pytest.raises(devices.SizingError, match="printed no vd1_v, idd_a"):
        reference.run_cell(kit, leaf, "tt", leaf["rgm.l_um"], str(tmp_path))


def test_failed_run_fails(kit, tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = "Error: no such model\n"
        stderr = ""
    monkeypatch.setattr(reference.subprocess, "run", lambda *a, **k: Done())
    s = built_sizes(kit)
    leaf = dict(sizing.leaf_sizes(kit, s), vg1_guess_v=0.6)
    with pytest.raises(devices.SizingError, match="run failed at tt"):
        reference.run_cell(kit, leaf, "tt", leaf["rgm.l_um"], str(tmp_path))


def test_wake_chains_by_hand(kit):
    s = built_sizes(kit)
    w = s["wake_ns"]
    x = design.WAKE_BUDGET_NS["time_constants_x"]
    assert w["cg_ns"] == pytest.approx(w["start_cg_ns"] + w["slew_cg_ns"] + x * w["tau_cg_ns"])
    assert w["cs_ns"] == pytest.approx(w["start_cs_ns"] + w["slew_cs_ns"] + x * w["tau_cs_ns"])
    assert w["total_ns"] == max(w["cg_ns"], w["cs_ns"])
    # g1's slew: Cg1 and Cgs1 charged to vg1 by the CG mirror's whole current
    b = s["bias"]
    c_g1 = s["cg1_f"] + s["m1_tt"]["cgs_f_per_um"] * s["w1_um"]
    i_pair = b["iref1_a"] * (1 + design.BIAS["cg_sink"])
    assert w["slew_cg_ns"] == pytest.approx(c_g1 * b["vg1_v"] / i_pair * 1e9)


# drawn gate resistance

def test_sky130_fingers_by_hand():
    kit = kits.load("sky130")
    # 60 fingers of 2 um at 0.15 um: 48.2 x 2 / (12 x 0.15) = 53.56 ohm of poly a finger, and (145 + 9.3) / 2 at
    # its two ends
    assert sizing.finger_gate_ohm(kit, 120.0, 0.15, 60) == pytest.approx((53.556 + 77.15) / 60, rel=1e-3)


def test_ihp_units_by_hand():
    kit = kits.load("ihp")
    # seven units of 9 fingers: rgo 40 ohm each, rshg 3 ohm over 2 um / 0.13 um / 9 fingers
    assert sizing.finger_gate_ohm(kit, 126.0, 0.13, 63, 7) == pytest.approx((40 + 3 * 2 / (0.13 * 9)) / 7)


def test_ihp_units_against_the_rf_model(tmp_path):
    # the RF model's gate input at 4.05 GHz, less the same device in its default mode, against the estimate
    kit = kits.load("ihp")
    models = kits.kit_file(kit.PDK, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    deck = [
        "* gate resistance of seven units of nine fingers",
        f".lib {models} mos_tt",
        "Xrf d g 0 0 sg13_lv_nmos w=18u l=0.13u ng=9 m=7 rfmode=1",
        "Xplain d2 g2 0 0 sg13_lv_nmos w=18u l=0.13u ng=9 m=7 rfmode=0",
        "vd d 0 1.2", "vd2 d2 0 1.2", "vg g 0 dc 0.56 ac 1", "vg2 g2 0 dc 0.56 ac 1",
        ".control", "ac lin 1 4.05e9 4.05e9", "let r_rf = real(1 / (-i(vg)))", "let r_plain = real(1 / (-i(vg2)))",
        "print r_rf r_plain", ".endc", ".end"]
    (tmp_path / "rg.spice").write_text("\n".join(deck) + "\n")
    with open(kits.kit_file(kit.PDK, *kit.CHARACTERISATION["init"])) as f:
        (tmp_path / ".spiceinit").write_text(f.read())
    env = dict(__import__("os").environ, OMP_NUM_THREADS="1", PDK_ROOT=kits.pdk_root(), PDK=kit.PDK)
    done = subprocess.run(["ngspice", "-b", "rg.spice"], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=120)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("r_"))
    assert set(values) == {"r_rf", "r_plain"}, done.stdout[-2000:]
    extra = float(values["r_rf"]) - float(values["r_plain"])
    estimate = sizing.finger_gate_ohm(kit, 126.0, 0.13, 63, 7)
    assert abs(extra / estimate - 1) < 0.1, f"RF model {extra:.3f} ohm, estimate {estimate:.3f} ohm"


@pytest.mark.parametrize("fingers, units, unit_fingers", [(63, 7, 9), (49, 5, 10), (10, 1, 10), (11, 2, 6)])
def test_ihp_signal_path_in_units(fingers, units, unit_fingers):
    kit = kits.load("ihp")
    s = built_sizes(kit)
    s = dict(s, w1_um=fingers * design.FINGER_W_UM)
    leaf = sizing.leaf_sizes(kit, s)
    assert (leaf["m1.units"], leaf["m1.unit_fingers"]) == (units, unit_fingers)
    assert leaf["m1.fingers"] == units * unit_fingers
    assert leaf["m1.unit_w_um"] * units == pytest.approx(leaf["m1.w_um"])


def test_sky130_signal_path_is_one_device():
    kit = kits.load("sky130")
    leaf = sizing.leaf_sizes(kit, built_sizes(kit))
    assert leaf["m1.units"] == 1 and leaf["m1.unit_fingers"] == leaf["m1.fingers"]


def test_rld1_left_out_where_the_design_has_none(kit):
    s = dict(built_sizes(kit), rld1_ohm=None)
    assert sizing.leaf_sizes(kit, s)["rld1.ignore"] == "true"
    s = dict(s, rld1_ohm=1500.0)
    leaf = sizing.leaf_sizes(kit, s)
    assert leaf["rld1.ignore"] == "false"
    assert leaf["rld1.ohm"] == 1500.0


# table look-ups between drain voltages

def test_drain_voltage_interpolated_between_rows(kit):
    vdd = kit.VDD_V
    half = devices.device(kit, "nmos", "tt", "half", 10.0)
    bias_row = devices.device(kit, "nmos", "tt", "bias", 10.0)
    between = devices.device(kit, "nmos", "tt", 0.6 * vdd, 10.0)
    for key in ("id_a_per_um", "gm_s_per_um", "cgs_f_per_um"):
        assert between[key] == pytest.approx((half[key] + bias_row[key]) / 2, rel=1e-9)
    assert devices.device(kit, "nmos", "tt", 0.7 * vdd, 10.0)["id_a_per_um"] == pytest.approx(
        bias_row["id_a_per_um"], rel=1e-9)


def test_drain_voltage_below_the_rows_takes_the_lowest(kit):
    low = devices.device(kit, "nmos", "tt", 0.1, 10.0)
    assert low["id_a_per_um"] == devices.device(kit, "nmos", "tt", "half", 10.0)["id_a_per_um"]


# model lines of a corner

def test_sky130_corner_files():
    kit = kits.load("sky130")
    text = "\n".join(kit.corner_model_lines("ss", "high", "high"))
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "parameters_res_nom" not in text
    with pytest.raises(kits.KitError, match="no section nokit"):
        kit.corner_model_lines("nokit", "typ", "typ")


def test_ihp_corner_sections():
    lines = kits.load("ihp").corner_model_lines("ff", "low", "low")
    assert [line.split()[-1] for line in lines] == ["mos_ff", "res_bcs", "cap_bcs"]


def test_gate_resistance_counted_by_the_tenth_rule(kit):
    s = built_sizes(kit)
    rg = sizing.gate_resistance(kit, s)
    for name in ("m1", "m3"):
        counted = kit.GATE_RES["kind"] == "unit" or rg[name]["drawn_ohm"] > rg[name]["seen_ohm"] / 10
        assert rg[name]["counted_ohm"] == (rg[name]["drawn_ohm"] if counted else 0.0)
    assert math.isclose(rg["m1"]["seen_ohm"], 1 / (2 * math.pi * design.F_CENTRE_HZ * s["cg1_f"]), rel_tol=1e-9)


def test_every_finger_on_the_generators_grid(kit):
    leaf = sizing.leaf_sizes(kit, built_sizes(kit))
    grid = kit.GENERATOR_GRID_UM
    for key, fingers in leaf.items():
        if key.endswith(".fingers"):
            finger_um = leaf[key.replace(".fingers", ".w_um")] / fingers
            assert abs(finger_um / grid - round(finger_um / grid)) < 1e-6, (key, finger_um)
