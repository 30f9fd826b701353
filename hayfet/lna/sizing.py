"""Sizes of the LNA for one kit, from the design description (hayfet/lna/design.py), the reference paper's
equations and the kit's characterisation tables (characterisation/KIT_DEVICE.csv).

    python -m hayfet.lna.sizing KIT [--out build]     writes build/KIT/lna_sizes.json and lna_sizes.tcl, prints a table

The steps (doc/sizing.md gives the derivations):
1. M1's transconductance from the input match, equation (10) with its output-load correction: the common-gate
   input admittance with M1's output resistance ro1 and drain load ZL1 is (1 + gm1 ro1) / (ro1 + ZL1), whose real
   part must be 1 / Rs at the band centre: gm1 = 1 / Rs + (Re ZL1 - Rs) / (Rs ro1).
2. M1's width among inversion levels of equal gm1 (so of equal centre noise factor, equation (8)): the least width
   whose input capacitance makes the halved-width fault miss the S11 limit by design.FAULT_S11_MISS_DB at a band
   edge at every corner (DR-5), if the nominal S11 keeps its margin there.
3. Ls resonant with Cgs1 and the pad at the band centre (equation (10)'s imaginary part).
4. The cascode pair at design.GM_ID_CS and the CS budget; Ld1 resonant with the CG drain's capacitance at
   F_LD1_HZ; the output L-section (Ld2, Cout) that presents R_OUT_OHM at the cascode drain at F_LD2_HZ (DR-9).
5. Spirals: a square spiral for each inductance, its outer size found for 3 turns of 8 um at 2 um spacing.
6. Bias (design.BIAS): a beta multiplier for M1 (constant gm, set by a poly resistor) and a VGS/R reference for
   M2 (bounded spread), bypass capacitors BYPASS x the gate capacitance (DR-2), the wake budget; leaf_sizes turns
   every size into the schematic's fingers, MIM sides and resistor lengths.
Predictions: S11 (nominal and M1 halved) and S21 over the band and the whole LNA's noise figure at each corner, from
the same small-signal model, gm1 at each corner as the reference holds it (kit.LNA_GM1_SPREAD); the search keeps
the noise figure within design.MARGIN["nf_db"] of the target first, then the best S21 and S11 margin.
"""

import argparse
import cmath
import json
import math
import os
import sys

from hayfet import kits, spiral_model
from hayfet.lna import design
from hayfet.measure.nf import BOLTZMANN_J_K, T0_K

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "characterisation"))
import tables  # noqa: E402  (characterisation/tables.py: the tables' reader)

CORNERS = ["tt", "ss_hot", "ff_cold"]
BYPASS = 6.0
RB2_OHM = 4000.0   # M2's gate feed from the CS reference, as finish draws it
SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM = 3, 8.0, 2.0
N_BAND = 39
# The search: Ld1's outer size and tuning, and the output L-section's tuning (design.F_LD1_HZ, F_LD2_HZ start it).
# Ld1 above the band centre and larger (attempt 5): attempt 4 sat at both ends of (140 to 220 um, 3.3 to 3.9 GHz).
LD1_OUTER_UM = (140.0, 180.0, 220.0, 260.0)
LD1_TUNING_HZ = (3.3e9, 3.6e9, 3.9e9, 4.2e9)
LD2_TUNING_HZ = (4.3e9, 4.7e9, 5.1e9)


class SizingError(RuntimeError):
    """A design that the kit's devices cannot meet as described, or a table that is missing."""


_TABLES = {}


def table(kit, kind):
    path = os.path.join(ROOT, "characterisation", f"{kit.NAME}_{kind}.csv")
    if path not in _TABLES:
        _TABLES[path] = tables.read_table(path)
    return _TABLES[path]


def device(kit, kind, corner, vds, gm_id):
    """Per-um figures of the kit's device at an inversion level, from its characterisation table; vds is "vdd"
    (the common-gate device: drain at VDD through Ld1, source at 0 V) or "half" (the cascode pair), at the
    corner's own supply."""
    vdd = corner_vdd(kit, corner)
    return tables.at_gm_id(table(kit, kind), corner, round(vdd if vds == "vdd" else vdd / 2, 6), gm_id)


