import argparse
import math
import os
import sys

from hayfet.measure import sp
from hayfet.measure.gm1 import prediction_off
from hayfet.measure.operating_point import read_sizes
from hayfet.measure.sp import MeasureError

F_HZ = 4.05e9
RS_OHM = 50.0
GRID_PPM = 1.0


def measured_ohm(path):
    """Zin at 4.05 GHz from the sp bench's S11 (50-ohm ports); the sweep must hold that frequency."""
    freqs, columns = sp.read_wrdata(path)
    s11 = sp.complex_column(columns, "s_1_1", path)
    found = [k for k, f in enumerate(freqs) if abs(f / F_HZ - 1) <= GRID_PPM * 1e-6]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} points at {F_HZ / 1e9:g} GHz, expected one")
    gamma = s11[found[0]]
    if abs(1 - gamma) < 1e-12:
        raise MeasureError(f"{path}: S11 is 1 at {F_HZ / 1e9:g} GHz, an open input")
    return RS_OHM * (1 + gamma) / (1 - gamma)


def predicted_ohm(path, corner):
    """The sizing's Zin at 4.05 GHz at a corner (predicted.CORNER.z_in_re_ohm and z_in_im_ohm) and the corner's
    temperature."""
    sizes = read_sizes(path)
    at = sizes.get("predicted", {}).get(corner)
    temps = sizes.get("corner_temp_c", {})
    if not isinstance(at, dict) or corner not in temps:
        raise MeasureError(f"{path}: no prediction at corner {corner!r}")
    parts = [at.get("z_in_re_ohm"), at.get("z_in_im_ohm")]
    if any(isinstance(p, bool) or not isinstance(p, (int, float)) or not math.isfinite(p) for p in parts):
        raise MeasureError(f"{path}: Zin at {corner} is {parts!r}, not two numbers")
    if parts[0] <= 0:
        raise MeasureError(f"{path}: Zin at {corner} has a real part of {parts[0]} ohm")
    return complex(*parts), float(temps[corner])


def error_pct(measured, predicted):
    return 100.0 * abs(measured - predicted) / abs(predicted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hayfet.measure.zin",
                                     description="Zin at 4.05 GHz from the sp bench against the sizing's prediction.")
    parser.add_argument("sizes", help="the sizing's record")
    parser.add_argument("--file", help="the sp bench's wrdata file; default $SIGNOFF_DIR/sp.txt")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
        if not corner or temp is None:
            raise MeasureError("SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
        path = args.file or sp.default_path("sp.txt")
        measured = measured_ohm(path)
        temp_c = float(temp)
        vdd = os.environ.get("SIGNOFF_VDD")
        off = prediction_off(args.sizes, corner, temp_c, float(vdd) if vdd else None)
        if off is None:
            predicted, _ = predicted_ohm(args.sizes, corner)
    except (MeasureError, ValueError) as error:
        print(f"hayfet.measure.zin: {error}", file=sys.stderr)
        return 1

    if off:
        print(f"Zin at {corner}, {temp_c:g} C: {measured.real:.4g} {measured.imag:+.4g}j ohm; {off}", file=sys.stderr)
        return 0
    print(f"zin_re_ohm = {measured.real:.6g}")
    print(f"zin_im_ohm = {measured.imag:.6g}")
    print(f"zin_error_pct = {error_pct(measured, predicted):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
