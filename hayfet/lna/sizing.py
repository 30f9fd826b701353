import argparse
import cmath
import itertools
import json
import math
import os
import sys

import numpy

from hayfet import kits, spiral_model
from hayfet.lna import bias as reference
from hayfet.prims import mim_array
from hayfet.lna import design
from hayfet.lna.devices import CORNERS, ROOT, SizingError, corner_vdd, device, device_holding, table, tables
from hayfet.measure.nf import BOLTZMANN_J_K, T0_K

BYPASS = 6.0
RB2_OHM = 4000.0   # M2's gate feed from the CS reference, as finish draws it
SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM = 3, 8.0, 2.0
SPIRAL_TURNS_CHOICES = (2, 3, 4, 5)
SPIRAL_HOLE_SHARE = 0.4
N_BAND = 39
# The search: Ld1's outer size and tuning, and the output L-section's tuning (design.F_LD1_HZ, F_LD2_HZ start it).
GRID_KEYS = ("gm_id1", "f_ld1_hz", "ld1_nh", "f_ld2_hz", "r_out_ohm", "match_x")
GRID = {"gm_id1": (10.0, 12.0, 14.0), "f_ld1_hz": (2.6e9, 3.0e9, 3.4e9), "ld1_nh": (5.5, 6.5, 7.5),
        "f_ld2_hz": (4.7e9, 5.2e9, 5.7e9, 6.2e9), "r_out_ohm": (150.0, 200.0, 250.0), "match_x": (1.15, 1.3, 1.45)}
# the first pass only sets the corners' spread, which depends little on the RF sizes
FIRST_GRID = dict(GRID, f_ld1_hz=(3.0e9,), ld1_nh=(6.5,), f_ld2_hz=(5.2e9,), r_out_ohm=(200.0,), match_x=(1.3,))
SCREEN_POINTS = 7
# a mA of supply-current margin weighs as a dB of the others
DB_PER_MA = 1.0
SHORTLIST = 40


_SPIRAL_FOR = {}


def spiral_for(kit, l_nh, turns=None):
    """The smallest square spiral whose inductance (spiral_l_nh) is l_nh, over the turn counts SPIRAL_TURNS_CHOICES
    (or the one given), each with its hole at least SPIRAL_HOLE_SHARE of its outer size (bisection on the outer
    size)."""
    l_nh = round(l_nh, 2)
    key = (kit.NAME, l_nh, turns)
    if key in _SPIRAL_FOR:
        return _SPIRAL_FOR[key]
    found = []
    for n in (turns,) if turns else SPIRAL_TURNS_CHOICES:
        lo, hi = 40.0, 600.0
        for _ in range(40):
            d = (lo + hi) / 2
            if spiral_l_nh(kit, spiral_of(kit, round(d, 1), n)) < l_nh:
                lo = d
            else:
                hi = d
        d = round(hi / (2 * kit.GRID_UM)) * 2 * kit.GRID_UM
        hole = d - 2 * n * SPIRAL_W_UM - 2 * (n - 1) * SPIRAL_S_UM
        if d < 599.0 and hole >= max(kit.SPIRAL["inner_min_um"], SPIRAL_HOLE_SHARE * d):
            found.append(spiral_of(kit, d, n))
    if not found:
        raise SizingError(f"no spiral reaches {l_nh:.2f} nH under 600 um with its hole kept")
    _SPIRAL_FOR[key] = min(found, key=lambda rec: rec["d_um"])
    return _SPIRAL_FOR[key]


_SPIRALS = {}
MU0_NH_PER_UM_2PI = 2e-4   # mu0 / 2 pi in nH per um


def spiral_y(kit, rec, corner, f_hz):
    """The spiral as the schematic's subcircuit holds it: the series branch (L, R with the skin ladder fitted at
    spiral_model.F0_HZ, and Cunder across it) and the shunt at each end (Cox / 2, through the substrate's Rsub || Csub
    where the kit states one), as admittances."""
    key = (kit.NAME, rec["turns"], rec["w_um"], rec["s_um"], rec["d_um"], corner, f_hz)
    if key not in _SPIRALS:
        w = 2 * math.pi * f_hz
        m = spiral_model.model(kit, rec, corner)
        z_skin = 1 / (1 / m["r_skin_ohm"] + 1 / (1j * w * m["l_skin_nh"] * 1e-9))
        z = 1j * w * (spiral_l_nh(kit, rec) - m["l_skin_nh"] / 2) * 1e-9 + m["r_dc_ohm"] + z_skin
        # Cunder bridges the coil: L rises by 3 to 6 % at 4 GHz on SKY130 (13 fF), where the model had left it out.
        y_series = 1 / z + 1j * w * m["cunder_ff"] * 1e-15
        z_shunt = 1 / (1j * w * m["cox_ff"] / 2 * 1e-15)
        if m["rsub_ohm"] is not None:
            # Cox reaches ground through the substrate: on IHP 30 fF at the hot end, not the bare Cox / 2 of 90 fF.
            z_shunt += 1 / (1 / (2 * m["rsub_ohm"]) + 1j * w * m["csub_ff"] / 2 * 1e-15)
        _SPIRALS[key] = (y_series, 1 / z_shunt)
    return _SPIRALS[key]


def spiral_c_f(kit, rec, corner, f_hz):
    """The capacitance that a spiral's hot end adds to its node (its shunt branch's susceptance over omega)."""
    return spiral_y(kit, rec, corner, f_hz)[1].imag / (2 * math.pi * f_hz)


_L_NH = {}


def spiral_l_nh(kit, rec):
    """The inductance that the schematic's model of the spiral holds: the segment sum where the spirals are written
    per corner (spiral_model.corner_subckt), the current sheet less the strips' thickness where they are the kit's
    inductor device (spiral_model.device_subckt: 2.5 % above the segment sum for Ls on IHP)."""
    key = (kit.NAME, rec["turns"], rec["w_um"], rec["s_um"], rec["d_um"])
    if key not in _L_NH:
        _L_NH[key] = _spiral_l_nh(kit, rec)
    return _L_NH[key]


def _spiral_l_nh(kit, rec):
    if kit.SPIRAL["lvs"] != "inductor":
        return spiral_model.greenhouse_nh(kit, rec)
    metals = kit.SPIRAL_MODEL["metals"]
    thick = 0.0
    for part, metal in (("segments", rec["metal"]), ("underpass", rec["underpass_metal"])):
        length = sum(abs(g["x2"] - g["x1"]) + abs(g["y2"] - g["y1"]) for g in rec[part])
        thick += MU0_NH_PER_UM_2PI * length * math.log((rec["w_um"] + metals[metal]["t_um"]) / rec["w_um"])
    return spiral_model.current_sheet_nh(rec["turns"], rec["w_um"], rec["s_um"], rec["d_um"]) - thick


def gm1_for_match(rs_ohm, r_load_ohm, ro_ohm):
    """Equation (10) with its output-load correction: the gm1 for which Re (1 + gm1 ro1) / (ro1 + R_L) = 1 / Rs."""
    return 1 / rs_ohm + (r_load_ohm - rs_ohm) / (rs_ohm * ro_ohm)


