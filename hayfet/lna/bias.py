import math
import os
import re
import subprocess

from hayfet import kits, spiral_model
from hayfet.lna import design
from hayfet.lna.devices import CORNERS, ROOT, SizingError, corner_vdd, device, device_holding

RGM_TOLERANCE_V = 0.2e-3
RGM_STEPS = 12
RVR_TOLERANCE = 1e-3


def source_drop_v(kit, s, corner, i1_a):
    """M1's source above ground: its current through Ls's DC resistance at the corner, with the 50-ohm source of
    the benches across it (it takes 0.3 to 0.5 mA of M1's current)."""
    r_ls = spiral_model.model(kit, s["spirals"]["ls"], corner)["r_dc_ohm"]
    return i1_a / (1 / r_ls + 1 / design.RS_OHM)


def m1_at(kit, s, corner, vgs_v, vs1_v):
    return device_holding(kit, "nmos", corner, "vdd", "vgs_v", vgs_v, vsb_v=vs1_v)


def drawn_fingers(kit, w_um, signal=False):
    """A MOS of width w_um as the schematic draws it: fingers of about design.FINGER_W_UM on the generators' grid,
    and on a kit with an RF model, a signal-path device in parallel units of the characterised size at most.
    Returns (fingers, units, finger width)."""
    fingers = max(1, round(w_um / design.FINGER_W_UM))
    units = 1
    if signal and kit.RF_UNIT_FINGERS:
        # the RF model's per-instance terms hold for a unit of the characterised size
        units = math.ceil(fingers / kit.RF_UNIT_FINGERS)
        fingers = units * max(1, round(fingers / units))
    finger_um = round(w_um / fingers / kit.GENERATOR_GRID_UM) * kit.GENERATOR_GRID_UM
    return fingers, units, finger_um


def m2_fingers(kit, w2_um):
    """M2's fingers and finger width, and Mb2's fingers of that width: M2's over cs_n, at least one."""
    fingers, _, finger_um = drawn_fingers(kit, w2_um, signal=True)
    return fingers, finger_um, max(1, round(fingers / design.BIAS["cs_n"]))


