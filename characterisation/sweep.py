import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from characterisation.tables import COLUMNS  # noqa: E402
from hayfet import kits  # noqa: E402

FINGERS = 10
FINGER_W_UM = 2.0
W_UM = FINGERS * FINGER_W_UM
VGS_STEP_V = 0.02
AC_F_HZ = 10e6
NOISE_F_HZ = (10e6, 100e6)
GM_ID_RANGE = (5.0, 20.0)
# Largest gap allowed between an op-value capacitance and Im(Y)/omega, as a share of Cgg (the AC value sees the
# op capacitance through the series resistances, about gm Rs lower), and between the flicker-free drain noise at
# 10 and at 100 MHz; a larger gap stops the run.
CAP_AGREE = 0.05
NOISE_FLAT = 0.02
# Largest gap between a body capacitance from AC and the model's op sum, as a share of the AC value. A PMOS at the
# fast cold corner reaches 5.1 %.
JUNCTION_AGREE = 0.08
K_B = 1.380649e-23
CORNERS = ("tt", "ss_hot", "ff_cold")
# A noise generator whose name ends so is the model's flicker noise (BSIM4: .1overf; PSP via OSDI: _flicker).
FLICKER = re.compile(r"(1overf|flicker)$")


class SweepError(RuntimeError):
    """A run that did not give every figure it should."""


def model(kit):
    facts = kit.CHARACTERISATION
    return dict(facts, lib=kits.kit_file(kit.PDK, *facts["lib"]), init=kits.kit_file(kit.PDK, *facts["init"]))


def corners(kit):
    """The specification's corners, as signoff reads them: name, process, supply (V) and temperature (C)."""
    path = os.path.join(ROOT, "signoff", f"lna_{kit.NAME}.limits.toml")
    with open(path, "rb") as f:
        found = {c["name"]: {"name": c["name"], "process": c["process"], "vdd_v": float(c["vdd"]),
                             "temp_c": float(c["temp"])} for c in tomllib.load(f).get("corner", [])}
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise SweepError(f"{path} lacks the corners {', '.join(missing)}")
    return [found[c] for c in CORNERS]


def vds_points(vdd_v):
    """VDD/2 (the cascode pair), 0.7 VDD, VDD - 0.5 V, and VDD (the common-gate device: drain at VDD through Ld1)."""
    return [round(vdd_v / 2, 6), round(0.7 * vdd_v, 6), round(vdd_v - 0.5, 6), round(vdd_v, 6)]


def vsb_points(vdd_v, kind):
    """Source to body: 0, VDD/12, VDD/6, VDD/3 and 2 VDD/3 on the NMOS, whose sources sit above the substrate in the
    LNA; 0 only on the PMOS."""
    if kind != "nmos":
        return [0.0]
    return [0.0] + [round(vdd_v * share, 6) for share in (1 / 12, 1 / 6, 1 / 3, 2 / 3)]


def vgs_points(vdd_v):
    return [round(i * VGS_STEP_V, 6) for i in range(int(vdd_v / VGS_STEP_V + 1e-9) + 1)]


def _instance(kit, kind, name, d, g, s, b):
    line = kit.mos_line(name, d, g, s, b, kind, FINGER_W_UM, kit.L_MIN_UM[kind], FINGERS)
    params = kit.CHARACTERISATION["instance_params"].get(kind)
    if params:
        line += f" {params}"
    # ngspice instantiates the kit's subcircuit from an X line only, and some kits' mos_line writes xschem's M form.
    return line if line[0] in "Xx" else "X" + line


def ac_caps(kit, kind):
    """Whether the table's gate capacitances come from the AC run rather than the model's op values."""
    return kind in kit.CHARACTERISATION["ac_caps"]


def element(kit, kind, copy="g"):
    """The model's element inside the kit's subcircuit, for one copy of the deck (its op values and noise names)."""
    x = _instance(kit, kind, copy, "d", "g", "s", "b").split()[0].lower()
    return model(kit)["element"].format(x=x, device=kit.DEVICE[kind])


def _op(path, terms):
    parts = []
    for term in terms:
        sign, name = ("-", term[1:]) if term.startswith("-") else ("+", term)
        parts.append(f"{sign} @{path}[{name}]")
    return " ".join(parts).lstrip("+ ")