def cg_noise_factor(gamma, gm1_s, rs_ohm, ys_s, go_s=0.0, gmb_s=0.0, yg_s=None, ygs_s=0j, ygd_s=0j,
                    gate_noise_s=0.0):
    """The corrected equation (17) with M1's gate network, the drain at AC ground (doc/sizing.md).

    ys_s is the source node's admittance besides Rs and the transconductances, Cgs included. yg_s is the gate's
    admittance to ground besides Cgs (Cg1, Cgb, Cgd and the bias network), None for a grounded gate. ygs_s and ygd_s
    are the parts of ys_s and yg_s that Cgs and Cgd carry. The bias network's noise current at the gate is
    4 k T0 gate_noise_s, as M1's channel noise is 4 k T0 gamma gm1."""
    ge = gm1_s + gmb_s + go_s
    ys_eff = ys_s
    gate = 0.0
    if yg_s is not None:
        # the gate follows a share k of the source voltage, which takes k (gm1 - ygd) off the transconductance
        k = ygs_s / (yg_s + ygs_s)
        ge -= k * (gm1_s - ygd_s)
        ys_eff = ys_s - k * (ygs_s + ygd_s)
        lift = (gm1_s - ygd_s) * (1 + rs_ohm * ys_eff) - rs_ohm * ge * (ygs_s + ygd_s)
        gate = gate_noise_s / rs_ohm * abs(lift / (ge * (yg_s + ygs_s))) ** 2
    channel = gamma * gm1_s / abs(ge) ** 2 / rs_ohm * abs(1 + rs_ohm * ys_eff) ** 2
    return 1 + channel + (ys_s - ygs_s).real * rs_ohm + gate


_HELD = {}


def held(kit, corner, s, stage):
    """M1, M2 or M3 at a corner (per-um figures), cached.

    M1: as the CG reference alone holds g1 there (s["m1_corner"], once finish has run it); during the search, at its
    tt gm per um times the spread that the references' runs found on the first pass (s["spread"], none on the first
    pass). Its source sits on Ls's DC drop, so its VSB is that drop. M2: at the gate voltage that the CS reference
    alone holds there (s["m2_corner"]); during the search, at its design current times the spread. M3: M2's current at its own source voltage, which is
    also its VSB (the table's highest VSB where it lies above)."""
    if stage == 1 and "m1_corner" in s:
        return s["m1_corner"][corner]
    if stage == 2 and "m2_corner" in s:
        return s["m2_corner"][corner]
    spread = s.get("spread", {}).get(corner, {"gm1": 1.0, "i2": 1.0})
    if "m2_corner" in s:
        i2_a = s["m2_corner"][corner]["id_a_per_um"] * s["w2_um"]
    else:
        i2_a = s["i2_a"] * spread["i2"]
    if stage == 1:
        gm_per_um = s["gm1_s"] / s["w1_um"] * spread["gm1"]
        key = (kit.NAME, corner, 1, round(gm_per_um, 12), s["w1_um"], s["spirals"]["ls"]["d_um"])
    else:
        key = (kit.NAME, corner, stage, round(i2_a / s["w2_um"], 15))
    if key in _HELD:
        return _HELD[key]
    if stage == 1:
        vs1 = reference.source_drop_v(kit, s, corner, s["i1_a"])
        for _ in range(4):
            found = device_holding(kit, "nmos", corner, "vdd", "gm_s_per_um", gm_per_um, vsb_v=vs1)
            vs1 = reference.source_drop_v(kit, s, corner, found["id_a_per_um"] * s["w1_um"])
        found = dict(found, vs1_v=vs1)
    elif stage == 2:
        found = device_holding(kit, "nmos", corner, s["vds2"], "id_a_per_um", i2_a / s["w2_um"])
    else:
        vdd = corner_vdd(kit, corner)
        vsb_top = 2 * vdd / 3 - 1e-6
        vx = 0.6 * vdd
        for _ in range(10):
            found = device_holding(kit, "nmos", corner, "half", "id_a_per_um", i2_a / s["w2_um"],
                                   vsb_v=min(vx, vsb_top))
            vx = vdd - found["vgs_v"]
        found = dict(found, vx_v=vx)
    _HELD[key] = found
    return found


# The model's nodes: RFIN, M1's gate, its drain, M2's gate, the cascode's midpoint, its drain.
IN, G1, N1, G2, X, N2, G3, VD1, VD2 = range(9)
NODES = 9


def solve(y, i):
    """v from y v = i."""
    return list(numpy.linalg.solve(numpy.array(y, dtype=complex), numpy.array(i, dtype=complex)))


def feed_admittance(s, jw):
    """A stage's feed node to ground, VDD being AC ground: its resistor from VDD and its capacitor."""
    return 1 / s["rvd_ohm"] + jw * s["cvd_f"]


def g3_admittance(s, jw):
    """M3's gate node outside its gate resistance: Cg3, and Rg3 to VDD."""
    return 1 / s["rg3_ohm"] + jw * s["cg3_f"]


def finger_gate_ohm(kit, w_um, l_um, fingers, units=1):
    """The gate resistance of a device's fingers, all in parallel: each poly finger contacted at both ends, or
    (kind unit) the RF model's offset once an instance and its sheet over the instance's fingers."""
    g = kit.GATE_RES
    finger_um = w_um / fingers
    if g["kind"] == "unit":
        per_unit = g["unit_ohm"] + g["poly_rsh_ohm"] * finger_um / (l_um * fingers / units)
        return per_unit / units
    per_finger = g["poly_rsh_ohm"] * finger_um / (12 * l_um) + g["end_ohm"] / g["ends"]
    return per_finger / fingers


def gate_resistance(kit, s):
    """M1's and M3's gate resistance. Where the kit's model leaves it out it is counted only where it exceeds a tenth
    of what the gate sees at the band centre (Cg1's reactance for M1, Cg3's and Rg3's for M3); where the model
    carries it (kind unit) it is always counted, as the simulation sees it."""
    if "gate_res" in s:
        return s["gate_res"]
    fingers = {name: max(1, round(w / design.FINGER_W_UM)) for name, w in (("m1", s["w1_um"]), ("m3", s["w2_um"]))}
    units = {name: math.ceil(n / kit.RF_UNIT_FINGERS) if kit.RF_UNIT_FINGERS else 1 for name, n in fingers.items()}
    l_um = kit.L_MIN_UM["nmos"]
    tt1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    cg1 = s.get("cg1_f", BYPASS * tt1["cgs_f_per_um"] * s["w1_um"])
    w0 = 2 * math.pi * design.F_CENTRE_HZ
    seen = {"m1": 1 / (w0 * cg1), "m3": abs(1 / g3_admittance(s, 1j * w0))}
    out = {}
    for name, w in (("m1", s["w1_um"]), ("m3", s["w2_um"])):
        ohm = finger_gate_ohm(kit, w, l_um, fingers[name], units[name])
        counted = ohm if kit.GATE_RES["kind"] == "unit" or ohm > seen[name] / 10 else 0.0
        out[name] = {"drawn_ohm": ohm, "seen_ohm": seen[name], "counted_ohm": counted}
    return out


