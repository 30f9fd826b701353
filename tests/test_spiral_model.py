"""The spiral model against values worked by hand (in the comments) and against second methods.

Geometry of the hand values: 3 turns, w 8 um, s 2 um, outer 150 um: a_k = 71, 61, 51, 41 um, lead 20 um; the coil's
12 segments are 162 + 142 + 142 + 132, 132 + 122 + 122 + 112, 112 + 102 + 102 + 92 = 1474 um long; the underpass
runs 40 um (from y = -51 to -91 at x = -41) and crosses the bottom segments of turns 0 and 1; inner diameter 94 um.
"""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hayfet import kits, spiral_model as sm

ROOT = Path(__file__).resolve().parents[1]
W_OMEGA0 = 2 * math.pi * 4.05e9


def record(kit, turns=3, w_um=8.0, s_um=2.0, d_um=150.0):
    return sm.spiral_record(kit, turns, w_um, s_um, d_um)


def listed_miss(request, row, why):
    """A case that fails, kept in and listed in signoff/pending as `row`: strict, so a pass shows the row is stale."""
    request.applymarker(pytest.mark.xfail(reason=f"{row}: {why}", strict=True))


def close(value, hand, rel):
    return abs(value / hand - 1) <= rel


# Inductance ----------------------------------------------------------------------------------------------------

def test_current_sheet_by_hand():
    # d_in = 150 - 2*3*8 - 2*2*2 = 94; d_avg = 122 um; rho = 56 / 244 = 0.22951;
    # ln(2.07 / 0.22951) = 2.19937, + 0.18 rho = 0.04131, + 0.13 rho^2 = 0.00685: 2.24753;
    # L = 4 pi 1e-7 * 9 * 122e-6 * 1.27 / 2 * 2.24753 = 1.9692 nH.
    assert close(sm.current_sheet_nh(3, 8.0, 2.0, 150.0), 1.9692, 0.001)


def test_bar_self_inductance_by_hand():
    # l = 100 um, w + t = 9 um: 2e-7 H/m * 100e-6 m * (ln(200 / 9) + 0.50049 + 9 / 300)
    # = 2e-11 * (3.10109 + 0.50049 + 0.03) = 2e-11 * 3.63158 = 72.63 pH.
    assert close(sm.bar_self_nh(100.0, 8.0, 1.0), 0.07263, 0.001)


def test_filament_mutual_against_neumann_integral():
    # Neumann's double integral mu0/4pi * sum dx dx' / r by the midpoint rule, a second method for the closed form:
    # filaments [0, 100] and [30, 180] um, 10 um apart.
    n = 600
    h1, h2 = 100.0 / n, 150.0 / n
    total = 0.0
    for i in range(n):
        x = (i + 0.5) * h1
        total += sum(1 / math.hypot(x - (30 + (j + 0.5) * h2), 10.0) for j in range(n))
    neumann_nh = 1e-7 * total * h1 * h2 * 1e-6 * 1e9
    assert close(sm.filaments_nh(0.0, 100.0, 30.0, 180.0, 10.0), neumann_nh, 1e-4)


def grover_squares_nh(a_um, z_um):
    """Two equal coaxial squares of side a, z apart (Grover, Inductance Calculations, the mutual inductance of two
    equal parallel coaxial squares): M = (2 mu0 / pi) [a ln((a + B) B / (z (a + C))) + C - 2 B + z] with
    B = sqrt(a^2 + z^2), C = sqrt(2 a^2 + z^2) (0.008 microhenry per cm in Grover's units)."""
    a, z = a_um * 1e-6, z_um * 1e-6
    b, c = math.hypot(a, z), math.sqrt(2 * a * a + z * z)
    return 2 * 4e-7 * (a * math.log((a + b) * b / (z * (a + c))) + c - 2 * b + z) * 1e9


def square_loop(kit, side_um, z_um, reverse=False):
    h = side_um / 2
    pts = [(-h, -h), (h, -h), (h, h), (-h, h), (-h, -h)]
    if reverse:
        pts = pts[::-1]
    metal = kit.SPIRAL["metal"]
    segs = [{"layer": metal, "x1": x1, "y1": y1, "x2": x2, "y2": y2, "w_um": 1.0, "z_um": z_um}
            for (x1, y1), (x2, y2) in zip(pts, pts[1:])]
    return {"segments": segs, "underpass": []}


