import os

from hayfet.kits import check_halves, generator_grid_um, kit_file, pdk_root, pick, read_lyp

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
    "m5.pin": "met5.pin", "m5.label": "met5.label", "m5.res": "met5.res",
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
# Least area of a hole in a layer (m1.7, m2.7).
MIN_HOLE_AREA_UM2 = {"m1": 0.14, "m2": 0.14}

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

# Taps: implant over tap (psd.5a, nsd.5a), n-well over n-tap (difftap.9), tap spacing to tap and diffusion
# (difftap.3). Implants: spacing and least hole area (psd.2, psd.11, the same for nsdm). N-well: width (nwell.1)
# and spacing, which holds between wells of any nets (nwell.2a).
TAP = {"implant_enc_um": 0.125, "nwell_enc_um": 0.18, "diff_space_um": 0.27, "nwell_space_um": 1.27,
       "nwell_space_other_net_um": 1.27, "implant_space_um": 0.38, "implant_hole_um2": 0.265,
       "nwell_width_um": 0.84}

# The implant over a guard ring's tap, by ring kind (p: substrate tap; n: n-well tap).
TAP_IMPLANT = {"p": "p_implant", "n": "n_implant"}

# The rules behind a guard ring's least inner box, for the size check's message: the tap's spacing across the hole
# and a licon column on each side between the corner arrays, and the least hole in m1.
RING_RULES = {"side": "difftap.3, licon.2, licon.7", "area": "m1.7"}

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
# A mirror's buses: plates from met3 up to this metal over its source and output straps (Magic's extraction takes
# met2 at 125 and met3, met4 at 47 mohm/sq, sky130A.tech, extract style ngspice, resist).
MIRROR_BUS_METAL = "m4"
# The widest line that keeps SPACE_UM: a wider one keeps 0.28 um on met2 and 0.4 um on met3 and met4 (met2.3b,
# met3.3d, met4.5b).
WIDE_LINE_UM = {"m2": 3.0, "m3": 3.0, "m4": 3.0}


# Magic's mos_device centres the device and grows it by w / 2 and l / 2 on each side, each snapped to Magic's 5 nm
# grid, so a size off 10 nm is drawn rounded (w 1.445 as 1.45) and fails LVS where that moves it by over 1 %.
GENERATOR_GRID_UM = generator_grid_um(kit_file(PDK, "libs.tech", "magic", "sky130A.tcl"), "sky130::mos_device",
                                      MAGICRC, kit_file(PDK, "libs.tech", "magic", "sky130A.tech"))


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


# Spiral: met5 coil over a met4 underpass. The kit has no inductor device: LVS sees a marked stretch of the outer
# lead (met5.res) as the metal resistor res_generic_m5 (Magic tech: device resistor ... rm5), which keeps the two
# ends apart. w_min: a coil strip several times met5's 1.6 um minimum; inner_min: the hole that keeps the flux.
SPIRAL = {"metal": "m5", "underpass_metal": "m4", "via": "via4", "lvs": "resistor", "w_min_um": 3.2,
          "inner_min_um": 20.0, "res_start_um": 3.0, "res_len_um": 4.0,
          "stand_in_model": "sky130_fd_pr__res_generic_m5"}


def metal_res_line(name, a, b, metal, w_um, l_um):
    """The kit's metal resistor as its xschem symbol netlists it."""
    return f"XR{name} {a} {b} sky130_fd_pr__res_generic_{metal} W={w_um:g} L={l_um:g} m=1"


