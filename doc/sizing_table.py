import csv
import datetime
import hashlib
import json
import math
import os
import sys
import tomllib

from hayfet.lna import design, sizing

USAGE = 'usage: python3 doc/sizing_table.py "RUN NOTE"   (the note names the runs, e.g. date and commit)'
DOC = "doc/sizing.md"
KITS = {"sky130": "SKY130", "ihp": "IHP SG13G2"}
CORNERS = sizing.CORNERS
BEGIN, END = "<!-- sizing results: begin -->", "<!-- sizing results: end -->"
WAKE_TOLERANCE_NS = 1e-6

# the sizing's prediction of each row that signoff simulates
MODEL_ROWS = [("s21_min_db", "s21_every_corner", "S21, least in band (dB)"),
              ("s11_max_db", "s11", "S11, greatest in band (dB)"),
              ("nf_db", "nf", "NF of the whole LNA at 4.05 GHz (dB)")]


class TableError(RuntimeError):
    pass


def stamp(path):
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def number_text(value):
    return f"{value:.2f}" if value == 0 or abs(value) >= 0.1 else f"{value:.2g}"


class SizingRun:
    def __init__(self, root, kit):
        self.path = os.path.join("build", kit, "lna_sizes.json")
        full = os.path.join(root, self.path)
        try:
            with open(full) as f:
                self.data = json.load(f)
        except FileNotFoundError:
            raise TableError(f"{self.path} is missing (make all writes it)") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"{self.path} is not readable JSON: {error}") from None
        if not isinstance(self.data, dict) or self.data.get("kit") != kit:
            raise TableError(f"{self.path} is not a sizing record of {kit}")
        self.stamp = stamp(full)

    def get(self, *keys):
        value = self.data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise TableError(f"{self.path} has no {'.'.join(keys)}")
            value = value[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{self.path}: {'.'.join(keys)} is {value!r}, not a number")
        return float(value)

    def text(self, *keys):
        value = self.data
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if not isinstance(value, str) or not value:
            raise TableError(f"{self.path}: {'.'.join(keys)} is {value!r}, not a text")
        return value


def wake_cell(run):
    names = ("start_cg_ns", "slew_cg_ns", "tau_cg_ns", "cg_ns", "start_cs_ns", "slew_cs_ns", "tau_cs_ns", "cs_ns",
             "total_ns")
    start_cg, slew_cg, tau_cg, cg, start_cs, slew_cs, tau_cs, cs, total = (run.get("wake_ns", n) for n in names)
    x = design.WAKE_BUDGET_NS["time_constants_x"]
    for chain, start, slew, tau, value in (("CG", start_cg, slew_cg, tau_cg, cg), ("CS", start_cs, slew_cs, tau_cs, cs)):
        if abs(value - (start + slew + x * tau)) > WAKE_TOLERANCE_NS:
            raise TableError(f"{run.path}: the {chain} chain's wake {value!r} ns is not the sum of its parts")
    if abs(total - max(cg, cs)) > WAKE_TOLERANCE_NS:
        raise TableError(f"{run.path}: wake total {total!r} ns is not the longer chain's ({max(cg, cs)!r} ns)")
    return (f"{total:.1f}: CG {start_cg:.1f} + {slew_cg:.1f} + {x:g} x {tau_cg:.2f} = {cg:.1f}, "
            f"CS {start_cs:.1f} + {slew_cs:.1f} + {x:g} x {tau_cs:.2f} = {cs:.1f}")


def sizes_table(runs):
    budget = design.WAKE_BUDGET_NS
    rows = [
        ("M1 width (um), gm/Id (1/V)", lambda r: f"{r.get('w1_um'):.1f}, {r.get('gm_id1'):g}"),
        ("M1 gm (mS), current (mA)", lambda r: f"{r.get('gm1_s') * 1e3:.1f}, {r.get('i1_a') * 1e3:.2f}"),
        ("M2 = M3 width (um), gm (mS), current (mA)",
         lambda r: f"{r.get('w2_um'):.1f}, {r.get('gm2_s') * 1e3:.1f}, {r.get('i2_tt_a') * 1e3:.2f}"),
        ("Ls (nH), outer size (um)", lambda r: f"{r.get('ls_nh'):.2f}, {r.get('spirals', 'ls', 'd_um'):g}"),
        ("Ld1 (nH), outer size (um), tuned to (GHz)",
         lambda r: f"{r.get('ld1_nh'):.2f}, {r.get('spirals', 'ld1', 'd_um'):g}, {r.get('f_ld1_hz') / 1e9:g}"),
        ("Cn1 at M1's drain (fF)", lambda r: f"{r.get('cn1_f') * 1e15:.0f}"),
        ("Ld2 (nH), outer size (um), tuned to (GHz)",
         lambda r: f"{r.get('ld2_nh'):.2f}, {r.get('spirals', 'ld2', 'd_um'):g}, {r.get('f_ld2_hz') / 1e9:g}"),
        (f"Cout (fF), the L-section to {design.R_OUT_OHM:g} ohm", lambda r: f"{r.get('cout_f') * 1e15:.0f}"),
        ("Cc1 (fF), Rb2 (kohm)", lambda r: f"{r.get('cc1_f') * 1e15:.0f}, {r.get('rb2_ohm') / 1e3:g}"),
        (f"Cg1, Cb2 bypass (fF), {sizing.BYPASS:g} x the gate capacitance",
         lambda r: f"{r.get('cg1_f') * 1e15:.0f}, {r.get('cb2_f') * 1e15:.0f}"),
        ("mirror references Iref1, Iref2 (uA)",
         lambda r: f"{r.get('iref1_a') * 1e6:.0f}, {r.get('iref2_a') * 1e6:.0f}"),
        ("M2 : Mb2 (fingers)", lambda r: f"{r.get('bias', 'm2_mb2'):g}"),
        ("Mpx, of the CG reference's PMOS mirror (fingers)",
         lambda r: f"{r.get('px_fingers'):g} of {r.get('bias', 'cg_fingers'):g}"),
        ("supply current at tt, predicted (mA)", lambda r: f"{r.get('idd_ma_tt'):.2f}"),
        ("supply current at the worst supply condition, predicted by the bias deck (mA)",
         lambda r: f"{r.get('supply_conditions', 'worst_idd_a') * 1e3:.2f} ({r.text('supply_conditions', 'worst')})"),
        (f"wake budget at tt (ns): the longer chain's start C V_SG / I + slew + "
         f"{budget['time_constants_x']:g} x its time constant", wake_cell),
        ("M1 gm predicted at tt, ss_hot, ff_cold (mS)",
         lambda r: ", ".join(f"{r.get('gm1_corner_s', c) * 1e3:.2f}" for c in CORNERS)),
        ("M1 halved (the width fault)", lambda r: r.text("dr5")),
    ]
    lines = ["| size | " + " | ".join(KITS.values()) + " |", "|---|" + "---|" * len(KITS)]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(runs[kit]) for kit in KITS) + " |")
    return lines


