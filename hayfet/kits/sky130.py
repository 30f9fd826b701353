"""SKY130 (sky130A) with its 1.8 V devices: every kit fact that hayfet uses.

Layer numbers are read from the kit's KLayout layer properties; the drawing rules are the SkyWater periphery rules,
named by rule, since the kit ships no machine-readable rule table; the generator's own rule set is in its Magic Tcl.
"""

import os

from hayfet.kits import kit_file, pdk_root, pick, read_lyp

NAME = "sky130"
SIGNOFF_KIT = "sky130"
PDK = "sky130A"
PDK_DIR = os.path.join(pdk_root(), PDK)
MAGICRC = kit_file(PDK, "libs.tech", "magic", "sky130A.magicrc")
XSCHEMRC = kit_file(PDK, "libs.tech", "xschem", "xschemrc")
LYP = kit_file(PDK, "libs.tech", "klayout", "tech", "sky130A.lyp")
MODELS = kit_file(PDK, "libs.tech", "combined", "sky130.lib.spice")

GRID_UM = 0.005
DBU_UM = 0.001
VDD_V = 1.8

_LYP = read_lyp(LYP)
_DRAWN = {
    "diff": "diff.drawing", "tap": "tap.drawing", "poly": "poly.drawing", "nwell": "nwell.drawing",
    "p_implant": "psdm.drawing", "n_implant": "nsdm.drawing",
    "licon": "licon1.drawing", "li": "li1.drawing", "mcon": "mcon.drawing",
    "m1": "met1.drawing", "via1": "via.drawing", "m2": "met2.drawing", "via2": "via2.drawing",
    "m3": "met3.drawing", "via3": "via3.drawing", "m4": "met4.drawing", "via4": "via4.drawing",
    "m5": "met5.drawing",
    "li.pin": "li1.pin", "li.label": "li1.label",
    "m1.pin": "met1.pin", "m1.label": "met1.label", "m2.pin": "met2.pin", "m2.label": "met2.label",
    "m3.pin": "met3.pin", "m3.label": "met3.label", "m4.pin": "met4.pin", "m4.label": "met4.label",
    "m5.pin": "met5.pin", "m5.label": "met5.label",
}
_FOUND = pick(_LYP, _DRAWN.values(), LYP)
LAYER = {name: _FOUND[key] for name, key in _DRAWN.items()}

# Conductors from the contact upward; CUT_BELOW names the cut that lands on each from the layer below.
CONDUCTORS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_BELOW = {"li": "licon", "m1": "mcon", "m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}

# Minimum width and spacing of each conductor (periphery rules li.1/li.3, m1.1/m1.2 ... m5.1/m5.2).
WIDTH_UM = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30, "m5": 1.60}
SPACE_UM = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.30, "m4": 0.30, "m5": 1.60}
# Minimum area (m1.6, m2.6).
MIN_AREA_UM2 = {"m1": 0.083, "m2": 0.0676}

# Cuts: size, spacing, and enclosure by the layer below and above, the larger of each rule's two forms applied
# all round (licon.1/.2/.5c/.7, li.5; ct.1/.2/.4, m1.5; via.1a/.2/.5a, m2.5; via2.1a/.2/.4a, m3.4; via3.1/.2/.5, m4.3;
# via4.1/.2/.4, m5.3).
CUT = {
    "licon": {"size_um": 0.17, "space_um": 0.17, "below_um": {"diff": 0.06, "tap": 0.12, "poly": 0.08}, "above_um": 0.08},
    "mcon": {"size_um": 0.17, "space_um": 0.19, "below_um": {"li": 0.0}, "above_um": 0.06},
    "via1": {"size_um": 0.15, "space_um": 0.17, "below_um": {"m1": 0.085}, "above_um": 0.085},
    "via2": {"size_um": 0.20, "space_um": 0.20, "below_um": {"m2": 0.085}, "above_um": 0.065},
    "via3": {"size_um": 0.20, "space_um": 0.20, "below_um": {"m3": 0.09}, "above_um": 0.065},
    "via4": {"size_um": 0.80, "space_um": 0.80, "below_um": {"m4": 0.19}, "above_um": 0.31},
}