def references(kit, s):
    """The two references at tt from the tables: currents, widths and resistors.

    CG: Mb1 shares M1's gate and sits on Rsb, which drops at the reference's current what Ls drops at M1's, so Mb1
    has M1's VGS and VSB and so its current density; only its drain differs (0.7 VDD against VDD), and M1 : Mb1
    takes both rows. The twin, cg_k times Mb1, carries the same current over Rgm and a second Rsb, at its own VSB.
    CS: Mb2, drawn in M2's fingers, sets the mirror current, i2 times its fingers over M2's. Mpx, s["px_fingers"]
    fingers of the beta multiplier's PMOS mirror on its gate, feeds Mb2 a share of it; Mp3 carries the rest, and Ma
    at gm_id_ma and Rvr each carry Mp3's current / cs_core, with Ma's VGS across Rvr."""
    b_ = design.BIAS
    vs1 = source_drop_v(kit, s, "tt", s["i1_a"])
    d1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"], vs1)
    iref1 = s["i1_a"] / b_["cg_n"]
    i_pair = iref1 * (1 + b_["cg_sink"])
    mb1 = device_holding(kit, "nmos", "tt", "bias", "vgs_v", d1["vgs_v"], vsb_v=vs1)
    wb1 = iref1 / mb1["id_a_per_um"]
    rsb = vs1 / i_pair

    # the twin's source rises with Rgm, so its VSB is solved with Rgm
    wt = b_["cg_k"] * wb1
    vsb_t, rgm = vs1, 0.0
    for _ in range(8):
        twin = device_holding(kit, "nmos", "tt", "half", "id_a_per_um", i_pair / wt, vsb_v=vsb_t)
        rgm = (d1["vgs_v"] - twin["vgs_v"]) / i_pair
        vsb_t = vs1 + i_pair * rgm
    if rgm <= 0:
        raise SizingError(f"{kit.NAME}: the twin at {b_['cg_k']:g} x Mb1 has no less VGS than Mb1")
    vdd = kit.VDD_V
    vg1 = vs1 + d1["vgs_v"]
    rsh = (b_["mb1_vds_x"] * vdd - vg1) / (b_["cg_sink"] * iref1)

    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    f2, finger_um, fb2 = m2_fingers(kit, s["w2_um"])
    iref2 = s["i2_a"] * fb2 / f2
    p = device(kit, "pmos", "tt", "half", b_["gm_id_pmos"])
    per_a = b_["pmos_l_x"] / p["id_a_per_um"]
    per_a_cg = b_["pmos_cg_l_x"] / p["id_a_per_um"]
    cg_fingers = drawn_fingers(kit, i_pair * per_a_cg)[0]
    i_px = i_pair / cg_fingers * s.get("px_fingers", 0)
    if i_px >= iref2:
        raise SizingError(f"{kit.NAME}: Mpx's {s['px_fingers']} fingers carry {i_px * 1e6:.0f} uA, all of Mb2's")
    ia = (iref2 - i_px) / b_["cs_core"]
    ma = device(kit, "nmos", "tt", "half", b_["gm_id_ma"])
    wb2 = fb2 * finger_um
    return {"iref1_a": iref1, "wb1_um": wb1, "wt_um": wt, "rgm_ohm": rgm, "rgm_tables_ohm": rgm, "rsh_ohm": rsh,
            "rsb_ohm": rsb, "vs1_v": vs1, "vsb_twin_v": vsb_t, "density_ratio": mb1["id_a_per_um"] / d1["id_a_per_um"],
            "wsk_um": b_["cg_sink"] * wb1,
            "gm_b1_s": mb1["gm_s_per_um"] * wb1, "gm_t_s": twin["gm_s_per_um"] * wt,
            "gmb_t_s": twin["gmb_s_per_um"] * wt,
            "vg1_v": vg1, "wp_cg_um": i_pair * per_a_cg,
            "m2_mb2": f2 / fb2, "iref2_a": iref2, "wb2_um": wb2, "gm_b2_s": d2["gm_s_per_um"] * wb2,
            "vb2_v": d2["vgs_v"], "cg_fingers": cg_fingers, "i_cg_finger_a": i_pair / cg_fingers,
            "px_fingers": s.get("px_fingers", 0), "i_px_a": i_px,
            "ia_a": ia, "wa_um": ia / ma["id_a_per_um"],
            "gm_a_s": ma["gm_s_per_um"] * ia / ma["id_a_per_um"], "rvr_ohm": ma["vgs_v"] / ia,
            "wp3_um": (iref2 - i_px) * per_a, "wp_core_um": ia * per_a, "i_bias_a": 2 * i_pair + iref2 + 2 * ia}


PROCESS = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}
# the resistor words of the kits' corners, and the locked corner that holds each (for the spirals' resistance)
RES_CORNER = {"typ": "tt", "high": "ss_hot", "low": "ff_cold"}


def corner_condition(kit, corner):
    """A locked corner as a condition of the bias decks."""
    spec = kit.SPIRAL_CORNERS[corner]
    return {"name": corner, "process": PROCESS[corner], "temp_c": spec["temp_c"], "res": spec["res"],
            "cap": spec["cap"], "vdd_v": corner_vdd(kit, corner)}


def condition(kit, process, temp_c, res, vdd_x):
    """One of design.SUPPLY_CONDITIONS as a condition of the bias decks."""
    return {"name": f"{process}_{res}_{temp_c:g}C_{vdd_x:g}vdd", "process": process, "temp_c": temp_c, "res": res,
            "cap": res, "vdd_v": vdd_x * kit.VDD_V}