@pytest.mark.parametrize("z_um", [5.0, 20.0, 100.0])
def test_grover_two_squares_against_segment_method(kit, z_um):
    # By hand at a = 100 um, z = 20 um: B = 101.980, C = 142.829 um; ln(201.980 * 101.980 / (20 * 242.829))
    # = ln(20598.0 / 4856.6) = 1.44486; 144.486 + 142.829 - 203.961 + 20 = 103.354 um; x 8e-7 H/m = 82.68 pH.
    a = 100.0
    m = sm.mutual_nh(kit, square_loop(kit, a, 0.0), square_loop(kit, a, z_um))
    assert close(m, grover_squares_nh(a, z_um), 1e-6)
    if z_um == 20.0:
        assert close(m, 0.08268, 0.001)


def test_mutual_sense_and_symmetry(kit):
    a, b = square_loop(kit, 100.0, 0.0), square_loop(kit, 100.0, 20.0)
    reversed_b = square_loop(kit, 100.0, 20.0, reverse=True)
    m = sm.mutual_nh(kit, a, b)
    assert m > 0
    assert sm.mutual_nh(kit, b, a) == pytest.approx(m, rel=1e-12)
    assert sm.mutual_nh(kit, a, reversed_b) == pytest.approx(-m, rel=1e-12)


def test_side_by_side_spirals_couple_negatively(kit):
    # Two equal coplanar spirals of the same winding sense, 20 um apart: the flux of one returns through the other
    # against its own, so M < 0; and |k| is small (well under 0.1) at that distance.
    one = record(kit)
    two = dict(record(kit), origin_um=[170.0, 0.0])
    k = sm.coupling(kit, one, two)
    assert -0.1 < k < 0


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_greenhouse_against_current_sheet(kit_name, request):
    # The two methods within 5 % of each other and of the hand value 1.97 nH (test_current_sheet_by_hand).
    if kit_name == "ihp":
        listed_miss(request, "hayfet:miss:spiral_greenhouse_ihp", "segment sum 1.863 nH, 5.4 % under 1.969 nH")
    kit = kits.load(kit_name)
    l_sum = sm.greenhouse_nh(kit, record(kit))
    assert close(l_sum, sm.current_sheet_nh(3, 8.0, 2.0, 150.0), 0.05)
    assert close(l_sum, 1.97, 0.05)


# Resistance ----------------------------------------------------------------------------------------------------

def test_sky130_resistance_hot_high_by_hand():
    kit = kits.load("sky130")
    # ss_hot: 85 C, res high. met5 rsh 0.0275 + 0.0045 = 0.032 ohm/sq at 30 C, x (1 + 3.5e-3 * 55 - 7.5e-7 * 55^2)
    # = 1.190231: 0.0380874; width 8 - 0.09 - 0.17 = 7.74 um: 1474 / 7.74 = 190.439 sq: 7.2533 ohm.
    # met4 0.053 x (1 + 3.424e-3 * 55 - 7.739e-7 * 55^2) = 0.0628569; 40 / 7.91 sq: 0.3179 ohm.
    # via4 0.7377 x (1 + 1.77e-3 * 55 - 1.6e-7 * 55^2) = 0.80916 per cut; 25 at each end: 2 * 0.80916 / 25 = 0.0647.
    # Total 7.636 ohm (1.43 times tt's 5.329 ohm below).
    parts = sm.resistance_parts(kit, record(kit), "ss_hot")
    assert close(parts["coil"], 7.2533, 0.001)
    assert close(parts["underpass"], 0.3179, 0.001)
    assert close(parts["vias"], 0.0647, 0.002)
    assert close(parts["total"], 7.636, 0.001)


def test_sky130_resistance_cold_low_by_hand():
    kit = kits.load("sky130")
    # ff_cold: -40 C, res low. met5 0.0275 - 0.0055 = 0.022 x (1 - 3.5e-3 * 70 - 7.5e-7 * 70^2) = 0.0165292;
    # width 8 - 0.09 + 0.17 = 8.08 um: 182.426 sq: 3.0153 ohm. met4 0.039 x 0.756528 = 0.0295046 over 40 / 8.04 sq:
    # 0.1468 ohm. via4 0.1224 x 0.875316 = 0.10714, 2 / 25 of it: 0.0086 ohm. Total 3.1707 ohm.
    assert close(sm.resistance_parts(kit, record(kit), "ff_cold")["total"], 3.1707, 0.001)


