"""Square spiral: a lumped 2-pi model derived from its drawn geometry and the kit's layer facts.

    python -m hayfet.spiral_model build/KIT/spiral.json [--corner tt] [--out FILE]

The geometry is what the spiral primitive writes (build/KIT/CELL.json): turns, w, s, outer size d, the coil's and
the underpass's centreline segments in current order from LA to LB, and the via count. The kit's facts (sheet
resistance and its corners, temperature coefficients, thickness, area, fringe and overlap capacitance, substrate)
are the kit module's SPIRAL_MODEL, read from the kit's own files; SPIRAL_SOURCES names each one's source.

The model of one spiral at one corner, ports LA LB SUB:

    LA - Lcoil - Rcoil - Runder - Rvia - (Rskin || Lskin) - LB     series branch; the ladder matches R at DC and f0
    LA - Cunder - LB                                                 underpass under the turns it crosses
    LA - CoxA - (RsubA || CsubA) - SUB, and the same at LB           oxide, then the substrate (half the area each)

How each element is found:
- L: Greenhouse's sum, each segment's self inductance plus the mutual inductance of every pair of parallel
  segments (+ for the same current direction, - for opposite); held against the current-sheet formula.
- R at DC: the sheet resistance at the corner and temperature, times length over electrical width, for coil and
  underpass; the via's cut resistance over the cuts at each end, both ends.
- R at f: a strip of thickness t carries the current in t_eff = delta (1 - exp(-t / delta)), delta the skin depth
  of the metal's resistivity rsh t (Yue and Wong, Physical modeling of spiral inductors on silicon).
- Cox: area capacitance times the coil's area not over the underpass, plus fringe capacitance times the edges with
  no same-metal neighbour within the kit's side halo; the underpass likewise on its metal; at the cap corner.
- Cunder: overlap area and edge capacitance of each crossing of the underpass under the coil (not its via landing).
- Rsub, Csub: a disc of the coil's outer area on a half space of the kit's stated resistivity: rho / 4a (the
  constriction resistance of a circular contact, Holm, Electric Contacts) and, by the same field, 4 eps_Si a.
  None where the kit states no resistivity.

Element values are written at ngspice's TNOM (27 C) with tc1 and tc2, so that a bench's .temp moves them; at the
corner's own temperature they are the model's values exactly.
"""

import argparse
import json
import math
import os
import sys

from hayfet import kits

MU0_H_M = 4e-7 * math.pi
EPS0_F_M = 8.8541878128e-12
# Relative permittivity of silicon (a material constant; neither kit states it).
EPS_SI = 11.7
# The band centre (3.1 to 5 GHz): the skin-effect ladder matches R here, and Q is quoted here.
F0_HZ = 4.05e9
# ngspice's nominal temperature, at which instance values with tc1/tc2 are given.
TNOM_C = 27.0
# Current-sheet formula for a square spiral: c1, c2, c3, c4 (Mohan, del Mar Hershenson, Boyd and Lee, Simple
# accurate expressions for planar spiral inductances, IEEE JSSC 1999: the current-sheet expression, square).
CURRENT_SHEET_SQUARE = (1.27, 2.07, 0.18, 0.13)
# Greenhouse's constant in a straight bar's self inductance (Greenhouse, Design of planar rectangular
# microelectronic inductors, IEEE Trans. PHP 1974).
GREENHOUSE_BAR = 0.50049

RECORD_KEYS = {"cell": str, "kit": str, "turns": int, "w_um": float, "s_um": float, "d_um": float, "metal": str,
               "underpass_metal": str, "via": str, "segments": list, "underpass": list, "vias": dict, "ports": dict}


class SpiralModelError(ValueError):
    """A spiral file, kit fact or corner that the model cannot use."""


# Geometry ------------------------------------------------------------------------------------------------------

def square_spiral_segments(turns, w_um, s_um, d_um, metal="coil", underpass_metal="underpass"):
    """Coil and underpass centreline segments (as in spiral.json), in current order from LA to LB.

    a_k = d/2 - w/2 - k (w + s); from (-a_0, -a_0 - lead) up, then for each turn k the corners (-a_k, a_k),
    (a_k, a_k), (a_k, -a_k), (-a_{k+1}, -a_k); the underpass from (-a_n, -a_{n-1}) down to y = -a_0 - lead.
    """
    if not isinstance(turns, int) or isinstance(turns, bool) or turns < 1:
        raise SpiralModelError(f"turns {turns!r}: a whole number, at least 1")
    p = w_um + s_um
    a = [d_um / 2 - w_um / 2 - k * p for k in range(turns + 1)]
    if a[turns] <= 0:
        raise SpiralModelError(f"{turns} turns of {w_um} + {s_um} um do not fit in {d_um} um")
    lead = 2 * p
    points = [(-a[0], -a[0] - lead)]
    for k in range(turns):
        points += [(-a[k], a[k]), (a[k], a[k]), (a[k], -a[k]), (-a[k + 1], -a[k])]
    under = [(-a[turns], -a[turns - 1]), (-a[turns], -a[0] - lead)]

    def run(pts, layer):
        return [{"layer": layer, "x1": x1, "y1": y1, "x2": x2, "y2": y2, "w_um": w_um}
                for (x1, y1), (x2, y2) in zip(pts, pts[1:])]
    return run(points, metal), run(under, underpass_metal)


def vias_per_end(kit, via, w_um):
    """Cuts of the kit's via in a w x w square, inset by its larger enclosure, at its spacing (as hayfet.draw)."""
    rule = kit.CUT[via]
    inset = max(max(rule["below_um"].values()), rule["above_um"])
    n = math.floor((w_um - 2 * inset + rule["space_um"]) / (rule["size_um"] + rule["space_um"]) + 1e-9)
    if n < 1:
        raise SpiralModelError(f"no {via} fits in a {w_um} um strip")
    return n * n


def spiral_record(kit, turns, w_um, s_um, d_um, cell="spiral"):
    """A record like the primitive's CELL.json, made from sizes on the kit's spiral metals."""
    rule = kit.SPIRAL
    coil, under = square_spiral_segments(turns, w_um, s_um, d_um, rule["metal"], rule["underpass_metal"])
    return {"cell": cell, "kit": kit.NAME, "turns": turns, "w_um": w_um, "s_um": s_um, "d_um": d_um,
            "metal": rule["metal"], "underpass_metal": rule["underpass_metal"], "via": rule["via"],
            "segments": coil, "underpass": under, "vias": {rule["via"]: 2 * vias_per_end(kit, rule["via"], w_um)},
            "ports": {"LA": [coil[0]["x1"], coil[0]["y1"]], "LB": [under[-1]["x2"], under[-1]["y2"]]}}


def inner_diameter_um(turns, w_um, s_um, d_um):
    """The hole: outer size less 2 turns w and 2 (turns - 1) s (the kit's inductor2 d, the current sheet's d_in)."""
    return d_um - 2 * turns * w_um - 2 * (turns - 1) * s_um