def stage_models(kit, s, corner, f_hz, w1_scale=1.0, pad_f=0.0):
    """The LNA's small-signal network at one corner and frequency, as a nodal admittance matrix over IN, G1, N1, G2,
    X, N2, M3's gate G3 and the spirals' feeds VD1 and VD2 (the output branch Cout + 50 ohm included at N2), and the
    load at M1's drain.

    Each device takes its table's figures at its own bias (held): gm, gmb at its own VSB, gds, Cgs, Cgd, Cgb and the
    junctions Cdb, Csb. Halving M1 (the fault) halves its figures at the density the reference sets; Cg1 stays as
    drawn. Rld1, where the design has one, stands across Ld1."""
    w = 2 * math.pi * f_hz
    jw = 1j * w
    d1, d2, d3 = held(kit, corner, s, 1), held(kit, corner, s, 2), held(kit, corner, s, 3)
    w1, w2 = s["w1_um"] * w1_scale, s["w2_um"]
    gm1, gmb1, gds1 = d1["gm_s_per_um"] * w1, d1["gmb_s_per_um"] * w1, d1["gds_s_per_um"] * w1
    cgs1, cgd1 = d1["cgs_f_per_um"] * w1, d1["cgd_f_per_um"] * w1
    cgb1 = (d1["cgg_f_per_um"] - d1["cgs_f_per_um"] - d1["cgd_f_per_um"]) * w1
    cdb1, csb1 = d1["cdb_f_per_um"] * w1, d1["csb_f_per_um"] * w1
    gm2, gds2 = d2["gm_s_per_um"] * w2, d2["gds_s_per_um"] * w2
    cgs2, cgd2, cdb2 = d2["cgs_f_per_um"] * w2, d2["cgd_f_per_um"] * w2, d2["cdb_f_per_um"] * w2
    gm3, gmb3, gds3 = d3["gm_s_per_um"] * w2, d3["gmb_s_per_um"] * w2, d3["gds_s_per_um"] * w2
    cgs3, cgd3 = d3["cgs_f_per_um"] * w2, d3["cgd_f_per_um"] * w2
    cdb3, csb3 = d3["cdb_f_per_um"] * w2, d3["csb_f_per_um"] * w2
    tt1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    tt2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    cg1 = s.get("cg1_f", BYPASS * tt1["cgs_f_per_um"] * s["w1_um"])
    cb2 = s.get("cb2_f", BYPASS * tt2["cgs_f_per_um"] * w2)
    rb2 = s.get("rb2_ohm", RB2_OHM)
    y = [[0j] * NODES for _ in range(NODES)]

    def admit(a, b, g):
        for p, q in ((a, b), (b, a)):
            if p is not None:
                y[p][p] += g
                if q is not None:
                    y[p][q] -= g

    def vccs(d, src, ctrl_p, ctrl_n, g):
        """g (v(ctrl_p) - v(ctrl_n)) from node d through the device into node src."""
        for node, sign in ((d, 1), (src, -1)):
            if node is None:
                continue
            if ctrl_p is not None:
                y[node][ctrl_p] += sign * g
            if ctrl_n is not None:
                y[node][ctrl_n] -= sign * g

    def spiral(name, node, f_node, feed=None):
        ys, ysh = spiral_y(kit, s["spirals"][name], corner, f_node)
        admit(node, feed, ys)
        admit(node, None, ysh)
        if feed is not None:
            admit(feed, None, ysh)

    rg = gate_resistance(kit, s)

    # input stage
    vccs(N1, IN, G1, IN, gm1)
    vccs(N1, IN, None, IN, gmb1)
    admit(N1, IN, gds1)
    admit(G1, IN, jw * cgs1)
    admit(G1, N1, jw * cgd1)
    admit(IN, None, jw * (csb1 + pad_f))
    admit(N1, None, jw * cdb1)
    # Cgd1 lifts the gate with the drain, against Cg1 and Cgb1; Cg1 reaches the gate through its resistance
    admit(G1, None, jw * cgb1)
    admit(G1, None, 1 / (rg["m1"]["counted_ohm"] + 1 / (jw * cg1)))
    spiral("ls", IN, f_hz)
    spiral("ld1", N1, f_hz, VD1)
    if s.get("rld1_ohm"):
        admit(N1, VD1, 1 / s["rld1_ohm"])
    for feed in (VD1, VD2):
        admit(feed, None, feed_admittance(s, jw))
    admit(N1, None, jw * s["cn1_f"])
    admit(N1, G2, jw * s["cc1_f"])
    admit(G2, None, 1 / (rb2 + 1 / (jw * cb2)))

    # cascode: M2 drives the midpoint, where M3's source sits above the body
    vccs(X, None, G2, None, gm2)
    admit(X, None, gds2)
    admit(G2, None, jw * cgs2)
    admit(G2, X, jw * cgd2)
    admit(X, None, jw * cdb2)
    vccs(N2, X, G3, X, gm3)
    vccs(N2, X, None, X, gmb3)
    admit(N2, X, gds3)
    admit(G3, X, jw * cgs3)
    admit(X, None, jw * csb3)
    admit(G3, N2, jw * cgd3)
    admit(N2, None, jw * cdb3)
    admit(G3, None, 1 / (rg["m3"]["counted_ohm"] + 1 / g3_admittance(s, jw)))
    spiral("ld2", N2, f_hz, VD2)
    z_out_branch = 1 / (jw * s["cout_f"]) + design.RS_OHM
    admit(N2, None, 1 / z_out_branch)

    # the load at M1's drain: N1 with M1's own terms taken out
    y_load = [row[:] for row in y]
    for a, b, g in ((N1, IN, gds1), (G1, N1, jw * cgd1), (N1, None, jw * cdb1)):
        for p, q in ((a, b), (b, a)):
            if p is not None:
                y_load[p][p] -= g
                if q is not None:
                    y_load[p][q] += g
    for col, g in ((G1, gm1), (IN, -(gm1 + gmb1))):
        y_load[N1][col] -= g
        y_load[IN][col] += g
    keep = [N1, G2, X, N2, G3, VD1, VD2]
    zl1 = solve([[y_load[p][q] for q in keep] for p in keep], [1] + [0] * (len(keep) - 1))[0]
    return {"y": y, "zl1": zl1, "z_out_branch": z_out_branch, "gm1": gm1, "gm2": gm2, "gm3": gm3, "cgs2": cgs2}


def z_in_ohm(kit, s, corner, f_hz, w1_scale=1.0, pad_f=0.0):
    m = stage_models(kit, s, corner, f_hz, w1_scale, pad_f)
    return solve(m["y"], [1] + [0] * (NODES - 1))[IN]


