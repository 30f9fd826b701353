"""IHP SG13G2 (ihp-sg13g2) with its 1.2 V CMOS: every kit fact that hayfet uses.

Layer numbers are read from the kit's KLayout layer properties, and the drawing rules from the technology parameters
that the kit's own PCells use (sg13g2_tech.json, named by rule: Cnt_a, M1_b ...).
"""

import json
import os

from hayfet.kits import kit_file, pdk_root, pick, read_lyp

NAME = "ihp"
SIGNOFF_KIT = "ihp-sg13g2"
PDK = "ihp-sg13g2"
PDK_DIR = os.path.join(pdk_root(), PDK)
MAGICRC = kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2.magicrc")
XSCHEMRC = kit_file(PDK, "libs.tech", "xschem", "xschemrc")
LYP = kit_file(PDK, "libs.tech", "klayout", "tech", "sg13g2.lyp")
TECH_JSON = kit_file(PDK, "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
SPICEINIT = kit_file(PDK, "libs.tech", "ngspice", ".spiceinit")

DBU_UM = 0.001
VDD_V = 1.2

with open(TECH_JSON) as _f:
    _TECH = json.load(_f)["techParams"]
_R = pick(_TECH, [
    "grid", "Act_a", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "M1_a", "M1_b", "M1_c1", "V1_a", "V1_b", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c1", "M1_e", "Mn_e", "M1_d", "Mn_d", "Cnt_b1", "Cnt_b1_nr", "V1_b1", "V1_b1_nr", "Vn_b1", "Vn_b1_nr", "Vn_a", "Vn_b", "Vn_c1", "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TM1_a", "TM1_b",
    "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a", "TM2_b", "pSD_c", "NW_e", "NW_c",
], TECH_JSON)
GRID_UM = _R["grid"]

_LYP = read_lyp(LYP)
_DRAWN = {
    "diff": "Activ.drawing", "tap": "Activ.drawing", "poly": "GatPoly.drawing", "nwell": "NWell.drawing",
    "p_implant": "pSD.drawing", "n_implant": "nSD.drawing", "cont": "Cont.drawing",
    "m1": "Metal1.drawing", "via1": "Via1.drawing", "m2": "Metal2.drawing", "via2": "Via2.drawing",
    "m3": "Metal3.drawing", "via3": "Via3.drawing", "m4": "Metal4.drawing", "via4": "Via4.drawing",
    "m5": "Metal5.drawing", "tv1": "TopVia1.drawing", "tm1": "TopMetal1.drawing", "tv2": "TopVia2.drawing",
    "tm2": "TopMetal2.drawing",
    "m1.pin": "Metal1.pin", "m1.label": "Metal1.text", "m2.pin": "Metal2.pin", "m2.label": "Metal2.text",
    "m3.pin": "Metal3.pin", "m3.label": "Metal3.text", "m4.pin": "Metal4.pin", "m4.label": "Metal4.text",
    "m5.pin": "Metal5.pin", "m5.label": "Metal5.text", "tm1.pin": "TopMetal1.pin", "tm1.label": "TopMetal1.text",
    "tm2.pin": "TopMetal2.pin", "tm2.label": "TopMetal2.text",
}
_FOUND = pick(_LYP, _DRAWN.values(), LYP)
LAYER = {name: _FOUND[key] for name, key in _DRAWN.items()}

# Conductors from the contact upward; CUT_BELOW names the cut that lands on each from the layer below.
CONDUCTORS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUT_BELOW = {"m1": "cont", "m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4", "tm1": "tv1", "tm2": "tv2"}

WIDTH_UM = {"m1": _R["M1_a"], "m2": _R["Mn_a"], "m3": _R["Mn_a"], "m4": _R["Mn_a"], "m5": _R["Mn_a"],
            "tm1": _R["TM1_a"], "tm2": _R["TM2_a"]}
# Spacing: the wide-line forms (M1_e, Mn_e), which hold next to straps and rings of any width.
SPACE_UM = {"m1": _R["M1_e"], "m2": _R["Mn_e"], "m3": _R["Mn_e"], "m4": _R["Mn_e"], "m5": _R["Mn_e"],
            "tm1": _R["TM1_b"], "tm2": _R["TM2_b"]}
# Minimum area (M1_d, Mn_d).
MIN_AREA_UM2 = {"m1": _R["M1_d"], "m2": _R["Mn_d"]}

# Cuts: size, spacing, enclosure below and above (the endcap form, the larger, applied all round); in an array
# of array_nr rows and columns or more the spacing is space_array_um (Cnt_b1, V1_b1, Vn_b1).
CUT = {
    "cont": {"size_um": _R["Cnt_a"], "space_um": _R["Cnt_b"], "space_array_um": _R["Cnt_b1"], "array_nr": _R["Cnt_b1_nr"],
             "below_um": {"diff": _R["Cnt_c"], "tap": _R["Cnt_c"], "poly": _R["Cnt_d"]}, "above_um": _R["M1_c1"]},
    "via1": {"size_um": _R["V1_a"], "space_um": _R["V1_b"], "space_array_um": _R["V1_b1"], "array_nr": _R["V1_b1_nr"], "below_um": {"m1": _R["V1_c1"]}, "above_um": _R["Mn_c1"]},
    "via2": {"size_um": _R["Vn_a"], "space_um": _R["Vn_b"], "space_array_um": _R["Vn_b1"], "array_nr": _R["Vn_b1_nr"], "below_um": {"m2": _R["Vn_c1"]}, "above_um": _R["Mn_c1"]},
    "via3": {"size_um": _R["Vn_a"], "space_um": _R["Vn_b"], "space_array_um": _R["Vn_b1"], "array_nr": _R["Vn_b1_nr"], "below_um": {"m3": _R["Vn_c1"]}, "above_um": _R["Mn_c1"]},
    "via4": {"size_um": _R["Vn_a"], "space_um": _R["Vn_b"], "space_array_um": _R["Vn_b1"], "array_nr": _R["Vn_b1_nr"], "below_um": {"m4": _R["Vn_c1"]}, "above_um": _R["Mn_c1"]},
    "tv1": {"size_um": _R["TV1_a"], "space_um": _R["TV1_b"], "below_um": {"m5": _R["TV1_c"]}, "above_um": _R["TV1_d"]},
    "tv2": {"size_um": _R["TV2_a"], "space_um": _R["TV2_b"], "below_um": {"tm1": _R["TV2_c"]}, "above_um": _R["TV2_d"]},
}

# Taps: pSD over a p-tap (pSD_c), n-well over an n-tap (NW_e), and tap to diffusion spacing.
TAP = {"implant_enc_um": _R["pSD_c"], "nwell_enc_um": _R["NW_e"], "diff_space_um": 0.21, "nwell_space_um": 0.62}

# The implant over a guard ring's tap, by ring kind (p: substrate tap; n: n-well tap).
TAP_IMPLANT = {"p": "p_implant", "n": None}

DEVICE = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GENERATOR = {"nmos": "sg13g2::sg13_lv_nmos", "pmos": "sg13g2::sg13_lv_pmos"}
# The generator joins the gate heads itself in Metal1 and Metal2 bars at top and bottom (conn_gates).
GATE_HEAD_METAL = "m2"
# Core edge to ring centre that leaves room for a via1 on a gate head grown outward (probed: 0.45 um leaves
# 0.31 um of Metal1 space on IHP and 0.27 um on SKY130; the generators' defaults leave none).
Y_TO_GUARD_VIA_UM = 0.45
# The generator's guard ring already carries Metal1.
RING_METAL = "m1"
L_MIN_UM = {"nmos": 0.13, "pmos": 0.13}
W_MIN_UM = {"nmos": 0.15, "pmos": 0.15}
W_MAX_UM = 100.0
FINGERS_MAX = 200


def mos_generator_params(w_um, l_um, fingers, joined_gates=True, y_to_guard_um=None):
    """Magic generator parameters: gate contacts at both ends, guard ring on, S/D in Metal1.

    joined_gates: the generator's Metal1 and Metal2 bars join every head; else each head is a Metal1 pad of its
    own. y_to_guard_um moves the ring away from the heads (the generator's set_y_to_guard)."""
    params = {"w": w_um, "l": l_um, "nf": fingers, "m": 1, "guard": 1, "topc": 1, "botc": 1,
              "conn_gates": 1 if joined_gates else 0, "viasrc": 0, "viadrn": 0,
              "viagate": 100 if joined_gates else 0, "doports": 0}
    if y_to_guard_um is not None:
        params["set_y_to_guard"] = y_to_guard_um
    return params


def mos_line(name, drain, gate, source, body, kind, w_um, l_um, fingers):
    """The device line as the kit's xschem symbol netlists it: w is the total width over ng gates."""
    return (f"M{name} {drain} {gate} {source} {body} {DEVICE[kind]} "
            f"w={w_um * fingers:g}u l={l_um:g}u ng={fingers} m=1")


# The primitive instances of signoff/prims_ihp.toml, at sizes near the LNA's.
INSTANCES = {
    "rf_mos_n": {"prim": "rf_mos", "kind": "nmos", "w_um": 2.5, "l_um": 0.13, "fingers": 20},
    "rf_mos_p": {"prim": "rf_mos", "kind": "pmos", "w_um": 2.0, "l_um": 0.13, "fingers": 8},
    "cascode": {"prim": "cascode", "w_um": 2.5, "l_um": 0.13, "fingers": 32},
    "guard_ring": {"prim": "guard_ring", "inner_w_um": 10.0, "inner_h_um": 10.0, "kind": "p"},
}