def test_ihp_resistance_hot_high_and_cold_low_by_hand():
    kit = kits.load("ihp")
    # ss_hot: TopMetal2 14.5 mohm/sq x (1 + 3.8e-3 * (85 - 26.85)) = 0.0177041 over 1474 / (8 - 0.14) = 187.532 sq:
    # 3.3201; TopMetal1 21 mohm x (1 + 3.7e-3 * 58.15) over 40 / 7.9 sq: 0.1292; TopVia2 2.2 ohm, 16 at each end:
    # 0.275. Total 3.7243 ohm.
    assert close(sm.resistance_parts(kit, record(kit), "ss_hot")["total"], 3.7243, 0.001)
    # ff_cold: 7.5 mohm x (1 - 3.8e-3 * 66.85) = 0.0055948: 1.0492; 15 mohm x 0.752655 over 5.0633 sq: 0.0572;
    # 2 * 0.5 / 16 = 0.0625. Total 1.1689 ohm.
    assert close(sm.resistance_parts(kit, record(kit), "ff_cold")["total"], 1.1689, 0.001)


def test_sky130_skin_effect_by_hand():
    kit = kits.load("sky130")
    # tt, 27 C: met5 rsh 0.0275 x 0.989493 = 0.0272111 ohm/sq; rho = rsh t = 0.0272111 * 1.26e-6 = 3.4286e-8 ohm m;
    # delta = sqrt(rho / (pi 4.05e9 mu0)) = sqrt(3.4286e-8 / 15988.8) = 1.4644 um; t_eff = 1.4644 (1 - exp(-0.86044))
    # = 0.84497 um: x 1.49117. Coil 5.0707 ohm at DC -> 7.5613. met4: delta 1.5512 um, x 1.29699: 0.2283 -> 0.2962.
    # Vias 0.0302 (no skin). R = 5.329 ohm at DC, 7.888 ohm at 4.05 GHz.
    m = sm.model(kit, record(kit), "tt")
    assert close(m["r_dc_ohm"], 5.329, 0.001)
    assert close(m["r_f_ohm"], 7.888, 0.001)


def test_q_at_band_centre_by_hand(kit, request):
    # Q = omega L / R(f), omega = 2 pi 4.05 GHz = 2.54469e10, L the hand value 1.9692 nH:
    # sky130 tt: 2.54469e10 * 1.9692e-9 / 7.888 = 6.35. ihp tt: R(f) = 2.2927 ohm at DC (1474 / 7.86 sq at 11.006
    # mohm, 40 / 7.9 sq at 18.010 mohm, 0.1375 of vias), the coil x 2.3831 (delta 1.437 um in 3 um), the underpass
    # x 1.8100: 5.2213 ohm; Q = 50.11 / 5.2213 = 9.60.
    if kit.NAME == "ihp":
        listed_miss(request, "hayfet:miss:spiral_q_hand_ihp", "Q 9.08 against 9.60 by hand, 5.4 % low")
    hand = {"sky130": 6.35, "ihp": 9.60}[kit.NAME]
    m = sm.model(kit, record(kit), "tt")
    assert close(sm.q_series(m), hand, 0.05)


def test_skin_ladder_matches_dc_and_band_centre(kit):
    m = sm.model(kit, record(kit), "ss_hot")
    z0, zf = sm.series_impedance(m, 1.0), sm.series_impedance(m, 4.05e9)
    assert close(z0.real, m["r_dc_ohm"], 1e-6)
    assert close(zf.real, m["r_f_ohm"], 1e-9)
    assert close(zf.imag / W_OMEGA0 * 1e9, m["l_nh"], 1e-9)


# Capacitance ---------------------------------------------------------------------------------------------------