# Reading a spiral file -----------------------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralModelError(f"{what} is {value!r}, not a number")
    return float(value)


def _check_segment(seg, layer, what):
    if not isinstance(seg, dict):
        raise SpiralModelError(f"{what} is {seg!r}, not a segment")
    missing = [k for k in ("layer", "x1", "y1", "x2", "y2", "w_um") if k not in seg]
    if missing:
        raise SpiralModelError(f"{what} lacks {', '.join(missing)}")
    if seg["layer"] != layer:
        raise SpiralModelError(f"{what} is on {seg['layer']!r}, expected {layer!r}")
    x1, y1, x2, y2 = (_number(seg[k], f"{what} {k}") for k in ("x1", "y1", "x2", "y2"))
    w = _number(seg["w_um"], f"{what} w_um")
    if w <= 0:
        raise SpiralModelError(f"{what} has width {w} um")
    if (x1 != x2) == (y1 != y2):
        raise SpiralModelError(f"{what} from ({x1}, {y1}) to ({x2}, {y2}) is not axis-parallel with a length")
    out = {"layer": layer, "x1": x1, "y1": y1, "x2": x2, "y2": y2, "w_um": w}
    if "z_um" in seg:
        out["z_um"] = _number(seg["z_um"], f"{what} z_um")
    return out


def check_record(record, kit=None):
    """The record with its numbers checked; a missing, mistyped or inconsistent entry is an error."""
    if not isinstance(record, dict):
        raise SpiralModelError(f"a spiral record is a JSON object, not {type(record).__name__}")
    missing = [k for k in RECORD_KEYS if k not in record]
    if missing:
        raise SpiralModelError(f"the spiral record lacks {', '.join(missing)}")
    out = dict(record)
    for key, kind in RECORD_KEYS.items():
        if kind is float:
            out[key] = _number(record[key], key)
            if out[key] <= 0:
                raise SpiralModelError(f"{key} is {out[key]}, not positive")
        elif kind is int:
            if isinstance(record[key], bool) or not isinstance(record[key], int) or record[key] < 1:
                raise SpiralModelError(f"{key} is {record[key]!r}, not a whole number of 1 or more")
        elif not isinstance(record[key], kind):
            raise SpiralModelError(f"{key} is {record[key]!r}, not a {kind.__name__}")
    if kit is not None and record["kit"] != kit.NAME:
        raise SpiralModelError(f"the record is for kit {record['kit']!r}, not {kit.NAME!r}")
    if not record["segments"] or not record["underpass"]:
        raise SpiralModelError("the record has no coil segments or no underpass")
    out["segments"] = [_check_segment(s, record["metal"], f"segment {i}") for i, s in enumerate(record["segments"])]
    out["underpass"] = [_check_segment(s, record["underpass_metal"], f"underpass segment {i}")
                        for i, s in enumerate(record["underpass"])]
    cuts = record["vias"].get(record["via"])
    if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 2:
        raise SpiralModelError(f"vias[{record['via']!r}] is {cuts!r}: a cut count of 2 or more, both ends together")
    if inner_diameter_um(out["turns"], out["w_um"], out["s_um"], out["d_um"]) <= 0:
        raise SpiralModelError(f"{out['turns']} turns of {out['w_um']} + {out['s_um']} um fill the outer size "
                               f"{out['d_um']} um")
    # One path from LA to LB, in current order (the mutual inductances' signs follow it): each segment starts where
    # the one before ends, and the underpass where the coil ends.
    path = [("segment", i, seg) for i, seg in enumerate(out["segments"])]
    path += [("underpass segment", i, seg) for i, seg in enumerate(out["underpass"])]
    for (kind_a, i, a), (kind_b, j, b) in zip(path, path[1:]):
        if abs(a["x2"] - b["x1"]) > 1e-6 or abs(a["y2"] - b["y1"]) > 1e-6:
            raise SpiralModelError(f"{kind_a} {i} ends at ({a['x2']}, {a['y2']}) but {kind_b} {j} starts at "
                                   f"({b['x1']}, {b['y1']}): not one path from LA to LB")
    # The sizes and the segments must describe the same coil: its x extent is the outer size.
    xs = [v for s in out["segments"] for v in (s["x1"], s["x2"])]
    extent = max(xs) - min(xs) + out["w_um"]
    if abs(extent - out["d_um"]) > 1e-3:
        raise SpiralModelError(f"the coil segments span {extent:.3f} um across, the record's outer size is "
                               f"{out['d_um']} um")
    if "origin_um" in record:
        origin = record["origin_um"]
        if not isinstance(origin, list) or len(origin) != 2:
            raise SpiralModelError(f"origin_um is {origin!r}, not [x, y]")
        out["origin_um"] = [_number(origin[0], "origin_um x"), _number(origin[1], "origin_um y")]
    return out


def read_spiral(path):
    """The checked record of a spiral file; a missing file, bad JSON or a bad entry is an error naming the file."""
    if not os.path.isfile(path):
        raise SpiralModelError(f"no spiral file at {path}")
    try:
        with open(path) as f:
            record = json.load(f)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpiralModelError(f"{path} is not readable JSON: {error}") from None
    try:
        return check_record(record)
    except SpiralModelError as error:
        raise SpiralModelError(f"{path}: {error}") from None


def load_kit(record):
    try:
        kit = kits.load(record["kit"])
    except kits.KitError as error:
        raise SpiralModelError(str(error)) from None
    for name in ("SPIRAL_MODEL", "SPIRAL_CORNERS"):
        if not hasattr(kit, name):
            raise SpiralModelError(f"kit {kit.NAME} has no {name}")
    return kit


# Kit facts at a corner -----------------------------------------------------------------------------------------

def corner(kit, name):
    """The signoff corner: temperature and the resistance and capacitance corner names of the kit's tables."""
    if name not in kit.SPIRAL_CORNERS:
        raise SpiralModelError(f"unknown corner {name!r} on kit {kit.NAME}: {', '.join(kit.SPIRAL_CORNERS)}")
    return dict(kit.SPIRAL_CORNERS[name], name=name)


def _metal(kit, name):
    if name not in kit.SPIRAL_MODEL["metals"]:
        raise SpiralModelError(f"kit {kit.NAME} has no spiral-model facts for metal {name!r}")
    return kit.SPIRAL_MODEL["metals"][name]


def _via(kit, name):
    if name not in kit.SPIRAL_MODEL["vias"]:
        raise SpiralModelError(f"kit {kit.NAME} has no spiral-model facts for via {name!r}")
    return kit.SPIRAL_MODEL["vias"][name]


def temp_factor(fact, temp_c):
    """R(T) / R(tref) of the kit's polynomial 1 + tc1 (T - tref) + tc2 (T - tref)^2."""
    dt = temp_c - fact["tref_c"]
    return 1 + fact["tc1"] * dt + fact["tc2"] * dt * dt


