import json
import os

from hayfet.kits import check_halves, generator_grid_um, kit_file, pdk_root, pick, read_lyp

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
    "Act_b", "Act_e", "pSD_b", "pSD_l", "NW_a", "NW_b", "NW_b1",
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
    "ind": "IND.drawing", "ind.pin": "IND.pin", "ind.text": "IND.text", "text": "TEXT.drawing",
    "pwell.block": "PWell.block",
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
# Least area of a hole in a layer (Act_e).
MIN_HOLE_AREA_UM2 = {"tap": _R["Act_e"]}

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

# Taps: pSD over a p-tap (pSD_c), n-well over an n-tap (NW_e), and tap to tap and diffusion spacing (Act_b).
# pSD: spacing and least hole area (pSD_b, pSD_l). NWell: width (NW_a), spacing within one net (NW_b) and
# between nets (NW_b1).
TAP = {"implant_enc_um": _R["pSD_c"], "nwell_enc_um": _R["NW_e"], "diff_space_um": _R["Act_b"],
       "nwell_space_um": _R["NW_b"], "nwell_space_other_net_um": _R["NW_b1"], "implant_space_um": _R["pSD_b"],
       "implant_hole_um2": _R["pSD_l"], "nwell_width_um": _R["NW_a"]}

# The implant over a guard ring's tap, by ring kind (p: substrate tap; n: n-well tap).
TAP_IMPLANT = {"p": "p_implant", "n": None}

# The rules behind a guard ring's least inner box, for the size check's message: the tap's spacing across the hole
# and a Cont column on each side between the corner arrays, and the least hole in Activ.
RING_RULES = {"side": "Act.b, Cnt.a, Cnt.b, Cnt.c", "area": "Act.e"}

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
# A mirror's buses: plates from Metal3 up to this metal over its source and output straps (Magic's extraction takes
# Metal2 to Metal5 at 88 mohm/sq, ihp-sg13g2-extract.tech, resist). TopMetal1 is left for routing.
MIRROR_BUS_METAL = "m5"
# The widest line that keeps SPACE_UM: a wider one keeps 0.6 um on Metal2 to Metal5 (Mn_f_w, Mn_f).
WIDE_LINE_UM = {name: _TECH["Mn_f_w"] for name in ("m2", "m3", "m4", "m5")}