def s11_db(kit, s, corner, f_hz, w1_scale=1.0, pad_f=0.0):
    g = design.RS_OHM / z_in_ohm(kit, s, corner, f_hz, w1_scale, pad_f)
    return 20 * math.log10(abs((1 - g) / (1 + g)))


def s21_db(kit, s, corner, f_hz):
    m = stage_models(kit, s, corner, f_hz)
    rs = design.RS_OHM
    y = [row[:] for row in m["y"]]
    y[IN][IN] += 1 / rs
    v = solve(y, [2 / rs] + [0] * (NODES - 1))     # an EMF of 2 V behind Rs (1 V into a matched load)
    return 20 * math.log10(abs(v[N2] * rs / m["z_out_branch"]))


def band(points=N_BAND):
    return [design.F_LOW_HZ + i * (design.F_HIGH_HZ - design.F_LOW_HZ) / (points - 1) for i in range(points)]


def spiral_of(kit, d_um, turns=None):
    return spiral_model.spiral_record(kit, turns or SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM, d_um)


def supply(i_stage_a):
    """The supply's parts: the damped array (Q of 1 / sqrt 2 with the bond wire), each stage's feed (its drop at the
    larger stage's current) and M3's gate capacitor and feed."""
    l_h = design.BOND_WIRE_NH * 1e-9
    return {"cdec_f": design.DECAP_F, "rdec_ohm": math.sqrt(2 * l_h / design.DECAP_F),
            "cvd_f": design.STAGE_DECAP_F, "rvd_ohm": design.STAGE_FEED_DROP_V / i_stage_a,
            "cg3_f": 1 / (2 * math.pi * design.F_LOW_HZ * design.G3_DECAP_OHM), "rg3_ohm": design.G3_FEED_OHM}


def trial(kit, gm_id1, f_ld1_hz, ld1_nh, f_ld2_hz, rld1_ohm=None, r_out_ohm=design.R_OUT_OHM, spread=None,
          match_x=1.0):
    """One candidate design: M1 at gm_id1, Ld1 of ld1_nh tuned to f_ld1_hz with a MIM at n1, the output L-section to
    r_out_ohm tuned to f_ld2_hz, gm1 + gmb1 match_x times the match's (above it, the corner where the reference
    holds gm1 lowest keeps more of it). None where it cannot be built (a negative capacitance to add)."""
    rs, w0 = design.RS_OHM, 2 * math.pi * design.F_CENTRE_HZ
    s = {"kit": kit.NAME, "vds1": "vdd", "vds2": "half", "gm_id1": gm_id1, "f_ld1_hz": f_ld1_hz, "ld1_nh_asked": ld1_nh,
         "f_ld2_hz": f_ld2_hz, "i2_a": design.BUDGET_MA["cs"] * 1e-3, "rld1_ohm": rld1_ohm, "r_out_ohm": r_out_ohm,
         "match_x": match_x}
    if spread:
        s["spread"] = spread
    s.update(supply(s["i2_a"]))
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    s["w2_um"] = s["i2_a"] / d2["id_a_per_um"]
    cgs2, cgd2 = d2["cgs_f_per_um"] * s["w2_um"], d2["cgd_f_per_um"] * s["w2_um"]
    s["cc1_f"] = 8 * cgs2
    d3 = held(kit, "tt", s, 3)
    miller = 1 + d2["gm_s_per_um"] / (d3["gm_s_per_um"] + d3["gmb_s_per_um"])
    rec1 = spiral_for(kit, ld1_nh)
    l1 = spiral_l_nh(kit, rec1) * 1e-9

    # gm1 + gmb1 from the match with the load correction, Re ZL1 at the band centre; M1's VSB is its drop on Ls
    r_load, vs1, av1 = 300.0, 0.0, None
    for _ in range(3):
        d1 = device(kit, "nmos", "tt", "vdd", gm_id1, vs1)
        w1 = (match_x / rs) / (d1["gm_s_per_um"] + d1["gmb_s_per_um"] - (r_load - rs) * d1["gds_s_per_um"] / rs)
        if w1 <= 0:
            return None
        c_g2 = cgs2 + cgd2 * miller
        c_have = ((d1["cgd_f_per_um"] + d1["cdb_f_per_um"]) * w1 + spiral_c_f(kit, rec1, "tt", f_ld1_hz)
                  + 1 / (1 / s["cc1_f"] + 1 / c_g2))
        c_add = 1 / ((2 * math.pi * f_ld1_hz) ** 2 * l1) - c_have
        if c_add < 0:
            return None
        s.update(w1_um=w1, gm1_s=d1["gm_s_per_um"] * w1, i1_a=d1["id_a_per_um"] * w1, cn1_f=c_add,
                 spirals={"ld1": rec1})

        # Cg1 holds g1 so that it follows RFIN by G1_FOLLOW at most, with Cgd1 lifting it by M1's gain
        cgs1, cgd1, cgg1 = (d1[k] * w1 for k in ("cgs_f_per_um", "cgd_f_per_um", "cgg_f_per_um"))
        s["av1"] = av1 if av1 is not None else (d1["gm_s_per_um"] + d1["gmb_s_per_um"]) * w1 * r_load
        s["cg1_f"] = min(max(BYPASS * cgs1, (cgs1 + s["av1"] * cgd1) / design.G1_FOLLOW - cgg1), design.CG1_MAX_F)
        s["g1_follow"] = (cgs1 + s["av1"] * cgd1) / (s["cg1_f"] + cgg1)

        # Ls against the input capacitance, the pad allowance and its own oxide
        c_in = (d1["cgs_f_per_um"] + d1["csb_f_per_um"]) * w1 + design.C_PAD_F
        c_extra = 0.0
        for _ in range(3):
            ls_nh = 1e9 / (w0 ** 2 * (c_in + c_extra))
            rec = spiral_for(kit, ls_nh)
            c_extra = spiral_c_f(kit, rec, "tt", design.F_CENTRE_HZ)
        s["spirals"]["ls"] = rec
        vs1 = reference.source_drop_v(kit, s, "tt", s["i1_a"])

        # output L-section: series Cout to 50 ohm seen in parallel as r_out, tuned by Ld2
        w2 = 2 * math.pi * f_ld2_hz
        q = math.sqrt(r_out_ohm / rs - 1)
        s["cout_f"] = 1 / (w2 * q * rs)
        c_n2 = (d3["cgd_f_per_um"] + d3["cdb_f_per_um"]) * s["w2_um"] + s["cout_f"] * q * q / (1 + q * q)
        c_extra = 0.0
        for _ in range(3):
            rec2 = spiral_for(kit, 1e9 / (w2 ** 2 * (c_n2 + c_extra)))
            c_extra = spiral_c_f(kit, rec2, "tt", f_ld2_hz)
        s["spirals"]["ld2"] = rec2
        m = stage_models(kit, s, "tt", design.F_CENTRE_HZ)
        r_load = m["zl1"].real
        av1 = abs((d1["gm_s_per_um"] + d1["gmb_s_per_um"]) * w1 * m["zl1"])
    return s


