import argparse
import json
import math
import os
import sys

from hayfet.measure.sp import MeasureError

RECORD = "operating_point.txt"
CELL = "xdut"
SUPPLY = "vdd"

# the plot that each bench's own analysis leaves, so a separate op cannot stand in for it
PLOTS = {
    "op": "Operating Point",
    "sp": "AC Operating Point",
    "noise": "NOISE Operating Point",
    "off": "Operating Point",
    "stab": "AC Operating Point",
    # the row at t = 0 of the transient, which is the operating point it solved
    "twotone": "Transient Analysis (cut out)",
    "sp_pad": "AC Operating Point",
    # the held run's row at t = 0, likewise
    "enable": "Transient Analysis (cut out)",
}
ENABLED = ("op", "sp", "noise", "stab", "twotone", "sp_pad", "enable")

BIAS_NODES = ("g1", "vb2", "g2", "n1", "x", "n2", "vp1", "d1", "vr", "st1", "vp2", "vr2", "st2")

# Half to one and a half times the design's current. The corners, both temperatures and 30 mismatch samples at
# each corner span 0.73 to 1.26 of it on the two kits (signoff sim of op, sp and noise with --samples 30 at every
# corner), a dead circuit or cascode stage draws under half, and a diverged sp solution drew 49 times it.
IDD_WINDOW = (0.5, 1.5)

# A sound solution sits inside the rails to within microvolts; 1 mV covers that and leakage through off devices.
RAIL_MARGIN_V = 1e-3


def read_record(path):
    """(plot name, {vector: value}) from a record that a bench wrote with `echo plot = ...` and `print all`."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the deck must write its operating point there")
    with open(path) as f:
        lines = [(n, line.strip()) for n, line in enumerate(f, 1)]
    lines = [(n, line) for n, line in lines if line and not line.startswith("*")]
    if not lines:
        raise MeasureError(f"{path}: empty")

    first_line, first = lines[0]
    name, _, plot = first.partition(" = ")
    if name != "plot" or not plot:
        raise MeasureError(f"{path}:{first_line}: the first line must be 'plot = NAME', not {first!r}")

    values = {}
    for n, line in lines[1:]:
        name, sep, text = line.rpartition(" = ")
        if not sep or not name or " " in name:
            raise MeasureError(f"{path}:{n}: not 'vector = value': {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{n}: NaN or infinity in {line!r}")
        if name in values:
            raise MeasureError(f"{path}:{n}: {name} given twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: a plot name and no values")
    return plot, values


def read_sizes(path):
    """The sizing's record as a dict; a missing or garbled file fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the sizing writes it")
    try:
        with open(path) as f:
            sizes = json.load(f)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(sizes, dict):
        raise MeasureError(f"{path}: not a sizing record")
    return sizes


def design_current_ma(path):
    """The supply current that the sizing designed for, idd_ma_tt of its record."""
    value = read_sizes(path).get("idd_ma_tt")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: no number idd_ma_tt")
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: idd_ma_tt is {value}, not a positive current")
    return float(value)


def cell_nodes(values):
    """{node: volts} for the cell's own nets, leaving out the nodes inside its devices and subcircuits."""
    prefix = CELL + "."
    return {name[len(prefix):]: v for name, v in values.items()
            if name.startswith(prefix) and "." not in name[len(prefix):] and "#" not in name}


def check(plot, values, bench, design_ma=None):
    """The findings for the log; raises MeasureError unless the operating point is sound."""
    if bench not in PLOTS:
        raise MeasureError(f"no bench {bench!r}; one of {', '.join(PLOTS)}")
    if plot != PLOTS[bench]:
        raise MeasureError(f"the record holds plot {plot!r}, but the {bench} bench's analysis leaves "
                           f"{PLOTS[bench]!r}")

    for name in (SUPPLY, SUPPLY + "#branch"):
        if name not in values:
            raise MeasureError(f"no {name} in the record")
    vdd_v = values[SUPPLY]
    if vdd_v <= 0:
        raise MeasureError(f"the supply reads {vdd_v:g} V")
    idd_ma = -1000 * values[SUPPLY + "#branch"]

    nodes = cell_nodes(values)
    missing = [node for node in BIAS_NODES if node not in nodes]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)} in the record")
    found = {"idd_ma": idd_ma, "vdd_v": vdd_v, "nodes": len(nodes),
             "least_v": min(nodes.values()), "greatest_v": max(nodes.values())}

    problems = []
    if bench in ENABLED:
        if design_ma is None:
            raise MeasureError(f"the {bench} bench's window needs the design's current")
        low_ma, high_ma = (design_ma * k for k in IDD_WINDOW)
        found["window_ma"] = (low_ma, high_ma)
        if not low_ma <= idd_ma <= high_ma:
            problems.append(f"supply current {idd_ma:.6g} mA outside {low_ma:.4g} to {high_ma:.4g} mA "
                            f"({IDD_WINDOW[0]:g} to {IDD_WINDOW[1]:g} times the design's {design_ma:.4g} mA)")
    outside = [f"{node} {v:.6g} V" for node, v in nodes.items()
               if not -RAIL_MARGIN_V <= v <= vdd_v + RAIL_MARGIN_V]
    if outside:
        problems.append(f"outside the rails (0 to {vdd_v:g} V, {RAIL_MARGIN_V * 1000:g} mV allowed): "
                        f"{', '.join(outside)}")
    if problems:
        raise MeasureError(f"{PLOTS[bench]}: " + "; ".join(problems))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hayfet.measure.operating_point",
                                     description="Fails unless a bench's operating point is sound.")
    parser.add_argument("bench", choices=list(PLOTS))
    parser.add_argument("sizes", nargs="?", help="the sizing's record (idd_ma_tt); every bench but off needs it")
    parser.add_argument("--file", help=f"the record; default $SIGNOFF_DIR/{RECORD}")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        path = args.file
        if path is None:
            work = os.environ.get("SIGNOFF_DIR")
            if not work:
                raise MeasureError(f"no --file given and SIGNOFF_DIR is not set: give the path of {RECORD}")
            path = os.path.join(work, RECORD)
        if args.bench in ENABLED and not args.sizes:
            raise MeasureError(f"the {args.bench} bench needs the sizing's record for its current window")
        design_ma = design_current_ma(args.sizes) if args.sizes else None
        plot, values = read_record(path)
        found = check(plot, values, args.bench, design_ma)
    except MeasureError as error:
        print(f"hayfet.measure.operating_point: {error}", file=sys.stderr)
        return 1

    # for the run's log only: a "name = number" line on stdout would be judged as a figure
    window = ""
    if "window_ma" in found:
        window = f" (window {found['window_ma'][0]:.4g} to {found['window_ma'][1]:.4g} mA)"
    print(f"operating point ({args.bench}): supply current {found['idd_ma']:.6g} mA{window}; "
          f"{found['nodes']} nodes from {found['least_v']:.4g} to {found['greatest_v']:.4g} V, "
          f"inside 0 to {found['vdd_v']:g} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