# Magic's mos_device centres the device and grows it by w / 2 and l / 2 on each side, each snapped to Magic's 5 nm
# grid, so a size off 10 nm is drawn rounded (l 0.135 as 0.14) and fails LVS where that moves it by over 1 %.
GENERATOR_GRID_UM = generator_grid_um(kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2-fet.tcl"), "sg13g2::mos_device",
                                      MAGICRC, kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2-cifout.tech"))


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


# Spiral: TopMetal2 coil over a TopMetal1 underpass, LVS'd as the kit's inductor2 (three terminals, the third the
# substrate), which the kit's KLayout deck recognises from the IND marker, IND pins and texts (its inductors PCell
# draws the same layers, with PWell.block over the coil). ring_gap: the tap ring's distance from the coil.
SPIRAL = {"metal": "tm2", "underpass_metal": "tm1", "via": "tv2", "lvs": "inductor", "device": "inductor2",
          "markers": ["ind", "pwell.block"], "w_min_um": 3.2, "inner_min_um": 20.0, "ring_gap_um": 10.0}


def inductor_line(name, a, b, sub, w_um, s_um, d_um, turns):
    """The kit's inductor2 as its xschem symbol's lvs_format netlists it; d is the inner diameter."""
    return f"L{name} {a} {b} {sub} inductor2 w={w_um:g}u s={s_um:g}u d={d_um:g}u nr_r={turns} m=1"


# The primitive instances of signoff/prims_ihp.toml, at sizes near the LNA's.
INSTANCES = {
    "rf_mos_n": {"prim": "rf_mos", "kind": "nmos", "w_um": 2.5, "l_um": 0.13, "fingers": 20},
    "rf_mos_p": {"prim": "rf_mos", "kind": "pmos", "w_um": 2.0, "l_um": 0.13, "fingers": 8},
    "cascode": {"prim": "cascode", "w_um": 2.5, "l_um": 0.13, "fingers": 32},
    "guard_ring": {"prim": "guard_ring", "inner_w_um": 10.0, "inner_h_um": 10.0, "kind": "p"},
    "spiral": {"prim": "spiral", "turns": 3, "w_um": 8.0, "s_um": 2.0, "d_um": 150.0},
    # An n ring whose inner box holds rf_mos_p: the PMOS's n-well (6.02 x 4.10 um) and on each side the NWell
    # spacing between nets to the ring's well (NW_b1, 1.8 um) and that well's enclosure of the tap (NW_e, 0.24 um).
    "guard_ring_n": {"prim": "guard_ring", "inner_w_um": 10.1, "inner_h_um": 8.18, "kind": "n"},
    # Sizes at the primitives' limits (tests/cases/sweep_sizes.toml): one finger at the least width for the
    # straps, and rings at the least inner side and with their implant and n-well filled.
    "rf_mos_1f": {"prim": "rf_mos", "kind": "nmos", "w_um": 1.72, "l_um": 0.13, "fingers": 1},
    "guard_ring_n_small": {"prim": "guard_ring", "inner_w_um": 0.38, "inner_h_um": 0.59, "kind": "n"},
    "guard_ring_p_small": {"prim": "guard_ring", "inner_w_um": 0.4, "inner_h_um": 0.4, "kind": "p"},
    # Bias mirrors: the CS stage's Mb2 : M2 (100 uA to 4 mA), and the VGS/R reference's PMOS feed, one unit at
    # the core branch's 50 uA and two at Mb2's 100 uA. Long units, for the ratio across the corners and for matching
    # (Primitives, section mirror).
    "mirror_n": {"prim": "mirror", "kind": "nmos", "n": 40, "w_um": 6.45, "l_um": 4.0, "unit_fingers": 2},
    "mirror_p": {"prim": "mirror", "kind": "pmos", "n": 2, "w_um": 16.0, "l_um": 2.0, "unit_fingers": 2},
    # MIM arrays: 1 pF and 3 pF of one 250 fF unit, and a 20 pF decoupling array of units near the generator's
    # largest side, damped by 10 ohm (Q about 0.7 with 1 nH of bond wire)
    "mim_1p": {"prim": "mim_array", "rows": 2, "columns": 2, "side_um": 12.86},
    "mim_3p": {"prim": "mim_array", "rows": 3, "columns": 4, "side_um": 12.86},
    "mim_20p": {"prim": "mim_array", "rows": 4, "columns": 4, "side_um": 28.81, "damp_ohm": 10.0},
}


# Spiral model: the kit's facts behind hayfet.spiral_model. Capacitance: Magic's extract style ngspice, whose
# variants hold the nominal, maximum (hrhc) and minimum (lrlc) capacitance corners. Thickness and height: the
# kit's interconnect technology file (ITF). The corner parameters that the ngspice model files set per section
# (cornerRES.lib, cornerCAP.lib), for the inductor2 subcircuit. Sheet resistance, its spread, the temperature
# coefficients, line-width deltas and substrate resistivity are stated only in the SG13G2 Process Specification
# (Rev. 1.2), so they are constants here, each citing its section; Magic's nominal figures are held to them.
import re as _re

from hayfet.kits import KitError as _KitError
from hayfet.kits import magic_extract_value, read_magic_extract

_SPIRAL_MAGIC = kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2-extract.tech")
_SPIRAL_ITF = kit_file(PDK, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
_SPIRAL_CORNER_RES = kit_file(PDK, "libs.tech", "ngspice", "models", "cornerRES.lib")
_SPIRAL_CORNER_CAP = kit_file(PDK, "libs.tech", "ngspice", "models", "cornerCAP.lib")
# Magic's variant of extract style ngspice for each capacitance corner ("" is the nominal); Magic's planes
# metal7, metal6 and contact via6 are TopMetal2, TopMetal1 and TopVia2.
_SPIRAL_CAP_VARIANT = {"typ": "", "high": "hrhc", "low": "lrlc"}
_SPIRAL_MAGIC_NAME = {"tm2": ("allm7", "metal7"), "tm1": ("allm6", "metal6")}
_SPIRAL_ITF_NAME = {"tm2": "TopMetal2", "tm1": "TopMetal1"}
# The ngspice sections of each corner (the signoff header loads .lib cornerRES.lib res_wcs and the like).
_SPIRAL_SECTION = {"typ": "typ", "high": "wcs", "low": "bcs"}

# SG13G2 Process Specification, section 2.13 (Resistances, Line Width Deltas, Temperature Coefficients):
# RSTM2, RSTM1 sheet resistance min / target / max (ohm/sq); DWTM2, DWTM1 line width delta, target (um, the
# electrical width is the drawn width plus it); TC1RSTM2, TC1RSTM1 (1/K) about T0 = 300 K (Attachment A, A.af).
_SPIRAL_DOC_METAL = {
    "tm2": {"rsh_ohm": {"low": 0.0075, "typ": 0.011, "high": 0.0145}, "dw_um": -0.14, "tc1": 3800e-6},
    "tm1": {"rsh_ohm": {"low": 0.015, "typ": 0.018, "high": 0.021}, "dw_um": -0.10, "tc1": 3700e-6},
}
_SPIRAL_DOC_T0_C = round(300.0 - 273.15, 2)
# Section 2.14 (Contact & Via Resistances): RTV2, TopMetal2 to TopMetal1, ohm per via, min / target / max; the
# specification gives vias no temperature coefficient.
_SPIRAL_DOC_TV2_OHM = {"low": 0.5, "typ": 1.1, "high": 2.2}
# Section 2.13: RSBLK, substrate resistivity, ohm cm, min / target / max. No thickness is stated (section 2.16
# gives none for the wafer).
_SPIRAL_DOC_RHO_OHM_CM = {"low": 37.5, "typ": 50.0, "high": 62.5}


def _itf_stack(path):
    """Conductor name -> (bottom height, thickness) in um: the ITF lists layers top down, and a dielectric's
    thickness includes the conductor that sits on it, so a conductor's bottom is the sum of the dielectrics
    listed after it."""
    layers = []
    with open(path) as f:
        for line in f:
            match = _re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{[^}]*THICKNESS\s*=\s*([\d.]+)", line)
            if match:
                layers.append((match[1], match[2], float(match[3])))
    stack = {}
    for i, (kind, name, thickness) in enumerate(layers):
        if kind == "CONDUCTOR":
            stack[name] = (sum(t for k, _, t in layers[i + 1:] if k == "DIELECTRIC"), thickness)
    if not stack:
        raise _KitError(f"{path}: no CONDUCTOR with a THICKNESS")
    return stack


def _lib_param(path, section, name):
    """A `.param name = number` of one .LIB section of an ngspice corner file."""
    with open(path) as f:
        text = f.read()
    body = _re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, _re.S | _re.M | _re.I)
    value = body and _re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+\d.eE]+)\s*$", body[1], _re.M)
    if not value:
        raise _KitError(f"{path}: section {section} sets no {name}")
    return float(value[1])