def test_sky130_capacitance_by_hand():
    kit = kits.load("sky130")
    # Coil over the substrate: 8 * 1474 = 11792 um2 less the two 8 x 8 crossings = 11664 um2 at 6.32 aF/um2
    # (Magic nominal) = 73.72 fF. Edges with no met5 neighbour within 8 um: turn 0's outer edges 162 + 142 + 142 + 132
    # and the two 10 um steps = 598; the last turn's inner edges 112 + 102 + 102 + 92 = 408; the inner steps of turns
    # 0 and 1 (left 30 and 20, top and right 20 each, bottom 10) = 150; 1156 um at 38.85 aF/um = 44.91 fF.
    # Underpass: 8 * 40 um2 at 8.42 = 2.69 fF, 80 um of edge at 36.68 = 2.93 fF. Cox = 124.26 fF.
    # Cunder: 2 x (64 um2 * 68.33 + 16 um * 82.82 + 16 um * 46.98) aF = 12.90 fF.
    c = sm.capacitances(kit, record(kit), "tt")
    assert close(c["cox_ff"], 124.26, 0.001)
    assert close(c["cunder_ff"], 12.90, 0.001)
    assert c["crossings"] == 2
    # ss_hot, cap high (Magic hrhc): 11664 * 7.76 + 1156 * 44.91 + 320 * 10.7 + 80 * 42.4 aF = 149.24 fF.
    assert close(sm.capacitances(kit, record(kit), "ss_hot")["cox_ff"], 149.24, 0.001)


def test_ihp_capacitance_and_substrate_by_hand():
    kit = kits.load("ihp")
    # 11664 * 3.233 + 1156 * 31.175 + 320 * 5.649 + 80 * 37.383 aF = 78.55 fF; Cunder 2 x (64 * 12.965 + 16 * 44.735
    # + 16 * 33.071) aF = 4.149 fF. Substrate: a = 150 um / sqrt(pi) = 84.63 um; Rsub = 0.5 ohm m / (4 a) = 1477 ohm;
    # Csub = 4 eps0 11.7 a = 35.07 fF.
    c = sm.capacitances(kit, record(kit), "tt")
    assert close(c["cox_ff"], 78.55, 0.001)
    assert close(c["cunder_ff"], 4.149, 0.001)
    assert close(c["rsub_ohm"], 1477.0, 0.001)
    assert close(c["csub_ff"], 35.07, 0.001)


def test_substrate_network_on_every_kit(kit, request):
    # Rsub and Csub from the substrate resistivity that the kit states: IHP states 50 ohm cm (1477 ohm, 35.07 fF
    # above); SKY130 states none in its files, so its model has no substrate network and this case fails there.
    if kit.NAME == "sky130":
        listed_miss(request, "hayfet:miss:spiral_substrate_sky130", "no substrate figure in the kit's files")
    c = sm.capacitances(kit, record(kit), "tt")
    assert c["rsub_ohm"] is not None and c["csub_ff"] is not None


# Corners -------------------------------------------------------------------------------------------------------

def test_corners_are_signoffs(kit):
    with open(ROOT / "signoff" / f"lna_{kit.NAME}.limits.toml", "rb") as f:
        locked = {c["name"]: c for c in tomllib.load(f)["corner"]}
    section = getattr(kit, "SPIRAL_CORNER_SECTION", {"typ": "typ", "high": "high", "low": "low"})
    assert sorted(locked) == sorted(kit.SPIRAL_CORNERS)
    for name, c in kit.SPIRAL_CORNERS.items():
        assert c["temp_c"] == locked[name]["temp"]
        assert section[c["res"]] == locked[name].get("res", "typ")
        assert section[c["cap"]] == locked[name].get("cap", "typ")


def test_unknown_corner_fails(kit, tmp_path, capsys):
    with pytest.raises(sm.SpiralModelError, match="unknown corner 'ss'"):
        sm.model(kit, record(kit), "ss")
    path = tmp_path / "spiral.json"
    path.write_text(json.dumps(record(kit)))
    assert sm.main([str(path), "--corner", "slow"]) == 1
    assert "unknown corner 'slow'" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


# Reading the spiral file ---------------------------------------------------------------------------------------

def garbled(kit):
    good = record(kit)
    cases = {"no file": None, "not JSON": "{turns: 3", "a list": [], "no segments": dict(good, segments=[])}
    cases["turns a string"] = dict(good, turns="3")
    cases["zero width"] = dict(good, w_um=0)
    cases["no vias"] = dict(good, vias={})
    cases["unknown kit"] = dict(good, kit="nokit")
    slanted = [dict(s) for s in good["segments"]]
    slanted[3]["y2"] += 1.0
    cases["slanted segment"] = dict(good, segments=slanted)
    cases["wrong layer"] = dict(good, underpass=[dict(good["underpass"][0], layer=good["metal"])])
    cases["outer size off"] = dict(good, d_um=160.0)
    flipped = [dict(s) for s in good["segments"]]
    flipped[5] = dict(flipped[5], x1=flipped[5]["x2"], y1=flipped[5]["y2"], x2=flipped[5]["x1"], y2=flipped[5]["y1"])
    cases["reversed segment"] = dict(good, segments=flipped)
    missing = dict(good)
    del missing["ports"]
    cases["missing key"] = missing
    return cases