def deck(kit, kind, corner):
    """One corner's deck: four copies of the device at one bias, each driven at one terminal at AC (gate: Y11,
    Y21; drain: Y12, Y22; source: Cgs; body: gmb), each with its own body source, and the gate-driven copy's drain
    current read as noise through a 1-ohm CCVS. Every (VSB, VDS, VGS) point runs op, ac and noise; the noise plot
    of each is appended to noise.raw."""
    m = model(kit)
    sign = -1 if kind == "pmos" else 1
    w_rad = 2 * math.pi * AC_F_HZ
    copies = "gdsb"
    lines = [
        f"* hayfet characterisation: {kit.DEVICE[kind]} at {corner['name']} ({corner['process']}, "
        f"{corner['vdd_v']:g} V, {corner['temp_c']:g} C); written by characterisation/sweep.py",
        f".lib {m['lib']} {m['section'][corner['process']]}",
        ".option seed=1",
        f".temp {corner['temp_c']:g}",
        "* copy g: gate driven at AC; its drain current also feeds the noise output",
        _instance(kit, kind, "g", "dg", "gg", "0", "bg"),
        "vd_g dg 0 0",
        "vg_g gg 0 0 ac 1",
        "vb_g bg 0 0",
        "hnoise out 0 vd_g 1",
        "* copy d: drain driven at AC",
        _instance(kit, kind, "d", "dd", "gd", "0", "bd"),
        "vd_d dd 0 0 ac 1",
        "vg_d gd 0 0",
        "vb_d bd 0 0",
        "* copy s: source driven at AC",
        _instance(kit, kind, "s", "ds", "gs", "ss", "bs"),
        "vd_s ds 0 0",
        "vg_s gs 0 0",
        "vs_s ss 0 0 ac 1",
        "vb_s bs 0 0",
        "* copy b: body driven at AC",
        _instance(kit, kind, "b", "db", "gb", "0", "bb"),
        "vd_b db 0 0",
        "vg_b gb 0 0",
        "vb_b bb 0 0 ac 1",
        ".control",
        "set numdgt=10",
        "set filetype=ascii",
        "set appendwrite",
        f"foreach vb {' '.join(f'{-sign * v:g}' if v else '0' for v in vsb_points(corner['vdd_v'], kind))}",
        *(f"  alter @vb_{c}[dc] = $vb" for c in copies),
        f"  foreach vds {' '.join(f'{sign * v:g}' for v in vds_points(corner['vdd_v']))}",
        *(f"    alter @vd_{c}[dc] = $vds" for c in copies),
        f"    foreach vgs {' '.join(f'{sign * v:g}' for v in vgs_points(corner['vdd_v']))}",
        *(f"      alter @vg_{c}[dc] = $vgs" for c in copies),
        "      echo point $vb $vds $vgs",
        "      op",
        "      let id_a = -i(vd_g)",
    ]
    for cap, terms in m["cap"].items():
        lines.append(f"      let {cap}_op = {_op(element(kit, kind), terms)}")
    lines += [
        f"      let gmb_op = @{element(kit, kind)}[{m['gmb']}]",
        "      print id_a gmb_op cgg_op cgs_op cgd_op cdb_op csb_op",
        f"      ac lin 1 {AC_F_HZ:g} {AC_F_HZ:g}",
        "      let gm_s = real(-i(vd_g))",
        "      let gds_s = real(-i(vd_d))",
        "      let gmb_s = real(-i(vd_b))",
        f"      let cgg_ac = imag(-i(vg_g)) / {w_rad:.10g}",
        f"      let cgd_ac = imag(i(vg_d)) / {w_rad:.10g}",
        f"      let cgs_ac = imag(i(vg_s)) / {w_rad:.10g}",
        f"      let cdb_ac = imag(i(vb_d)) / {w_rad:.10g}",
        f"      let csb_ac = imag(i(vb_s)) / {w_rad:.10g}",
        "      print gm_s gds_s gmb_s cgg_ac cgs_ac cgd_ac cdb_ac csb_ac",
        f"      noise v(out) vg_g dec 1 {NOISE_F_HZ[0]:g} {NOISE_F_HZ[1]:g} 1",
        "      setplot noise1",
        "      write noise.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "echo sweep done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_digest(kit, kind):
    """The first 12 hex digits of the sha256 of the corners' decks, with $PDK_ROOT in place of the kits' folder."""
    digest = hashlib.sha256()
    for corner in corners(kit):
        digest.update(deck(kit, kind, corner).replace(kits.pdk_root(), "$PDK_ROOT").encode())
    return digest.hexdigest()[:12]


def init_text(kit):
    """The kit's ngspice init, then one thread and a fixed seed for any draw made while the netlist is read."""
    with open(model(kit)["init"]) as f:
        text = f.read()
    return text.rstrip("\n") + "\n* hayfet characterisation: one thread, fixed seed\nset num_threads=1\nset rndseed=1\n"


def run_ngspice(kit, folder, name):
    """Runs `ngspice -b NAME.spice` in folder (one thread, no time limit); returns its output, kept in NAME.log."""
    # a kit's .spiceinit can find its OSDI files from $PDK_ROOT/$PDK
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=kits.pdk_root(), PDK=kit.PDK)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(log_path) as f:
        text = f.read()
    if done.returncode != 0:
        raise SweepError(f"ngspice exited {done.returncode} on {folder}/{name}.spice; see {log_path}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise SweepError(f"{folder}/{name}.spice: {errors[0]} (see {log_path})")
    return text


def read_raw(path):
    """The plots of an ASCII raw file, in order: each a list of (name, values) with values per point."""
    with open(path) as f:
        lines = f.read().splitlines()
    plots, i = [], 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue
        head = {}
        while not lines[i].startswith("Variables:"):
            key, _, value = lines[i].partition(":")
            head[key.strip()] = value.strip()
            i += 1
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        names = [lines[i + 1 + k].split("\t")[2] for k in range(count)]
        i += 1 + count
        if lines[i].strip() != "Values:":
            raise SweepError(f"{path}: no Values: after the variables of plot {len(plots) + 1}")
        i += 1
        values = [[] for _ in names]
        for _ in range(points):
            for k in range(count):
                field = lines[i].split()
                values[k].append(float(field[-1]))
                i += 1
            while i < len(lines) and not lines[i].strip():
                i += 1
        plots.append(list(zip(names, values)))
    return plots


_POINT = re.compile(r"^point (\S+) (\S+) (\S+)$")
_VALUE = re.compile(r"^(\w+) = (\S+)$")
POINT_VALUES = ("id_a", "gmb_op", "cgg_op", "cgs_op", "cgd_op", "cdb_op", "csb_op", "gm_s", "gds_s", "gmb_s",
                "cgg_ac", "cgs_ac", "cgd_ac", "cdb_ac", "csb_ac")


def read_points(log, where):
    """The printed figures of each (VB, VDS, VGS) point of a deck's log, in the order run."""
    points = []
    for line in log.splitlines():
        if match := _POINT.match(line):
            points.append({"vb": float(match[1]), "vds": float(match[2]), "vgs": float(match[3])})
        elif (match := _VALUE.match(line)) and points and match[1] in POINT_VALUES:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SweepError(f"{where}: point VB {points[-1]['vb']} VDS {points[-1]['vds']} VGS "
                                 f"{points[-1]['vgs']}: {match[1]} = {match[2]!r} is not a number")
            points[-1][match[1]] = value
    for p in points:
        missing = [v for v in POINT_VALUES if v not in p]
        if missing:
            raise SweepError(f"{where}: point VB {p['vb']} VDS {p['vds']} VGS {p['vgs']} lacks {', '.join(missing)}")
    if "sweep done" not in log:
        raise SweepError(f"{where}: the sweep did not finish")
    return points


def flicker_free_noise(plot, element, where):
    """Drain current noise (A^2/Hz) at each noise frequency, every generator but the flicker of `element`."""
    named = dict((n, v) for n, v in plot if n in ("frequency", "onoise_spectrum"))
    if len(named) != 2:
        raise SweepError(f"{where}: a noise plot lacks frequency or onoise_spectrum")
    flicker = [v for n, v in plot if element in n and FLICKER.search(n)]
    if not flicker:
        raise SweepError(f"{where}: no flicker generator of {element} in the noise plot (names: {FLICKER.pattern})")
    freq = named["frequency"]
    if [round(f) for f in freq] != [round(f) for f in NOISE_F_HZ]:
        raise SweepError(f"{where}: noise frequencies {freq}, expected {NOISE_F_HZ}")
    return [named["onoise_spectrum"][k] ** 2 - sum(v[k] ** 2 for v in flicker) for k in range(len(freq))]


def _gap(value, reference, scale):
    # a zero or negative scale cannot be judged, so it reads as a gap past every limit
    return abs(value - reference) / scale if scale > 0 else math.inf


def figures(kit, kind, corner, points, noise_plots, where):
    """Per-um rows of one corner, every point, each with the gaps that check() holds: op against AC capacitance
    of the gate and of the body, and the flicker-free noise at 10 against 100 MHz."""
    vdd_v = corner["vdd_v"]
    expected = len(vsb_points(vdd_v, kind)) * len(vds_points(vdd_v)) * len(vgs_points(vdd_v))
    if not len(points) == len(noise_plots) == expected:
        raise SweepError(f"{where}: {len(points)} points and {len(noise_plots)} noise plots, expected {expected}")
    dut = element(kit, kind)
    gate = "ac" if ac_caps(kit, kind) else "op"
    t_k = corner["temp_c"] + 273.15
    rows = []
    for p, plot in zip(points, noise_plots):
        s_10, s_100 = flicker_free_noise(plot, dut, where)
        at = f"{where}: VSB {abs(p['vb']):g} V, VDS {p['vds']:g} V, VGS {p['vgs']:g} V"
        id_a, gm_s, cgg_f = abs(p["id_a"]), p["gm_s"], p[f"cgg_{gate}"]
        row = {"corner": corner["name"], "vds_v": abs(p["vds"]), "vsb_v": abs(p["vb"]), "vgs_v": abs(p["vgs"]),
               "id_a_per_um": id_a / W_UM, "gm_s_per_um": gm_s / W_UM, "gds_s_per_um": p["gds_s"] / W_UM,
               "gmb_s_per_um": p["gmb_s"] / W_UM, "gm_id_per_v": gm_s / id_a if id_a > 0 else 0.0,
               "cgs_f_per_um": p[f"cgs_{gate}"] / W_UM, "cgd_f_per_um": p[f"cgd_{gate}"] / W_UM,
               "cgg_f_per_um": cgg_f / W_UM, "cdb_f_per_um": p["cdb_ac"] / W_UM, "csb_f_per_um": p["csb_ac"] / W_UM,
               "ft_hz": gm_s / (2 * math.pi * cgg_f),
               "gamma": s_100 / (4 * K_B * t_k * gm_s) if gm_s > 0 else 0.0}
        gaps = {"cap": max(_gap(p[f"{c}_op"], p[f"{c}_ac"], p["cgg_ac"]) for c in ("cgg", "cgs", "cgd")),
                "noise": abs(s_10 / s_100 - 1), "at": at}
        if gate == "ac":
            gaps["drain_junction"] = _gap(p["cdb_op"], p["cdb_ac"], p["cdb_ac"])
        else:
            gaps["junction"] = max(_gap(p[f"{c}_op"], p[f"{c}_ac"], p[f"{c}_ac"]) for c in ("cdb", "csb"))
        row["_check"] = gaps
        rows.append(row)
    return rows


def in_range(rows, where):
    """The rows of one (corner, VSB, VDS) sweep over which gm/Id falls strictly from the first at or above 20 to
    the first at or below 5 1/V, found from the top of the sweep down: from the supply down to where gm/Id passes
    5, then down while gm/Id still rises, up to the first row at 20 or more. Below the peak, leakage holds Id; a
    model whose gm/Id dips on the way down ends the table at the dip's top."""
    low, high = GM_ID_RANGE
    gm_id = [r["gm_id_per_v"] for r in rows]
    end = len(rows) - 1
    while end > 0 and gm_id[end] <= low and gm_id[end - 1] <= low:
        end -= 1
    start = end
    while start > 0 and gm_id[start] < high and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if start == end:
        raise SweepError(f"{where}: no row with gm/Id falling towards {low:g} 1/V")
    return rows[start:end + 1]


def checks(kit, kind):
    """The gaps held on one device's rows: key, limit and what differs. With AC gate capacitances the model's op
    values of its intrinsic charges are not held, and of the body only the drain junction is."""
    noise = ("noise", NOISE_FLAT, "flicker-free noise at 10 and 100 MHz")
    if ac_caps(kit, kind):
        return [("drain_junction", JUNCTION_AGREE, "op and AC drain-body capacitance"), noise]
    return [("cap", CAP_AGREE, "op and AC capacitance"), ("junction", JUNCTION_AGREE, "op and AC body capacitance"),
            noise]


def check(rows, held):
    """Every gap of `held` on the table's rows; returns the worst of each."""
    worst = {}
    for key, limit, what in held:
        bad = max(rows, key=lambda r: r["_check"][key])
        if not bad["_check"][key] <= limit:
            raise SweepError(f"{bad['_check']['at']}: {what} differ by {100 * bad['_check'][key]:.2f} % "
                             f"(limit {100 * limit:g} %)")
        worst[key] = bad["_check"][key]
    return worst


def _number(value):
    return f"{value:.6g}"


def write_csv(path, comments, rows):
    with open(path, "w") as f:
        for line in comments:
            f.write(f"# {line}\n")
        f.write(",".join(COLUMNS) + "\n")
        for row in rows:
            f.write(",".join(row[c] if c == "corner" else _number(row[c]) for c in COLUMNS) + "\n")


def sweep(kit_name, kind, out_dir=None, build_dir=None):
    """Runs every corner of one kit's device and writes its table; returns the table's path."""
    kit = kits.load(kit_name)
    if kind not in kit.DEVICE:
        raise SweepError(f"unknown device {kind!r}: {', '.join(sorted(kit.DEVICE))}")
    m = model(kit)
    tag = f"{kit.NAME}_{kind}"
    folder = build_dir or os.path.join(ROOT, "build", "characterisation", tag)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init_text(kit))
    held = checks(kit, kind)
    table, short, worst, version = [], [], {}, "ngspice"
    for corner in corners(kit):
        name = corner["name"]
        with open(os.path.join(folder, f"{name}.spice"), "w") as f:
            f.write(deck(kit, kind, corner))
        raw = os.path.join(folder, "noise.raw")
        if os.path.exists(raw):
            os.remove(raw)
        log = run_ngspice(kit, folder, name)
        os.replace(raw, os.path.join(folder, f"{name}.noise.raw"))
        where = f"{folder}/{name}.spice"
        points = read_points(log, where)
        plots = read_raw(os.path.join(folder, f"{name}.noise.raw"))
        with open(os.path.join(folder, f"{name}.noise.raw")) as f:
            version = re.search(r"^Command: (ngspice-\S+)", f.read(), re.M)[1].rstrip(",")
        rows = figures(kit, kind, corner, points, plots, where)
        for vsb in vsb_points(corner["vdd_v"], kind):
            for vds in vds_points(corner["vdd_v"]):
                chosen = in_range([r for r in rows if abs(r["vds_v"] - vds) < 1e-9 and abs(r["vsb_v"] - vsb) < 1e-9],
                                  f"{where}, VSB {vsb:g} V, VDS {vds:g} V")
                check(chosen, held)
                for key in chosen[0]["_check"]:
                    if key != "at":
                        worst[key] = max([worst.get(key, 0.0)] + [r["_check"][key] for r in chosen])
                top, bottom = chosen[0]["gm_id_per_v"], chosen[-1]["gm_id_per_v"]
                if top < GM_ID_RANGE[1] or bottom > GM_ID_RANGE[0]:
                    short.append(f"{name} at VDS {vds:g} V, VSB {vsb:g} V: {bottom:.2f} to {top:.2f} 1/V (|VGS| "
                                 f"{chosen[0]['vgs_v']:g} to {chosen[-1]['vgs_v']:g} V)")
                table.extend(chosen)

    rel = os.path.relpath(folder, ROOT)
    corner_text = "; ".join(
        f"{c['name']}: .lib {os.path.relpath(m['lib'], kits.pdk_root())} {m['section'][c['process']]}, "
        f"{c['vdd_v']:g} V, {c['temp_c']:g} C" for c in corners(kit))
    sums = "; ".join(f"{c} = {' + '.join(m['cap'][c]).replace('+ -', '- ')}"
                     for c in ("cgg", "cgs", "cgd", "cdb", "csb"))
    params = m["instance_params"].get(kind)
    ac_mhz = f"{AC_F_HZ / 1e6:g} MHz"
    if ac_caps(kit, kind):
        gate = (f"cgs, cgd, cgg: Im(Y)/omega at {ac_mhz} (cgg from the gate's own current with the gate driven, "
                "cgd from the gate's with the drain driven, cgs from the gate's with the source driven), not the "
                "model's op values, which do not follow its AC response in this mode; they lie up to "
                f"{100 * worst['cap']:.1f} % of cgg away")
        body = f"cdb is within {100 * worst['drain_junction']:.2f} %"
    else:
        gate = (f"capacitances cgs, cgd, cgg: the model's op values, intrinsic plus overlap; each is within "
                f"{100 * worst['cap']:.2f} % of cgg of Im(Y)/omega at {ac_mhz} on every row (the gap grows with gm Rs)")
        body = f"each is within {100 * worst['junction']:.2f} %"
    comments = [
        f"generated by characterisation/sweep.py from run {rel} (decks tt.spice ss_hot.spice ff_cold.spice, "
        f"sha256 {deck_digest(kit, kind)}, {version}); do not edit",
        f"device {kit.DEVICE[kind]} ({m['family']}), L = {kit.L_MIN_UM[kind]:g} um, {FINGERS} fingers x "
        f"{FINGER_W_UM:g} um (W = {W_UM:g} um)" + (f", instance parameter {params} on every copy" if params else "")
        + "; per-um figures over W; source at 0 V, body at -vsb_v"
        + ("; magnitudes: |VGS|, |VDS|, |Id|, body at the source" if kind == "pmos" else ""),
        f"corners as signoff/lna_{kit.NAME}.limits.toml states them, models under $PDK_ROOT: {corner_text}; "
        "a MOS alone, so the R and C corners do not enter",
        "vds_v: VDD/2, 0.7 VDD, VDD - 0.5 V and VDD at the corner's supply; vsb_v: "
        + ("0, VDD/12, VDD/6, VDD/3 and 2 VDD/3, every vds_v at every vsb_v" if kind == "nmos" else "0 only")
        + f"; vgs_v in fixed {1000 * VGS_STEP_V:g} mV steps from 0 to VDD; the rows kept are those over which gm/Id "
        f"falls strictly from the first at or above {GM_ID_RANGE[1]:g} to the first at or below {GM_ID_RANGE[0]:g} 1/V",
        f"id: -i(Vdrain) at op; gm, gds, gmb: Re of the drain current with the gate, the drain or the body driven at "
        f"{ac_mhz} in an AC run, all else held (terminal values, series resistances included); gm_id = gm / id; "
        "gmb is positive when raising the body raises the current into the drain",
        gate,
        "cdb, csb: Im of the current out of the body into its source over omega, with the drain or the source "
        f"driven at {ac_mhz}, signed as cgd and cgs (a plain capacitor reads positive), junction plus intrinsic body "
        f"charge; {body} of the model's op values on every row (op sums: {sums})",
        f"ft_hz = gm / (2 pi cgg); gamma = S_id / (4 k T gm) at {NOISE_F_HZ[1] / 1e6:g} MHz and the corner's T, "
        "S_id from .noise: the drain current of every generator but the model's flicker, gate and body resistances "
        f"included where the model has them (the flicker-free density at {NOISE_F_HZ[0] / 1e6:g} MHz is within "
        f"{100 * worst['noise']:.3f} % of it)",
    ]
    if short:
        comments.append("gm/Id short of 5 to 20 1/V (the model's gm/Id stops falling there): " + "; ".join(short))
    path = os.path.join(out_dir or os.path.join(ROOT, "characterisation"), f"{tag}.csv")
    write_csv(path, comments, table)
    return path


def main(argv):
    if len(argv) != 2:
        print("usage: python3 characterisation/sweep.py KIT DEVICE   (KIT: "
              f"{' or '.join(kits.names())}; DEVICE: nmos or pmos)", file=sys.stderr)
        return 2
    try:
        path = sweep(argv[0], argv[1])
    except (SweepError, kits.KitError) as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