def sheet_ohm(kit, metal, res, temp_c):
    fact = _metal(kit, metal)
    return fact["rsh_ohm"][res] * temp_factor(fact, temp_c)


def skin_depth_um(rho_ohm_m, f_hz):
    return math.sqrt(rho_ohm_m / (math.pi * f_hz * MU0_H_M)) * 1e6


def skin_factor(rho_ohm_m, t_um, f_hz):
    """R(f) / R(DC) of a strip of thickness t whose current keeps to t_eff = delta (1 - exp(-t / delta))."""
    if f_hz <= 0:
        return 1.0
    delta = skin_depth_um(rho_ohm_m, f_hz)
    return t_um / (delta * (1 - math.exp(-t_um / delta)))


# Inductance ----------------------------------------------------------------------------------------------------

def current_sheet_nh(turns, w_um, s_um, d_um, coeffs=CURRENT_SHEET_SQUARE):
    """L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), rho the fill ratio (Mohan et al. 1999)."""
    d_in = inner_diameter_um(turns, w_um, s_um, d_um)
    if d_in <= 0:
        raise SpiralModelError(f"{turns} turns of {w_um} + {s_um} um leave no hole in {d_um} um")
    c1, c2, c3, c4 = coeffs
    d_avg_m = (d_um + d_in) / 2 * 1e-6
    fill = (d_um - d_in) / (d_um + d_in)
    return MU0_H_M * turns ** 2 * d_avg_m * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2) * 1e9


def bar_self_nh(length_um, w_um, t_um):
    """A straight bar: mu0 l / 2 pi (ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l) (Greenhouse 1974)."""
    l = length_um
    return MU0_H_M / (2 * math.pi) * l * 1e-6 * (math.log(2 * l / (w_um + t_um)) + GREENHOUSE_BAR
                                                 + (w_um + t_um) / (3 * l)) * 1e9


def _f(z, d):
    return z * math.asinh(z / d) - math.hypot(z, d)


def _g(z):
    return 0.0 if z == 0 else abs(z) * math.log(abs(z)) - abs(z)


def filaments_nh(a1, b1, a2, b2, d_um):
    """Mutual inductance of two parallel filaments along one axis, spanning [a1, b1] and [a2, b2], d apart
    (Neumann's integral in closed form); collinear filaments (d = 0) must not overlap."""
    if d_um > 0:
        m = _f(b2 - a1, d_um) - _f(b2 - b1, d_um) - _f(a2 - a1, d_um) + _f(a2 - b1, d_um)
    else:
        if min(b1, b2) - max(a1, a2) > 1e-9:
            raise SpiralModelError(f"collinear segments [{a1}, {b1}] and [{a2}, {b2}] overlap")
        m = _g(b2 - a1) - _g(b2 - b1) - _g(a2 - a1) + _g(a2 - b1)
    return MU0_H_M / (4 * math.pi) * m * 1e-6 * 1e9


def strip_gmd_um(d_um, w_um):
    """Geometric mean distance of two equal side-by-side strips of width w, centres d apart (d >= w)."""
    r = (w_um / d_um) ** 2
    return d_um * math.exp(-(r / 12 + r ** 2 / 60 + r ** 3 / 168 + r ** 4 / 360 + r ** 5 / 660))


def _placed(kit, record, part):
    """Segments as (axis, position, lo, hi, direction, w, t, z, layer), shifted by the record's origin."""
    ox, oy = record.get("origin_um", [0.0, 0.0])
    out = []
    for seg in record[part]:
        fact = _metal(kit, seg["layer"])
        z = seg.get("z_um", fact["z_um"])
        x1, y1, x2, y2 = seg["x1"] + ox, seg["y1"] + oy, seg["x2"] + ox, seg["y2"] + oy
        if x1 == x2:
            axis, pos, lo, hi, sense = "y", x1, min(y1, y2), max(y1, y2), 1 if y2 > y1 else -1
        else:
            axis, pos, lo, hi, sense = "x", y1, min(x1, x2), max(x1, x2), 1 if x2 > x1 else -1
        out.append((axis, pos, lo, hi, sense, seg["w_um"], fact["t_um"], z, seg["layer"]))
    return out


def pair_mutual_nh(a, b):
    """Signed mutual inductance of two placed segments: 0 if perpendicular, + for the same current direction."""
    if a[0] != b[0]:
        return 0.0
    dx, dz = abs(a[1] - b[1]), a[7] - b[7]
    width = (a[5] + b[5]) / 2
    spans_overlap = min(a[3], b[3]) - max(a[2], b[2]) > 1e-9
    if dz == 0 and dx < width - 1e-9 and spans_overlap:
        raise SpiralModelError(f"two {a[8]} segments overlap (centres {dx} um apart, width {width} um)")
    d = strip_gmd_um(dx, width) if dz == 0 and dx >= width else math.hypot(dx, dz)
    return a[4] * b[4] * filaments_nh(a[2], a[3], b[2], b[3], d)


def greenhouse_nh(kit, record):
    """Self inductance of every coil and underpass segment plus the mutual inductance of every parallel pair."""
    segs = _placed(kit, record, "segments") + _placed(kit, record, "underpass")
    total = sum(bar_self_nh(s[3] - s[2], s[5], s[6]) for s in segs)
    for i, a in enumerate(segs):
        for b in segs[i + 1:]:
            total += 2 * pair_mutual_nh(a, b)
    return total


def mutual_nh(kit, record_a, record_b):
    """Mutual inductance of two spirals from their drawn segments (each with its origin_um), + when currents
    flowing from LA to LB in both add their fluxes."""
    a = _placed(kit, record_a, "segments") + _placed(kit, record_a, "underpass")
    b = _placed(kit, record_b, "segments") + _placed(kit, record_b, "underpass")
    return sum(pair_mutual_nh(p, q) for p in a for q in b)


def coupling(kit, record_a, record_b):
    """k = M / sqrt(La Lb)."""
    return mutual_nh(kit, record_a, record_b) / math.sqrt(greenhouse_nh(kit, record_a) * greenhouse_nh(kit, record_b))


# Resistance ----------------------------------------------------------------------------------------------------

def resistance_parts(kit, record, corner_name, f_hz=0.0, temp_c=None):
    """Coil, underpass and via resistance (ohm) at a corner, at its temperature unless temp_c is given."""
    c = corner(kit, corner_name)
    temp = c["temp_c"] if temp_c is None else temp_c
    parts = {}
    for part in ("segments", "underpass"):
        total = 0.0
        for seg in record[part]:
            fact = _metal(kit, seg["layer"])
            rsh = sheet_ohm(kit, seg["layer"], c["res"], temp)
            width = seg["w_um"] + fact["dw_um"][c["res"]]
            length = abs(seg["x2"] - seg["x1"]) + abs(seg["y2"] - seg["y1"])
            total += rsh * length / width * skin_factor(rsh * fact["t_um"] * 1e-6, fact["t_um"], f_hz)
        parts["coil" if part == "segments" else "underpass"] = total
    via = _via(kit, record["via"])
    cuts = record["vias"][record["via"]]
    # Half the cuts at each end; the two ends in series.
    parts["vias"] = 2 * via["r_ohm"][c["res"]] * temp_factor(via, temp) / (cuts / 2)
    parts["total"] = parts["coil"] + parts["underpass"] + parts["vias"]
    return parts


