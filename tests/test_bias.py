import json
import math
import re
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


def finished(kit):
    """The built design with its spirals' full records, as the sizing holds it."""
    s = built_sizes(kit)
    s["spirals"] = {k: sizing.spiral_of(kit, v["d_um"], v["turns"]) for k, v in s["spirals"].items()}
    return s


def built_leaf(kit):
    s = finished(kit)
    return s, sizing.bias_leaf(kit, s)


def mos_names(lines):
    """The MOS instances of a deck by their own names: Xmp1 (SKY130) and XMmp1 (IHP) are both mp1."""
    names = {}
    for line in lines:
        name = line.split()[0].lower() if line.strip() else ""
        name = name[1:] if name.startswith("x") else name
        name = name[1:] if name.startswith("mm") else name
        if name.startswith("m") and any(kind in line for kind in ("nmos", "pmos", "nfet", "pfet")):
            names[name] = line
    return names


def test_bias_deck_holds_both_references_and_a_unit_of_each_signal_device(kit):
    s, leaf = built_leaf(kit)
    deck = reference.bias_deck(kit, s, leaf, reference.corner_condition(kit, "ss_hot"), leaf["rgm.l_um"],
                               leaf["rvr.l_um"])
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    mos = mos_names(lines)
    assert set(mos) - {"mpx"} == {"mp1", "mp2", "mt", "mb1", "msk", "mcl", "mst1", "msn1", "msi1", "mp3", "mp4", "mp5",
                                  "mb2", "ma", "mst2", "msn2", "msi2", "msi2b", "m1u", "m3u", "m2u"}
    # Mpx on the beta multiplier's mirror gate, into Mb2's drain, where the design has it
    assert ("mpx" in mos) == (s["px_fingers"] > 0)
    if s["px_fingers"]:
        assert mos["mpx"].split()[1:4] == ["vp2", "vp1", "vdd"]
        assert int(re.search(r"\b(?:nf|ng)=(\d+)", mos["mpx"])[1]) == s["px_fingers"] == leaf["mpx.fingers"]
    assert ".temp 85" in lines
    assert f"Vdd vdd 0 {0.9 * kit.VDD_V:.6g}" in lines
    # one unit of M1 behind its ammeter, on its share of the source resistance
    fingers = re.search(r"\b(?:nf|ng)=(\d+)", mos["m1u"])
    assert int(fingers[1]) == leaf["m1.unit_fingers"]
    assert mos["m1u"].split()[1:4] == ["d1u", "g1", "s1u"]
    # M3's unit on VDD, M2's on vb2 below it
    assert mos["m3u"].split()[1:4] == ["d3u", "vdd", "xu"] and mos["m2u"].split()[1:4] == ["xu", "vb2", "0"]
    assert sum(line.lower().startswith("xrgm") for line in lines) == design.BIAS["rgm_parallel"]


def test_bias_deck_at_a_crossing(kit):
    s, leaf = built_leaf(kit)
    cond = reference.condition(kit, "ss", -40.0, "low", 1.1)
    lines = reference.bias_deck(kit, s, leaf, cond, leaf["rgm.l_um"], leaf["rvr.l_um"]).splitlines()
    assert ".temp -40" in lines and f"Vdd vdd 0 {1.1 * kit.VDD_V:.6g}" in lines
    assert "\n".join(kit.corner_model_lines("ss", "low", "low")) in "\n".join(lines)
    # Ls's resistance at the low corner and -40 C, with the port across it
    r = reference.spiral_model.resistance_parts(kit, s["spirals"]["ls"], "ff_cold", temp_c=-40.0)["total"]
    source = [line for line in lines if line.startswith("Rs1u")][0]
    assert float(source.split()[3]) == pytest.approx(leaf["m1.units"] / (1 / r + 1 / design.RS_OHM), rel=1e-5)


@pytest.mark.parametrize("corner", devices.CORNERS)
def test_source_resistance_at_a_condition_is_the_spiral_models(kit, corner):
    s = finished(kit)
    model = reference.spiral_model.model(kit, s["spirals"]["ls"], corner)["r_dc_ohm"]
    assert reference.ls_dc_ohm(kit, s, reference.corner_condition(kit, corner)) == pytest.approx(model, rel=1e-9)