def nf_db(kit, s, corner, f_hz=design.F_CENTRE_HZ):
    """The whole LNA's noise figure on the six-node network (stage_models): each element's noise current into its
    nodes, carried to N2 with Rs across RFIN; the source at 290 K, the rest at the corner's temperature (as the
    noise bench holds them). Channel noise 4kT gamma gm of M1, M2 and M3 (the tables' gamma), the spirals', Rb2's
    and Rld1's thermal noise from the real part of their admittance. Left out: BSIM4's flicker and substrate-resistor
    terms, which ngspice still reads at 4 GHz (0.2 to 0.6 dB on SKY130, under 0.1 dB on IHP)."""
    m = stage_models(kit, s, corner, f_hz)
    y = [row[:] for row in m["y"]]
    y[IN][IN] += 1 / design.RS_OHM
    n = len(y)
    z = []   # the transimpedance from a current into each node to v(N2)
    for k in range(n):
        z.append(solve(y, [1 if j == k else 0 for j in range(n)])[N2])

    def z_between(a, b=None):
        return z[a] - (z[b] if b is not None else 0)

    # Every element but the source is noisy at the corner's temperature (the locked corners, read by the kit module).
    four_kt = 4 * BOLTZMANN_J_K * (kit.SPIRAL_CORNERS[corner]["temp_c"] + 273.15)
    d1, d2, d3 = held(kit, corner, s, 1), held(kit, corner, s, 2), held(kit, corner, s, 3)
    source = 4 * BOLTZMANN_J_K * T0_K / design.RS_OHM * abs(z_between(IN)) ** 2
    noise = (four_kt * d1["gamma"] * m["gm1"] * abs(z_between(N1, IN)) ** 2
             + four_kt * d2["gamma"] * m["gm2"] * abs(z_between(X)) ** 2
             + four_kt * d3["gamma"] * m["gm3"] * abs(z_between(N2, X)) ** 2)
    for name, node, feed in (("ls", IN, None), ("ld1", N1, VD1), ("ld2", N2, VD2)):
        ys, ysh = spiral_y(kit, s["spirals"][name], corner, f_hz)
        noise += four_kt * ys.real * abs(z_between(node, feed)) ** 2
        noise += four_kt * ysh.real * (abs(z_between(node)) ** 2 + (abs(z_between(feed)) ** 2 if feed else 0.0))
    for feed in (VD1, VD2):
        noise += four_kt / s["rvd_ohm"] * abs(z_between(feed)) ** 2
    w = 2 * math.pi * f_hz
    tt1 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    y_rb2 = 1 / (s.get("rb2_ohm", RB2_OHM) + 1 / (1j * w * s.get("cb2_f", BYPASS * tt1["cgs_f_per_um"] * s["w2_um"])))
    noise += four_kt * y_rb2.real * abs(z_between(G2)) ** 2
    if s.get("rld1_ohm"):
        noise += four_kt / s["rld1_ohm"] * abs(z_between(N1, VD1)) ** 2
    rg = gate_resistance(kit, s)
    tt_m1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    cg1 = s.get("cg1_f", BYPASS * tt_m1["cgs_f_per_um"] * s["w1_um"])
    y_cg1 = 1 / (rg["m1"]["counted_ohm"] + 1 / (1j * w * cg1))
    noise += four_kt * y_cg1.real * abs(z_between(G1)) ** 2
    y_g3 = 1 / (rg["m3"]["counted_ohm"] + 1 / g3_admittance(s, 1j * w))
    noise += four_kt * y_g3.real * abs(z_between(G3)) ** 2
    return 10 * math.log10(1 + noise / source)


def evaluate(kit, s, points=13, corners=CORNERS):
    fs = band(points)
    out = {}
    for c in corners:
        s21 = [s21_db(kit, s, c, f) for f in fs]
        out[c] = {"s11_max_db": max(s11_db(kit, s, c, f) for f in fs),
                  "s11_pad_max_db": max(s11_db(kit, s, c, f, pad_f=design.C_PAD_F) for f in fs),
                  "s11_half_max_db": max(s11_db(kit, s, c, f, 0.5) for f in fs),
                  "s21_min_db": min(s21), "s21_ripple_db": max(s21) - min(s21),
                  "nf_db": nf_db(kit, s, c), "idd_ma": idd_ma(kit, s, c)}
    return out


def idd_ma(kit, s, corner):
    """The supply current at a corner: M1 and M2 as held there, the bias at its tt share scaled with M2's."""
    d1, d2 = held(kit, corner, s, 1), held(kit, corner, s, 2)
    i1, i2 = d1["id_a_per_um"] * s["w1_um"], d2["id_a_per_um"] * s["w2_um"]
    return (i1 + i2 * (1 + design.BUDGET_MA["bias"] / design.BUDGET_MA["cs"])) * 1e3


def spec_margin(ev, kept=None):
    """The least margin over the corners on the specification's own limits alone (S21, S11, NF, current), less the
    sizing's own margins where kept gives them."""
    t, m = design.TARGET, kept or {"s21_db": 0.0, "s11_db": 0.0, "nf_db": 0.0, "idd_ma": 0.0}
    return min(min(e["s21_min_db"] for e in ev.values()) - t["s21_min_db"] - m["s21_db"],
               t["s11_max_db"] - m["s11_db"] - max(e["s11_max_db"] for e in ev.values()),
               t["nf_db"] - m["nf_db"] - max(e["nf_db"] for e in ev.values()),
               (t["idd_ma"] - m["idd_ma"] - max(e["idd_ma"] for e in ev.values())) * DB_PER_MA)


def rank(kit, s, ev):
    """Candidates are ranked on the specification's limits first, then on every margin the sizing keeps (the stretch
    rows s21_ripple and s11_pad included). Ranking the sizing's margins on the limits second was tried: it traded the
    supply current at ff_cold and the ripple on SKY130 for 0.13 dB of NF at ss_hot."""
    spec = spec_margin(ev)
    return (min(spec, 0.0), margin(kit, s, ev))


def margin(kit, s, ev):
    """The least margin (dB) over the corners of S21, S11 with and without the pad allowance, NF and the ripple,
    with the sizing's own margins taken off."""
    t, m = design.TARGET, design.MARGIN
    return min(min(e["s21_min_db"] for e in ev.values()) - t["s21_min_db"] - m["s21_db"],
               t["s11_max_db"] - m["s11_db"] - max(e["s11_max_db"] for e in ev.values()),
               t["s11_max_db"] - m["s11_db"] - max(e["s11_pad_max_db"] for e in ev.values()),
               t["nf_db"] - m["nf_db"] - max(e["nf_db"] for e in ev.values()),
               t["s21_ripple_db"] - m["ripple_db"] - max(e["s21_ripple_db"] for e in ev.values()),
               (t["idd_ma"] - m["idd_ma"] - max(e["idd_ma"] for e in ev.values())) * DB_PER_MA)


def fault_caught(ev):
    return min(e["s11_half_max_db"] for e in ev.values()) >= design.TARGET["s11_max_db"] + design.FAULT_S11_MISS_DB