def predicted_table(runs):
    target = design.TARGET
    fault_db = target["s11_max_db"] + design.FAULT_S11_MISS_DB
    rows = [("s21_min_db", "S21, least in band (dB)", f"min {target['s21_min_db']:g}"),
            ("s11_max_db", "S11, greatest in band (dB)", f"max {target['s11_max_db']:g}"),
            ("s11_half_max_db", "S11 with M1 halved, greatest in band (dB)", f"fault: {fault_db:g} or more"),
            ("nf_db", "NF of the whole LNA at 4.05 GHz (dB)", f"max {target['nf_db']:g}"),
            ("nf_cg_db", "NF of the common-gate stage at 4.05 GHz (dB)", f"max {target['nf_db']:g} (whole LNA)")]
    lines = ["| figure | kit | " + " | ".join(CORNERS) + " | limit |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for key, label, limit in rows:
        for kit, title in KITS.items():
            cells = [f"{runs[kit].get('predicted', corner, key):.2f}" for corner in CORNERS]
            lines.append(f"| {label} | {title} | " + " | ".join(cells) + f" | {limit} |")
    return lines


def signoff_rows(root, kit):
    config = f"signoff/lna_{kit}.toml"
    try:
        with open(os.path.join(root, config), "rb") as f:
            top = tomllib.load(f)
        with open(os.path.join(root, top["include"]), "rb") as f:
            limits = tomllib.load(f)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config} or its limits file cannot be read: {error!r}") from None
    benches = {bench["name"] for bench in top.get("bench", [])}
    rows = [row for row in limits.get("spec", []) + top.get("spec", [])
            if str(row.get("figure", "")).split(".")[0] in benches]
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if corners != CORNERS:
        raise TableError(f"{config}: corners {corners}, the sizing's are {CORNERS}")
    return rows


def changed_benches(root, name, inputs):
    """The benches among a run's inputs that have changed since it. A changed netlist makes the figures another
    design's, which fails; a changed bench is named under the table."""
    changed = []
    for path, digest in sorted(inputs.items()):
        try:
            with open(os.path.join(root, path), "rb") as f:
                now = hashlib.sha256(f.read()).hexdigest()
        except OSError:
            now = None
        if now == digest:
            continue
        if os.path.basename(os.path.dirname(path)) != "benches":
            raise TableError(f"{name} was run on another {path} than the build holds: run it again")
        changed.append(path)
    return changed