def _spiral_facts():
    stack = _itf_stack(_SPIRAL_ITF)
    lines = {corner: read_magic_extract(_SPIRAL_MAGIC, variant) for corner, variant in _SPIRAL_CAP_VARIANT.items()}
    metals = {}
    for name, (types, plane) in _SPIRAL_MAGIC_NAME.items():
        doc = _SPIRAL_DOC_METAL[name]
        # Magic's nominal sheet resistance (mohm/sq) is the specification's target: hold the constants to it.
        magic_rsh = magic_extract_value(lines["typ"], f"resist ({types})/{plane}", _SPIRAL_MAGIC, "") / 1000
        if abs(magic_rsh / doc["rsh_ohm"]["typ"] - 1) > 0.01:
            raise _KitError(f"{_SPIRAL_MAGIC}: {plane} {magic_rsh} ohm/sq, the specification's {doc['rsh_ohm']['typ']}")
        if _SPIRAL_ITF_NAME[name] not in stack:
            raise _KitError(f"{_SPIRAL_ITF} lacks {_SPIRAL_ITF_NAME[name]}")
        bottom, thickness = stack[_SPIRAL_ITF_NAME[name]]
        metals[name] = {
            "rsh_ohm": dict(doc["rsh_ohm"]), "dw_um": dict.fromkeys(("typ", "high", "low"), doc["dw_um"]),
            "tc1": doc["tc1"], "tc2": 0.0, "tref_c": _SPIRAL_DOC_T0_C, "t_um": thickness,
            "z_um": bottom + thickness / 2,
            "c_area_af_um2": {c: magic_extract_value(l, f"defaultareacap {types} {plane}", _SPIRAL_MAGIC, c)
                              for c, l in lines.items()},
            "c_fringe_af_um": {c: magic_extract_value(l, f"defaultperimeter {types} {plane}", _SPIRAL_MAGIC, c)
                               for c, l in lines.items()},
        }
    overlap = {
        "c_area_af_um2": {c: magic_extract_value(l, "defaultoverlap allm7 metal7 allm6 metal6", _SPIRAL_MAGIC, c)
                          for c, l in lines.items()},
        "c_edge_upper_af_um": {c: magic_extract_value(l, "defaultsideoverlap allm7 metal7 allm6 metal6", _SPIRAL_MAGIC, c)
                               for c, l in lines.items()},
        "c_edge_lower_af_um": {c: magic_extract_value(l, "defaultsideoverlap allm6 metal6 allm7 metal7", _SPIRAL_MAGIC, c)
                               for c, l in lines.items()},
    }
    magic_via = magic_extract_value(lines["typ"], "contact via6", _SPIRAL_MAGIC, "") / 1000
    if abs(magic_via / _SPIRAL_DOC_TV2_OHM["typ"] - 1) > 0.01:
        raise _KitError(f"{_SPIRAL_MAGIC}: via6 {magic_via} ohm, the specification's {_SPIRAL_DOC_TV2_OHM['typ']}")
    via = {"r_ohm": dict(_SPIRAL_DOC_TV2_OHM), "tc1": 0.0, "tc2": 0.0, "tref_c": _SPIRAL_DOC_T0_C}
    # The parameters that the corner files set per section, which the inductor2 subcircuit reads.
    corner_params = {
        "rsh_rsil": {c: _lib_param(_SPIRAL_CORNER_RES, f"res_{s}", "rsh_rsil") for c, s in _SPIRAL_SECTION.items()},
        "res_rpara": {c: _lib_param(_SPIRAL_CORNER_RES, f"res_{s}", "res_rpara") for c, s in _SPIRAL_SECTION.items()},
        "cap_cpara": {c: _lib_param(_SPIRAL_CORNER_CAP, f"cap_{s}", "cap_cpara") for c, s in _SPIRAL_SECTION.items()},
    }
    return {"metals": metals, "vias": {"tv2": via}, "overlap": {("tm2", "tm1"): overlap},
            "shield_um": magic_extract_value(lines["typ"], "sidehalo", _SPIRAL_MAGIC, ""),
            "substrate": {"rho_ohm_cm": _SPIRAL_DOC_RHO_OHM_CM["typ"]}, "corner_params": corner_params}