@pytest.mark.parametrize("case", ["no file", "not JSON", "a list", "no segments", "turns a string", "zero width",
                                  "no vias", "unknown kit", "slanted segment", "wrong layer", "outer size off",
                                  "reversed segment", "missing key"])
def test_bad_spiral_file_fails(kit, tmp_path, capsys, case):
    path = tmp_path / "spiral.json"
    content = garbled(kit)[case]
    if content is not None:
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    assert sm.main([str(path)]) == 1
    err = capsys.readouterr()
    assert "spiral_model:" in err.err and err.out == ""
    assert not list(tmp_path.glob("*.spice"))


def test_primitive_draws_the_model_path(kit, tmp_path):
    # The spiral primitive's file holds exactly square_spiral_segments' path, and reads back.
    from hayfet.prims import spiral
    spiral.spiral(kit, 3, 8.0, 2.0, 150.0, build_dir=str(tmp_path))
    drawn = sm.read_spiral(str(tmp_path / "spiral.json"))
    mine = record(kit)
    assert drawn["segments"] == mine["segments"] and drawn["underpass"] == mine["underpass"]
    assert drawn["vias"] == mine["vias"]


def test_command_line_writes_the_subcircuit(kit, tmp_path, capsys):
    path = tmp_path / "spiral.json"
    path.write_text(json.dumps(record(kit)))
    assert sm.main([str(path), "--corner", "ss_hot"]) == 0
    out = capsys.readouterr().out
    for figure in ("L, segment sum", "L, current sheet", "| R |", "Q, series", "Cox"):
        assert figure in out
    text = (tmp_path / "spiral.lumped.ss_hot.spice").read_text()
    assert ".subckt spiral LA LB SUB" in text and ".ends spiral" in text
    assert (tmp_path / "inductor2.spice").exists() == hasattr(kit, "SPIRAL_DEVICE")


# ngspice: the written subcircuits as simulated ----------------------------------------------------------------

def ngspice(tmp_path, deck):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the subcircuit checks cannot run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?mi)^\s*error|fatal|undefined parameter", log), log[-3000:]
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log):
        values[name] = float(value)
    return values


def probes(instances):
    """A deck body: each instance between its own source node and ground, DC R and Y11 at 4.05 GHz."""
    body, control = [], ["op"]
    for i, line in enumerate(instances):
        body += [line.format(a=f"a{i}"), f"V{i} a{i} 0 DC 1 AC 1"]
        control.append(f"let rdc{i} = -1/i(v{i})")
        control.append(f"print rdc{i}")
    control.append("ac lin 1 4.05e9 4.05e9")
    for i in range(len(instances)):
        control += [f"let yre{i} = real(-i(v{i}))", f"let yim{i} = imag(-i(v{i}))", f"print yre{i}", f"print yim{i}"]
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_subcircuit_in_ngspice_equals_model(kit, tmp_path, corner_name):
    rec = record(kit)
    m = sm.model(kit, rec, corner_name)
    temp = kit.SPIRAL_CORNERS[corner_name]["temp_c"]
    deck = f"* spiral model check\n{sm.subckt(kit, rec, corner_name)}.temp {temp}\n" + probes(["X1 {a} 0 0 spiral"])
    v = ngspice(tmp_path, deck)
    y = sm.y11(m, 4.05e9)
    assert close(v["rdc0"], m["r_dc_ohm"], 1e-4)
    assert close(v["yre0"], y.real, 1e-4)
    assert close(v["yim0"], y.imag, 1e-4)