class SignoffRun:
    # values is None where the run left none
    def __init__(self, root, kit):
        self.name = f"lna_{kit}"
        folder = os.path.join("build", "signoff", self.name)
        values_path, report_path = os.path.join(folder, "spec", "values.csv"), os.path.join(folder, "report.json")
        if not os.path.exists(os.path.join(root, values_path)):
            if os.path.exists(os.path.join(root, report_path)):
                raise TableError(f"{report_path} exists without {values_path}")
            self.values = None
            return
        try:
            with open(os.path.join(root, report_path)) as f:
                report = json.load(f)
            self.version, inputs = report["version"], report["inputs"]
            self.notes = [note for note in report["checks"]["spec"].get("notes", []) if isinstance(note, str)]
        except FileNotFoundError:
            raise TableError(f"{values_path} exists without {report_path} (a run still going?)") from None
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise TableError(f"{report_path} is garbled: {error!r}") from None
        if not isinstance(inputs, dict) or not inputs:
            raise TableError(f"{report_path} names no inputs")

        self.benches_changed = changed_benches(root, self.name, inputs)
        self.stamp = stamp(os.path.join(root, report_path))
        self.rows = signoff_rows(root, kit)

        # row: [(corner, value, netlist)]
        self.values = {}
        with open(os.path.join(root, values_path), newline="") as f:
            reader = csv.DictReader(f)
            if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
                raise TableError(f"{values_path} lacks the columns row, where, value, netlist")
            for line, record in enumerate(reader, start=2):
                where = (record["where"] or "").split()
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if (not where or where[0] not in CORNERS or not math.isfinite(value) or not record["row"]
                        or not record["netlist"]):
                    raise TableError(f"{values_path} line {line} cannot be read: {record}")
                self.values.setdefault(record["row"], []).append((where[0], value, record["netlist"]))

    def worst(self, row, corner):
        pick = min if "min" in row else max
        here = [value for where, value, _ in self.values[row["name"]] if where == corner]
        return pick(here) if here else None


def row_bounds(row):
    bounds = [f"min {row['min']:g}"] if "min" in row else []
    return ", ".join(bounds + ([f"max {row['max']:g}"] if "max" in row else []))


def simulated_table(run):
    rows = run.rows
    unmeasured = []
    lines = ["| row | " + " | ".join(CORNERS) + " | limit | margin (worst) | netlist |",
             "|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    known = {row["name"] for row in rows}
    for name in run.values:
        if name not in known:
            raise TableError(f"{run.name} holds a row {name} that signoff/{run.name}.toml does not")
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        if name not in run.values:
            # signoff keeps no value of a row whose runs failed, and says why in its notes
            why = [note for note in run.notes if f"row {name}, not measured" in note]
            if not why:
                raise TableError(f"{run.name} holds no value of {name}")
            label = f"{name} (stretch)" if row.get("stretch") else name
            lines.append(f"| {label} | " + " | ".join(["not measured"] * len(CORNERS)) + " | "
                         f"{row_bounds(row)} {unit} | not measured | |")
            unmeasured.append(why[0].split(": ", 1)[-1])
            continue
        judged = ["tt"] if "samples" in row else row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            worst = run.worst(row, corner)
            if worst is None and corner in judged:
                raise TableError(f"{run.name} holds no value of {name} at {corner}")
            cells.append("tt only" if worst is None else number_text(worst))
        every = [value for _, value, _ in run.values[name]]
        margins = []
        if "min" in row:
            margins.append(min(every) - row["min"])
        if "max" in row:
            margins.append(row["max"] - max(every))
        netlists = ", ".join(sorted({netlist for _, _, netlist in run.values[name]}))
        label = f"{name} (stretch)" if row.get("stretch") else name
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {row_bounds(row)} {unit} | "
                     f"{min(margins):+.2f} {unit} | {netlists} |")
    if unmeasured:
        lines += [""] + [f"Not measured: {reason}" for reason in unmeasured]
    return lines


def model_table(runs, signoff):
    lines = ["| figure | kit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for key, row_name, label in MODEL_ROWS:
        for kit, title in KITS.items():
            run = signoff[kit]
            if run.values is None:
                continue
            rows = {row["name"]: row for row in run.rows}
            if row_name not in rows:
                raise TableError(f"signoff/{run.name}.toml has no row {row_name} to hold the model against")
            cells = [f"{runs[kit].get('predicted', corner, key) - run.worst(rows[row_name], corner):+.2f}"
                     for corner in CORNERS]
            lines.append(f"| {label} | {title} | " + " | ".join(cells) + " |")
    return lines


def crossing_rows(root, kit):
    """The rows of signoff/lna_KIT_crossings.toml, by name."""
    config = f"signoff/lna_{kit}_crossings.toml"
    try:
        with open(os.path.join(root, config), "rb") as f:
            rows = tomllib.load(f).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config} cannot be read: {error!r}") from None
    if not rows:
        raise TableError(f"{config} holds no row")
    return {row["name"]: row for row in rows}