# The signoff corners (signoff/lna_ihp.limits.toml): temperature and the resistance and capacitance corners
# (the kit's wcs is high R and C, bcs low).
SPIRAL_CORNERS = {
    "tt": {"temp_c": 27.0, "res": "typ", "cap": "typ"},
    "ss_hot": {"temp_c": 85.0, "res": "high", "cap": "high"},
    "ff_cold": {"temp_c": -40.0, "res": "low", "cap": "low"},
}
# The corner files' section names for each: the signoff header's .lib lines, and the inductor2 subcircuit's.
SPIRAL_CORNER_SECTION = dict(_SPIRAL_SECTION)

SPIRAL_MODEL = _spiral_facts()

# The subcircuit that the kit's inductor2 device line names (w, s, d, nr_r: the kit's LVS deck measures d as the
# inner diameter, the outer extent less 2 nr_r w and 2 (nr_r - 1) s: calc_ind_params in
# libs.tech/klayout/tech/lvs/rule_decks/custom_extractor.lvs; its PCell calls d "the distance in the center").
SPIRAL_DEVICE = {"name": "inductor2", "ports": ["LA", "LB", "SUB"], "params": ["w", "s", "d", "nr_r"],
                 "defaults": {"w": "2u", "s": "2.1u", "d": "15.48u", "nr_r": 1}}

# Where each fact comes from, for the model's printout and its datasheet.
SPIRAL_SOURCES = {
    "rsh_ohm": "SG13G2 Process Specification, section 2.13: RSTM2, RSTM1 (min, target, max); held to "
               "libs.tech/magic/ihp-sg13g2-extract.tech, resist (allm7)/metal7 and (allm6)/metal6 of variant ()",
    "dw_um": "SG13G2 Process Specification, section 2.13: DWTM2, DWTM1 (target)",
    "tc1, tref_c": "SG13G2 Process Specification, section 2.13: TC1RSTM2, TC1RSTM1; Attachment A (A.af): T0 = 300 K",
    "via r_ohm": "SG13G2 Process Specification, section 2.14: RTV2 (min, target, max); held to "
                 "libs.tech/magic/ihp-sg13g2-extract.tech, contact via6 of variant ()",
    "t_um, z_um": "libs.tech/parasitics/itf/sg13g2_typ.itf: CONDUCTOR TopMetal2, TopMetal1 THICKNESS; the "
                  "DIELECTRIC thicknesses below them",
    "c_area_af_um2, c_fringe_af_um": "libs.tech/magic/ihp-sg13g2-extract.tech, extract style ngspice, variants (), "
                                     "(lrlc), (hrhc): defaultareacap, defaultperimeter of allm7 metal7, allm6 metal6",
    "overlap": "libs.tech/magic/ihp-sg13g2-extract.tech, same variants: defaultoverlap allm7 metal7 allm6 metal6, "
               "defaultsideoverlap allm7 metal7 allm6 metal6 and allm6 metal6 allm7 metal7",
    "shield_um": "libs.tech/magic/ihp-sg13g2-extract.tech, extract style ngspice: sidehalo",
    "substrate": "SG13G2 Process Specification, section 2.13: RSBLK (target); no thickness stated",
    "corner_params": "libs.tech/ngspice/models/cornerRES.lib: rsh_rsil, res_rpara of .LIB res_typ, res_wcs, "
                     "res_bcs; cornerCAP.lib: cap_cpara of .LIB cap_typ, cap_wcs, cap_bcs",
}


# The corner parameters that the signoff header's model sections set, and their typical values, by which one spiral
# subcircuit picks its corner (hayfet.spiral_model.corner_subckt): the resistance and the capacitance corner.
SPIRAL_CORNER_SELECT = {"res": ("rsh_rsil", 7.0), "cap": ("cap_cpara", 1.0)}


# LNA leaf devices: the MIM capacitor and the poly resistor of the LNA's schematic, and its MOS finger width.
# Values are the ngspice models' (what signoff simulates), read from the kit's files; the generator's size limits
# are Magic's (libs.tech/magic/ihp-sg13g2-cap.tcl, -res.tcl, the *_defaults procs).
_LNA_MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
_LNA_CAP_MOD = kit_file(_LNA_MODELS, "capacitors_mod.lib")
_LNA_RES_MOD = kit_file(_LNA_MODELS, "resistors_mod.lib")
_LNA_MAGIC = {"cap": kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2-cap.tcl"),
              "res": kit_file(PDK, "libs.tech", "magic", "ihp-sg13g2-res.tcl")}