def wake_of(kit, s):
    """The wake budget of a candidate from the tables alone (the references as references() sizes them at tt)."""
    c = dict(s)
    c["m1_tt"] = held(kit, "tt", c, 1)
    c["bias"] = reference.references(kit, c)
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    c["cb2_f"] = BYPASS * d2["cgs_f_per_um"] * c["w2_um"]
    c["rb2_ohm"] = RB2_OHM
    return reference.wake(kit, c)["total_ns"]


def size(kit, folder=None):
    """Two passes of search(): the second takes the spread of gm1 and of M2's current over the corners from the
    references' runs on the first pass's design."""
    first = search(kit, folder)
    spread = {c: {"gm1": first["m1_corner"][c]["gm_s_per_um"] / first["m1_corner"]["tt"]["gm_s_per_um"],
                  "i2": first["m2_corner"][c]["id_a_per_um"] / first["m2_corner"]["tt"]["id_a_per_um"]}
              for c in CORNERS}
    s = search(kit, folder, spread)
    s["spread"] = spread
    return s


def search(kit, folder=None, spread=None):
    """Every size of the LNA for the kit, chosen by a search over M1's inversion level, Ld1, the two tunings, Rld1
    and the output L-section, with the predictions. Every candidate is screened at tt; the best SHORTLIST are judged
    at every corner and against the wake budget. A design that meets no margin is still returned, with its
    shortfall."""
    screened = []
    grid = GRID if spread else FIRST_GRID
    for gm_id1, f1, l1, f2, r_out, match_x in itertools.product(*(grid[k] for k in GRID_KEYS)):
        try:
            base = trial(kit, gm_id1, f1, l1, f2, None, r_out, spread, match_x)
        except (SizingError, tables.TableError):
            continue
        if base is None or base["i1_a"] * 1e3 > design.BUDGET_MA["cg"] * 1.2:
            continue
        for rld1 in design.RLD1_CHOICES_OHM:
            s = dict(base, rld1_ohm=rld1)
            try:
                ev = evaluate(kit, s, SCREEN_POINTS, ("tt", "ss_hot") if spread else ("tt",))
            except (SizingError, tables.TableError):
                continue
            screened.append((rank(kit, s, ev), s))
    if not screened:
        raise SizingError(f"{kit.NAME}: no candidate design can be built")
    results = []
    for _, s in sorted(screened, key=lambda r: r[0], reverse=True)[:SHORTLIST]:
        try:
            ev = evaluate(kit, s)
            wake_ns = wake_of(kit, s)
        except (SizingError, tables.TableError):
            continue
        results.append((rank(kit, s, ev), wake_ns, s, ev))
    within = [r for r in results if r[1] <= design.WAKE_BUDGET_NS["total"]] or results
    refused = []
    for best in sorted(within, key=lambda r: r[0], reverse=True):
        s = dict(best[2])
        try:
            finish(kit, s, folder or os.path.join(ROOT, "build", kit.NAME, "bias_cell"))
            leaf_sizes(kit, s)
        except SizingError as error:
            refused.append(str(error))
            continue
        break
    else:
        raise SizingError(f"{kit.NAME}: no candidate can be drawn: {refused[0]}")
    caught = fault_caught(s["predicted"])
    s["dr5"] = ("caught: S11 with M1 halved misses the limit by 1 dB at a band edge at every corner" if caught else
                "not caught: S11 with M1 halved misses the limit by less than 1 dB at some corner")
    asked = {"gm_id1": s["gm_id1"], "f_ld1_hz": s["f_ld1_hz"], "ld1_nh": s["ld1_nh_asked"], "f_ld2_hz": s["f_ld2_hz"],
             "r_out_ohm": s["r_out_ohm"], "match_x": s["match_x"]}
    choice = {k: (asked[k], grid[k]) for k in GRID_KEYS}
    choice["rld1_ohm"] = (s["rld1_ohm"], design.RLD1_CHOICES_OHM)
    s["search"] = {"screened": len(screened), "judged": len(results), "within_wake": len(within),
                   "meeting_limits": sum(r[0][0] >= 0 for r in within),
                   "keeping_margins": sum(r[0][1] >= 0 and r[0][0] >= 0 for r in within),
                   "spec_margin_db": spec_margin(best[3]),
                   "margin_db": margin(kit, best[2], best[3]),
                   "refused_to_draw": len(refused),
                   "at_range_end": sorted(k for k, (v, r) in choice.items() if v in (r[0], r[-1]))}
    return s


def res_ohm(kit, l_um):
    """The LNA's poly resistor of length l_um at tt, by the kit's model (lna_res_l_um inverted)."""
    m = kit.LNA_RES
    return m["head_ohm"] + (l_um + m["dl_um"]) * m["rsh_ohm"] / (m["w_um"] + m["dw_um"])


def bias_leaf(kit, s):
    b = s["bias"]
    return dict(leaf_sizes(kit, s), vg1_guess_v=b["vg1_v"], vb2_guess_v=b["vb2_v"])


def cs_reference(kit, s, px_fingers, rgm_ohm, folder):
    """The CS reference with px_fingers of Mpx: its references, Rvr trimmed so that M2 carries BUDGET_MA["cs_ss_hot"]
    at ss_hot (from the length s holds), and the supply current at design.SUPPLY_CONDITIONS, as the keys of s they
    replace."""
    c = dict(s, px_fingers=px_fingers)
    c["bias"] = dict(reference.references(kit, c), rgm_ohm=rgm_ohm)
    c["rvr_l_um"] = reference.tune_rvr(kit, c, bias_leaf(kit, c), os.path.join(folder, "tune_cs"), "ss_hot",
                                       design.BUDGET_MA["cs_ss_hot"] * 1e-3)
    c["bias"]["rvr_ohm"] = res_ohm(kit, c["rvr_l_um"])
    c["supply_conditions"] = reference.supply_at_conditions(kit, c, bias_leaf(kit, c), folder)
    return {key: c[key] for key in ("px_fingers", "bias", "rvr_l_um", "supply_conditions")}