def skin_ladder(r_dc_ohm, r_f_ohm, f_hz):
    """Rskin || Lskin in series with the DC resistance: at f, wLskin = Rskin, so Re adds Rskin / 2 = R(f) - R(DC)
    and the ladder adds Lskin / 2 of inductance (taken off the series L); at DC it adds nothing to R."""
    r = 2 * (r_f_ohm - r_dc_ohm)
    if r <= 0:
        raise SpiralModelError(f"R at {f_hz:g} Hz ({r_f_ohm} ohm) is not above R at DC ({r_dc_ohm} ohm)")
    return r, r / (2 * math.pi * f_hz) * 1e9


# Capacitance ---------------------------------------------------------------------------------------------------

def _strip(seg):
    """A segment's metal as a box (x1, y1, x2, y2): its centreline widened by w/2 to each side."""
    h = seg["w_um"] / 2
    if seg["x1"] == seg["x2"]:
        return (seg["x1"] - h, min(seg["y1"], seg["y2"]), seg["x1"] + h, max(seg["y1"], seg["y2"]))
    return (min(seg["x1"], seg["x2"]), seg["y1"] - h, max(seg["x1"], seg["x2"]), seg["y1"] + h)


def crossings(record):
    """Each overlap of the underpass's metal with the coil's: (area um2, coil edge um over it, underpass edge um
    under it); an overlap that holds an end of the underpass is its via landing, not a capacitor."""
    ends = [(s["x1"], s["y1"]) for s in record["underpass"]] + [(s["x2"], s["y2"]) for s in record["underpass"]]
    found = []
    for u in record["underpass"]:
        ub = _strip(u)
        for c in record["segments"]:
            cb = _strip(c)
            x1, y1, x2, y2 = max(ub[0], cb[0]), max(ub[1], cb[1]), min(ub[2], cb[2]), min(ub[3], cb[3])
            if x2 - x1 <= 1e-9 or y2 - y1 <= 1e-9:
                continue
            if any(x1 - 1e-9 <= x <= x2 + 1e-9 and y1 - 1e-9 <= y <= y2 + 1e-9 for x, y in ends):
                continue
            along_coil = (x2 - x1) if c["y1"] == c["y2"] else (y2 - y1)
            along_under = (y2 - y1) if u["x1"] == u["x2"] else (x2 - x1)
            perpendicular = (c["x1"] == c["x2"]) != (u["x1"] == u["x2"])
            found.append(((x2 - x1) * (y2 - y1), 2 * along_coil if perpendicular else 0.0,
                          2 * along_under if perpendicular else 0.0))
    return found


def exposed_edge_um(segments, halo_um):
    """Length of the segments' long edges that face no parallel segment of the same list within halo_um."""
    placed = []
    for s in segments:
        if s["x1"] == s["x2"]:
            placed.append(("y", s["x1"], min(s["y1"], s["y2"]), max(s["y1"], s["y2"]), s["w_um"]))
        else:
            placed.append(("x", s["y1"], min(s["x1"], s["x2"]), max(s["x1"], s["x2"]), s["w_um"]))
    total = 0.0
    for i, (axis, pos, lo, hi, w) in enumerate(placed):
        for side in (-1, 1):
            covered = []
            for j, (axis2, pos2, lo2, hi2, w2) in enumerate(placed):
                gap = side * (pos2 - pos) - (w + w2) / 2
                if j == i or axis2 != axis or gap < -1e-9 or gap > halo_um:
                    continue
                a, b = max(lo, lo2), min(hi, hi2)
                if b > a:
                    covered.append((a, b))
            shielded, end = 0.0, lo
            for a, b in sorted(covered):
                if b > end:
                    shielded += b - max(a, end)
                    end = b
            total += (hi - lo) - shielded
    return total


def capacitances(kit, record, corner_name):
    """Cox (coil and underpass to the substrate), Cunder (underpass crossings, LA to LB), and the substrate's
    Rsub and Csub under the whole coil (None where the kit states no substrate), at the capacitance corner."""
    cap = corner(kit, corner_name)["cap"]
    coil, under = _metal(kit, record["metal"]), _metal(kit, record["underpass_metal"])
    key = (record["metal"], record["underpass_metal"])
    if key not in kit.SPIRAL_MODEL["overlap"]:
        raise SpiralModelError(f"kit {kit.NAME} has no overlap capacitance of {key[0]} over {key[1]}")
    over = kit.SPIRAL_MODEL["overlap"][key]
    halo = kit.SPIRAL_MODEL["shield_um"]
    cross = crossings(record)
    area_coil = sum(s["w_um"] * (abs(s["x2"] - s["x1"]) + abs(s["y2"] - s["y1"])) for s in record["segments"])
    area_under = sum(s["w_um"] * (abs(s["x2"] - s["x1"]) + abs(s["y2"] - s["y1"])) for s in record["underpass"])
    area_cross = sum(c[0] for c in cross)
    cox_af = (coil["c_area_af_um2"][cap] * (area_coil - area_cross)
              + coil["c_fringe_af_um"][cap] * exposed_edge_um(record["segments"], halo)
              + under["c_area_af_um2"][cap] * area_under
              + under["c_fringe_af_um"][cap] * exposed_edge_um(record["underpass"], halo))
    cunder_af = sum(over["c_area_af_um2"][cap] * a + over["c_edge_upper_af_um"][cap] * e_up
                    + over["c_edge_lower_af_um"][cap] * e_low for a, e_up, e_low in cross)
    out = {"cox_ff": cox_af / 1000, "cunder_ff": cunder_af / 1000, "crossings": len(cross), "rsub_ohm": None,
           "csub_ff": None}
    sub = kit.SPIRAL_MODEL["substrate"]
    if sub is not None:
        radius_m = record["d_um"] / math.sqrt(math.pi) * 1e-6
        out["rsub_ohm"] = sub["rho_ohm_cm"] * 1e-2 / (4 * radius_m)
        out["csub_ff"] = 4 * EPS0_F_M * EPS_SI * radius_m * 1e15
    return out


# The model -----------------------------------------------------------------------------------------------------