def test_mb2_drawn_in_m2s_fingers(kit):
    s, leaf = built_leaf(kit)
    m2_finger = leaf["m2.unit_w_um"] / leaf["m2.unit_fingers"]
    assert leaf["mb2.w_um"] / leaf["mb2.fingers"] == pytest.approx(m2_finger, abs=1e-9)
    assert s["bias"]["m2_mb2"] == leaf["m2.fingers"] / leaf["mb2.fingers"]
    assert abs(leaf["m2.fingers"] / leaf["mb2.fingers"] / design.BIAS["cs_n"] - 1) < 0.5


@pytest.mark.parametrize("fingers, expected", [(66, 2), (63, 2), (59, 1), (20, 1), (101, 3)])
def test_mb2_fingers_by_hand(fingers, expected, monkeypatch):
    # M2's fingers over cs_n, rounded, at least one
    kit = kits.load("sky130")
    monkeypatch.setitem(design.BIAS, "cs_n", 40.0)
    assert reference.m2_fingers(kit, fingers * design.FINGER_W_UM)[2] == expected


def fake_run(stdout, returncode=0):
    class Done:
        pass
    done = Done()
    done.returncode, done.stdout, done.stderr = returncode, stdout, ""
    return lambda *a, **k: done


def test_garbled_run_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(reference.subprocess, "run", fake_run("vg1_v = 0.6\nvs1_v = 0.02\n"))
    s, leaf = built_leaf(kit)
    with pytest.raises(devices.SizingError, match="printed no vd1_v, vb2_v"):
        reference.run_bias(kit, s, leaf, reference.corner_condition(kit, "tt"), str(tmp_path))


def test_failed_run_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(reference.subprocess, "run", fake_run("Error: no such model\n", 1))
    s, leaf = built_leaf(kit)
    with pytest.raises(devices.SizingError, match="run failed at tt"):
        reference.run_bias(kit, s, leaf, reference.corner_condition(kit, "tt"), str(tmp_path))


# the secant of Rgm's and Rvr's lengths

def test_secant_finds_a_root():
    assert reference.secant(lambda x: x - 3.0, 1.0, 2.0, 1e-9, 10, 0.1, "x") == pytest.approx(3.0)


def test_secant_just_past_its_tolerance_fails():
    # a step function never comes within the tolerance: the secant stalls and says so
    with pytest.raises(devices.SizingError, match="no length within tolerance"):
        reference.secant(lambda x: 1e-3 if x > 2.5 else -1e-3, 2.0, 3.0, 0.999e-3, 10, 0.1, "step")


def test_secant_held_at_its_least():
    seen = []

    def error(x):
        seen.append(x)
        return x + 5.0
    with pytest.raises(devices.SizingError):
        reference.secant(error, 2.0, 1.0, 1e-6, 5, 0.5, "negative root")
    assert min(seen) == 0.5


# Mpx's fingers

@pytest.mark.parametrize("least", [1, 2, 7, 19, 20])
def test_least_integer_of_a_v(least):
    calls = []

    def f(x):
        calls.append(x)
        return abs(x - least) + 0.01 * x
    assert reference.least_integer(f, 1, 20) == least
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("values", [(3.0, 2.0, 1.0, 1.5), (1.5, 1.0, 2.0, 3.0)])
def test_least_integer_unequal_neighbours_in_both_orders(values):
    assert reference.least_integer(lambda x: values[x], 0, 3) == values.index(min(values))


def test_least_integer_just_past_a_plateau():
    # the least lies one step beyond a point that is only 1e-9 higher
    values = [5.0, 4.0, 3.0, 2.0 + 1e-9, 2.0, 3.0, 4.0]
    assert reference.least_integer(lambda x: values[x], 0, 6) == 4


def test_least_integer_of_an_empty_range_fails():
    with pytest.raises(devices.SizingError, match="no integer between 5 and 3"):
        reference.least_integer(lambda x: x, 5, 3)