# The primitive instances of signoff/prims_sky130.toml, at sizes near the LNA's.
INSTANCES = {
    "rf_mos_n": {"prim": "rf_mos", "kind": "nmos", "w_um": 4.0, "l_um": 0.15, "fingers": 20},
    "rf_mos_p": {"prim": "rf_mos", "kind": "pmos", "w_um": 2.0, "l_um": 0.15, "fingers": 8},
    "cascode": {"prim": "cascode", "w_um": 4.0, "l_um": 0.15, "fingers": 12},
    "guard_ring": {"prim": "guard_ring", "inner_w_um": 10.0, "inner_h_um": 10.0, "kind": "p"},
    "spiral": {"prim": "spiral", "turns": 3, "w_um": 8.0, "s_um": 2.0, "d_um": 150.0},
    # An n ring whose inner box holds rf_mos_p: the PMOS's n-well (6.07 x 4.19 um) and on each side the n-well
    # spacing to the ring's well (nwell.2a, 1.27 um) and that well's enclosure of the tap (0.18 um).
    "guard_ring_n": {"prim": "guard_ring", "inner_w_um": 8.97, "inner_h_um": 7.09, "kind": "n"},
    # Sizes at the primitives' limits (tests/cases/sweep_sizes.toml): one finger at the least width for the
    # straps, and rings whose implant and n-well holes are filled.
    "rf_mos_1f": {"prim": "rf_mos", "kind": "nmos", "w_um": 1.42, "l_um": 0.15, "fingers": 1},
    "guard_ring_n_small": {"prim": "guard_ring", "inner_w_um": 0.325, "inner_h_um": 0.59, "kind": "n"},
    "guard_ring_p_small": {"prim": "guard_ring", "inner_w_um": 0.45, "inner_h_um": 0.45, "kind": "p"},
    # Bias mirrors: the CS stage's Mb2 : M2 (100 uA to 4 mA), and the VGS/R reference's PMOS feed, one unit at
    # the core branch's 50 uA and two at Mb2's 100 uA. Long units, for the ratio across the corners and for matching
    # (Primitives, section mirror).
    "mirror_n": {"prim": "mirror", "kind": "nmos", "n": 40, "w_um": 4.0, "l_um": 2.0, "unit_fingers": 2},
    "mirror_p": {"prim": "mirror", "kind": "pmos", "n": 2, "w_um": 16.0, "l_um": 2.0, "unit_fingers": 2},
    # MIM arrays: 1 pF and 3 pF of one 250 fF unit, and a 20 pF decoupling array of units near the generator's
    # largest side, damped by 10 ohm (Q about 0.7 with 1 nH of bond wire)
    "mim_1p": {"prim": "mim_array", "rows": 2, "columns": 2, "side_um": 11.03},
    "mim_3p": {"prim": "mim_array", "rows": 3, "columns": 4, "side_um": 11.03},
    "mim_20p": {"prim": "mim_array", "rows": 3, "columns": 4, "side_um": 28.72, "damp_ohm": 10.0},
}


# Spiral model: the kit's facts behind hayfet.spiral_model, read from the kit's own files where it has them.
# Resistance: the metal-resistor models that ngspice runs (libs.tech/combined, the continuous models: rsh, width
# bias dw, tc1/tc2 about tref) and via4's per-cut resistance (rescap files: rcvia4). Capacitance: Magic's extract
# style ngspice, whose variants hold the nominal, minimum (lrlc) and maximum (hrhc) capacitance corners.
# Layer heights and thicknesses: the same extract style (height lines).
import re as _re

from hayfet.kits import KitError as _KitError
from hayfet.kits import magic_extract_value, read_magic_extract

_COMBINED = os.path.join(PDK, "libs.tech", "combined")
_SPIRAL_RES = {corner: kit_file(_COMBINED, "continuous", f"parameters_res_{word}.spice")
               for corner, word in (("typ", "nom"), ("high", "high"), ("low", "low"))}
_SPIRAL_RESCAP = {corner: kit_file(_COMBINED, "rescap", f"res_{word}__cap_{word}.spice")
                  for corner, word in (("typ", "typical"), ("high", "high"), ("low", "low"))}
_SPIRAL_RES_MODELS = kit_file(_COMBINED, "continuous", "models_resistors.spice")
_SPIRAL_LIB = kit_file(_COMBINED, "sky130.lib.spice")
_SPIRAL_MAGIC = kit_file(PDK, "libs.tech", "magic", "sky130A.tech")
# Magic's variant of extract style ngspice for each capacitance corner ("" is the nominal).
_SPIRAL_CAP_VARIANT = {"typ": "", "high": "hrhc", "low": "lrlc"}
_SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3, "": 1.0}


def _spice_number(text, where):
    match = _re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]?)", text.strip())
    if not match or match[2] not in _SI:
        raise _KitError(f"{where}: {text!r} is not a number")
    return float(match[1]) * _SI[match[2]]