# Taps: implant over tap (psd.5a, nsd.5a), n-well over n-tap (difftap.9), tap spacing to diffusion (difftap.3).
TAP = {"implant_enc_um": 0.125, "nwell_enc_um": 0.18, "diff_space_um": 0.27, "nwell_space_um": 1.27}

# The implant over a guard ring's tap, by ring kind (p: substrate tap; n: n-well tap).
TAP_IMPLANT = {"p": "p_implant", "n": "n_implant"}

# Devices: model names, Magic generators, and the generator options that give a gate contact at both ends of every
# finger at minimum length (the default alternates them below min_allc; min_effl widens the pitch so both fit).
DEVICE = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
GENERATOR = {"nmos": "sky130::sky130_fd_pr__nfet_01v8", "pmos": "sky130::sky130_fd_pr__pfet_01v8"}
GENERATOR_OPTIONS = {"min_allc": 0, "min_effl": 0.26}
# The generator brings each gate head up to li with an m1 pad (viagate); hayfet adds the m1 bar and via1 to m2.
GATE_HEAD_METAL = "m1"
# Core edge to ring centre that leaves room for a via1 on a gate head grown outward (probed: 0.45 um leaves
# 0.31 um of Metal1 space on IHP and 0.27 um on SKY130; the generators' defaults leave none).
Y_TO_GUARD_VIA_UM = 0.45
# The generator's guard ring is tap under li; hayfet straps it in m1.
RING_METAL = "li"
L_MIN_UM = {"nmos": 0.15, "pmos": 0.15}
W_MIN_UM = {"nmos": 0.42, "pmos": 0.42}
# The generator's own limits on a finger (sky130::*_defaults: wmax, lmax are not set; 100 um bounds a sane RF finger).
W_MAX_UM = 100.0
FINGERS_MAX = 200


def mos_generator_params(w_um, l_um, fingers, joined_gates=True, y_to_guard_um=None):
    """Magic generator parameters: gate contacts at both ends, S/D contacted up to m1, guard ring on.

    The gate heads are m1 pads, one a finger, whether or not the caller joins them; y_to_guard_um moves the
    ring away from the heads (the generator's set_y_to_guard)."""
    params = {"w": w_um, "l": l_um, "nf": fingers, "m": 1, "guard": 1, "topc": 1, "botc": 1, "full_metal": 1,
              "viasrc": 100, "viadrn": 100, "viagate": 100}
    params.update(GENERATOR_OPTIONS)
    if y_to_guard_um is not None:
        params["set_y_to_guard"] = y_to_guard_um
    return params


def mos_line(name, drain, gate, source, body, kind, w_um, l_um, fingers):
    """The device line as the kit's xschem symbol netlists it: W is the total width over nf fingers."""
    return (f"X{name} {drain} {gate} {source} {body} {DEVICE[kind]} "
            f"L={l_um:g} W={w_um * fingers:g} nf={fingers} m=1")


# The primitive instances of signoff/prims_sky130.toml, at sizes near the LNA's.
INSTANCES = {
    "rf_mos_n": {"prim": "rf_mos", "kind": "nmos", "w_um": 4.0, "l_um": 0.15, "fingers": 20},
    "rf_mos_p": {"prim": "rf_mos", "kind": "pmos", "w_um": 2.0, "l_um": 0.15, "fingers": 8},
    "cascode": {"prim": "cascode", "w_um": 4.0, "l_um": 0.15, "fingers": 12},
    "guard_ring": {"prim": "guard_ring", "inner_w_um": 10.0, "inner_h_um": 10.0, "kind": "p"},
}