def _lna_subckt_number(path, subckt, pattern, what):
    """One number that a regular expression picks out of one subcircuit (or .model) of a kit model file."""
    with open(path) as f:
        text = f.read()
    body = _re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", text, _re.S | _re.M | _re.I)
    found = body and _re.findall(pattern, body[1])
    if not found or len(set(found)) != 1:
        raise _KitError(f"{path}: subcircuit {subckt} holds {len(set(found or []))} values of {what}, expected one")
    return float(found[0])


def _lna_magic_limits(kind, device):
    """The Magic generator's wmin, wmax, lmin, lmax of a device (its *_defaults proc)."""
    with open(_LNA_MAGIC[kind]) as f:
        body = _re.search(rf"proc sg13g2::{device}_defaults \{{\}} \{{(.*?)\n\}}", f.read(), _re.S)
    if not body:
        raise _KitError(f"{_LNA_MAGIC[kind]}: no proc sg13g2::{device}_defaults")
    return {k: float(v) for k, v in _re.findall(r"\b(wmin|wmax|lmin|lmax)\s+([\d.]+)", body[1])}


# MIM: capacitors_mod.lib, cap_cmim: C = cap_carea w l + CJSW 2 (w + l) (.model cmim_core; cap_carea of .LIB cap_typ
# in cornerCAP.lib, in F/um2 as the subcircuit passes w and l in um), plus 55 mohm in series. PLUS (c0) is the top.
with open(_SPIRAL_CORNER_CAP) as _f:
    _LNA_CAREA = _re.search(r"^\.LIB cap_typ\s*$.*?^\.param cap_carea\s*=\s*([-+\d.eE]+)\s*$", _f.read(), _re.S | _re.M)
if not _LNA_CAREA:
    raise _KitError(f"{_SPIRAL_CORNER_CAP}: section cap_typ sets no cap_carea")
with open(_LNA_CAP_MOD) as _f:
    _LNA_CJSW = _re.search(r"^\.model cmim_core C \(.*\bCJSW=([-+\d.eE]+)", _f.read(), _re.M)
if not _LNA_CJSW:
    raise _KitError(f"{_LNA_CAP_MOD}: .model cmim_core states no CJSW")
LNA_MIM = {
    "device": "cap_cmim", "model": "cap_cmim", "symbol": "sg13g2_pr/cap_cmim.sym",
    "c_area_f_um2": float(_LNA_CAREA[1]),
    "c_perimeter_f_um": float(_LNA_CJSW[1]),
    "dw_um": 0.0,
    "side_min_um": _lna_magic_limits("cap", "cap_cmim")["wmin"],
    "side_max_um": _lna_magic_limits("cap", "cap_cmim")["wmax"],
}

# Poly resistor: rppd (P+ poly, 260 ohm/sq), 1 um wide for matching at bias currents' values. resistors_mod.lib,
# subcircuit rppd: R = 2 rzspec / w (the r3_cmc end resistance rc = rzspec / w at each of the two ends, as the kit's
# xschem symbol's value sums them) + rsh l / weff, weff = w + 0.006 um (the subcircuit's weff) + 0.006 um (the
# r3_cmc model's xw, which the symbol's value leaves out: 0.6 % at 1 um), rsh = rsh_rppd of .LIB res_typ in
# cornerRES.lib; b = 0 (no bend). The body is an instance parameter (body=), to ground.
LNA_RES = {
    "device": "rppd", "model": "rppd", "symbol": "sg13g2_pr/rppd.sym",
    "w_um": 1.0,
    "rsh_ohm": _lib_param(_SPIRAL_CORNER_RES, "res_typ", "rsh_rppd"),
    "dw_um": _lna_subckt_number(_LNA_RES_MOD, "rppd", r"\+weff=w\+([-+\d.eE]+)", "weff") * 1e6
    + _lna_subckt_number(_LNA_RES_MOD, "rppd", r"\+xw=([-+\d.eE]+)", "xw of .model res_rppd"),
    "dl_um": 0.0,
    "l_min_um": _lna_magic_limits("res", "rppd")["lmin"],
}
# The two ends: rzspec (ohm m) over the drawn width each.
LNA_RES["head_ohm"] = (2 * _lna_subckt_number(_LNA_RES_MOD, "rppd", r"\+rzspec=([-+\d.eE]+)", "rzspec") * 1e6
                       / LNA_RES["w_um"])