def test_px_fingers_max_by_hand(kit, monkeypatch):
    s = finished(kit)
    b = reference.references(kit, dict(s, px_fingers=0))
    per_finger = b["iref1_a"] * (1 + design.BIAS["cg_sink"]) / b["cg_fingers"]
    assert b["i_cg_finger_a"] == pytest.approx(per_finger, rel=1e-12)
    monkeypatch.setitem(design.BIAS, "px_share_max", 0.5)
    most = reference.px_fingers_max(kit, s)
    assert most * per_finger <= 0.5 * b["iref2_a"] < (most + 1) * per_finger


@pytest.mark.parametrize("px, ignore", [(0, "true"), (1, "false"), (5, "false")])
def test_mpx_left_out_with_no_fingers(kit, px, ignore):
    s = finished(kit)
    s = dict(s, px_fingers=px, bias=reference.references(kit, dict(s, px_fingers=px)))
    leaf = sizing.bias_leaf(kit, s)
    assert leaf["mpx.ignore"] == ignore and leaf["mpx.fingers"] == max(1, px)
    lines = reference.bias_deck(kit, s, leaf, reference.corner_condition(kit, "tt"), leaf["rgm.l_um"],
                                leaf["rvr.l_um"]).splitlines()
    assert ("mpx" in mos_names(lines)) == (px > 0)


def test_mpx_in_the_cg_mirrors_fingers(kit):
    s, leaf = built_leaf(kit)
    assert leaf["mpx.l_um"] == leaf["mp_cg.l_um"]
    assert leaf["mpx.w_um"] / leaf["mpx.fingers"] == pytest.approx(leaf["mp_cg.w_um"] / leaf["mp_cg.fingers"])
    assert s["bias"]["cg_fingers"] == leaf["mp_cg.fingers"]
    # the tables' share, by Mpx's fingers of the mirror's current
    i_pair = s["bias"]["iref1_a"] * (1 + design.BIAS["cg_sink"])
    assert s["bias"]["i_px_a"] == pytest.approx(i_pair * s["px_fingers"] / leaf["mp_cg.fingers"], rel=1e-9)


def test_px_fingers_no_worse_than_either_neighbour(kit, tmp_path):
    # the built count against one finger fewer and one more, Rvr trimmed at each as the sizing does; within what the
    # trim's tolerance leaves open in M2's current (either way)
    s = finished(kit)
    worst = {}
    for px in (s["px_fingers"] - 1, s["px_fingers"] + 1):
        if px < 0:
            continue
        record = sizing.cs_reference(kit, s, px, s["bias"]["rgm_ohm"], str(tmp_path / str(px)))
        assert record["px_fingers"] == px and s["px_fingers"] != px
        worst[px] = reference.worst_with_mismatch_a(kit, record["supply_conditions"])
    assert worst
    built = s["supply_conditions"]
    slack = 2 * reference.RVR_TOLERANCE * max(run["i2_a"] for run in built["conditions"].values())
    for px, value in worst.items():
        assert value >= reference.worst_with_mismatch_a(kit, built) - slack, px


def supply_record(kit, currents):
    """A supply record with currents (A) at the conditions in design.SUPPLY_CONDITIONS' order."""
    names = [reference.condition(kit, *spec)["name"] for spec in design.SUPPLY_CONDITIONS]
    return {"conditions": {name: {"idd_a": i, "i1_a": 2e-3, "i2_a": 6e-3} for name, i in zip(names, currents)}}


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_allowance_at_the_locked_corners_only(kit, reverse):
    # a locked corner at 9.2 mA outweighs a crossing at 9.9 mA with 0.9 mA of mismatch added, in either order
    corners, crossings = len(design.SUPPLY_CORNERS), len(design.SUPPLY_CONDITIONS) - len(design.SUPPLY_CORNERS)
    currents = [9.2e-3] + [5e-3] * (corners - 1) + [9.9e-3] + [5e-3] * (crossings - 1)
    if reverse:
        currents = currents[:corners][::-1] + currents[corners:][::-1]
    allowance = design.MISMATCH_IDD_MA * 1e-3
    assert reference.worst_with_mismatch_a(kit, supply_record(kit, currents)) == pytest.approx(9.2e-3 + allowance)


