import argparse
import math
import os
import sys

from hayfet.measure.operating_point import read_sizes
from hayfet.measure.sp import MeasureError

RECORD = "m1_op.txt"


def read_gm1_ms(path):
    """gm1_ms from the record that the op bench prints for M1 (`print gm1_ms > m1_op.txt`)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the op bench must print gm1_ms there")
    found = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if not line:
                continue
            name, sep, text = line.partition(" = ")
            if not sep or name != "gm1_ms":
                raise MeasureError(f"{path}:{n}: not 'gm1_ms = value': {line!r}")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number in {line!r}") from None
            found.append(value)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of gm1_ms, expected one")
    if not math.isfinite(found[0]) or found[0] <= 0:
        raise MeasureError(f"{path}: gm1_ms is {found[0]}, not a positive transconductance")
    return found[0]


def predicted_gm1_ms(path, corner):
    """The sizing's gm1 at a corner (gm1_corner_s of its record) and that corner's temperature."""
    sizes = read_sizes(path)
    table, temps = sizes.get("gm1_corner_s"), sizes.get("corner_temp_c")
    if not isinstance(table, dict) or not isinstance(temps, dict):
        raise MeasureError(f"{path}: no gm1_corner_s or corner_temp_c")
    if corner not in table or corner not in temps:
        raise MeasureError(f"{path}: no prediction of gm1 at corner {corner!r} ({', '.join(sorted(table))})")
    value = table[corner]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: gm1 at {corner} is {value!r}, not a positive transconductance")
    return 1000.0 * value, float(temps[corner])


def prediction_off(path, corner, temp_c, vdd_v):
    """Why the sizing's corner predictions do not hold for this run (another corner, temperature or supply), or None
    where they do."""
    sizes = read_sizes(path)
    temps, supplies = sizes.get("corner_temp_c"), sizes.get("corner_vdd_v")
    if not isinstance(temps, dict) or not isinstance(supplies, dict):
        raise MeasureError(f"{path}: no corner_temp_c or corner_vdd_v")
    if corner not in temps or corner not in supplies:
        return f"the sizing predicts only at {', '.join(sorted(temps))}"
    if abs(temp_c - temps[corner]) > 1e-6:
        return f"predicted only at {temps[corner]:g} C"
    if vdd_v is not None and abs(vdd_v - supplies[corner]) > 1e-3:
        return f"predicted only at {supplies[corner]:g} V"
    return None


def error_pct(measured_ms, predicted_ms):
    return 100.0 * abs(measured_ms / predicted_ms - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hayfet.measure.gm1",
                                     description="M1's gm from the op bench against the sizing's prediction.")
    parser.add_argument("sizes", help="the sizing's record (gm1_corner_s, corner_temp_c)")
    parser.add_argument("--file", help=f"the op bench's record; default $SIGNOFF_DIR/{RECORD}")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        temp = os.environ.get("SIGNOFF_TEMP")
        if not corner or temp is None:
            raise MeasureError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
        path = args.file
        if path is None:
            work = os.environ.get("SIGNOFF_DIR")
            if not work:
                raise MeasureError(f"no --file given and SIGNOFF_DIR is not set: give the path of {RECORD}")
            path = os.path.join(work, RECORD)
        measured = read_gm1_ms(path)
        temp_c = float(temp)
        vdd = os.environ.get("SIGNOFF_VDD")
        off = prediction_off(args.sizes, corner, temp_c, float(vdd) if vdd else None)
        if off is None:
            predicted, _ = predicted_gm1_ms(args.sizes, corner)
    except (MeasureError, ValueError) as error:
        print(f"hayfet.measure.gm1: {error}", file=sys.stderr)
        return 1

    if off:
        print(f"gm1 at {corner}, {temp_c:g} C: {measured:.5g} mS; {off}", file=sys.stderr)
        return 0
    print(f"gm1_ms = {measured:.6g}")
    print(f"gm1_predicted_ms = {predicted:.6g}")
    print(f"gm1_error_pct = {error_pct(measured, predicted):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