def model(kit, record, corner_name, f_hz=F0_HZ):
    """Every element of the 2-pi model at a corner and its temperature (see the module's notes)."""
    c = corner(kit, corner_name)
    dc = resistance_parts(kit, record, corner_name)
    hf = resistance_parts(kit, record, corner_name, f_hz)
    r_skin, l_skin = skin_ladder(dc["coil"] + dc["underpass"], hf["coil"] + hf["underpass"], f_hz)
    l_nh = greenhouse_nh(kit, record)
    out = {"kit": kit.NAME, "corner": c["name"], "temp_c": c["temp_c"], "res": c["res"], "cap": c["cap"], "f_hz": f_hz,
           "turns": record["turns"], "w_um": record["w_um"], "s_um": record["s_um"], "d_um": record["d_um"],
           "l_nh": l_nh,
           "l_sheet_nh": current_sheet_nh(record["turns"], record["w_um"], record["s_um"], record["d_um"]),
           "r_dc_ohm": dc["total"], "r_f_ohm": hf["total"], "r_dc_parts": dc, "r_f_parts": hf,
           "r_skin_ohm": r_skin, "l_skin_nh": l_skin, "l_series_nh": l_nh - l_skin / 2}
    out.update(capacitances(kit, record, corner_name))
    return out


def q_series(m, f_hz=None):
    """omega L / R(f) of the series branch alone."""
    f = m["f_hz"] if f_hz is None else f_hz
    if f != m["f_hz"]:
        raise SpiralModelError(f"the model's R is at {m['f_hz']:g} Hz, not {f:g} Hz")
    return 2 * math.pi * f * m["l_nh"] * 1e-9 / m["r_f_ohm"]


def series_impedance(m, f_hz):
    """The series branch as the subcircuit holds it: Lcoil, the DC resistances and the skin ladder."""
    w = 2 * math.pi * f_hz
    z_skin = 1 / (1 / m["r_skin_ohm"] + 1 / (1j * w * m["l_skin_nh"] * 1e-9))
    return 1j * w * m["l_series_nh"] * 1e-9 + m["r_dc_ohm"] + z_skin


def y11(m, f_hz):
    """Admittance at LA with LB and SUB grounded, of the subcircuit as written."""
    w = 2 * math.pi * f_hz
    y_series = 1 / series_impedance(m, f_hz) + 1j * w * m["cunder_ff"] * 1e-15
    z_shunt = 1 / (1j * w * m["cox_ff"] / 2 * 1e-15)
    if m["rsub_ohm"] is not None:
        z_shunt += 1 / (1 / (2 * m["rsub_ohm"]) + 1j * w * m["csub_ff"] / 2 * 1e-15)
    return y_series + 1 / z_shunt


def q_port(m, f_hz):
    """-Im(Y11) / Re(Y11): the Q seen at LA with LB grounded, substrate and capacitances included."""
    y = y11(m, f_hz)
    return -y.imag / y.real


def self_resonance_hz(m, f_lo_hz=1e8, f_hi_hz=2e11):
    """The lowest frequency where Im(Y11) crosses zero (the spiral turns capacitive), by bisection on a log grid."""
    steps = 400
    prev = f_lo_hz
    for i in range(1, steps + 1):
        f = f_lo_hz * (f_hi_hz / f_lo_hz) ** (i / steps)
        if y11(m, f).imag > 0 >= y11(m, prev).imag:
            lo, hi = prev, f
            for _ in range(60):
                mid = math.sqrt(lo * hi)
                lo, hi = (mid, hi) if y11(m, mid).imag <= 0 else (lo, mid)
            return math.sqrt(lo * hi)
        prev = f
    return None


# SPICE ---------------------------------------------------------------------------------------------------------

def about_tnom(r_ref_ohm, fact):
    """A resistor given at the kit's tref, as a value at TNOM with tc1, tc2 that give the kit's polynomial exactly."""
    base = temp_factor(fact, TNOM_C)
    dt = TNOM_C - fact["tref_c"]
    return r_ref_ohm * base, (fact["tc1"] + 2 * fact["tc2"] * dt) / base, fact["tc2"] / base


def _ohm(value):
    return f"{value:.6g}"