def device_holding(kit, kind, corner, vds, key, per_um):
    """The device at the corner where figure `key` per um equals per_um (bisection on gm/Id): M1's gm, which the
    constant-gm reference holds, or M2's current, which the bounded-spread reference holds."""
    lo, hi = 5.0, 19.5
    f_lo = device(kit, kind, corner, vds, lo)[key] - per_um
    f_hi = device(kit, kind, corner, vds, hi)[key] - per_um
    if f_lo * f_hi > 0:
        raise SizingError(f"{kit.NAME} {kind} at {corner}: {key} {per_um:.4g} per um lies outside gm/Id 5 to 19.5")
    for _ in range(40):
        mid = (lo + hi) / 2
        f_mid = device(kit, kind, corner, vds, mid)[key] - per_um
        if (f_mid > 0) == (f_lo > 0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
    return device(kit, kind, corner, vds, (lo + hi) / 2)


def corner_vdd(kit, corner):
    return {"tt": 1.0, "ss_hot": 0.9, "ff_cold": 1.1}[corner] * kit.VDD_V


def spiral_for(kit, l_nh, corner="tt"):
    """The outer size of a spiral of SPIRAL_TURNS turns whose inductance (spiral_l_nh) is l_nh (bisection)."""
    lo, hi = 40.0, 600.0
    for _ in range(60):
        d = (lo + hi) / 2
        rec = spiral_model.spiral_record(kit, SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM, round(d, 1))
        if spiral_l_nh(kit, rec) < l_nh:
            lo = d
        else:
            hi = d
    d = round(hi / (2 * kit.GRID_UM)) * 2 * kit.GRID_UM
    if d >= 599.0:
        raise SizingError(f"no spiral of {SPIRAL_TURNS} turns reaches {l_nh:.2f} nH under 600 um")
    rec = spiral_model.spiral_record(kit, SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM, d)
    return rec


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


def spiral_l_nh(kit, rec):
    """The inductance that the schematic's model of the spiral holds: the segment sum where the spirals are written
    per corner (spiral_model.corner_subckt), the current sheet less the strips' thickness where they are the kit's
    inductor device (spiral_model.device_subckt: 2.5 % above the segment sum for Ls on IHP)."""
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
    """M1 or M2 at a corner as its reference holds it (cached)."""
    if stage == 1:
        # The reference holds gm1 only within its measured spread (kit.LNA_GM1_SPREAD), not at the tt value.
        per_um = s["gm1_s"] / s["w1_um"] * kit.LNA_GM1_SPREAD[corner]
        key = (kit.NAME, corner, 1, round(per_um, 12))
        args = ("nmos", corner, s["vds1"], "gm_s_per_um", per_um)
    else:
        key = (kit.NAME, corner, 2, round(s["i2_a"] / s["w2_um"], 15))
        args = ("nmos", corner, s["vds2"], "id_a_per_um", s["i2_a"] / s["w2_um"])
    if key not in _HELD:
        _HELD[key] = device_holding(kit, *args)
    return _HELD[key]


# The model's nodes: RFIN, M1's gate, its drain, M2's gate, the cascode's midpoint, its drain.
IN, G1, N1, G2, X, N2 = range(6)


def solve(y, i):
    """v from y v = i (Gaussian elimination with partial pivoting, complex)."""
    n = len(i)
    a = [row[:] + [i[k]] for k, row in enumerate(y)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(a[r][c]))
        a[c], a[p] = a[p], a[c]
        for r in range(c + 1, n):
            k = a[r][c] / a[c][c]
            for j in range(c, n + 1):
                a[r][j] -= k * a[c][j]
    v = [0j] * n
    for r in range(n - 1, -1, -1):
        v[r] = (a[r][n] - sum(a[r][j] * v[j] for j in range(r + 1, n))) / a[r][r]
    return v


def stage_models(kit, s, corner, f_hz, w1_scale=1.0):
    """The LNA's small-signal network at one corner and frequency, as a nodal admittance matrix over IN, G1, N1, G2,
    X, N2 (the output branch Cout + 50 ohm included at N2), and the load at M1's drain.

    The constant-gm reference holds gm1 within its measured spread (kit.LNA_GM1_SPREAD) and the CS reference M2's
    current. Halving M1 (the fault) halves gm1 and its capacitances at the density the reference sets; Cg1 stays as
    drawn. Where the kit names Rld1 (kit.LNA_RLD1_OHM), it stands across Ld1."""
    w = 2 * math.pi * f_hz
    jw = 1j * w
    d1, d2 = held(kit, corner, s, 1), held(kit, corner, s, 2)
    cj = kit.LNA_JUNCTION_F_PER_UM
    w1, w2 = s["w1_um"] * w1_scale, s["w2_um"]
    gm1, gds1 = d1["gm_s_per_um"] * w1, d1["gds_s_per_um"] * w1
    cgs1, cgd1 = d1["cgs_f_per_um"] * w1, d1["cgd_f_per_um"] * w1
    cgb1 = (d1["cgg_f_per_um"] - d1["cgs_f_per_um"] - d1["cgd_f_per_um"]) * w1
    gm2, gds2 = d2["gm_s_per_um"] * w2, d2["gds_s_per_um"] * w2
    cgs2, cgd2 = d2["cgs_f_per_um"] * w2, d2["cgd_f_per_um"] * w2
    tt1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    tt2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    cg1 = s.get("cg1_f", BYPASS * tt1["cgs_f_per_um"] * s["w1_um"])
    cb2 = s.get("cb2_f", BYPASS * tt2["cgs_f_per_um"] * w2)
    rb2 = s.get("rb2_ohm", RB2_OHM)
    y = [[0j] * 6 for _ in range(6)]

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

    def spiral(name, node, f_node):
        ys, ysh = spiral_y(kit, s["spirals"][name], corner, f_node)
        admit(node, None, ys + ysh)

    # M1: gate at G1, source at RFIN, body at ground. Its source moves against the body: gmb adds to gm at the input
    # (kit.LNA_GMB_GM; 16 % on SKY130); the source junction (Csb) loads RFIN.
    vccs(N1, IN, G1, IN, gm1)
    vccs(N1, IN, None, IN, kit.LNA_GMB_GM * gm1)
    admit(N1, IN, gds1)
    admit(G1, IN, jw * cgs1)
    admit(G1, N1, jw * cgd1)
    admit(IN, None, jw * (cj["source_0"] * w1 + design.C_PAD_F))
    # The drain junction: the kit's Cdb (0.4 x Cgd on SKY130), not Cgd again.
    admit(N1, None, jw * cj["drain_vdd"] * w1)
    # The gate is held by Cg1 (BYPASS x Cgs1), not by ground: Cgd1 lifts it with the drain (0.3 x v(RFIN) at 4 GHz).
    admit(G1, None, jw * (cg1 + cgb1))
    spiral("ls", IN, f_hz)
    spiral("ld1", N1, f_hz)
    if kit.LNA_RLD1_OHM:
        admit(N1, None, 1 / kit.LNA_RLD1_OHM)   # Rld1 across Ld1 (VDD is ground here)
    admit(N1, None, jw * s["cn1_f"])
    admit(N1, G2, jw * s["cc1_f"])
    # Rb2 to the CS reference, whose node Cb2 holds: 4 kohm across g2, 0.4 to 0.9 dB of S21 at 4 GHz.
    admit(G2, None, 1 / (rb2 + 1 / (jw * cb2)))
    # M2 drives the midpoint X, not N2: its Cgd sees the midpoint's gain of about -gm2 / gm3 (Miller, 2 Cgd2 at G2,
    # which detunes Ld1), and gds2 works against M3's 1 / gm3.
    vccs(X, None, G2, None, gm2)
    admit(X, None, gds2)
    admit(G2, None, jw * cgs2)
    admit(G2, X, jw * cgd2)
    admit(X, None, jw * cj["drain_half"] * w2)
    # M3 as M2 (same width and current), gate at VDD, source at X: finite gm3 + gmb3, gds3, Cgs3 and Csb3 at X.
    vccs(N2, X, None, X, (1 + kit.LNA_GMB_GM) * gm2)
    admit(N2, X, gds2)
    admit(X, None, jw * (cgs2 + cj["source_half"] * w2))
    admit(N2, None, jw * (cgd2 + cj["drain_vdd"] * w2))
    spiral("ld2", N2, f_hz)
    z_out_branch = 1 / (jw * s["cout_f"]) + design.RS_OHM
    admit(N2, None, 1 / z_out_branch)
    # The load at M1's drain: N1 with M1's drain terms taken out (the network beyond it, G2 and the cascode included).
    y_load = [row[:] for row in y]
    for a, b, g in ((N1, IN, gds1), (G1, N1, jw * cgd1), (N1, None, jw * cj["drain_vdd"] * w1)):
        for p, q in ((a, b), (b, a)):
            if p is not None:
                y_load[p][p] -= g
                if q is not None:
                    y_load[p][q] += g
    for col, g in ((G1, gm1), (IN, -(1 + kit.LNA_GMB_GM) * gm1)):
        y_load[N1][col] -= g
        y_load[IN][col] += g
    keep = [N1, G2, X, N2]
    zl1 = solve([[y_load[p][q] for q in keep] for p in keep], [1, 0, 0, 0])[0]
    return {"y": y, "zl1": zl1, "z_out_branch": z_out_branch, "gm1": gm1, "gm2": gm2, "cgs2": cgs2}


def s11_db(kit, s, corner, f_hz, w1_scale=1.0):
    m = stage_models(kit, s, corner, f_hz, w1_scale)
    z_in = solve(m["y"], [1, 0, 0, 0, 0, 0])[IN]
    g = design.RS_OHM / z_in
    return 20 * math.log10(abs((1 - g) / (1 + g)))


def s21_db(kit, s, corner, f_hz):
    m = stage_models(kit, s, corner, f_hz)
    rs = design.RS_OHM
    y = [row[:] for row in m["y"]]
    y[IN][IN] += 1 / rs
    v = solve(y, [2 / rs, 0, 0, 0, 0, 0])     # an EMF of 2 V behind Rs (1 V into a matched load)
    return 20 * math.log10(abs(v[N2] * rs / m["z_out_branch"]))


def band(points=N_BAND):
    return [design.F_LOW_HZ + i * (design.F_HIGH_HZ - design.F_LOW_HZ) / (points - 1) for i in range(points)]


def spiral_of(kit, d_um):
    return spiral_model.spiral_record(kit, SPIRAL_TURNS, SPIRAL_W_UM, SPIRAL_S_UM, d_um)


def trial(kit, gm_id1, f_ld1_hz, ld1_d_um, f_ld2_hz):
    """One candidate design: M1 at gm_id1, Ld1 of outer size ld1_d_um tuned to f_ld1_hz with a MIM at n1, the
    output L-section tuned to f_ld2_hz. None where it cannot be built (a negative capacitance to add)."""
    rs, w0 = design.RS_OHM, 2 * math.pi * design.F_CENTRE_HZ
    s = {"kit": kit.NAME, "vds1": "vdd", "vds2": "half", "gm_id1": gm_id1, "f_ld1_hz": f_ld1_hz,
         "f_ld2_hz": f_ld2_hz, "i2_a": design.BUDGET_MA["cs"] * 1e-3}
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    s["w2_um"] = s["i2_a"] / d2["id_a_per_um"]
    cgs2, cgd2 = d2["cgs_f_per_um"] * s["w2_um"], d2["cgd_f_per_um"] * s["w2_um"]
    s["cc1_f"] = 8 * cgs2
    d1 = device(kit, "nmos", "tt", "vdd", gm_id1)
    # Ld1 and the capacitance at n1 that tunes it.
    rec1 = spiral_of(kit, ld1_d_um)
    l1 = spiral_l_nh(kit, rec1) * 1e-9
    # Step 1: gm1 from the match with the load correction, Re ZL1 at the band centre; two passes on W1.
    r_load = 300.0
    for _ in range(3):
        # gm1 = gm1_for_match(rs, r_load, ro1) with gm1 = gm W1 and ro1 = 1 / (gds W1), solved for W1.
        w1 = (1 / rs) / (d1["gm_s_per_um"] - (r_load - rs) * d1["gds_s_per_um"] / rs)
        if w1 <= 0:
            return None
        cgd1 = d1["cgd_f_per_um"] * w1
        # M1's Cgd and drain junction, Ld1's end, and Cc1 into Cgs2 with M2's Cgd doubled by the midpoint's gain.
        c_g2 = cgs2 + cgd2 * (1 + 1 / (1 + kit.LNA_GMB_GM))
        c_have = (cgd1 + kit.LNA_JUNCTION_F_PER_UM["drain_vdd"] * w1 + spiral_c_f(kit, rec1, "tt", f_ld1_hz)
                  + 1 / (1 / s["cc1_f"] + 1 / c_g2))
        c_add = 1 / ((2 * math.pi * f_ld1_hz) ** 2 * l1) - c_have
        if c_add < 0:
            return None
        s.update(w1_um=w1, gm1_s=d1["gm_s_per_um"] * w1, i1_a=d1["id_a_per_um"] * w1, cn1_f=c_add,
                 spirals={"ld1": rec1})
        # Ls against Cin and its own oxide capacitance.
        c_in = (d1["cgs_f_per_um"] + kit.LNA_JUNCTION_F_PER_UM["source_0"]) * w1 + design.C_PAD_F
        c_extra = 0.0
        for _ in range(3):
            ls_nh = 1e9 / (w0 ** 2 * (c_in + c_extra))
            rec = spiral_for(kit, ls_nh)
            c_extra = spiral_c_f(kit, rec, "tt", design.F_CENTRE_HZ)
        s["spirals"]["ls"] = rec
        # The output L-section: series Cout to 50 ohm seen in parallel as R_OUT, tuned by Ld2 at f_ld2_hz.
        w2 = 2 * math.pi * f_ld2_hz
        q = math.sqrt(design.R_OUT_OHM / rs - 1)
        s["cout_f"] = 1 / (w2 * q * rs)
        c_n2 = cgd2 + kit.LNA_JUNCTION_F_PER_UM["drain_vdd"] * s["w2_um"] + s["cout_f"] * q * q / (1 + q * q)
        c_extra = 0.0
        for _ in range(3):
            rec2 = spiral_for(kit, 1e9 / (w2 ** 2 * (c_n2 + c_extra)))
            c_extra = spiral_c_f(kit, rec2, "tt", f_ld2_hz)
        s["spirals"]["ld2"] = rec2
        r_load = stage_models(kit, s, "tt", design.F_CENTRE_HZ)["zl1"].real
    return s


def nf_db(kit, s, corner, f_hz=design.F_CENTRE_HZ):
    """The whole LNA's noise figure on the six-node network (stage_models): each element's noise current into its
    nodes, carried to N2 with Rs across RFIN; the source at 290 K, the rest at the corner's temperature (as the
    noise bench holds them). Channel noise 4kT gamma gm of M1, M2 and M3 (the tables' gamma), the spirals', Rb2's
    and Rld1's thermal noise from the real part of their admittance. Left out: BSIM4's flicker and substrate-resistor
    terms, which ngspice still reads at 4 GHz (0.2 to 0.6 dB on SKY130, under 0.1 dB on IHP, in attempt 5)."""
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
    d1, d2 = held(kit, corner, s, 1), held(kit, corner, s, 2)
    source = 4 * BOLTZMANN_J_K * T0_K / design.RS_OHM * abs(z_between(IN)) ** 2
    noise = (four_kt * d1["gamma"] * m["gm1"] * abs(z_between(N1, IN)) ** 2
             + four_kt * d2["gamma"] * m["gm2"] * (abs(z_between(X)) ** 2 + abs(z_between(N2, X)) ** 2))
    for name, node in (("ls", IN), ("ld1", N1), ("ld2", N2)):
        ys, ysh = spiral_y(kit, s["spirals"][name], corner, f_hz)
        noise += four_kt * (ys + ysh).real * abs(z_between(node)) ** 2
    w = 2 * math.pi * f_hz
    tt1 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    y_rb2 = 1 / (s.get("rb2_ohm", RB2_OHM) + 1 / (1j * w * s.get("cb2_f", BYPASS * tt1["cgs_f_per_um"] * s["w2_um"])))
    noise += four_kt * y_rb2.real * abs(z_between(G2)) ** 2
    if kit.LNA_RLD1_OHM:
        noise += four_kt / kit.LNA_RLD1_OHM * abs(z_between(N1)) ** 2
    return 10 * math.log10(1 + noise / source)


def evaluate(kit, s, points=13):
    fs = band(points)
    out = {}
    for c in CORNERS:
        out[c] = {"s11_max_db": max(s11_db(kit, s, c, f) for f in fs),
                  "s11_half_max_db": max(s11_db(kit, s, c, f, 0.5) for f in fs),
                  "s21_min_db": min(s21_db(kit, s, c, f) for f in fs),
                  "nf_db": nf_db(kit, s, c)}
    return out


def margin(kit, s, ev):
    """The least margin (dB) of S21 and S11 over the corners, with sizing's own margins taken off."""
    t, m = design.TARGET, design.MARGIN
    s21 = min(e["s21_min_db"] for e in ev.values()) - t["s21_min_db"] - m["s21_db"]
    s11 = t["s11_max_db"] - m["s11_db"] - max(e["s11_max_db"] for e in ev.values())
    return min(s21, s11)


def noise_kept(ev):
    """The whole LNA's noise figure keeps design.MARGIN["nf_db"] under the target at every corner."""
    return max(e["nf_db"] for e in ev.values()) <= design.TARGET["nf_db"] - design.MARGIN["nf_db"]


def fault_caught(ev):
    return min(e["s11_half_max_db"] for e in ev.values()) >= design.TARGET["s11_max_db"] + design.FAULT_S11_MISS_DB


def size(kit):
    """Every size of the LNA for the kit, chosen by a search over M1's inversion level and the two tunings, with
    the predictions; a design that meets no margin is still returned, with its shortfall."""
    results = []
    lo, hi = design.GM_ID_CG_RANGE
    for gm_id1 in [lo + 2.0 * k for k in range(int((hi - lo) / 2.0) + 1)]:
        for f1 in LD1_TUNING_HZ:
            for d1 in LD1_OUTER_UM:
                for f2 in LD2_TUNING_HZ:
                    try:
                        s = trial(kit, gm_id1, f1, d1, f2)
                        if s is None or s["i1_a"] * 1e3 > design.BUDGET_MA["cg"] * 1.2:
                            continue
                        ev = evaluate(kit, s)
                    except SizingError:
                        continue  # a bias that the references cannot hold at some corner
                    results.append((margin(kit, s, ev), fault_caught(ev), s, ev))
    if not results:
        raise SizingError(f"{kit.NAME}: no candidate design can be built")
    # The noise figure first (the match and the gain trade against it through gm1); then DR-5: among designs that
    # keep their margins, the one that catches the fault; else the best margin.
    quiet = [r for r in results if noise_kept(r[3])] or results
    keeping = [r for r in quiet if r[0] >= 0]
    caught = [r for r in keeping if r[1]]
    pool = caught or keeping or quiet
    # The best that can also be drawn: its bias and leaf sizes within the kit's generators.
    refused = []
    for best in sorted(pool, key=lambda r: -r[0]):
        s = dict(best[2])
        try:
            finish(kit, s)
            leaf_sizes(kit, s)
        except SizingError as error:
            refused.append(str(error))
            continue
        break
    else:
        raise SizingError(f"{kit.NAME}: no candidate can be drawn: {refused[0]}")
    s["dr5"] = ("caught" if best[1] else
                "not caught: no candidate that keeps the S11 and S21 margins misses S11 by 1 dB with M1 halved")
    s["search"] = {"candidates": len(results), "keeping_noise_margin": len(quiet) if quiet is not results else 0,
                   "keeping_margins": len(keeping), "catching_fault": len(caught),
                   "margin_db": best[0], "refused_to_draw": len(refused)}
    return s


def finish(kit, s):
    """Bias, bypass, the wake budget and the full-band predictions of the chosen design."""
    d1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    s["ls_nh"] = spiral_l_nh(kit, s["spirals"]["ls"])
    s["ld1_nh"] = spiral_l_nh(kit, s["spirals"]["ld1"])
    s["ld2_nh"] = spiral_l_nh(kit, s["spirals"]["ld2"])
    s["gm2_s"] = d2["gm_s_per_um"] * s["w2_um"]
    s["bias"] = bias(kit, s)
    b = s["bias"]
    s["wb1_um"], s["wb2_um"], s["iref1_a"], s["iref2_a"] = b["wb1_um"], b["wb2_um"], b["iref1_a"], b["iref2_a"]
    s["cg1_f"] = BYPASS * d1["cgs_f_per_um"] * s["w1_um"]
    s["cb2_f"] = BYPASS * d2["cgs_f_per_um"] * s["w2_um"]
    s["rb2_ohm"] = 4000.0
    s["wake_ns"] = wake(kit, s)
    s["idd_ma_tt"] = (s["i1_a"] + s["i2_a"] + b["i_bias_a"]) * 1e3
    s["predicted"] = predict(kit, s)


def predict(kit, s):
    out = evaluate(kit, s, N_BAND)
    for c in CORNERS:
        out[c]["nf_cg_db"] = nf_cg_db(kit, s, c)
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
    c_in = cgs1 + kit.LNA_JUNCTION_F_PER_UM["source_0"] * w1 + design.C_PAD_F
    ys = y_ls + y_sh + jw * c_in
    y_bias, noise_bias = bias_gate(kit, s, f0)
    yg = jw * (s["cg1_f"] + cgb1 + cgd1) + y_bias
    f = cg_noise_factor(d1["gamma"], gm1, design.RS_OHM, ys, d1["gds_s_per_um"] * w1, kit.LNA_GMB_GM * gm1,
                        yg, jw * cgs1, jw * cgd1, noise_bias)
    return 10 * math.log10(f)


def bias_gate(kit, s, f_hz):
    """The CG reference's admittance at g1 and its noise current there (4 k T0 times the second value) at f_hz,
    from the devices as bias() sizes them at tt.

    At the band centre the PMOS mirror's gates are held at AC ground by their own capacitance, and Mb1's drain reaches
    g1 only through Rsh, so the beta multiplier's loop is open. What is left is the diode Msk into s1 (shared with Mb1
    and Rsb), Rsh, the gate capacitances, and the twin's Cgs into its source node, which gm_t and Rgm hold."""
    b, b_ = s["bias"], design.BIAS
    jw = 2j * math.pi * f_hz
    eta = kit.LNA_GMB_GM
    gm_b1, gm_t, rsb = b["gm_b1_s"], b["gm_t_s"], b["rsb_ohm"]
    gm_sk = b_["cg_sink"] * gm_b1
    i_pair = b["iref1_a"] * (1 + b_["cg_sink"])
    mb1 = device(kit, "nmos", "tt", "half", gm_b1 / b["iref1_a"])
    twin = device(kit, "nmos", "tt", "half", gm_t / i_pair)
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
    node = g_r + (1 + eta) * gm_t + y_cgs
    y += y_cgs * (g_r + eta * gm_t) / node
    noise += (twin["gamma"] * gm_t + g_r) * abs(y_cgs / node) ** 2
    return y, noise


def bias(kit, s):
    """The two references at tt (design.BIAS; doc/sizing.md): currents, widths and resistors.

    CG: Mb1, a diode at M1's VGS, carries i1 / cg_n; its twin, cg_k times wider at the same current, sits on Rgm, so
    that Rgm = (VGS(Mb1) - VGS(twin)) / Iref1 from the tables and gm(Mb1) Rgm is a fixed number: gm1 follows 1 / Rgm.
    Where the kit names a metal line Rsb (kit.LNA_RSB), one under Mb1 and Msk and its twin under Rgm lift g1 by
    x times M1's own source drop across Ls (attempt 4 of doc/sizing.md); kit.LNA_RGM_TRIM is Rgm's op correction.
    CS: Mb2 (M2 / cs_n) sets the mirror current; Ma at gm_id_ma carries Mb2's current / cs_core, and Rvr carries the
    same, with Ma's VGS across it: Rvr = VGS(Ma) / Ia."""
    b_ = design.BIAS
    d1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    # M1's source sits i1 times Ls's DC resistance above ground, so g1 is that much above M1's VGS; Mb1 takes the
    # tables' VDD/2 rows, as its twin does (Rsh lifts its drain toward M1's VDS, which the tables do not follow).
    vs1 = s["i1_a"] * spiral_model.model(kit, s["spirals"]["ls"], "tt")["r_dc_ohm"]
    iref1 = s["i1_a"] / b_["cg_n"]
    # The PMOS mirror gives Mb1's branch Iref1 and Msk's share; the twin carries the same.
    i_pair = iref1 * (1 + b_["cg_sink"])
    # Rsb (kit.LNA_RSB) lifts Mb1's source x times M1's drop across Ls, so Mb1's VGS is (1 - x) vs1 above M1's.
    rsb = kit.LNA_RSB["x"] * vs1 / i_pair if kit.LNA_RSB else 0.0
    mb1 = device_holding(kit, "nmos", "tt", "half", "vgs_v", d1["vgs_v"] + vs1 - i_pair * rsb)
    wb1 = iref1 / mb1["id_a_per_um"]
    twin = device_holding(kit, "nmos", "tt", "half", "id_a_per_um", i_pair / (b_["cg_k"] * wb1))
    # The twin's source is Rgm's drop above its body: its threshold rises by gmb / gm of that drop. Rsb's twin under
    # Rgm keeps the drop across Rgm alone at VGS(Mb1) - VGS(twin); kit.LNA_RGM_TRIM is the op's correction at tt.
    rgm = (mb1["vgs_v"] - twin["vgs_v"]) / i_pair / (1 + kit.LNA_GMB_GM) * kit.LNA_RGM_TRIM
    rsh = (b_["mb1_vds_x"] * kit.VDD_V - mb1["vgs_v"]) / (b_["cg_sink"] * iref1)
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    iref2 = s["i2_a"] / b_["cs_n"]
    ia = iref2 / b_["cs_core"]
    ma = device(kit, "nmos", "tt", "half", b_["gm_id_ma"])
    p = device(kit, "pmos", "tt", "half", b_["gm_id_pmos"])
    per_a = b_["pmos_l_x"] / p["id_a_per_um"]    # PMOS width per ampere at pmos_l_x times the least length
    per_a_cg = b_["pmos_cg_l_x"] / p["id_a_per_um"]
    return {"iref1_a": iref1, "wb1_um": wb1, "wt_um": b_["cg_k"] * wb1, "rgm_ohm": rgm, "rsh_ohm": rsh,
            "rsb_ohm": rsb,
            "wsk_um": b_["cg_sink"] * wb1,
            "gm_b1_s": mb1["gm_s_per_um"] * wb1, "gm_t_s": twin["gm_s_per_um"] * b_["cg_k"] * wb1,
            "vg1_v": mb1["vgs_v"] + i_pair * rsb, "wp_cg_um": i_pair * per_a_cg,
            "iref2_a": iref2, "wb2_um": s["w2_um"] / b_["cs_n"], "gm_b2_s": d2["gm_s_per_um"] * s["w2_um"] / b_["cs_n"],
            "vb2_v": d2["vgs_v"], "ia_a": ia, "wa_um": ia / ma["id_a_per_um"], "gm_a_s": ma["gm_s_per_um"] * ia
            / ma["id_a_per_um"], "rvr_ohm": ma["vgs_v"] / ia, "wp3_um": iref2 * per_a, "wp_core_um": ia * per_a,
            "i_bias_a": 2 * i_pair + iref2 + 2 * ia}


def wake(kit, s):
    """The wake budget (DR-2) at tt: each chain's time constants and the slew of its bypass by its reference.

    g1: Cg1 and M1's Cgs against Mb1's gm (degenerated by Rsb) less the beta multiplier's positive loop (the twin's
    gm, degenerated by Rgm and Rsb's twin).
    vb2: Cb2 against the VGS/R loop's gm_b2 (gm_a Rvr - 1) / cs_core, then Rb2 into Cc1 and Cgs2."""
    b = s["bias"]
    d1 = device(kit, "nmos", "tt", "vdd", s["gm_id1"])
    d2 = device(kit, "nmos", "tt", "half", design.GM_ID_CS)
    c_g1 = s["cg1_f"] + d1["cgs_f_per_um"] * s["w1_um"]
    g_b1 = b["gm_b1_s"] / (1 + b["gm_b1_s"] * b["rsb_ohm"])
    loop = b["gm_t_s"] / (1 + b["gm_t_s"] * (b["rgm_ohm"] + b["rsb_ohm"])) / g_b1
    tau1 = c_g1 / (g_b1 * (1 - loop))
    cgs2 = d2["cgs_f_per_um"] * s["w2_um"]
    g_vb2 = b["gm_b2_s"] * (b["gm_a_s"] * b["rvr_ohm"] - 1) / design.BIAS["cs_core"]
    tau2 = s["cb2_f"] / g_vb2 + s["rb2_ohm"] * (s["cc1_f"] + cgs2)
    slew1 = c_g1 * b["vg1_v"] / b["iref1_a"]
    slew2 = s["cb2_f"] * b["vb2_v"] / b["ia_a"]
    budget = design.WAKE_BUDGET_NS
    return {"tau_cg_ns": tau1 * 1e9, "tau_cs_ns": tau2 * 1e9, "slew_cg_ns": slew1 * 1e9, "slew_cs_ns": slew2 * 1e9,
            "total_ns": budget["reference_start"] + max(slew1, slew2) * 1e9
            + budget["time_constants_x"] * max(tau1, tau2) * 1e9}


def leaf_sizes(kit, s):
    """Every number of the schematic: MOS widths, finger counts (of kit.LNA_FINGER_W_UM) and lengths, square MIM
    sides and poly-resistor lengths by the kit's models (hayfet.kits: LNA_MIM, LNA_RES), the spirals' inner
    diameters; on the kit's grid. Raises SizingError for a size outside the generators' ranges."""
    b_, b = design.BIAS, s["bias"]
    grid = kit.GRID_UM

    def on_grid(x):
        return round(x / grid) * grid

    l_n, l_p = kit.L_MIN_UM["nmos"], kit.L_MIN_UM["pmos"]
    logic_w = b_["logic_w_x"] * kit.LNA_FINGER_W_UM
    mos = {  # name: (width, length)
        "m1": (s["w1_um"], l_n), "m2": (s["w2_um"], l_n), "mb1": (b["wb1_um"], l_n), "mt": (b["wt_um"], l_n), "msk": (b["wsk_um"], l_n),
        "mp_cg": (b["wp_cg_um"], l_p * b_["pmos_cg_l_x"]),
        "mb2": (b["wb2_um"], l_n), "ma": (b["wa_um"], l_n),
        "mp3": (b["wp3_um"], l_p * b_["pmos_l_x"]), "mp_core": (b["wp_core_um"], l_p * b_["pmos_l_x"]),
        "logic_n": (logic_w, l_n), "logic_p": (2 * logic_w, l_p),
        "startup_p": (kit.W_MIN_UM["pmos"], l_p * b_["startup_l_x"]),
    }
    out = {}
    for name, (w, l) in mos.items():
        fingers = max(1, round(w / kit.LNA_FINGER_W_UM))
        out[f"{name}.w_um"] = on_grid(w)
        out[f"{name}.l_um"] = on_grid(l)
        out[f"{name}.fingers"] = fingers
    for cap in ("cg1", "cn1", "cc1", "cout", "cb2"):
        side = kit.lna_mim_side_um(s[f"{cap}_f"])
        if not kit.LNA_MIM["side_min_um"] <= side <= kit.LNA_MIM["side_max_um"]:
            raise SizingError(f"{kit.NAME}: {cap} needs a MIM side of {side:.2f} um, outside the generator's range")
        out[f"{cap}.side_um"] = on_grid(side)
    out["res.w_um"] = kit.LNA_RES["w_um"]
    # Rgm: rgm_parallel resistors side by side, each that many times Rgm (a few hundred ohm is short of the generator's
    # least length on SKY130's 1.41 um poly, whose head alone is 221 ohm).
    resistors = [("rb2", s["rb2_ohm"]), ("rgm", b["rgm_ohm"] * b_["rgm_parallel"]), ("rsh", b["rsh_ohm"]),
                 ("rvr", b["rvr_ohm"])]
    if kit.LNA_RLD1_OHM:
        resistors.append(("rld1", kit.LNA_RLD1_OHM))
    for res, r in resistors:
        length = kit.lna_res_l_um(r)
        if length < kit.LNA_RES["l_min_um"]:
            raise SizingError(f"{kit.NAME}: {res} of {r:.0f} ohm is {length:.2f} um long, under the generator's least")
        out[f"{res}.l_um"] = on_grid(length)
        out[f"{res}.ohm"] = r
    if kit.LNA_RSB:
        out["rsb.w_um"] = kit.LNA_RSB["w_um"]
        out["rsb.l_um"] = on_grid(kit.lna_rsb_l_um(b["rsb_ohm"]))
        out["rsb.ohm"] = b["rsb_ohm"]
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