LNA_SOURCES = {
    "LNA_MIM": "libs.tech/ngspice/models/capacitors_mod.lib (cap_cmim, .model cmim_core CJSW) and cornerCAP.lib "
               "(cap_carea of .LIB cap_typ); side limits: libs.tech/magic/ihp-sg13g2-cap.tcl, "
               "sg13g2::cap_cmim_defaults",
    "LNA_RES": "libs.tech/ngspice/models/resistors_mod.lib (subcircuit rppd: rzspec, weff; .model res_rppd: xw) and "
               "cornerRES.lib (rsh_rppd of .LIB res_typ); lmin: libs.tech/magic/ihp-sg13g2-res.tcl, "
               "sg13g2::rppd_defaults",
}


def lna_mim_side_um(c_f):
    """The side of a square MIM of capacitance c_f at tt, by the kit's model: ca s^2 + 4 cp s = c."""
    m = LNA_MIM
    a, b = m["c_area_f_um2"], 4 * m["c_perimeter_f_um"]
    return (-b + (b * b + 4 * a * c_f) ** 0.5) / (2 * a)


def lna_res_l_um(r_ohm):
    """The length of the LNA's poly resistor of r_ohm at tt, by the kit's model."""
    m = LNA_RES
    weff = m["w_um"] + m["dw_um"]
    return (r_ohm - m["head_ohm"]) * weff / m["rsh_ohm"] - m["dl_um"]


# Rsb, the resistor under Mb1 and under Rgm that copies M1's source drop: the LNA's poly resistor, four in parallel
# because a hundred ohm is shorter than the generator's least length.
LNA_RSB = dict(LNA_RES, parallel=4)


def lna_rsb_l_um(r_ohm):
    """The length of each of Rsb's parallel resistors, for r_ohm in all."""
    return lna_res_l_um(r_ohm * LNA_RSB["parallel"])


def lna_res_line(name, a, b, l_um):
    """The LNA's poly resistor as a simulation line, its body to GND."""
    return f"X{name} {a} {b} GND {LNA_RES['device']} w={LNA_RES['w_um']:g}u l={l_um:g}u b=0 m=1"


def lna_rsb_line(name, a, b, l_um):
    return lna_res_line(name, a, b, l_um)


def corner_model_lines(process, res, cap):
    """The model lines of a corner: the MOS, resistor and capacitor corner libraries' sections."""
    folder = os.path.join(PDK, "libs.tech", "ngspice", "models")
    return [f".lib {kit_file(folder, 'cornerMOSlv.lib')} mos_{process}",
            f".lib {kit_file(folder, 'cornerRES.lib')} res_{_SPIRAL_SECTION[res]}",
            f".lib {kit_file(folder, 'cornerCAP.lib')} cap_{_SPIRAL_SECTION[cap]}"]


def _rf_model_number(name):
    """A parameter 'rfmode * value' of the NMOS RF model card, sg13g2_lv_nmos_psp_rf in sg13g2_moslv_parm.lib."""
    path = kit_file(PDK, "libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
    with open(path) as f:
        card = _re.search(r"^\.model sg13g2_lv_nmos_psp_rf .*?(?=^\.model )", f.read(), _re.S | _re.M)
    found = _re.search(rf"\b{name}\s*=\s*'rfmode \* ([\d.]+)'", card[0] if card else "")
    if not found:
        raise _KitError(f"{path}: .model sg13g2_lv_nmos_psp_rf sets no {name} = 'rfmode * value'")
    return float(found[1])


# Gate resistance of the signal path, which the RF model carries in simulation and the sizing's own model counts:
# rgo once an instance, rshg over the fingers of the instance.
GATE_RES = {"kind": "unit", "unit_ohm": _rf_model_number("rgo"), "poly_rsh_ohm": _rf_model_number("rshg")}


# The RF branch (rfmode=1) adds its gate offset rgo and charge width dwq once an instance, whatever its finger
# count, so the signal path is drawn as parallel units of the characterised device (10 fingers) at most.
RF_UNIT_FINGERS = 10


# Characterisation (characterisation/sweep.py): the MOS corner library and its sections, ngspice's init file (it
# loads the PSP model), the element's path inside the kit's subcircuit, and which operating-point values add up to
# each capacitance (PSP gives intrinsic cgg, cgs, cgd and the bias-dependent overlaps cgsol, cgdol apart).
CHARACTERISATION = {
    "lib": ("libs.tech", "ngspice", "models", "cornerMOSlv.lib"),
    "section": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    "init": ("libs.tech", "ngspice", ".spiceinit"),
    "element": "n.{x}.n{device}",
    "family": "PSP 103 via OSDI",
    "cap": {"cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"),
            "cdb": ("cjd", "cbd"), "csb": ("cjs", "cbs")},
    "gmb": "gmb",
    # the NMOS is in the signal path: its subcircuit's rfmode=1 branch adds gate resistance, the bulk network and
    # NQS, and moves the charge width, so its capacitances differ from the default branch
    "instance_params": {"nmos": "rfmode=1"},
    # with rfmode=1 the model's op values of its intrinsic charges do not follow its own AC response (cgg 23 fF
    # against 29 fF from Im(Y11)/omega at tt, VGS 0.7 V, VDS 0.6 V, W = 20 um), so that table takes the AC values
    "ac_caps": ("nmos",),
}