def _spice_params(path):
    """name -> text of every `.param name = value` and `+ name = value` line (first value only, as written)."""
    found = {}
    with open(path) as f:
        for line in f:
            if line.startswith("*"):
                continue
            for name, value in _re.findall(r"(?:^\.param|^\+)\s+(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line.strip()):
                found.setdefault(name, value.strip("'"))
    return found


def _corner_factor():
    """The lib's corner_factor, which scales each continuous parameter's corner step ({nom+corner_factor*step})."""
    with open(_SPIRAL_LIB) as f:
        values = set(_re.findall(r"\.param\s+corner_factor\s*=\s*(\S+)", f.read()))
    if len(values) != 1:
        raise _KitError(f"{_SPIRAL_LIB}: corner_factor is {sorted(values) or 'missing'}, expected one value")
    return _spice_number(values.pop(), _SPIRAL_LIB)


def _continuous(path, name, factor):
    """A parameter `{nom+corner_factor*step}` of a continuous-model corner file, at the lib's corner_factor."""
    text = _spice_params(path).get(name)
    match = _re.fullmatch(r"\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}", text or "")
    if not match:
        raise _KitError(f"{path}: no parameter {name} of the form {{nom+corner_factor*step}}")
    return _spice_number(match[1], path) + factor * _spice_number(match[2], path)


def _param(path, name):
    value = _spice_params(path).get(name)
    if value is None:
        raise _KitError(f"{path} lacks the parameter {name}")
    return _spice_number(value, f"{path}: {name}")


def _spiral_facts():
    factor = _corner_factor()
    metals = {}
    for name, magic in (("m5", "metal5"), ("m4", "metal4")):
        model = f"sky130_fd_pr__res_generic_{name}"
        with open(_SPIRAL_RES_MODELS) as f:
            line = next((l for l in f if l.startswith(f".model {model} ")), None)
        tref = _re.search(r"tref\s*=\s*(\S+)", line or "")
        if not tref:
            raise _KitError(f"{_SPIRAL_RES_MODELS}: no .model {model} with tref")
        base_dw_um = _param(_SPIRAL_RES_MODELS, f"{name}_dw") * 1e6
        metals[name] = {
            # rsh of the kit's metal resistor (ohm/sq) at each resistance corner.
            "rsh_ohm": {c: _continuous(p, f"sw_{model}_rs", factor) for c, p in _SPIRAL_RES.items()},
            # Drawn to electrical width (um): the model's dw = -sw_mN_dw/2 - mN_dw/2 narrows each side.
            "dw_um": {c: base_dw_um + _continuous(p, f"sw_{name}_dw", factor) * 1e6 for c, p in _SPIRAL_RES.items()},
            "tc1": _param(_SPIRAL_RES_MODELS, f"tc1{model}"), "tc2": _param(_SPIRAL_RES_MODELS, f"tc2{model}"),
            "tref_c": _spice_number(tref[1], _SPIRAL_RES_MODELS),
        }
        nominal = read_magic_extract(_SPIRAL_MAGIC, "")
        bottom = magic_extract_value(nominal, f"height all{name}", _SPIRAL_MAGIC, "", 0)
        metals[name]["t_um"] = magic_extract_value(nominal, f"height all{name}", _SPIRAL_MAGIC, "", 1)
        metals[name]["z_um"] = bottom + metals[name]["t_um"] / 2
        metals[name]["c_area_af_um2"], metals[name]["c_fringe_af_um"] = {}, {}
        for corner, variant in _SPIRAL_CAP_VARIANT.items():
            lines = read_magic_extract(_SPIRAL_MAGIC, variant)
            metals[name]["c_area_af_um2"][corner] = magic_extract_value(lines, f"defaultareacap all{name} {magic}",
                                                                 _SPIRAL_MAGIC, variant)
            metals[name]["c_fringe_af_um"][corner] = magic_extract_value(lines, f"defaultperimeter all{name} {magic}",
                                                                  _SPIRAL_MAGIC, variant)
    overlap = {"c_area_af_um2": {}, "c_edge_upper_af_um": {}, "c_edge_lower_af_um": {}}
    for corner, variant in _SPIRAL_CAP_VARIANT.items():
        lines = read_magic_extract(_SPIRAL_MAGIC, variant)
        overlap["c_area_af_um2"][corner] = magic_extract_value(lines, "defaultoverlap allm5 metal5 allm4 metal4",
                                                        _SPIRAL_MAGIC, variant)
        overlap["c_edge_upper_af_um"][corner] = magic_extract_value(lines, "defaultsideoverlap allm5 metal5 allm4 metal4",
                                                             _SPIRAL_MAGIC, variant)
        overlap["c_edge_lower_af_um"][corner] = magic_extract_value(lines, "defaultsideoverlap allm4 metal4 allm5 metal5",
                                                             _SPIRAL_MAGIC, variant)
    with open(_SPIRAL_RES_MODELS) as f:
        via_model = next((l for l in f if l.startswith(".model mrcvia4 ")), "")
    via_tref = _re.search(r"tref\s*=\s*(\S+)", via_model)
    if not via_tref:
        raise _KitError(f"{_SPIRAL_RES_MODELS}: no .model mrcvia4 with tref")
    via = {"r_ohm": {c: _param(p, "rcvia4") for c, p in _SPIRAL_RESCAP.items()},
           "tc1": _param(_SPIRAL_RES_MODELS, "tc1rvia4"), "tc2": _param(_SPIRAL_RES_MODELS, "tc2rvia4"),
           "tref_c": _spice_number(via_tref[1], _SPIRAL_RES_MODELS)}
    halo = magic_extract_value(read_magic_extract(_SPIRAL_MAGIC, ""), "sidehalo", _SPIRAL_MAGIC, "")
    return {"metals": metals, "vias": {"via4": via}, "overlap": {("m5", "m4"): overlap}, "shield_um": halo}


# The signoff corners (signoff/lna_sky130.limits.toml): temperature and the resistance and capacitance corners,
# which this kit moves together.
SPIRAL_CORNERS = {
    "tt": {"temp_c": 27.0, "res": "typ", "cap": "typ"},
    "ss_hot": {"temp_c": 85.0, "res": "high", "cap": "high"},
    "ff_cold": {"temp_c": -40.0, "res": "low", "cap": "low"},
}

SPIRAL_MODEL = _spiral_facts()
# The kit states no substrate resistivity or thickness (none in its ngspice, Magic, KLayout or OpenROAD files; its
# three ind_* models carry fitted substrate resistors of 21.6 ohm to 5.4 kohm with no geometry): no substrate
# network, the oxide capacitance goes straight to SUB.
SPIRAL_MODEL["substrate"] = None

# Where each fact comes from, for the model's printout and its datasheet.
SPIRAL_SOURCES = {
    "rsh_ohm": "libs.tech/combined/continuous/parameters_res_{nom,high,low}.spice: sw_sky130_fd_pr__res_generic_"
               "{m5,m4}_rs = {nom+corner_factor*step}; corner_factor from libs.tech/combined/sky130.lib.spice",
    "dw_um": "libs.tech/combined/continuous/models_resistors.spice: .model sky130_fd_pr__res_generic_{m5,m4} "
             "dw = -sw_mN_dw/2 - mN_dw/2 (mN_dw there; sw_mN_dw from parameters_res_{nom,high,low}.spice)",
    "tc1, tc2, tref_c": "libs.tech/combined/continuous/models_resistors.spice: tc1/tc2sky130_fd_pr__res_generic_"
                        "{m5,m4}, tc1rvia4/tc2rvia4, tref of .model sky130_fd_pr__res_generic_{m5,m4} and mrcvia4",
    "via r_ohm": "libs.tech/combined/rescap/res_{typical,high,low}__cap_{typical,high,low}.spice: rcvia4 (per cut)",
    "t_um, z_um": "libs.tech/magic/sky130A.tech, extract style ngspice: height allm5, height allm4 (bottom, thickness)",
    "c_area_af_um2, c_fringe_af_um": "libs.tech/magic/sky130A.tech, extract style ngspice, variants (), (lrlc), "
                                     "(hrhc): defaultareacap, defaultperimeter of allm5 metal5 and allm4 metal4",
    "overlap": "libs.tech/magic/sky130A.tech, same variants: defaultoverlap allm5 metal5 allm4 metal4, "
               "defaultsideoverlap allm5 metal5 allm4 metal4 and allm4 metal4 allm5 metal5",
    "shield_um": "libs.tech/magic/sky130A.tech, extract style ngspice: sidehalo",
    "substrate": "not stated by the kit",
}


# The corner parameters that the signoff header's model sections set, and their typical values, by which one spiral
# subcircuit picks its corner (hayfet.spiral_model.corner_subckt): the resistance and the capacitance corner.
SPIRAL_CORNER_SELECT = {"res": ("sw_sky130_fd_pr__res_generic_m5_rs", 0.0275), "cap": ("sw_fox_cap", 1.0)}


# LNA leaf devices: the MIM capacitor and the poly resistor of the LNA's schematic, and its MOS finger width.
# Values are the ngspice models' (what signoff simulates), read from the kit's files; the generator's size limits
# are Magic's (libs.tech/magic/sky130A.tcl, the *_defaults procs).
_LNA_CAP_PARAMS = kit_file(_COMBINED, "continuous", "parameters_cap_nom.spice")
_LNA_RES_PARAMS = _SPIRAL_RES["typ"]
_LNA_FET_PARAMS = kit_file(_COMBINED, "continuous", "parameters_fet_tt.spice")
_LNA_MAGIC_TCL = kit_file(PDK, "libs.tech", "magic", "sky130A.tcl")


def _lna_model_number(path, pattern, what):
    """One number that a regular expression picks out of a kit model file."""
    with open(path) as f:
        found = _re.findall(pattern, f.read())
    if len(set(found)) != 1:
        raise _KitError(f"{path}: {len(set(found))} values of {what}, expected one")
    return float(found[0])


def _lna_magic_limits(device):
    """The Magic generator's wmin, wmax, lmin, lmax of a device (its *_defaults proc)."""
    with open(_LNA_MAGIC_TCL) as f:
        body = _re.search(rf"proc sky130::{device}_defaults \{{\}} \{{(.*?)\n\}}", f.read(), _re.S)
    if not body:
        raise _KitError(f"{_LNA_MAGIC_TCL}: no proc sky130::{device}_defaults")
    pairs = dict(_re.findall(r"\b(wmin|wmax|lmin|lmax)\s+([\d.]+)", body[1]))
    return {k: float(v) for k, v in pairs.items()}


# MIM: models_capacitors.spice, sky130_fd_pr__cap_mim_m3_1: C = sw_cap_mim_ca (w + dw) (l + dw), dw = sw_cap_mim_dw
# (parameters_cap_nom.spice, tt); the area term alone, no perimeter term. Top plate (capm) is c0, the first pin.
LNA_MIM = {
    "device": "sky130_fd_pr__cap_mim_m3_1", "model": "cap_mim_m3_1", "symbol": "sky130_fd_pr/cap_mim_m3_1.sym",
    "c_area_f_um2": _continuous(_LNA_CAP_PARAMS, "sw_cap_mim_ca", _corner_factor()),
    "c_perimeter_f_um": 0.0,
    "dw_um": _continuous(_LNA_CAP_PARAMS, "sw_cap_mim_dw", _corner_factor()) * 1e6,
    "side_min_um": _lna_magic_limits("sky130_fd_pr__cap_mim_m3_1")["wmin"],
    "side_max_um": _lna_magic_limits("sky130_fd_pr__cap_mim_m3_1")["wmax"],
}

# Poly resistor: the 1.41 um P+ poly (about 325 ohm/sq), whose width makes its mismatch (1/sqrt(w l)) small at bias
# currents' values. models_resistors.spice, sky130_fd_pr__res_high_po: R = rhead_ps sw_poly_head_res / (weff + 0.1558)
# + rsh (l + dl) / weff, weff = w + rbody_dw (+ 2 sw_polycd, zero at tt), rsh = sw_sky130_fd_pr__res_high_po_rs
# (parameters_res_nom.spice); one head term, as the model has one. Third pin (B): the body, to ground.
LNA_RES = {
    "device": "sky130_fd_pr__res_high_po_1p41", "model": "res_high_po_1p41",
    "symbol": "sky130_fd_pr/res_high_po_1p41.sym",
    "w_um": 1.41,
    "rsh_ohm": _continuous(_LNA_RES_PARAMS, "sw_sky130_fd_pr__res_high_po_rs", _corner_factor()),
    "dw_um": _lna_model_number(_SPIRAL_RES_MODELS, r"rbody_dw = \{(-?[\d.]+)\+sw_polycd", "rbody_dw")
    + 2 * _continuous(_LNA_FET_PARAMS, "sw_polycd", _corner_factor()) * 1e6,
    "dl_um": _lna_model_number(_SPIRAL_RES_MODELS, r"\+ leff = \{l\+([\d.]+)\}", "leff"),
    "l_min_um": _lna_magic_limits("sky130_fd_pr__res_high_po_1p41")["lmin"],
}
# The head: rhead_ps sw_poly_head_res over a width of weff + 0.1558 um, one square long.
LNA_RES["head_ohm"] = (_lna_model_number(_SPIRAL_RES_MODELS, r"\+\s*rhead_ps\s*=\s*([\d.]+)", "rhead_ps")
                       * _continuous(_LNA_RES_PARAMS, "sw_poly_head_res", _corner_factor())
                       / (LNA_RES["w_um"] + LNA_RES["dw_um"]
                          + _lna_model_number(_SPIRAL_RES_MODELS, r"rhead r0 rb rhead_model w = \{weff\+([\d.]+)\}",
                                              "the head's width")))

LNA_SOURCES = {
    "LNA_MIM": "libs.tech/combined/continuous/models_capacitors.spice (sky130_fd_pr__cap_mim_m3_1) and "
               "parameters_cap_nom.spice (sw_cap_mim_ca, sw_cap_mim_dw); side limits: libs.tech/magic/sky130A.tcl, "
               "sky130::sky130_fd_pr__cap_mim_m3_1_defaults",
    "LNA_RES": "libs.tech/combined/continuous/models_resistors.spice (sky130_fd_pr__res_high_po: rhead_ps, "
               "rbody_dw, leff), parameters_res_nom.spice (sw_sky130_fd_pr__res_high_po_rs, sw_poly_head_res), "
               "parameters_fet_tt.spice (sw_polycd); lmin: sky130A.tcl, "
               "sky130::sky130_fd_pr__res_high_po_1p41_defaults",
}


def lna_mim_side_um(c_f):
    """The side of a square MIM of capacitance c_f at tt, by the kit's model."""
    m = LNA_MIM
    return (c_f / m["c_area_f_um2"]) ** 0.5 - m["dw_um"]


def lna_res_l_um(r_ohm):
    """The length of the LNA's poly resistor of r_ohm at tt, by the kit's model."""
    m = LNA_RES
    weff = m["w_um"] + m["dw_um"]
    return (r_ohm - m["head_ohm"]) * weff / m["rsh_ohm"] - m["dl_um"]


# Rsb: metal-1 lines under Mb1 (with Msk) and under Rgm. Each drops at the reference's current what Ls's metal 5
# drops at M1's, so Mb1 sits at M1's gate-source and source-body voltage and follows the metal's corner and
# temperature. models_resistors.spice, sky130_fd_pr__res_generic_m1: R = rsh l / (w - m1_dw) (ngspice's dw takes
# both edges, sw_m1_dw is zero at tt), rsh = sw_sky130_fd_pr__res_generic_m1_rs of parameters_res_nom.spice; the
# least width is Magic's (sky130A.tcl).
LNA_RSB = {
    "device": "sky130_fd_pr__res_generic_m1", "model": "res_generic_m1", "symbol": "sky130_fd_pr/res_generic_m1.sym",
    "w_um": _lna_magic_limits("sky130_fd_pr__res_generic_m1")["wmin"],
    "rsh_ohm": _continuous(_LNA_RES_PARAMS, "sw_sky130_fd_pr__res_generic_m1_rs", _corner_factor()),
    "dw_um": -_lna_model_number(_SPIRAL_RES_MODELS, r"\+ m1_dw = (-?[\d.]+)u", "m1_dw")
    + 1e6 * _continuous(_LNA_RES_PARAMS, "sw_m1_dw", _corner_factor()),
    "parallel": 1,
}
LNA_SOURCES["LNA_RSB"] = ("libs.tech/combined/continuous/models_resistors.spice (sky130_fd_pr__res_generic_m1, m1_dw), "
                          "parameters_res_nom.spice (sw_sky130_fd_pr__res_generic_m1_rs, sw_m1_dw); wmin: sky130A.tcl, "
                          "sky130::sky130_fd_pr__res_generic_m1_defaults")


def lna_rsb_l_um(r_ohm):
    """The length of the LNA's metal-1 line of r_ohm at tt, by the kit's model."""
    m = LNA_RSB
    return r_ohm * (m["w_um"] - m["dw_um"]) / m["rsh_ohm"]


def lna_res_line(name, a, b, l_um):
    """The LNA's poly resistor as a simulation line, its body to GND."""
    return f"X{name} {a} {b} GND {LNA_RES['device']} l={l_um:g} mult=1 m=1"


def lna_rsb_line(name, a, b, l_um):
    return f"R{name} {a} {b} {LNA_RSB['device']} w={LNA_RSB['w_um']:g} l={l_um:g} m=1"


def corner_model_lines(process, res, cap):
    """The model lines of a corner: the kit library's section of the MOS process, its resistor and capacitor files
    swapped for the res and cap corners (typ, high, low)."""
    with open(_SPIRAL_LIB) as f:
        body = _re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", f.read(), _re.S | _re.M)
    if not body:
        raise _KitError(f"{_SPIRAL_LIB}: no section {process}")
    res_word = {"typ": "nom", "high": "high", "low": "low"}
    rescap_word = {"typ": "typical", "high": "high", "low": "low"}
    lines = []
    for line in body[1].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = line.replace("parameters_res_nom", f"parameters_res_{res_word[res]}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{res_word[cap]}")
        line = line.replace("res_typical__cap_typical", f"res_{rescap_word[res]}__cap_{rescap_word[cap]}")
        if line.startswith(".include "):
            line = ".include " + kit_file(_COMBINED, line.split(None, 1)[1])
        lines.append(line)
    return lines


# Gate resistance of the drawn fingers, which the kit's models leave out (rgatemod = 0): each poly finger is
# contacted at both ends (one licon and one mcon a end), sw_rp1, sw_rcp1 and sw_rcl1 of parameters_res_nom.spice.
GATE_RES = {
    "kind": "ends",
    "poly_rsh_ohm": _continuous(_LNA_RES_PARAMS, "sw_rp1", _corner_factor()),
    "end_ohm": _continuous(_LNA_RES_PARAMS, "sw_rcp1", _corner_factor())
    + _continuous(_LNA_RES_PARAMS, "sw_rcl1", _corner_factor()),
    "ends": 2,
}


# The MOS model has no per-instance terms: the signal path is drawn as one device each.
RF_UNIT_FINGERS = None


# Characterisation (characterisation/sweep.py): the MOS corner library and its sections, ngspice's init file, the
# BSIM4 element's path inside the kit's subcircuit, and which operating-point values add up to each capacitance
# (BSIM4 keeps the overlaps cgso, cgdo, cgbo out of its intrinsic cgg, cgs, cgd, and signs cgs, cgd as dQg/dV).
CHARACTERISATION = {
    "lib": ("libs.tech", "combined", "sky130.lib.spice"),
    "section": {"tt": "tt", "ss": "ss", "ff": "ff"},
    "init": ("libs.tech", "combined", "spinit"),
    "element": "m.{x}.m{device}",
    "family": "BSIM4",
    "cap": {"cgg": ("cgg", "cgso", "cgdo", "cgbo"), "cgs": ("-cgs", "cgso"), "cgd": ("-cgd", "cgdo"),
            "cdb": ("capbd", "-cbd"), "csb": ("capbs", "-cbs")},
    "gmb": "gmbs",
    "instance_params": {},
    "ac_caps": (),
}


# MIM array: the unit of LNA_MIM from Magic's generator, its model at each cap corner, the spacing between units
# (capm.2a) and of the wide top straps, and the poly resistor that damps a decoupling array.
_MIM_CAP_FILES = {corner: kit_file(_COMBINED, "continuous", f"parameters_cap_{word}.spice")
                  for corner, word in (("typ", "nom"), ("high", "high"), ("low", "low"))}


def mim_generator_grid_um(path, proc):
    """The grid of a generator proc that grows its box by half of l north and south and of w east and west."""
    check_halves(path, proc, across="l", along="w")
    return GENERATOR_GRID_UM


def mim_corner(path):
    """sw_cap_mim_ca (F/um2, as the model takes w and l in um) and sw_cap_mim_dw (um) of one cap corner file."""
    return {"c_area_f_um2": _continuous(path, "sw_cap_mim_ca", _corner_factor()), "c_perimeter_f_um": 0.0,
            "dw_um": _continuous(path, "sw_cap_mim_dw", _corner_factor()) * 1e6}


MIM_ARRAY = {
    "generator": "sky130::sky130_fd_pr__cap_mim_m3_1",
    "generator_params": {"nx": 1, "ny": 1, "square": 0},
    "grid_um": mim_generator_grid_um(_LNA_MAGIC_TCL, "sky130::cap_device"),
    "mim": "capm", "bottom_metal": "m3", "top_metal": "m4", "mim_space_um": 0.84,
    # m4 wider than 3 um keeps 0.4 um from other nets (met4.5b)
    "top_space_um": 0.4,
    "corners": {corner: mim_corner(path) for corner, path in _MIM_CAP_FILES.items()},
    # one unit in the model's own parameters, for the testbenches
    "spice_unit_c": "sw_cap_mim_ca * ({w} + sw_cap_mim_dw * 1e6) * ({l} + sw_cap_mim_dw * 1e6)",
    # Magic's met4-over-met3 capacitance, which its extraction also counts under each unit's top plate: the kit
    # orders capm's plane above every metal, so the capm plate between the two shields nothing
    "top_bottom_overlap_af_um2": magic_extract_value(read_magic_extract(_SPIRAL_MAGIC, ""),
                                                     "defaultoverlap allm4 metal4 allm3 metal3", _SPIRAL_MAGIC, ""),
}
LAYER["capm"] = pick(_LYP, ["capm.drawing"], LYP)["capm.drawing"]


def mim_line(name, top, bottom, w_um, l_um, units=1):
    """The MIM as the kit's xschem symbol netlists it for LVS: the top plate (c0) first."""
    return f"X{name} {top} {bottom} {LNA_MIM['device']} W={w_um:g} L={l_um:g} m={units}"


def mim_res_endcont_um(path):
    """The generator's distance from the body of res_generic_po to its row of end contacts (res_to_endcont)."""
    with open(path) as f:
        body = _re.search(r"proc sky130::sky130_fd_pr__res_generic_po_draw \{parameters\} \{(.*?)\n\}", f.read(),
                          _re.S)
    found = _re.search(r"\bres_to_endcont\s+([\d.]+)\s", body[1] if body else "")
    if not found:
        raise _KitError(f"{path}: sky130::sky130_fd_pr__res_generic_po_draw sets no res_to_endcont")
    return float(found[1])


# the damping resistor: the 48.2 ohm/sq n+ poly, since 10 ohm of res_high_po would take some twenty devices in
# parallel (its model adds 221 ohm of head to each). models_resistors.spice, sky130_fd_pr__res_generic_po: R = sw_rp1 l / (w - 1e6
# (4 sw_polycd - poly_dw)); sw_rp1 of parameters_res_nom.spice, sw_polycd zero at tt. Two terminals, no body.
# The model holds no head, but Magic's generator puts its one row of end contacts res_to_endcont from the body,
# so each head adds that much unmarked poly and a row of licons of rcp1 each, one a licon pitch. head_ohm_um
# holds both heads, over the width.
_MIM_LICON = CUT["licon"]
MIM_DAMP_RES = {
    "device": "sky130_fd_pr__res_generic_po", "model": "res_generic_po", "symbol": "sky130_fd_pr/res_generic_po.sym",
    "generator": "sky130::sky130_fd_pr__res_generic_po",
    "generator_params": {"nx": 1, "m": 1, "guard": 0},
    "grid_um": mim_generator_grid_um(_LNA_MAGIC_TCL, "sky130::res_device"),
    "rsh_ohm": _continuous(_LNA_RES_PARAMS, "sw_rp1", _corner_factor()),
    "dw_um": _lna_model_number(_SPIRAL_RES_MODELS, r"\+ poly_dw = (-?[\d.]+)u", "poly_dw")
    - 4e6 * _continuous(_LNA_FET_PARAMS, "sw_polycd", _corner_factor()),
    "head_ohm_um": 2 * (_continuous(_LNA_RES_PARAMS, "sw_rp1", _corner_factor())
                        * (mim_res_endcont_um(_LNA_MAGIC_TCL) - _MIM_LICON["size_um"] / 2)
                        + _param(_SPIRAL_RESCAP["typ"], "rcp1") * (_MIM_LICON["size_um"] + _MIM_LICON["space_um"])),
    "w_min_um": _lna_magic_limits("sky130_fd_pr__res_generic_po")["wmin"],
    "l_min_um": _lna_magic_limits("sky130_fd_pr__res_generic_po")["lmin"],
}


def mim_damp_res_line(name, a, b, w_um, l_um, r_ohm=None):
    """The damping resistor as the kit's xschem symbol netlists it, which states no value."""
    return f"X{name} {a} {b} {MIM_DAMP_RES['device']} W={w_um:g} L={l_um:g} m=1"


MIM_SOURCES = {
    "MIM_ARRAY": "generator and its grid: libs.tech/magic/sky130A.tcl, sky130::cap_device; corners: "
                 "libs.tech/combined/continuous/parameters_cap_{nom,high,low}.spice (sw_cap_mim_ca, sw_cap_mim_dw); "
                 "mim_space_um, top_space_um: the periphery rules capm.2a, met4.5b; top_bottom_overlap_af_um2: "
                 "libs.tech/magic/sky130A.tech, extract style ngspice, defaultoverlap allm4 metal4 allm3 metal3",
    "MIM_DAMP_RES": "libs.tech/combined/continuous/models_resistors.spice (sky130_fd_pr__res_generic_po, poly_dw), "
                    "parameters_res_nom.spice (sw_rp1), parameters_fet_tt.spice (sw_polycd); wmin, lmin: "
                    "sky130A.tcl, sky130::sky130_fd_pr__res_generic_po_defaults; heads: res_to_endcont of "
                    "sky130::sky130_fd_pr__res_generic_po_draw, rcp1 of rescap/res_typical__cap_typical.spice",
}