def deck_head(kit, cond, what):
    """A bias deck's title, the condition's models and temperature, and its supply."""
    return [f"* hayfet {what} at {cond['name']}: written by hayfet.lna.bias",
            *kit.corner_model_lines(cond["process"], cond["res"], cond["cap"]),
            f".temp {cond['temp_c']:g}",
            f"Vdd vdd 0 {cond['vdd_v']:.6g}"]


def mos_line(kit, leaf, instance, size, d, g, s, kind, unit=False):
    """A MOS of the schematic by its leaf sizes, as a simulation line (ngspice takes the kit's subcircuit by X); one
    unit of it where unit is set."""
    fingers = leaf[f"{size}.unit_fingers" if unit else f"{size}.fingers"]
    w_um = leaf[f"{size}.unit_w_um" if unit else f"{size}.w_um"]
    line = kit.mos_line(instance, d, g, s, "0" if kind == "nmos" else "vdd", kind, w_um / fingers,
                        leaf[f"{size}.l_um"], fingers)
    return line if line[0] in "Xx" else "X" + line


def ls_dc_ohm(kit, s, cond):
    """Ls's DC resistance at a condition's resistor corner and temperature."""
    parts = spiral_model.resistance_parts(kit, s["spirals"]["ls"], RES_CORNER[cond["res"]], temp_c=cond["temp_c"])
    return parts["total"]