# The own rule script (hayfet.checks.latchup_space): LU.b and the spaces beside wide lines, at the values that the kit's
# KLayout deck checks (its rule file's drc_rules, which win over the tech file's), each held to the PCells' technology
# parameters where those state it. The layers and their derivation follow the deck: N+ is Activ under neither pSD nor
# nSD.block, the substrate is what lies outside NWell and PWell.block, and TopMetal2 under IND is never a wide line
# (TM2.bR is not checked within inductors).
_RULE_FILE = kit_file(PDK, "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
with open(_RULE_FILE) as _f:
    _DECK_RULES = json.load(_f)["drc_rules"]


def _deck_rule_um(key):
    """A value of the deck's rule file; where the PCells' parameters state the same key, they must agree."""
    if key not in _DECK_RULES:
        raise _KitError(f"{_RULE_FILE} states no {key}")
    value = float(_DECK_RULES[key])
    if key in _TECH and float(_TECH[key]) != value:
        raise _KitError(f"{_RULE_FILE}: {key} = {value}, but {TECH_JSON} states {_TECH[key]}")
    return value


def _wide_space(rule, metal, key, exempt=None):
    return {"rule": rule, "metal": metal, "space_um": _deck_rule_um(key), "width_um": _deck_rule_um(f"{key}_w"),
            "run_um": _deck_rule_um(f"{key}_cr"), "exempt": exempt}


_RULE_LAYERS = {
    "diff": "Activ.drawing", "p_implant": "pSD.drawing", "n_implant_block": "nSD.block", "nwell": "NWell.drawing",
    "pwell_block": "PWell.block", "cont": "Cont.drawing", "m1": "Metal1.drawing", "m2": "Metal2.drawing",
    "m3": "Metal3.drawing", "m4": "Metal4.drawing", "m5": "Metal5.drawing", "tm2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}
_RULE_FOUND = pick(_LYP, _RULE_LAYERS.values(), LYP)
RULE_SCRIPT = {
    "layers": {name: _RULE_FOUND[key] for name, key in _RULE_LAYERS.items()},
    "names": {name: key.removesuffix(".drawing") for name, key in _RULE_LAYERS.items()},
    "tie_metal": "m1",
    # the kit's own deck on the same rules, for the comparison in tests/test_latchup_space.py
    "deck": {"runner": kit_file(PDK, "libs.tech", "klayout", "tech", "drc", "run_drc.py"),
             "tables": ["latchup", "metal1", "metaln", "topmetal2"]},
    "latchup": {"rule": "LU.b", "distance_um": _deck_rule_um("LU_b")},
    "wide_space": [_wide_space("M1.e", "m1", "M1_e"), _wide_space("M1.f", "m1", "M1_f")]
    + [_wide_space(f"M{n}.e", f"m{n}", "Mn_e") for n in range(2, 6)]
    + [_wide_space(f"M{n}.f", f"m{n}", "Mn_f") for n in range(2, 6)]
    + [_wide_space("TM2.bR", "tm2", "TM2_bR", exempt="ind")],
    "sources": {
        "LU.b": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, LU_b; the same in sg13g2_tech.json",
        "M1.e, M1.f": "the same rule file, M1_e, M1_e_w, M1_e_cr, M1_f, M1_f_w, M1_f_cr; the same in sg13g2_tech.json",
        "M2.e to M5.f": "the same rule file, Mn_e, Mn_e_w, Mn_e_cr, Mn_f, Mn_f_w, Mn_f_cr; the same in sg13g2_tech.json",
        "TM2.bR": "the same rule file, TM2_bR, TM2_bR_w, TM2_bR_cr (sg13g2_tech.json states none)",
        "derivation": "libs.tech/klayout/tech/drc/ihp-sg13g2.drc (nactiv, pwell, ptap) and rule_decks/feol/7_2_latchup.drc, "
                      "beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc",
    },
}


# MIM array: the unit of LNA_MIM from Magic's generator, its model at each cap corner (cap_carea of cornerCAP.lib,
# written there as a product such as 0.9*1.5E-15; CJSW does not follow the corner), the spacing between units
# (Mim_b) and the poly resistor that damps a decoupling array. The model's TC1 and TC2 move C by under 0.03 % over
# -40 to 85 C and are left out of the hand value.
def mim_carea(path, section):
    """cap_carea (F/um2, as the subcircuit takes w and l in um) of one .LIB section of a corner file."""
    with open(path) as f:
        text = f.read()
    body = _re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, _re.S | _re.M | _re.I)
    value = body and _re.search(r"^\s*\.param\s+cap_carea\s*=\s*([-+\d.eE*]+)\s*$", body[1], _re.M)
    if not value:
        raise _KitError(f"{path}: section {section} sets no cap_carea")
    product = 1.0
    for factor in value[1].split("*"):
        try:
            product *= float(factor)
        except ValueError:
            raise _KitError(f"{path}: section {section}: cap_carea = {value[1]} is not a product of numbers") from None
    return product


def mim_generator_grid_um(path, proc):
    """The grid of a generator proc that grows its box by half of l north and south and of w east and west."""
    check_halves(path, proc, across="l", along="w")
    return GENERATOR_GRID_UM


MIM_ARRAY = {
    "generator": "sg13g2::cap_cmim",
    # no guard ring: with one the generator draws a cap_rfcmim
    "generator_params": {"nx": 1, "ny": 1, "square": 0, "guard": 0, "doports": 0},
    "grid_um": mim_generator_grid_um(_LNA_MAGIC["cap"], "sg13g2::cap_device"),
    "mim": "mim", "bottom_metal": "m5", "top_metal": "tm1", "mim_space_um": _TECH["Mim_b"],
    "top_space_um": SPACE_UM["tm1"],
    "corners": {corner: {"c_area_f_um2": mim_carea(_SPIRAL_CORNER_CAP, f"cap_{section}"),
                         "c_perimeter_f_um": LNA_MIM["c_perimeter_f_um"], "dw_um": 0.0}
                for corner, section in _SPIRAL_SECTION.items()},
    # one unit in the model's own parameters, for the testbenches
    "spice_unit_c": "cap_carea * {w} * {l} + " + f"{LNA_MIM['c_perimeter_f_um']:.6g}" + " * 2 * ({w} + {l})",
    # Magic's TopMetal1-over-Metal5 capacitance, which the MIM's plane (ordered between the two) shields under
    # each unit
    "top_bottom_overlap_af_um2": magic_extract_value(read_magic_extract(_SPIRAL_MAGIC, ""),
                                                     "defaultoverlap allm6 metal6 allm5 metal5", _SPIRAL_MAGIC, ""),
}
LAYER["mim"] = pick(_LYP, ["MIM.drawing"], LYP)["MIM.drawing"]
LAYER["extblock"] = pick(_LYP, ["EXTBlock.drawing"], LYP)["EXTBlock.drawing"]


def mim_line(name, top, bottom, w_um, l_um, units=1):
    """The MIM as the kit's xschem symbol netlists it for LVS: PLUS, the top plate, first."""
    return f"C{name} {top} {bottom} {LNA_MIM['device']} w={w_um:g}u l={l_um:g}u m={units}"


# the damping resistor: LNA_RES, rppd, drawn wide and short. Its two ends (rzspec over the width each) and body:
# R = head_ohm_um / w + rsh (l + dl) / (w + dw). Magic writes it without EXTBlock, which is added over the
# generator's pSD; 'bar 0' keeps the contact bars off (CntB.h1). The body goes to the substrate.
MIM_DAMP_RES = {
    "device": "rppd", "model": "rppd", "symbol": "sg13g2_pr/rppd.sym",
    "generator": "sg13g2::rppd",
    "generator_params": {"nx": 1, "m": 1, "guard": 0, "bar": 0, "doports": 0},
    "grid_um": mim_generator_grid_um(_LNA_MAGIC["res"], "sg13g2::res_device"),
    "rsh_ohm": LNA_RES["rsh_ohm"], "dw_um": LNA_RES["dw_um"], "dl_um": LNA_RES["dl_um"],
    "head_ohm_um": LNA_RES["head_ohm"] * LNA_RES["w_um"],
    "w_min_um": _lna_magic_limits("res", "rppd")["wmin"],
    "l_min_um": LNA_RES["l_min_um"],
    "marker": "extblock", "marker_over": "p_implant",
}


def mim_damp_res_line(name, a, b, w_um, l_um, r_ohm):
    """The damping resistor as the kit's xschem symbol netlists it for LVS."""
    return f"R{name} {a} {b} {r_ohm:.5g} $SUB=sub! $[{MIM_DAMP_RES['device']}] w={w_um:g}u l={l_um:g}u b=0 m=1"


MIM_SOURCES = {
    "MIM_ARRAY": "generator and its grid: libs.tech/magic/ihp-sg13g2-cap.tcl, sg13g2::cap_device; corners: "
                 "libs.tech/ngspice/models/cornerCAP.lib (cap_carea of .LIB cap_typ, cap_wcs, cap_bcs) and "
                 "capacitors_mod.lib (.model cmim_core CJSW); mim_space_um: sg13g2_tech.json, Mim_b; "
                 "top_bottom_overlap_af_um2: libs.tech/magic/ihp-sg13g2-extract.tech, extract style ngspice, "
                 "defaultoverlap allm6 metal6 allm5 metal5",
    "MIM_DAMP_RES": "LNA_RES's sources; wmin: libs.tech/magic/ihp-sg13g2-res.tcl, sg13g2::rppd_defaults",
}
