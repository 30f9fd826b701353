"""Writes the results of doc/sizing.md from the sizing runs (build/KIT/lna_sizes.json) and, where they exist, the
last signoff runs of the LNA on its schematic (build/signoff/lna_KIT/spec/values.csv).

    python3 doc/sizing_table.py RUN_NOTE        (make sizing-table; RUN_NOTE names the runs, e.g. date and commit)

Fails on a missing sizing file; a missing signoff run is written as 'not run'.
"""

import csv
import json
import os
import sys

KITS = {"sky130": "SKY130", "ihp": "IHP SG13G2"}
CORNERS = ["tt", "ss_hot", "ff_cold"]
BEGIN, END = "<!-- sizing results: begin -->", "<!-- sizing results: end -->"
# The specification's rows with a bench on the schematic, and their limits (the locked limits files; s21_corners is
# the project's own stretch row, S21 at every corner). s21 and supply_current are judged on 30 mismatch samples at tt.
ROWS = [("s21", "min", 12.0, "dB"), ("s21_corners", "min", 12.0, "dB"), ("s11", "max", -9.0, "dB"), ("nf", "max", 5.0, "dB"),
        ("supply_current", "max", 10.0, "mA"), ("supply_current_temps", "max", 10.0, "mA"),
        ("disabled_current", "max", 1.0, "uA")]


def sizes_table(sizes):
    lines = ["| size | " + " | ".join(KITS.values()) + " |", "|---|" + "---|" * len(KITS)]
    rows = [("M1 width (um), gm/Id (1/V)", lambda s: f"{s['w1_um']:.1f}, {s['gm_id1']:g}"),
            ("M1 gm (mS), current (mA)", lambda s: f"{s['gm1_s'] * 1e3:.1f}, {s['i1_a'] * 1e3:.2f}"),
            ("M2 = M3 width (um), gm (mS), current (mA)",
             lambda s: f"{s['w2_um']:.1f}, {s['gm2_s'] * 1e3:.1f}, {s['i2_a'] * 1e3:.2f}"),
            ("Ls (nH), outer size (um)", lambda s: f"{s['ls_nh']:.2f}, {s['spirals']['ls']['d_um']:g}"),
            ("Ld1 (nH), outer size (um), tuned to (GHz)",
             lambda s: f"{s['ld1_nh']:.2f}, {s['spirals']['ld1']['d_um']:g}, {s['f_ld1_hz'] / 1e9:g}"),
            ("Cn1 at M1's drain (fF)", lambda s: f"{s['cn1_f'] * 1e15:.0f}"),
            ("Ld2 (nH), outer size (um), tuned to (GHz)",
             lambda s: f"{s['ld2_nh']:.2f}, {s['spirals']['ld2']['d_um']:g}, {s['f_ld2_hz'] / 1e9:g}"),
            ("Cout (fF): the L-section to 150 ohm (DR-9)", lambda s: f"{s['cout_f'] * 1e15:.0f}"),
            ("Cc1 (fF), Rb2 (kohm)", lambda s: f"{s['cc1_f'] * 1e15:.0f}, {s['rb2_ohm'] / 1e3:g}"),
            ("Cg1, Cb2 bypass (fF): 6 x the gate capacitance (DR-2)",
             lambda s: f"{s['cg1_f'] * 1e15:.0f}, {s['cb2_f'] * 1e15:.0f}"),
            ("mirror references Iref1, Iref2 (uA)",
             lambda s: f"{s['iref1_a'] * 1e6:.0f}, {s['iref2_a'] * 1e6:.0f}"),
            ("supply current at tt, predicted (mA)", lambda s: f"{s['idd_ma_tt']:.2f}"),
            ("wake budget (DR-2): 8 + 10 + 3.5 x the longest time constant (ns)",
             lambda s: f"{s['wake_ns']['total_ns']:.1f} ({s['wake_ns']['tau_cs_ns']:.2f} ns CS chain)"),
            ("DR-5: M1 halved", lambda s: s["dr5"])]
    for label, fn in rows:
        lines.append(f"| {label} | " + " | ".join(fn(sizes[k]) for k in KITS) + " |")
    return lines


def predicted_table(sizes):
    lines = ["| figure | kit | tt | ss_hot | ff_cold | limit |", "|---|---|---|---|---|---|"]
    for key, label, limit in (("s21_min_db", "S21, least in band (dB)", "min 12"),
                              ("s11_max_db", "S11, greatest in band (dB)", "max -9"),
                              ("s11_half_max_db", "S11 with M1 halved, greatest in band (dB)", "fault: -8 or more"),
                              ("nf_cg_db", "NF of the common-gate stage at 4.05 GHz (dB)", "max 5 (whole LNA)")):
        for kit, title in KITS.items():
            p = sizes[kit]["predicted"]
            lines.append(f"| {label} | {title} | " + " | ".join(f"{p[c][key]:.2f}" for c in CORNERS)
                         + f" | {limit} |")
    return lines


def simulated_table():
    """Each row's worst value at each corner (over its mismatch samples or temperatures there), and its margin; a
    row judged at tt only (its mismatch samples) reads 'not judged here' at the other corners."""
    lines = ["| row | kit | tt | ss_hot | ff_cold | limit | margin (worst) |", "|---|---|---|---|---|---|---|"]
    for kit, title in KITS.items():
        path = f"build/signoff/lna_{kit}/spec/values.csv"
        values = {}
        if os.path.exists(path):
            with open(path) as f:
                for rec in csv.DictReader(f):
                    values.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
        for row, sense, limit, unit in ROWS:
            pick = min if sense == "min" else max
            cells, worst = [], []
            for c in CORNERS:
                here = [v for where, v in values.get(row, []) if where.split()[0] == c]
                cells.append(f"{pick(here):.2f}" if here else "not judged here")
                worst += here
            if worst:
                m = pick(worst) - limit if sense == "min" else limit - pick(worst)
                margin = f"{m:+.2f} {unit}"
            else:
                margin = "not run"
            lines.append(f"| {row} | {title} | " + " | ".join(cells) + f" | {sense} {limit:g} {unit} | {margin} |")
    return lines


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    sizes = {}
    for kit in KITS:
        with open(f"build/{kit}/lna_sizes.json") as f:
            sizes[kit] = json.load(f)
    text = [f"Generated by doc/sizing_table.py from {sys.argv[1]}.", "", "### Sizes", ""] + sizes_table(sizes)
    text += ["", "### Predicted by the sizing's small-signal model", ""] + predicted_table(sizes)
    text += ["", "### Simulated by signoff on the schematic (every corner)", ""] + simulated_table()
    with open("doc/sizing.md") as f:
        doc = f.read()
    if BEGIN not in doc:
        doc = doc.rstrip("\n") + "\n\n" + BEGIN + "\n" + END + "\n"
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    with open("doc/sizing.md", "w") as f:
        f.write(head + BEGIN + "\n" + "\n".join(text) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