def bias_deck(kit, s, leaf, cond, rgm_l_um, rvr_l_um):
    """Both references as the schematic draws them, start-ups included, with Rgm's resistors rgm_l_um and Rvr
    rvr_l_um long, and one unit each of M1, M2 and M3 at their drain voltages behind a 0 V source. M1's unit sits on
    its share of Ls's DC resistance with the 50-ohm port across it; M3's gate is at VDD, as Rg3 holds it."""
    vdd = cond["vdd_v"]

    def mos(instance, size, d, g, source, kind, unit=False):
        return mos_line(kit, leaf, instance, size, d, g, source, kind, unit)

    r_source = 1 / (1 / ls_dc_ohm(kit, s, cond) + 1 / design.RS_OHM)
    lines = [*deck_head(kit, cond, "bias"),
             "Venb enb 0 0",
             mos("mp1", "mp_cg", "vp1", "vp1", "vdd", "pmos"),
             mos("mp2", "mp_cg", "d1", "vp1", "vdd", "pmos"),
             mos("mt", "mt", "vp1", "g1", "vr", "nmos"),
             mos("mb1", "mb1", "d1", "g1", "s1", "nmos"),
             mos("msk", "msk", "g1", "g1", "s1", "nmos"),
             mos("mcl", "clamp", "d1", "d1", "g1", "nmos"),
             kit.lna_res_line("rsh", "d1", "g1", leaf["rsh.l_um"]),
             mos("mst1", "startup_p", "st1", "enb", "vdd", "pmos"),
             mos("msn1", "logic_n", "st1", "g1", "0", "nmos"),
             mos("msi1", "logic_n", "vp1", "st1", "0", "nmos"),
             *([mos("mpx", "mpx", "vp2", "vp1", "vdd", "pmos")] if leaf["mpx.ignore"] == "false" else []),
             mos("mp3", "mp3", "vp2", "vp2", "vdd", "pmos"),
             mos("mp4", "mp_core", "vb2", "vp2", "vdd", "pmos"),
             mos("mp5", "mp_core", "vr2", "vp2", "vdd", "pmos"),
             mos("mb2", "mb2", "vp2", "vb2", "0", "nmos"),
             mos("ma", "ma", "vb2", "vr2", "0", "nmos"),
             kit.lna_res_line("rvr", "vr2", "0", rvr_l_um),
             mos("mst2", "startup_n", "st2", "vdd", "0", "nmos"),
             mos("msn2", "cs_sense", "st2", "vp2", "vdd", "pmos"),
             mos("msi2", "inject_p", "vb2", "st2", "vdd", "pmos"),
             mos("msi2b", "inject_g2", "vb2", "st2", "vdd", "pmos"),
             "Vm1 vdd d1u 0",
             mos("m1u", "m1", "d1u", "g1", "s1u", "nmos", unit=True),
             f"Rs1u s1u 0 {r_source * leaf['m1.units']:.6g}",
             "Vm2 vdd d3u 0",
             mos("m3u", "m2", "d3u", "vdd", "xu", "nmos", unit=True),
             mos("m2u", "m2", "xu", "vb2", "0", "nmos", unit=True)]
    for k in range(design.BIAS["rgm_parallel"]):
        lines.append(kit.lna_res_line(f"rgm{k}", "vr", "vq", rgm_l_um))
    for k in range(kit.LNA_RSB["parallel"]):
        lines.append(kit.lna_rsb_line(f"rsb1_{k}", "s1", "0", leaf["rsb.l_um"]))
        lines.append(kit.lna_rsb_line(f"rsb2_{k}", "vq", "0", leaf["rsb.l_um"]))
    lines += [f".nodeset v(g1)={leaf['vg1_guess_v']:.4g} v(vp1)={vdd - 0.6 * kit.VDD_V / 1.8:.4g} "
              f"v(vb2)={leaf['vb2_guess_v']:.4g} v(vp2)={vdd - 0.6 * kit.VDD_V / 1.8:.4g}",
              ".control", "op", "let vg1_v = v(g1)", "let vs1_v = v(s1)", "let vd1_v = v(d1)", "let vb2_v = v(vb2)",
              "let vx_v = v(xu)", "let i_m1_unit_a = i(vm1)", "let i_m2_unit_a = i(vm2)", "let idd_a = -i(vdd)",
              "print vg1_v vs1_v vd1_v vb2_v vx_v i_m1_unit_a i_m2_unit_a idd_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def init_text(kit):
    with open(kits.kit_file(kit.PDK, *kit.CHARACTERISATION["init"])) as f:
        text = f.read()
    return text.rstrip("\n") + "\nset num_threads=1\nset rndseed=1\n"


_VALUE = re.compile(r"^(\S+) = (\S+)$")


def run_deck(kit, deck, names, what, corner, folder):
    """The values that a deck prints under names (ngspice, one thread, the kit's init file)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init_text(kit))
    with open(os.path.join(folder, "cell.spice"), "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=kits.pdk_root(), PDK=kit.PDK)
    done = subprocess.run(["ngspice", "-b", "cell.spice"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "cell.log"), "w") as f:
        f.write(log)
    if done.returncode != 0 or re.search(r"^\s*error\b", log, re.I | re.M):
        raise SizingError(f"the {what}'s run failed at {corner} (see {folder}/cell.log)")
    values = {}
    for line in log.splitlines():
        found = _VALUE.match(line.strip())
        if found:
            values[found[1]] = float(found[2])
    missing = [n for n in names if n not in values]
    if missing:
        raise SizingError(f"the {what}'s run at {corner} printed no {', '.join(missing)} (see {folder}/cell.log)")
    return {n: values[n] for n in names}


BIAS_VALUES = ("vg1_v", "vs1_v", "vd1_v", "vb2_v", "vx_v", "i_m1_unit_a", "i_m2_unit_a", "idd_a")


def run_bias(kit, s, leaf, cond, folder, rgm_l_um=None, rvr_l_um=None):
    """A bias deck's values at a condition, with M1 and M2 as whole devices (their units times the units) and the
    supply current of the bias and the whole M1 and M2."""
    rgm_l_um = leaf["rgm.l_um"] if rgm_l_um is None else rgm_l_um
    rvr_l_um = leaf["rvr.l_um"] if rvr_l_um is None else rvr_l_um
    out = run_deck(kit, bias_deck(kit, s, leaf, cond, rgm_l_um, rvr_l_um), BIAS_VALUES, "bias deck", cond["name"],
                   os.path.join(folder, cond["name"]))
    out["i1_a"] = out["i_m1_unit_a"] * leaf["m1.units"]
    out["i2_a"] = out["i_m2_unit_a"] * leaf["m2.units"]
    out["idd_a"] += out["i1_a"] - out["i_m1_unit_a"] + out["i2_a"] - out["i_m2_unit_a"]
    return out


def secant(error, a, b, tolerance, steps, least, what):
    """The root of error(x) by the secant from a and b, kept at or above least; SizingError if it is not found."""
    fa, fb = error(a), error(b)
    for _ in range(steps):
        if abs(fb) < tolerance or fb == fa:
            break
        a, b, fa = b, max(b - fb * (b - a) / (fb - fa), least), fb
        fb = error(b)
    if abs(fb) >= tolerance:
        raise SizingError(f"{what}: no length within tolerance (last {b:.3f} um, off by {fb:.4g})")
    return b


def tune_rgm(kit, s, leaf, folder):
    """Rgm's length for which the references put g1 at M1's design gate voltage at tt."""
    tt = corner_condition(kit, "tt")

    def error(l_um):
        return run_bias(kit, s, leaf, tt, folder, rgm_l_um=l_um)["vg1_v"] - s["bias"]["vg1_v"]

    a = leaf["rgm.l_um"]
    b = secant(error, a, a * 1.1, RGM_TOLERANCE_V, RGM_STEPS, kit.LNA_RES["l_min_um"],
               f"{kit.NAME}: Rgm for g1 at {s['bias']['vg1_v']:.4f} V")
    return round(b / kit.GRID_UM) * kit.GRID_UM


def tune_rvr(kit, s, leaf, folder, corner, i2_a):
    """Rvr's length for which M2 carries i2_a at a corner (M2 : Mb2 at their own drain voltages)."""
    cond = corner_condition(kit, corner)

    def error(l_um):
        return run_bias(kit, s, leaf, cond, folder, rvr_l_um=l_um)["i2_a"] / i2_a - 1

    a = leaf["rvr.l_um"]
    b = secant(error, a, a * 1.05, RVR_TOLERANCE, RGM_STEPS, kit.LNA_RES["l_min_um"],
               f"{kit.NAME}: Rvr for M2 at {i2_a * 1e3:.3f} mA at {corner}")
    return round(b / kit.GRID_UM) * kit.GRID_UM


def px_fingers_max(kit, s):
    """The most fingers of Mpx for which it carries, by the tables at tt, design.BIAS["px_share_max"] of Mb2's
    current."""
    b = references(kit, dict(s, px_fingers=0))
    return max(1, math.floor(design.BIAS["px_share_max"] * b["iref2_a"] / b["i_cg_finger_a"]))


def least_integer(f, lo, hi):
    """The integer in lo..hi at which f, falling and then rising, is least, by a search of thirds; each value of f
    is taken once."""
    if hi < lo:
        raise SizingError(f"no integer between {lo} and {hi}")
    seen = {}

    def value(x):
        if x not in seen:
            seen[x] = f(x)
        return seen[x]

    while hi - lo > 2:
        a, b = lo + (hi - lo) // 3, hi - (hi - lo) // 3
        if value(a) <= value(b):
            hi = b
        else:
            lo = a
    return min(range(lo, hi + 1), key=value)


def corner_runs(kit, s, leaf, folder):
    """The bias deck at each corner, which both predictions read."""
    return {corner: run_bias(kit, s, leaf, corner_condition(kit, corner), folder) for corner in CORNERS}


def predict_m1(kit, s, runs):
    """M1 at each corner as the references hold g1 there (runs from corner_runs): per-um figures at its own VGS and
    VSB."""
    out = {}
    for corner in CORNERS:
        cell = runs[corner]
        vs1 = source_drop_v(kit, s, corner, s["i1_a"])
        for _ in range(6):
            d1 = m1_at(kit, s, corner, cell["vg1_v"] - vs1, vs1)
            vs1 = source_drop_v(kit, s, corner, d1["id_a_per_um"] * s["w1_um"])
        out[corner] = dict(d1, vg1_v=cell["vg1_v"], vs1_v=vs1, reference_idd_a=cell["idd_a"])
    return out


def predict_m2(kit, s, runs):
    """M2 at each corner at the current that its unit carries in the bias deck there (runs from corner_runs; Rb2
    carries no DC)."""
    out = {}
    for corner in CORNERS:
        cell = runs[corner]
        d2 = device_holding(kit, "nmos", corner, s["vds2"], "id_a_per_um", cell["i2_a"] / s["w2_um"])
        out[corner] = dict(d2, vb2_v=cell["vb2_v"], reference_idd_a=cell["idd_a"])
    return out


def supply_at_conditions(kit, s, leaf, folder):
    """The supply current, M1's and M2's at each of design.SUPPLY_CONDITIONS, from the bias deck, and the worst."""
    out = {}
    for spec in design.SUPPLY_CONDITIONS:
        cond = condition(kit, *spec)
        run = run_bias(kit, s, leaf, cond, folder)
        out[cond["name"]] = {"idd_a": run["idd_a"], "i1_a": run["i1_a"], "i2_a": run["i2_a"]}
    worst = max(out, key=lambda name: out[name]["idd_a"])
    return {"worst": worst, "worst_idd_a": out[worst]["idd_a"], "conditions": out}


def worst_with_mismatch_a(kit, record):
    """The greatest supply current of a supply_at_conditions record with design.MISMATCH_IDD_MA added at the
    conditions of the locked corners (design.SUPPLY_CORNERS); SizingError if a condition is missing."""
    locked = {condition(kit, *spec)["name"] for spec in design.SUPPLY_CORNERS}
    names = {condition(kit, *spec)["name"] for spec in design.SUPPLY_CONDITIONS}
    runs = record["conditions"]
    if set(runs) != names:
        raise SizingError(f"the supply record holds {sorted(runs)}, not the conditions {sorted(names)}")
    return max(run["idd_a"] + (design.MISMATCH_IDD_MA * 1e-3 if name in locked else 0.0) for name, run in runs.items())


def bias_gate(kit, s, f_hz):
    """The CG reference's admittance at g1 and its noise current there (4 k T0 times the second value) at f_hz.

    At the band centre the PMOS mirror's gates are held at AC ground by their own capacitance, and Mb1's drain reaches
    g1 only through Rsh, so the beta multiplier's loop is open. What is left is the diode Msk into s1 (shared with Mb1
    and Rsb), Rsh, the gate capacitances, and the twin's Cgs into its source node, which gm_t and Rgm hold."""
    b, b_ = s["bias"], design.BIAS
    jw = 2j * math.pi * f_hz
    gm_b1, gm_t, rsb = b["gm_b1_s"], b["gm_t_s"], b["rsb_ohm"]
    gm_sk = b_["cg_sink"] * gm_b1
    i_pair = b["iref1_a"] * (1 + b_["cg_sink"])
    mb1 = device_holding(kit, "nmos", "tt", "bias", "vgs_v", s["m1_tt"]["vgs_v"], vsb_v=b["vs1_v"])
    twin = device_holding(kit, "nmos", "tt", "half", "id_a_per_um", i_pair / b["wt_um"], vsb_v=b["vsb_twin_v"])
    eta = mb1["gmb_s_per_um"] / mb1["gm_s_per_um"]
    eta_t = twin["gmb_s_per_um"] / twin["gm_s_per_um"]
    w_pair = b["wb1_um"] + b["wsk_um"]

    # Msk, Mb1 and Rsb at s1
    share = 1 / (1 + (1 + eta) * (gm_b1 + gm_sk) * rsb)
    y = gm_sk * share + 1 / b["rsh_ohm"]
    y += jw * (mb1["cgs_f_per_um"] * share + mb1["cgg_f_per_um"] - mb1["cgs_f_per_um"]) * w_pair
    # Msk's Cgd joins its own gate and drain
    y -= jw * mb1["cgd_f_per_um"] * b["wsk_um"]
    to_gate = (1 + eta) * gm_sk * rsb * share
    noise = (mb1["gamma"] * gm_sk * ((1 + eta) * gm_b1 * rsb * share + share) ** 2
             + mb1["gamma"] * gm_b1 * to_gate ** 2 + (to_gate ** 2 / rsb if rsb else 0.0) + 1 / b["rsh_ohm"])

    # the twin: Cgd and Cgb to AC ground, Cgs into its source node
    y += jw * (twin["cgg_f_per_um"] - twin["cgs_f_per_um"]) * b["wt_um"]
    y_cgs = jw * twin["cgs_f_per_um"] * b["wt_um"]
    g_r = 1 / (b["rgm_ohm"] + rsb)
    node = g_r + (1 + eta_t) * gm_t + y_cgs
    y += y_cgs * (g_r + eta_t * gm_t) / node
    noise += (twin["gamma"] * gm_t + g_r) * abs(y_cgs / node) ** 2
    return y, noise


def wake(kit, s):
    """The wake budget at tt, for each reference the sum of its start, its slew and its settling.

    start: its PMOS mirror's gates pulled from VDD to their V_SG by the branch current, C V_SG / I. slew: the bias
    node's capacitance charged to its voltage by the mirror's output (Mcl passes Mp2's whole current to g1).
    settling: time_constants_x times the chain's time constant, Cg1 and Cgs1 against Mb1's gm less the beta
    multiplier's positive loop for g1, Cb2 against the VGS/R loop's gain and then Rb2 into Cc1 and Cgs2 for vb2."""
    b, b_ = s["bias"], design.BIAS
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    p = device(kit, "pmos", "tt", "half", b_["gm_id_pmos"])
    i_pair = b["iref1_a"] * (1 + b_["cg_sink"])

    c_vp1 = (2 + b["px_fingers"] / b["cg_fingers"]) * b["wp_cg_um"] * p["cgg_f_per_um"] * b_["pmos_cg_l_x"]
    c_vp2 = (b["wp3_um"] + 2 * b["wp_core_um"]) * p["cgg_f_per_um"] * b_["pmos_l_x"]
    start1 = c_vp1 * p["vgs_v"] / i_pair
    start2 = c_vp2 * p["vgs_v"] / b["iref2_a"]

    c_g1 = s["cg1_f"] + s["m1_tt"]["cgs_f_per_um"] * s["w1_um"]
    slew1 = c_g1 * b["vg1_v"] / i_pair
    slew2 = s["cb2_f"] * b["vb2_v"] / b["ia_a"]

    g_b1 = b["gm_b1_s"] / (1 + b["gm_b1_s"] * b["rsb_ohm"])
    loop = b["gm_t_s"] / (1 + b["gm_t_s"] * (b["rgm_ohm"] + b["rsb_ohm"])) / g_b1
    tau1 = c_g1 / (g_b1 * (1 - loop))
    cgs2 = d2["cgs_f_per_um"] * s["w2_um"]
    g_vb2 = b["gm_b2_s"] * (b["gm_a_s"] * b["rvr_ohm"] - 1) / b_["cs_core"]
    tau2 = s["cb2_f"] / g_vb2 + s["rb2_ohm"] * (s["cc1_f"] + cgs2)

    x = design.WAKE_BUDGET_NS["time_constants_x"]
    cg = (start1 + slew1 + x * tau1) * 1e9
    cs = (start2 + slew2 + x * tau2) * 1e9
    return {"start_cg_ns": start1 * 1e9, "start_cs_ns": start2 * 1e9, "slew_cg_ns": slew1 * 1e9,
            "slew_cs_ns": slew2 * 1e9, "tau_cg_ns": tau1 * 1e9, "tau_cs_ns": tau2 * 1e9, "cg_ns": cg, "cs_ns": cs,
            "total_ns": max(cg, cs)}