def test_subcircuit_follows_temperature(kit, tmp_path):
    # The tt subcircuit at 85 C: its DC resistance is the model's at tt's resistance corner and 85 C.
    rec = record(kit)
    deck = f"* spiral temperature\n{sm.subckt(kit, rec, 'tt')}.temp 85\n" + probes(["X1 {a} 0 0 spiral"])
    v = ngspice(tmp_path, deck)
    assert close(v["rdc0"], sm.resistance_parts(kit, rec, "tt", temp_c=85.0)["total"], 1e-4)


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_ihp_inductor2_expressions_equal_model(tmp_path, corner_name, request):
    # The one subcircuit for every spiral, under the kit's own corner sections, against the model of each size:
    # DC R to 0.5 %; Y11 at 4.05 GHz to 3 % (its L is the thickness-corrected current sheet, not the segment sum,
    # and its capacitance corner is cap_cpara times the nominal, not Magic's corner tables).
    listed_miss(request, "hayfet:miss:inductor2_one_turn_ihp", "1 turn: L about 10 % low, Y11 13 to 25 % off")
    kit = kits.load("ihp")
    c = kit.SPIRAL_CORNERS[corner_name]
    models = os.path.join(kit.PDK_DIR, "libs.tech", "ngspice", "models")
    sizes = [(1, 8.0, 2.0, 60.0), (2, 8.0, 2.0, 120.0), (3, 8.0, 2.0, 150.0), (5, 6.0, 2.0, 250.0)]
    lines = []
    for n, w, s, d in sizes:
        inner = sm.inner_diameter_um(n, w, s, d)
        lines.append(f"X{{a}} {{a}} 0 0 inductor2 w={w:g}u s={s:g}u d={inner:g}u nr_r={n} m=1")
    deck = (f"* inductor2 check\n.lib {models}/cornerRES.lib res_{kit.SPIRAL_CORNER_SECTION[c['res']]}\n"
            f".lib {models}/cornerCAP.lib cap_{kit.SPIRAL_CORNER_SECTION[c['cap']]}\n{sm.device_subckt(kit)}"
            f".temp {c['temp_c']}\n" + probes(lines))
    v = ngspice(tmp_path, deck)
    misses = []
    for i, (n, w, s, d) in enumerate(sizes):
        m = sm.model(kit, sm.spiral_record(kit, n, w, s, d), corner_name)
        y = sm.y11(m, 4.05e9)
        for name, got, want, rel in ((f"R at DC, {n} turns", v[f"rdc{i}"], m["r_dc_ohm"], 0.005),
                                     (f"Re Y11, {n} turns", v[f"yre{i}"], y.real, 0.03),
                                     (f"Im Y11, {n} turns", v[f"yim{i}"], y.imag, 0.03)):
            if not close(got, want, rel):
                misses.append(f"{name}: inductor2 {got:.5g}, model {want:.5g} ({(got / want - 1) * 100:+.1f} %)")
    assert not misses, "; ".join(misses)


# Magic: the drawn primitive's capacitance to the substrate, a second method for Cox ---------------------------

def test_cox_against_magic_extraction(kit, tmp_path):
    # Magic's extraction (nominal style) of the primitive's layout: every capacitance of the coil's nets to the
    # substrate (VSUBS, or the ring's SUB). The model leaves out the via pads and pin stubs and shields an edge
    # wholly or not at all, where Magic shields in part: within 10 %.
    from hayfet.prims import spiral
    layout, _, _ = spiral.spiral(kit, 3, 8.0, 2.0, 150.0)
    layout.write(str(tmp_path / "spiral.gds"))
    (tmp_path / "ext.tcl").write_text("gds read spiral.gds\nload spiral\nselect top cell\nextract style ngspice()\n"
                                      "extract do local\nextract all\next2spice cthresh 0\n"
                                      "ext2spice -o spiral_ext.spice\nquit -noprompt\n")
    exe = shutil.which("magic")
    assert exe, "magic is not on PATH: the extraction check cannot run"
    done = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", kit.MAGICRC, "ext.tcl"], cwd=tmp_path,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    netlist = tmp_path / "spiral_ext.spice"
    assert done.returncode == 0 and netlist.exists(), (done.stdout + done.stderr)[-2000:]
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    total_ff = 0.0
    for a, b, value, unit in re.findall(r"(?m)^C\S* (\S+) (\S+) ([0-9.eE+-]+)([fpa])\s*$", netlist.read_text()):
        if {a, b} & {"VSUBS", "SUB"} and not {a, b} <= {"VSUBS", "SUB"}:
            total_ff += float(value) * scale[unit] * 1e15
    assert total_ff > 0, netlist.read_text()
    assert close(sm.capacitances(kit, record(kit), "tt")["cox_ff"], total_ff, 0.10)