def finish(kit, s, folder):
    """Bias, bypass, the wake budget and the full-band predictions of the chosen design. Runs of the bias deck set Rgm
    (g1 at M1's design gate voltage at tt), then Mpx's fingers, the count at which the worst supply current over
    design.SUPPLY_CONDITIONS, with design.MISMATCH_IDD_MA at the locked corners, is least, with Rvr trimmed at each
    (M2 at BUDGET_MA["cs_ss_hot"] at ss_hot), and give M1 and M2 at every corner."""
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    s["ls_nh"] = spiral_l_nh(kit, s["spirals"]["ls"])
    s["ld1_nh"] = spiral_l_nh(kit, s["spirals"]["ld1"])
    s["ld2_nh"] = spiral_l_nh(kit, s["spirals"]["ld2"])
    s["gm2_s"] = d2["gm_s_per_um"] * s["w2_um"]
    s.pop("m1_corner", None)
    s.pop("m2_corner", None)
    s.pop("gate_res", None)
    s["m1_tt"] = held(kit, "tt", s, 1)
    s.setdefault("px_fingers", 0)
    s["bias"] = reference.references(kit, s)
    b = s["bias"]
    s["cb2_f"] = BYPASS * d2["cgs_f_per_um"] * s["w2_um"]
    s["cgs2_f"] = d2["cgs_f_per_um"] * s["w2_um"]
    s["rb2_ohm"] = RB2_OHM
    s.pop("gate_res", None)
    s["gate_res"] = gate_resistance(kit, s)
    s["corner_temp_c"] = {c: kit.SPIRAL_CORNERS[c]["temp_c"] for c in CORNERS}
    s["corner_vdd_v"] = {c: corner_vdd(kit, c) for c in CORNERS}

    # Rgm, then Mpx and Rvr, from the bias deck's runs
    s["rgm_l_um"] = reference.tune_rgm(kit, s, bias_leaf(kit, s), os.path.join(folder, "tune"))
    rgm_ohm = res_ohm(kit, s["rgm_l_um"]) / design.BIAS["rgm_parallel"]
    tried = {}

    def judge(px_fingers):
        tried[px_fingers] = cs_reference(kit, s, px_fingers, rgm_ohm, folder)
        return reference.worst_with_mismatch_a(kit, tried[px_fingers]["supply_conditions"])

    s.update(tried[reference.least_integer(judge, 0, reference.px_fingers_max(kit, s))])
    b = s["bias"]
    s["wb1_um"], s["wb2_um"], s["iref1_a"], s["iref2_a"] = b["wb1_um"], b["wb2_um"], b["iref1_a"], b["iref2_a"]
    leaf = bias_leaf(kit, s)
    runs = reference.corner_runs(kit, s, leaf, folder)
    s["m1_corner"] = reference.predict_m1(kit, s, runs)
    s["m2_corner"] = reference.predict_m2(kit, s, runs)
    s["gm1_corner_s"] = {c: s["m1_corner"][c]["gm_s_per_um"] * s["w1_um"] for c in CORNERS}

    # the CS reference's currents at tt as the trimmed Rvr sets them
    s["i2_tt_a"] = s["m2_corner"]["tt"]["id_a_per_um"] * s["w2_um"]
    iref2 = b["iref2_a"] * s["i2_tt_a"] / s["i2_a"]
    ia = (iref2 - b["i_px_a"]) / design.BIAS["cs_core"]
    b["i_bias_a"] += iref2 - b["iref2_a"] + 2 * (ia - b["ia_a"])
    b["iref2_a"], b["ia_a"] = iref2, ia
    s["iref2_a"] = b["iref2_a"]
    s["gm2_s"] = s["m2_corner"]["tt"]["gm_s_per_um"] * s["w2_um"]
    s["wake_ns"] = reference.wake(kit, s)
    s["idd_ma_tt"] = (s["i1_a"] + s["i2_tt_a"] + b["i_bias_a"]) * 1e3
    s["predicted"] = predict(kit, s)


def predict(kit, s):
    out = evaluate(kit, s, N_BAND)
    for c in CORNERS:
        out[c]["nf_cg_db"] = nf_cg_db(kit, s, c)
        z = z_in_ohm(kit, s, c, design.F_CENTRE_HZ)
        out[c]["z_in_re_ohm"], out[c]["z_in_im_ohm"] = z.real, z.imag
    return out


def nf_cg_db(kit, s, corner):
    """The common-gate stage's noise figure at the band centre (cg_noise_factor), with Ls's loss, gmb and the
    gate held by Cg1 and the bias network (bias_gate)."""
    f0 = design.F_CENTRE_HZ
    jw = 2j * math.pi * f0
    d1 = held(kit, corner, s, 1)
    w1 = s["w1_um"]
    gm1 = d1["gm_s_per_um"] * w1
    cgs1, cgd1 = d1["cgs_f_per_um"] * w1, d1["cgd_f_per_um"] * w1
    cgb1 = (d1["cgg_f_per_um"] - d1["cgs_f_per_um"] - d1["cgd_f_per_um"]) * w1
    y_ls, y_sh = spiral_y(kit, s["spirals"]["ls"], corner, f0)
    c_in = cgs1 + d1["csb_f_per_um"] * w1
    ys = y_ls + y_sh + jw * c_in
    y_bias, noise_bias = reference.bias_gate(kit, s, f0)
    yg = jw * (s["cg1_f"] + cgb1 + cgd1) + y_bias
    f = cg_noise_factor(d1["gamma"], gm1, design.RS_OHM, ys, d1["gds_s_per_um"] * w1, d1["gmb_s_per_um"] * w1,
                        yg, jw * cgs1, jw * cgd1, noise_bias)
    return 10 * math.log10(f)