def test_crossing_just_past_a_locked_corner_with_its_allowance(kit):
    corners = len(design.SUPPLY_CORNERS)
    locked = 9.0e-3
    crossing = locked + design.MISMATCH_IDD_MA * 1e-3 + 1e-6
    currents = [locked] * corners + [crossing] * (len(design.SUPPLY_CONDITIONS) - corners)
    assert reference.worst_with_mismatch_a(kit, supply_record(kit, currents)) == pytest.approx(crossing)


def test_mismatch_allowance_of_a_short_record_fails(kit):
    record = supply_record(kit, [9e-3] * (len(design.SUPPLY_CONDITIONS) - 1))
    with pytest.raises(devices.SizingError, match="not the conditions"):
        reference.worst_with_mismatch_a(kit, record)


# the CS reference's trim

def test_rvr_trimmed_for_m2s_current_at_ss_hot(kit):
    s = built_sizes(kit)
    w2 = s["w2_um"]
    assert s["m2_corner"]["ss_hot"]["id_a_per_um"] * w2 == pytest.approx(design.BUDGET_MA["cs_ss_hot"] * 1e-3,
                                                                          rel=2 * reference.RVR_TOLERANCE)
    assert s["i2_tt_a"] == pytest.approx(s["m2_corner"]["tt"]["id_a_per_um"] * w2, rel=1e-9)
    # Mb2's reference follows M2 by the ratio of their fingers
    b = s["bias"]
    assert b["iref2_a"] == pytest.approx(s["i2_tt_a"] / b["m2_mb2"], rel=1e-9)


@pytest.mark.parametrize("currents", [(9.9e-3, 10.1e-3), (10.1e-3, 9.9e-3)])
def test_worst_supply_condition_picked_in_either_order(kit, monkeypatch, tmp_path, currents):
    names = [reference.condition(kit, *c)["name"] for c in design.SUPPLY_CONDITIONS[:2]]
    idd = dict(zip(names, currents))
    monkeypatch.setattr(design, "SUPPLY_CONDITIONS", design.SUPPLY_CONDITIONS[:2])
    monkeypatch.setattr(reference, "run_bias", lambda kit, s, leaf, cond, folder: {
        "idd_a": idd[cond["name"]], "i1_a": 2e-3, "i2_a": 6e-3})
    record = reference.supply_at_conditions(kit, {}, {}, str(tmp_path))
    assert record["worst_idd_a"] == 10.1e-3
    assert record["worst"] == names[currents.index(10.1e-3)]


def test_worst_supply_condition_is_the_greatest(kit):
    record = built_sizes(kit)["supply_conditions"]
    runs = record["conditions"]
    assert set(runs) == {reference.condition(kit, *c)["name"] for c in design.SUPPLY_CONDITIONS}
    assert record["worst_idd_a"] == max(r["idd_a"] for r in runs.values())
    assert runs[record["worst"]]["idd_a"] == record["worst_idd_a"]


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


# the supply current at the worst condition, the bias deck against the whole LNA

def test_supply_prediction_against_the_whole_lna(tmp_path):
    # SKY130's schematic netlist runs in ngspice as written (IHP's needs signoff's rewriting of its device lines)
    kit = kits.load("sky130")
    s = built_sizes(kit)
    runs = s["supply_conditions"]["conditions"]
    name = s["supply_conditions"]["worst"]
    spec = [c for c in design.SUPPLY_CONDITIONS if reference.condition(kit, *c)["name"] == name][0]
    cond = reference.condition(kit, *spec)
    deck = [*reference.deck_head(kit, cond, "whole LNA"),
            f".include {ROOT / 'build' / 'sky130' / 'lna.spice'}",
            f".include {ROOT / 'build' / 'sky130' / 'lna_spirals.spice'}",
            "Xdut in out vdd 0 en lna", "Ven en 0 {:.6g}".format(cond["vdd_v"]), "Rin in 0 50", "Rout out 0 50",
            ".control", "op", "let idd_a = -i(vdd)", "print idd_a", ".endc", ".end"]
    whole = reference.run_deck(kit, "\n".join(deck) + "\n", ("idd_a",), "whole LNA", name, str(tmp_path))["idd_a"]
    predicted = runs[name]["idd_a"]
    assert abs(predicted / whole - 1) < 0.02, f"bias deck {predicted * 1e3:.3f} mA, whole LNA {whole * 1e3:.3f} mA"