def crossing_table(root, kit):
    """The rows at the crossings (signoff/lna_KIT_crossings.toml): a table a row, in it a line a crossing and a column
    a supply."""
    name = f"lna_{kit}-crossings"
    folder = os.path.join("build", "signoff", name)
    values_path, report_path = os.path.join(folder, "spec", "values.csv"), os.path.join(folder, "report.json")
    if not os.path.exists(os.path.join(root, values_path)):
        return [f"Not run: {folder} holds no values."]
    try:
        with open(os.path.join(root, report_path)) as f:
            report = json.load(f)
        version, inputs = report["version"], report["inputs"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{report_path} cannot be read: {error!r}") from None
    if not isinstance(inputs, dict) or not inputs:
        raise TableError(f"{report_path} names no inputs")
    changed = changed_benches(root, name, inputs)
    rows = crossing_rows(root, kit)
    tables = {}
    with open(os.path.join(root, values_path), newline="") as f:
        for line, record in enumerate(csv.DictReader(f), start=2):
            where = (record.get("where") or "").split()
            try:
                value = float(record["value"])
                vdd = float(where[1].removeprefix("vdd=")) if len(where) == 2 and where[1].startswith("vdd=") else None
            except (TypeError, ValueError, KeyError):
                value, vdd = math.nan, None
            if record.get("row") not in rows or vdd is None or not math.isfinite(value):
                raise TableError(f"{values_path} line {line} cannot be read: {record}")
            tables.setdefault(record["row"], {}).setdefault(where[0], {})[vdd] = value
    lines = [f"signoff {version}, run {name} (report of {stamp(os.path.join(root, report_path))})."]
    for row_name, row in rows.items():
        table = tables.get(row_name)
        if table is None:
            raise TableError(f"{name} holds no value of {row_name}")
        supplies = sorted({vdd for crossing in table.values() for vdd in crossing})
        lines += ["", f"| {row_name} ({row.get('unit', '')}) | " + " | ".join(f"{vdd:g} V" for vdd in supplies)
                  + " | limit |", "|---|" + "---|" * len(supplies) + "---|"]
        for corner, crossing in table.items():
            cells = [f"{crossing[vdd]:.2f}" if vdd in crossing else "not measured" for vdd in supplies]
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {row_bounds(row)} {row.get('unit', '')} |")
    if changed:
        lines += ["", "These benches have changed since the run, on the same netlists: " + ", ".join(changed) + "."]
    return lines


def section(root, note):
    runs = {kit: SizingRun(root, kit) for kit in KITS}
    signoff = {kit: SignoffRun(root, kit) for kit in KITS}

    made = ", ".join(f"{run.path} ({run.stamp})" for run in runs.values())
    text = [f"Generated by doc/sizing_table.py from {note}. Sizes and predictions are those of python -m "
            f"hayfet.lna.sizing in {made}. A simulated cell is the worst value at its corner, over the mismatch "
            "samples or temperatures there.", "", "### Sizes", ""] + sizes_table(runs)
    text += ["", "### Predicted by the sizing's small-signal model", ""] + predicted_table(runs)
    for kit, title in KITS.items():
        run = signoff[kit]
        text += ["", f"### Simulated by signoff on {title}", ""]
        if run.values is None:
            text.append(f"Not run: build/signoff/{run.name} holds no values.")
            continue
        text += [f"signoff {run.version}, run {run.name} (report of {run.stamp}).", ""]
        text += simulated_table(run)
        if run.benches_changed:
            text += ["", "These benches have changed since the run, on the same netlists: "
                     + ", ".join(run.benches_changed) + "."]
    if any(run.values is not None for run in signoff.values()):
        text += ["", "### The sizing's model less the simulation", ""] + model_table(runs, signoff)
    for kit, title in KITS.items():
        text += ["", f"### Rows at the crossings on {title}", ""] + crossing_table(root, kit)
    return "\n".join(text)


def main(argv=None, root="."):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not argv[0].strip():
        print(USAGE, file=sys.stderr)
        return 2
    path = os.path.join(root, DOC)
    try:
        with open(path) as f:
            doc = f.read()
        if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
            raise TableError(f"{DOC} needs one '{BEGIN}' and one '{END}', in that order")
        text = section(root, argv[0])
    except (TableError, OSError) as error:
        print(f"sizing_table: {error}", file=sys.stderr)
        return 1
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    with open(path, "w") as f:
        f.write(head + BEGIN + "\n" + text + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