def subckt(kit, record, corner_name, name=None, source=None):
    """The 2-pi subcircuit of one spiral at one corner, ports LA LB SUB (element values at TNOM with tc1/tc2)."""
    m = model(kit, record, corner_name)
    name = name or record["cell"]
    c = corner(kit, corner_name)
    t = c["temp_c"]
    lines = [f"* {name}: lumped 2-pi model of a square spiral, {record['turns']} turns, w {record['w_um']:g} um, "
             f"s {record['s_um']:g} um, outer {record['d_um']:g} um, on {kit.NAME} at {c['name']} ({t:g} C, res "
             f"{c['res']}, cap {c['cap']})",
             f"* written by python -m hayfet.spiral_model{' from ' + source if source else ''}",
             f"* L {m['l_nh']:.4g} nH (Greenhouse; current sheet {m['l_sheet_nh']:.4g} nH); R {m['r_dc_ohm']:.4g} ohm "
             f"at DC, {m['r_f_ohm']:.4g} ohm at {F0_HZ / 1e9:g} GHz; Q {q_series(m):.3g} (omega L / R), "
             f"{q_port(m, F0_HZ):.3g} (at LA, LB grounded); Cox {m['cox_ff']:.4g} fF; Cunder {m['cunder_ff']:.4g} fF",
             f"* values at TNOM {TNOM_C:g} C with tc1/tc2, exact at {t:g} C; the ladder's Rskin || Lskin matches R at "
             f"DC and {F0_HZ / 1e9:g} GHz (Lcoil = L - Lskin/2)"]
    if m["rsub_ohm"] is None:
        lines.append("* the kit states no substrate resistivity: no substrate network, Cox straight to SUB")
    lines.append(f".subckt {name} LA LB SUB")
    lines.append(f"Lcoil LA n1 {m['l_series_nh'] * 1e-9:.6g}")
    nodes = ["n1", "n2", "n3", "n4"]
    # The metal resistances follow the kit's polynomial about its own tref; written about TNOM.
    coil_fact = _metal(kit, record["metal"])
    under_fact = _metal(kit, record["underpass_metal"])
    via_fact = _via(kit, record["via"])
    dc_t = m["r_dc_parts"]
    for label, value, fact, (a, b) in (("Rcoil", dc_t["coil"], coil_fact, nodes[0:2]),
                                        ("Runder", dc_t["underpass"], under_fact, nodes[1:3]),
                                        ("Rvia", dc_t["vias"], via_fact, nodes[2:4])):
        r_nom, tc1, tc2 = about_tnom(value / temp_factor(fact, t), fact)
        lines.append(f"{label} {a} {b} {_ohm(r_nom)} tc1={tc1:.6g} tc2={tc2:.6g}")
    # The skin resistance moves with temperature less than the metal's (R(f) grows as the root of rho): its value
    # and slope at the corner's temperature, as a straight line through TNOM; Lskin keeps omega0 Lskin = Rskin.
    r_skin = m["r_skin_ohm"]
    slope = (_skin_at(kit, record, corner_name, t + 1) - _skin_at(kit, record, corner_name, t - 1)) / 2
    r_nom = r_skin - slope * (t - TNOM_C)
    lines.append(f"Rskin n4 LB {_ohm(r_nom)} tc1={slope / r_nom:.6g}")
    lines.append(f"Lskin n4 LB {r_nom / (2 * math.pi * m['f_hz']):.6g} tc1={slope / r_nom:.6g}")
    lines.append(f"Cunder LA LB {m['cunder_ff'] * 1e-15:.6g}")
    for end in ("A", "B"):
        port = "L" + end
        if m["rsub_ohm"] is None:
            lines.append(f"Cox{end} {port} SUB {m['cox_ff'] / 2 * 1e-15:.6g}")
            continue
        lines.append(f"Cox{end} {port} sub{end} {m['cox_ff'] / 2 * 1e-15:.6g}")
        lines.append(f"Rsub{end} sub{end} SUB {_ohm(2 * m['rsub_ohm'])}")
        lines.append(f"Csub{end} sub{end} SUB {m['csub_ff'] / 2 * 1e-15:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _skin_at(kit, record, corner_name, temp_c):
    dc = resistance_parts(kit, record, corner_name, 0.0, temp_c)
    hf = resistance_parts(kit, record, corner_name, F0_HZ, temp_c)
    return skin_ladder(dc["coil"] + dc["underpass"], hf["coil"] + hf["underpass"], F0_HZ)[0]


def _corner_line(param, typ, high, low):
    """An expression of the corner index `param` (-1, 0, +1) that gives low, typ, high and is linear between."""
    return f"({param} >= 0 ? {typ:.6g} + {param}*{high - typ:.6g} : {typ:.6g} + {param}*{typ - low:.6g})"


def device_subckt(kit, shunt_in_netlist=False):
    """The kit's inductor device as one subcircuit whose element values are expressions of its instance
    parameters w, s, d (the inner diameter) and nr_r, for square spirals drawn as square_spiral_segments draws
    them, and of the corner parameters that the kit's model files set (the signoff header's .lib lines).

    Follows: temperature (tc1 on each resistor), the capacitance corner (the kit's cap_cpara scales every
    capacitance to the substrate and the overlap), res_rpara (the kit's own factor on metal resistance, 1.0 at
    every corner). The metal and via spread of the process specification by the resistance corner, whose index
    is read off rsh_rsil (silicided-poly sheet resistance, which the RES sections set to three distinct values).
    """
    if not hasattr(kit, "SPIRAL_DEVICE") or "corner_params" not in kit.SPIRAL_MODEL:
        raise SpiralModelError(f"kit {kit.NAME} has no inductor device for a spiral subcircuit")
    dev = kit.SPIRAL_DEVICE
    rule = kit.SPIRAL
    cp = kit.SPIRAL_MODEL["corner_params"]
    rsil = cp["rsh_rsil"]
    if not rsil["low"] < rsil["typ"] < rsil["high"]:
        raise SpiralModelError(f"rsh_rsil {rsil} does not order the resistance corners")
    coil, under = _metal(kit, rule["metal"]), _metal(kit, rule["underpass_metal"])
    via = _via(kit, rule["via"])
    over = kit.SPIRAL_MODEL["overlap"][(rule["metal"], rule["underpass_metal"])]
    sub = kit.SPIRAL_MODEL["substrate"]
    cut = kit.CUT[rule["via"]]
    inset = max(max(cut["below_um"].values()), cut["above_um"])
    # The skin ladder (Rskin, and Lskin with it) grows with temperature as d ln(Rf - Rdc) / dT of the coil metal
    # at typical and TNOM.
    rho = coil["rsh_ohm"]["typ"] * coil["t_um"] * 1e-6

    def excess(factor):
        return skin_factor(rho * factor, coil["t_um"], F0_HZ) - 1
    d_ln = (math.log(excess(1.001)) - math.log(excess(0.999))) / (math.log(1.001) - math.log(0.999))
    tc_coil = coil["tc1"] / temp_factor(coil, TNOM_C)
    tc_under = under["tc1"] / temp_factor(under, TNOM_C)
    tc_skin = tc_coil * (1 + d_ln)
    defaults = " ".join(f"{k}={dev['defaults'][k]}" for k in dev["params"])
    p = {
        "kres": f"rsh_rsil >= {rsil['typ']:g} ? (rsh_rsil - {rsil['typ']:g})/{rsil['high'] - rsil['typ']:.6g} : "
                f"(rsh_rsil - {rsil['typ']:g})/{rsil['typ'] - rsil['low']:.6g}",
        "rsh_coil": f"res_rpara*{_corner_line('kres', *(coil['rsh_ohm'][c] for c in ('typ', 'high', 'low')))}"
                    f"*{temp_factor(coil, TNOM_C):.8g}",
        "rsh_under": f"res_rpara*{_corner_line('kres', *(under['rsh_ohm'][c] for c in ('typ', 'high', 'low')))}"
                     f"*{temp_factor(under, TNOM_C):.8g}",
        "r_cut": f"{_corner_line('kres', *(via['r_ohm'][c] for c in ('typ', 'high', 'low')))}",
        "nt": "nr_r", "pitch": "w + s", "dout": "d + 2*nt*w + 2*(nt - 1)*s", "a0": "dout/2 - w/2",
        "lead": "2*pitch", "a1": "a0 - pitch", "an2": "a0 - (nt - 2)*pitch", "an1": "a0 - (nt - 1)*pitch",
        "an": "a0 - nt*pitch",
        "len_coil": "lead + 8*nt*a0 - pitch/2*(8*nt*nt - 8*nt + 2)", "len_under": "(nt - 1)*pitch + lead",
        "cuts_end": f"pow(floor((w - {2 * inset * 1e-6:.6g} + {cut['space_um'] * 1e-6:.6g})/"
                    f"{(cut['size_um'] + cut['space_um']) * 1e-6:.6g} + 1e-6), 2)",
        "r_coil": f"rsh_coil*len_coil/(w {coil['dw_um']['typ'] * 1e-6:+.6g})",
        "r_under": f"rsh_under*len_under/(w {under['dw_um']['typ'] * 1e-6:+.6g})",
        "r_via": "2*r_cut/cuts_end",
        "delta_coil": f"sqrt(rsh_coil*{coil['t_um'] * 1e-6:.6g}/({math.pi * F0_HZ * MU0_H_M:.8g}))",
        "delta_under": f"sqrt(rsh_under*{under['t_um'] * 1e-6:.6g}/({math.pi * F0_HZ * MU0_H_M:.8g}))",
        "rf_coil": f"r_coil*{coil['t_um'] * 1e-6:.6g}/(delta_coil*(1 - exp(-{coil['t_um'] * 1e-6:.6g}/delta_coil)))",
        "rf_under": f"r_under*{under['t_um'] * 1e-6:.6g}/(delta_under*(1 - exp(-{under['t_um'] * 1e-6:.6g}"
                    "/delta_under)))",
        "r_skin": "2*(rf_coil - r_coil + rf_under - r_under)",
        "l_skin": f"r_skin/{2 * math.pi * F0_HZ:.8g}",
        "fill": "(dout - d)/(dout + d)",
        "l_sheet": f"{MU0_H_M:.8g}*nt*nt*(dout + d)/2*{CURRENT_SHEET_SQUARE[0]}/2*(ln({CURRENT_SHEET_SQUARE[1]}/fill)"
                   f" + {CURRENT_SHEET_SQUARE[2]}*fill + {CURRENT_SHEET_SQUARE[3]}*fill*fill)",
        # The current sheet has no thickness: a strip of thickness t has less self inductance, by mu0 l / 2 pi
        # ln((w + t) / w) (Greenhouse's bar formula at t and at 0), over the coil and the underpass.
        "l_thick": f"{MU0_H_M / (2 * math.pi):.8g}*(len_coil*ln((w + {coil['t_um'] * 1e-6:.6g})/w)"
                   f" + len_under*ln((w + {under['t_um'] * 1e-6:.6g})/w))",
        # Coil edges with no neighbour within the halo: all of them when s exceeds it, else the outer edges of
        # turn 0, the inner ones of the last turn, and the steps between (square_spiral_segments' path).
        "edge_coil": f"s > {kit.SPIRAL_MODEL['shield_um'] * 1e-6:.6g} ? 2*len_coil : (nt > 1.5 ? 7*a0 + lead + a1"
                     " + (nt - 1)*pitch + 7*pitch*(nt - 1) - pitch + lead + 6*an1 + an2 + an : 2*(7*a0 + lead + a1))",
        "c_ox": f"cap_cpara*({coil['c_area_af_um2']['typ'] * 1e-6:.6g}*(w*len_coil - (nt - 1)*w*w)"
                f" + {coil['c_fringe_af_um']['typ'] * 1e-12:.6g}*edge_coil"
                f" + {under['c_area_af_um2']['typ'] * 1e-6:.6g}*w*len_under"
                f" + {under['c_fringe_af_um']['typ'] * 1e-12:.6g}*2*len_under)",
        "c_under": f"cap_cpara*(nt - 1)*({over['c_area_af_um2']['typ'] * 1e-6:.6g}*w*w"
                   f" + {over['c_edge_upper_af_um']['typ'] * 1e-12:.6g}*2*w"
                   f" + {over['c_edge_lower_af_um']['typ'] * 1e-12:.6g}*2*w)",
    }
    if sub is not None:
        p["radius"] = f"dout/{math.sqrt(math.pi):.8g}"
        p["r_sub"] = f"{sub['rho_ohm_cm'] * 1e-2:.6g}/(4*radius)"
        p["c_sub"] = f"{4 * EPS0_F_M * EPS_SI:.6g}*radius"
    lines = [
        f"* {dev['name']}: hayfet's lumped 2-pi model of a square spiral ({rule['metal']} coil, "
        f"{rule['underpass_metal']} underpass, {rule['via']} at both ends),",
        f"* written by hayfet.spiral_model.device_subckt for kit {kit.NAME}.",
        "* w, s: strip width and spacing; d: the inner diameter (outer size less 2 nr_r w and 2 (nr_r - 1) s), as the",
        "* kit's LVS deck measures it; nr_r: turns. Square spirals drawn as hayfet's spiral primitive draws them only:",
        "* the kit's own octagonal inductor2 cell is a different coil and this subcircuit does not model it.",
        "* L: the current-sheet formula less the strips' thickness (the Python model's segment sum differs by ~1 %).",
        "* Follows per corner, from the signoff header's .lib lines: cap_cpara (cornerCAP.lib) on every capacitance;",
        "* res_rpara (cornerRES.lib, 1.0 at every corner) on the metal; the resistance corner's index kres (-1 bcs,",
        "* 0 typ, +1 wcs) read off rsh_rsil, since the RES sections set no metal figure, applied to the process",
        "* specification's TopMetal min/target/max sheet resistance and TopVia2 resistance. Temperature: tc1 on the",
        "* metal resistors (values at TNOM 27 C).",
        "* Not followed: the line-width delta's spread (target always); a statistical RES section (rsh_rsil drawn at",
        "* random moves kres); the substrate resistivity's spread and temperature; any via temperature coefficient",
        "* (none stated); Rskin's temperature is the typical corner's slope.",
        f".subckt {dev['name']} {' '.join(dev['ports'])} {defaults}",
    ]
    lines += [f".param {k} = {{{v}}}" for k, v in p.items()]
    lines += [
        "Lcoil LA n1 {l_sheet - l_thick - l_skin/2}",
        f"Rcoil n1 n2 {{r_coil}} tc1={tc_coil:.6g}",
        f"Runder n2 n3 {{r_under}} tc1={tc_under:.6g}",
        "Rvia n3 n4 {r_via}",
        f"Rskin n4 LB {{r_skin}} tc1={tc_skin:.6g}",
        f"Lskin n4 LB {{l_skin}} tc1={tc_skin:.6g}",
        "Cunder LA LB {c_under}",
    ]
    low = kit.SPIRAL_MODEL["corner_params"]["cap_cpara"]["low"]
    for end in ("A", "B"):
        if shunt_in_netlist:
            # The own extracted netlist holds Cox at the lowest cap corner, with the substrate network
            # (own_extracted); here only the corner's excess over it, straight to SUB.
            lines.append(f"Cox{end} L{end} SUB {{c_ox/2*(1 - {low:g}/cap_cpara)}}")
        elif sub is None:
            lines.append(f"Cox{end} L{end} SUB {{c_ox/2}}")
        else:
            lines += [f"Cox{end} L{end} sub{end} {{c_ox/2}}", f"Rsub{end} sub{end} SUB {{2*r_sub}}",
                      f"Csub{end} sub{end} SUB {{c_sub/2}}"]
    lines.append(f".ends {dev['name']}")
    return "\n".join(lines) + "\n"


# Command line --------------------------------------------------------------------------------------------------

def own_extracted(kit, record, device_line):
    """The project's own extracted netlist of a spiral cell on a kit with an inductor device (signoff's
    `extracted`): the device line that LVS matched, and the coil's shunt branches, which Magic's capacitance
    would stand for: Cox at the lowest cap corner (device_subckt(kit, shunt_in_netlist=True) adds the rest of
    each corner's), in series with the substrate network, half at each end. Numbers, not expressions."""
    low = kit.SPIRAL_MODEL["corner_params"]["cap_cpara"]["low"]
    c = capacitances(kit, record, "tt")
    lines = [f"* {record['cell']}: hayfet's own extracted netlist (hayfet.spiral_model.own_extracted), kit {kit.NAME}",
             f"* the inductor device line as the schematic holds it; the coil's shunt branches: Cox x {low:g} (the lowest cap",
             "* corner; the device subcircuit adds the rest at each corner) over the substrate network, half an end",
             f".subckt {record['cell']} LA LB SUB", device_line]
    for end in ("A", "B"):
        cox = low * c["cox_ff"] / 2
        if c["rsub_ohm"] is None:
            lines.append(f"Cox{end} L{end} SUB {cox:.6g}f")
        else:
            lines += [f"Cox{end} L{end} sub{end} {cox:.6g}f", f"Rsub{end} sub{end} SUB {2 * c['rsub_ohm']:.6g}",
                      f"Csub{end} sub{end} SUB {c['csub_ff'] / 2:.6g}f"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def report(m):
    """The model's figures as a datasheet table."""
    f_ghz = m["f_hz"] / 1e9
    cond = f"{m['corner']}: {m['temp_c']:g} C, res {m['res']}, cap {m['cap']}"
    srf = self_resonance_hz(m)
    rows = [
        ("L, segment sum (Greenhouse)", f"{m['l_nh']:.4g} nH", "drawn coil and underpass segments"),
        ("L, current sheet (Mohan et al.)", f"{m['l_sheet_nh']:.4g} nH", "turns, w, s, outer size"),
        ("L, difference", f"{(m['l_nh'] / m['l_sheet_nh'] - 1) * 100:+.1f} %", "segment sum over current sheet"),
        ("R", f"{m['r_dc_ohm']:.4g} ohm", f"DC, {cond}"),
        ("R", f"{m['r_f_ohm']:.4g} ohm", f"{f_ghz:g} GHz, skin effect, {cond}"),
        ("Q, series", f"{q_series(m):.3g}", f"{f_ghz:g} GHz, omega L / R"),
        ("Q, at LA", f"{q_port(m, m['f_hz']):.3g}", f"{f_ghz:g} GHz, -Im Y11 / Re Y11, LB and SUB grounded"),
        ("Cox", f"{m['cox_ff']:.4g} fF", f"to the substrate, half at each end, cap {m['cap']}"),
        ("Cunder", f"{m['cunder_ff']:.4g} fF", f"LA to LB, {m['crossings']} underpass crossings"),
        ("Rsub", "none" if m["rsub_ohm"] is None else f"{m['rsub_ohm']:.4g} ohm",
         "the kit states no substrate resistivity" if m["rsub_ohm"] is None else "whole coil; 2 Rsub at each end"),
        ("Csub", "none" if m["csub_ff"] is None else f"{m['csub_ff']:.4g} fF",
         "" if m["csub_ff"] is None else "whole coil; Csub / 2 at each end"),
        ("self-resonance", "above 200 GHz" if srf is None else f"{srf / 1e9:.3g} GHz", "Im Y11 = 0 at LA, LB grounded"),
    ]
    head = (f"spiral on {m['kit']} at {m['corner']}: {m['turns']} turns, w {m['w_um']:g} um, s {m['s_um']:g} um, "
            f"outer {m['d_um']:g} um, inner {inner_diameter_um(m['turns'], m['w_um'], m['s_um'], m['d_um']):g} um")
    table = ["| figure | value | condition |", "|---|---|---|"] + [f"| {a} | {b} | {c} |" for a, b, c in rows]
    return head + "\n\n" + "\n".join(table) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hayfet.spiral_model",
                                     description="A spiral's lumped 2-pi model from its drawn geometry.")
    parser.add_argument("spiral_json", help="the spiral primitive's build/KIT/CELL.json")
    parser.add_argument("--corner", default="tt", help="a signoff corner of the kit (default tt)")
    parser.add_argument("--out", help="the subcircuit file (default: beside the JSON, CELL.lumped.CORNER.spice)")
    args = parser.parse_args(argv)
    try:
        record = read_spiral(args.spiral_json)
        kit = load_kit(record)
        check_record(record, kit)
        m = model(kit, record, args.corner)
        out = args.out or os.path.join(os.path.dirname(args.spiral_json) or ".",
                                       f"{record['cell']}.lumped.{args.corner}.spice")
        text = subckt(kit, record, args.corner, source=args.spiral_json)
        written = [out]
        if hasattr(kit, "SPIRAL_DEVICE"):
            device = os.path.join(os.path.dirname(out) or ".", f"{kit.SPIRAL_DEVICE['name']}.spice")
            device_text = device_subckt(kit)
            written.append(device)
    except (SpiralModelError, kits.KitError) as error:
        print(f"spiral_model: {error}", file=sys.stderr)
        return 1
    print(report(m))
    with open(out, "w") as f:
        f.write(text)
    if len(written) > 1:
        with open(written[1], "w") as f:
            f.write(device_text)
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def corner_subckt(kit, record, name):
    """One subcircuit that follows the corner by itself: each element's value is the tt, ss_hot or ff_cold model's,
    chosen by the kit's own corner parameters that the signoff header sets (kit.SPIRAL_CORNER_SELECT: a
    resistance parameter and a capacitance parameter, each above, at or below its typical value). Temperature
    follows through tc1/tc2 as in subckt(); for the LNA's schematics, where one netlist serves every corner."""
    texts = {c: subckt(kit, record, c, name=name) for c in ("tt", "ss_hot", "ff_cold")}
    split = {c: [l for l in t.splitlines() if l and not l.startswith("*")] for c, t in texts.items()}
    if len({len(v) for v in split.values()}) != 1:
        raise SpiralModelError(f"{name}: the corner models differ in their elements")
    select = kit.SPIRAL_CORNER_SELECT
    lines = [f"* {name}: the spiral's 2-pi model at the corner that the header's parameters name "
             f"(hayfet.spiral_model.corner_subckt); {record['turns']} turns, w {record['w_um']:g} um, "
             f"s {record['s_um']:g} um, outer {record['d_um']:g} um",
             f"* resistances chosen by {select['res'][0]} (typical {select['res'][1]:g}), capacitances by "
             f"{select['cap'][0]} (typical {select['cap'][1]:g}); ss_hot's values above typical, ff_cold's below"]
    for typ, high, low in zip(split["tt"], split["ss_hot"], split["ff_cold"]):
        words = typ.split()
        if words[0].startswith("."):
            lines.append(typ)
            continue
        kind = {"R": "res", "L": "res", "C": "cap"}[words[0][0]]
        if words[0] == "Lcoil" or words[3] == high.split()[3] == low.split()[3]:
            lines.append(typ)
            continue
        param, centre = select[kind]
        eps = abs(centre) * 1e-3
        value = (f"{{{param} > {centre + eps:.6g} ? {high.split()[3]} : ({param} < {centre - eps:.6g} ? "
                 f"{low.split()[3]} : {words[3]})}}")
        lines.append(" ".join(words[:3] + [value] + words[4:]))
    return "\n".join(lines) + "\n"