def leaf_sizes(kit, s):
    """Every number of the schematic: MOS widths, finger counts (of design.FINGER_W_UM) and lengths, square MIM
    sides and poly-resistor lengths by the kit's models (hayfet.kits: LNA_MIM, LNA_RES, LNA_RSB), the spirals' inner
    diameters. Lengths and sides lie on the kit's grid, each MOS finger on the generators' grid. Raises SizingError
    for a size outside the generators' ranges."""
    b_, b = design.BIAS, s["bias"]
    grid = kit.GRID_UM

    def on_grid(x):
        return round(x / grid) * grid

    l_n, l_p = kit.L_MIN_UM["nmos"], kit.L_MIN_UM["pmos"]
    logic_w = b_["logic_w_x"] * design.FINGER_W_UM
    mos = {  # name: (width, length)
        "m1": (s["w1_um"], l_n), "m2": (s["w2_um"], l_n), "mb1": (b["wb1_um"], l_n), "mt": (b["wt_um"], l_n), "msk": (b["wsk_um"], l_n),
        "mp_cg": (b["wp_cg_um"], l_p * b_["pmos_cg_l_x"]),
        "mpx": (b["wp_cg_um"] * max(1, b["px_fingers"]) / b["cg_fingers"], l_p * b_["pmos_cg_l_x"]),
        "mb2": (b["wb2_um"], l_n), "ma": (b["wa_um"], l_n),
        "mp3": (b["wp3_um"], l_p * b_["pmos_l_x"]), "mp_core": (b["wp_core_um"], l_p * b_["pmos_l_x"]),
        "logic_n": (logic_w, l_n), "logic_p": (2 * logic_w, l_p),
        "startup_p": (kit.W_MIN_UM["pmos"], l_p * b_["startup_l_x"]),
        "startup_n": (kit.W_MIN_UM["nmos"], l_n * b_["startup_cs_l_x"]),
        "cs_sense": (b_["cs_sense_share"] * b["wp3_um"], l_p * b_["pmos_l_x"]),
        "inject_p": (design.FINGER_W_UM, l_p),
        # Msi2b feeds g2 as Msi2 feeds vb2, in proportion to the capacitance each holds
        "inject_g2": (design.FINGER_W_UM * math.ceil((s["cc1_f"] + s["cgs2_f"]) / s["cb2_f"]), l_p),
        "clamp": (math.ceil(s["cg1_f"] / b_["clamp_c_per_finger_f"]) * design.FINGER_W_UM, l_n * b_["clamp_l_x"]),
    }
    out = {}
    for name, (w, l) in mos.items():
        fingers, units, finger_um = reference.drawn_fingers(kit, w, signal=name in ("m1", "m2"))
        if name == "mb2":
            # Mb2 in M2's own fingers, so that M2 : Mb2 is a ratio of finger counts
            _, finger_um, fingers = reference.m2_fingers(kit, s["w2_um"])
        if name == "mpx":
            # Mpx in the fingers of the mirror whose gate it shares; with none, one that the netlist leaves out
            fingers, finger_um = max(1, s["px_fingers"]), out["mp_cg.w_um"] / out["mp_cg.fingers"]
        out[f"{name}.w_um"] = round(fingers * finger_um, 6)
        out[f"{name}.l_um"] = on_grid(l)
        out[f"{name}.fingers"] = fingers
        out[f"{name}.units"] = units
        out[f"{name}.unit_fingers"] = fingers // units
        out[f"{name}.unit_w_um"] = round(fingers // units * finger_um, 6)
    for cap in ("cg1", "cn1", "cc1", "cout", "cb2", "cdec", "cvd", "cg3"):
        # parallel units of equal side where one unit would exceed the generator's largest
        units = 1
        while kit.lna_mim_side_um(s[f"{cap}_f"] / units) > kit.LNA_MIM["side_max_um"]:
            units += 1
        side = kit.lna_mim_side_um(s[f"{cap}_f"] / units)
        if side < kit.LNA_MIM["side_min_um"]:
            raise SizingError(f"{kit.NAME}: {cap} needs a MIM side of {side:.2f} um, under the generator's least")
        out[f"{cap}.side_um"] = on_grid(side)
        out[f"{cap}.units"] = units
    for res in ("rdec", "rvd"):
        w_um, l_um, ohm = mim_array.damp_sizes(kit, s[f"{res}_ohm"])
        out[f"{res}.w_um"], out[f"{res}.l_um"], out[f"{res}.ohm"] = w_um, l_um, ohm
    out["res.w_um"] = kit.LNA_RES["w_um"]
    # Rgm: rgm_parallel resistors side by side, each that many times Rgm (a few hundred ohm is short of the generator's
    # least length on SKY130's 1.41 um poly, whose head alone is 221 ohm).
    resistors = [("rb2", s["rb2_ohm"]), ("rgm", b["rgm_ohm"] * b_["rgm_parallel"]), ("rsh", b["rsh_ohm"]),
                 ("rvr", b["rvr_ohm"]), ("rg3", s["rg3_ohm"])]
    if s.get("rld1_ohm"):
        resistors.append(("rld1", s["rld1_ohm"]))
    for res, r in resistors:
        length = kit.lna_res_l_um(r)
        if length < kit.LNA_RES["l_min_um"]:
            raise SizingError(f"{kit.NAME}: {res} of {r:.0f} ohm is {length:.2f} um long, under the generator's least")
        out[f"{res}.l_um"] = on_grid(length)
        out[f"{res}.ohm"] = r
    if "rgm_l_um" in s:
        out["rgm.l_um"] = s["rgm_l_um"]
    if "rvr_l_um" in s:
        out["rvr.l_um"] = s["rvr_l_um"]
    # the schematics hold Rld1 and Mpx always; each is left out of the netlist where the design has none
    out["rld1.ignore"] = "false" if s.get("rld1_ohm") else "true"
    out["mpx.ignore"] = "false" if s["px_fingers"] else "true"
    if not s.get("rld1_ohm"):
        out["rld1.l_um"] = on_grid(kit.LNA_RES["l_min_um"])
        out["rld1.ohm"] = 0.0
    out["rsb.w_um"] = kit.LNA_RSB["w_um"]
    out["rsb.l_um"] = on_grid(kit.lna_rsb_l_um(b["rsb_ohm"]))
    out["rsb.ohm"] = b["rsb_ohm"]
    out["rsb.each_ohm"] = b["rsb_ohm"] * kit.LNA_RSB["parallel"]
    if out["rsb.l_um"] < kit.LNA_RSB.get("l_min_um", 0.0):
        raise SizingError(f"{kit.NAME}: rsb of {b['rsb_ohm']:.0f} ohm is {out['rsb.l_um']:.2f} um long, under the "
                          "generator's least")
    for name, rec in s["spirals"].items():
        for k in ("turns", "w_um", "s_um", "d_um"):
            out[f"{name}.{k}"] = rec[k]
        out[f"{name}.d_inner_um"] = on_grid(rec["d_um"] - 2 * rec["turns"] * rec["w_um"]
                                           - 2 * (rec["turns"] - 1) * rec["s_um"])
    return out


def sizes_tcl(s):
    """The schematic's sizes as xschem's Tcl array hayfet(lna.KEY): every number the schematic uses."""
    kit = kits.load(s["kit"])
    lines = [f"# Written by python -m hayfet.lna.sizing {s['kit']}: the LNA's sizes, for xschem."]
    for k, v in leaf_sizes(kit, s).items():
        lines.append(f"set hayfet(lna.{k}) {v:.6g}" if isinstance(v, float) else f"set hayfet(lna.{k}) {v}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hayfet.lna.sizing")
    parser.add_argument("kit")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        s = size(kit)
        # Every text first, so that a size that cannot be drawn leaves no file half written.
        tcl = sizes_tcl(s)
    except (SizingError, kits.KitError, tables.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    folder = os.path.join(args.out, args.kit)
    os.makedirs(folder, exist_ok=True)
    record = dict(s, spirals={k: {x: v[x] for x in ("turns", "w_um", "s_um", "d_um")} for k, v in s["spirals"].items()})
    with open(os.path.join(folder, "lna_sizes.json"), "w") as f:
        json.dump(record, f, indent=1, default=float)
    with open(os.path.join(folder, "lna_sizes.tcl"), "w") as f:
        f.write(tcl)
    # On a kit whose spirals are its inductor device, the LNA's schematic names that device: its whole model
    # (the primitives' configuration takes the variant whose shunt branches stand in the own extracted netlist).
    if kit.SPIRAL["lvs"] == "inductor":
        with open(os.path.join(folder, f"lna_{kit.SPIRAL['device']}.spice"), "w") as f:
            f.write(spiral_model.device_subckt(kit))
    # The spirals' models for the schematics, each following the corner by the kit's own parameters.
    with open(os.path.join(folder, "lna_spirals.spice"), "w") as f:
        f.write(f"* The LNA's spirals on {kit.NAME}: written by python -m hayfet.lna.sizing {kit.NAME}\n")
        for name, rec in s["spirals"].items():
            f.write(spiral_model.corner_subckt(kit, rec, f"lna_{name}"))
    print(json.dumps(record, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
