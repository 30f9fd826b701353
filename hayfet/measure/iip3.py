import argparse
import math
import os
import sys

import numpy

from hayfet.measure import wrdata
from hayfet.measure.sp import MeasureError, number

SCALE = "time"
SOURCE = "v(src)"
OUTPUT = "v(out)"
FILES = ("twotone_1.txt", "twotone_2.txt")
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# the bench settles for 20 ns before its window
MIN_START_S = 20e-9
# wrdata's nine digits hold a 1 ps step at 60 ns to 1e-4
STEP_REL = 1e-3
MIN_SAMPLES = 64

# Beside its two tones the source's spectrum holds only rounding, near -190 dB in the bench. A window one sample
# short of whole periods leaks 45 dB under the tones, so anything within 100 dB means a tone is off the bins.
LEAKAGE_DB = 100.0
EQUAL_DB = 0.1

# The numerical floor is the greater of the greatest output bin between the IM3 products that no product of the
# tones falls on (what has not settled) and wrdata's rounding, one unit in the ninth digit of the output's peak.
# Errors that repeat with the tones' period, such as the integration's, land on the products' own bins and are held
# by the step instead. Each product must stand 30 dB above the floor, so the floor moves IIP3 by 0.14 dB at most.
FLOOR_MARGIN_DB = 30.0
ROUNDING_REL = 1e-8

LEVEL_STEP_DB = 3.0
SLOPE_DB_PER_DB = (2.5, 3.5)


def read_window(path):
    """(times, {name: values}) of a wrdata file written under wr_vecnames, each vector after its own time column."""
    names, header_line, rows = wrdata.read(path, SCALE)
    vectors = wrdata.real_vectors(path, names, header_line, SCALE)
    if len(rows) < MIN_SAMPLES:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {MIN_SAMPLES}")
    data = numpy.array([values for _, values in rows])
    return data[:, 0], {name: data[:, k] for name, k in vectors.items()}


def column(columns, name, path):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name}; the deck must write it with wrdata")
    return columns[name]


def time_step(times, path):
    steps = numpy.diff(times)
    step = steps[0]
    if step <= 0 or numpy.any(steps <= 0):
        raise MeasureError(f"{path}: the time does not rise")
    worst = numpy.max(numpy.abs(steps / step - 1))
    if worst > STEP_REL:
        raise MeasureError(f"{path}: the time steps differ by {worst:.2g} of the first; `linearize` before wrdata")
    return float(step)


def spectrum(values):
    """Peak amplitude in each bin of a whole window, with no window function."""
    return 2 * numpy.abs(numpy.fft.rfft(values)) / len(values)


def source_dbm(amplitude_v):
    """Available power of a tone whose EMF has this peak amplitude, behind SOURCE_OHM."""
    return 10 * math.log10(amplitude_v ** 2 / (8 * SOURCE_OHM) / 1e-3)


def load_dbm(amplitude_v):
    return 10 * math.log10(amplitude_v ** 2 / (2 * LOAD_OHM) / 1e-3)


def ratio_db(a, b):
    return 20 * math.log10(a / b)


def level(path):
    """One input level's tones, output bins and IIP3 from each IM3 product, from its window."""
    times, columns = read_window(path)
    source = column(columns, SOURCE, path)
    output = column(columns, OUTPUT, path)
    step_s = time_step(times, path)
    start_s = float(times[0])
    if start_s < MIN_START_S * (1 - 1e-9):
        raise MeasureError(f"{path}: the window starts at {start_s * 1e9:g} ns, before the settling time of "
                           f"{MIN_START_S * 1e9:g} ns")
    samples = len(times)
    bin_hz = 1 / (samples * step_s)
    top = (samples - 1) // 2
    source_bins = spectrum(source)
    output_bins = spectrum(output)

    # the two tones, DC and the Nyquist bin aside
    inner = source_bins[1:top + 1]
    first, second = sorted(int(k) + 1 for k in numpy.argsort(inner)[-2:])
    tones_v = (source_bins[first], source_bins[second])
    if min(tones_v) == 0:
        raise MeasureError(f"{path}: the source column holds no tones")
    others = numpy.delete(source_bins, [first, second])
    leak = ratio_db(others.max(), min(tones_v)) if others.max() > 0 else -math.inf
    if leak > -LEAKAGE_DB:
        raise MeasureError(f"{path}: a source bin other than the tones stands {-leak:.1f} dB under them "
                           f"({LEAKAGE_DB:g} dB needed); a tone is off the window's bins or the window is not whole "
                           f"periods")
    unequal_db = ratio_db(*tones_v)
    if abs(unequal_db) > EQUAL_DB:
        raise MeasureError(f"{path}: the tones differ by {abs(unequal_db):.3f} dB, more than {EQUAL_DB:g} dB")

    spacing = second - first
    lower, upper = 2 * first - second, 2 * second - first
    for k, name in ((lower, "2f1 - f2"), (upper, "2f2 - f1")):
        if not 1 <= k <= top:
            raise MeasureError(f"{path}: no bin for {name} at {k * bin_hz / 1e9:g} GHz (the window's bins run to "
                               f"{top * bin_hz / 1e9:g} GHz)")
    between = [k for k in range(max(1, lower - spacing), min(top, upper + spacing) + 1) if (k - first) % spacing]
    if not between:
        raise MeasureError(f"{path}: no bin between the tones' products shows the floor; the window must hold two "
                           f"or more periods of the tones' spacing")
    for k, name in ((first, "f1"), (second, "f2"), (lower, "2f1 - f2"), (upper, "2f2 - f1")):
        if output_bins[k] == 0:
            raise MeasureError(f"{path}: no output at {name}, {k * bin_hz / 1e9:g} GHz")
    floor_v = max(float(output_bins[between].max()), ROUNDING_REL * float(numpy.max(numpy.abs(output))))
    for k in (lower, upper):
        margin_db = ratio_db(output_bins[k], floor_v)
        if margin_db < FLOOR_MARGIN_DB:
            raise MeasureError(f"{path}: IM3 at {k * bin_hz / 1e9:g} GHz stands {margin_db:.1f} dB above the "
                               f"numerical floor, under the {FLOOR_MARGIN_DB:g} dB needed")

    p_in_dbm = (source_dbm(tones_v[0]) + source_dbm(tones_v[1])) / 2
    fund_dbm = (load_dbm(output_bins[first]), load_dbm(output_bins[second]))
    im3_dbm = (load_dbm(output_bins[lower]), load_dbm(output_bins[upper]))
    return {"f_hz": (first * bin_hz, second * bin_hz), "im3_f_hz": (lower * bin_hz, upper * bin_hz),
            "p_in_dbm": p_in_dbm, "fund_dbm": fund_dbm, "im3_dbm": im3_dbm,
            "floor_dbm": load_dbm(floor_v),
            "iip3_dbm": tuple(p_in_dbm + (fund - im3) / 2 for fund, im3 in zip(fund_dbm, im3_dbm)),
            "start_s": start_s, "window_s": samples * step_s}


def same_tones(levels):
    first = levels[0]["f_hz"]
    for found in levels[1:]:
        if any(abs(a / b - 1) > 1e-9 for a, b in zip(found["f_hz"], first)):
            raise MeasureError(f"the levels' tones differ: {first[0] / 1e9:g} and {first[1] / 1e9:g} GHz against "
                               f"{found['f_hz'][0] / 1e9:g} and {found['f_hz'][1] / 1e9:g} GHz")


def intercept(levels):
    """IIP3 at the lower of two levels, held to an IM3 slope near 3 dB/dB between them.

    Each level's figure is the lower of the two products' (the worse side), as the row is a least IIP3.
    """
    if len(levels) != 2:
        raise MeasureError(f"{len(levels)} levels; the intercept takes two")
    same_tones(levels)
    low, high = sorted(levels, key=lambda found: found["p_in_dbm"])
    step_db = high["p_in_dbm"] - low["p_in_dbm"]
    if step_db < LEVEL_STEP_DB:
        raise MeasureError(f"the levels {low['p_in_dbm']:.3f} and {high['p_in_dbm']:.3f} dBm are {step_db:.3f} dB "
                           f"apart, under {LEVEL_STEP_DB:g} dB")
    slopes = tuple((b - a) / step_db for a, b in zip(low["im3_dbm"], high["im3_dbm"]))
    for slope, f_hz in zip(slopes, low["im3_f_hz"]):
        if not SLOPE_DB_PER_DB[0] <= slope <= SLOPE_DB_PER_DB[1]:
            raise MeasureError(f"IM3 at {f_hz / 1e9:g} GHz rises {slope:.3f} dB/dB from {low['p_in_dbm']:.2f} to "
                               f"{high['p_in_dbm']:.2f} dBm, outside {SLOPE_DB_PER_DB[0]:g} to "
                               f"{SLOPE_DB_PER_DB[1]:g}, so the figure would be no small-signal intercept")
    return {"iip3_dbm": min(low["iip3_dbm"]), "iip3_high_dbm": min(high["iip3_dbm"]), "slopes": slopes,
            "low": low, "high": high}


def sweep_intercept(levels):
    """IIP3 where lines of 1 and 3 dB/dB, fitted by least squares to the fundamental and to IM3 over a sweep of input
    levels, cross, the worse side; the second method against the two-level figure. The freely fitted slopes are
    returned beside it, to show how far the sweep strays from them."""
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels; a sweep takes three or more")
    same_tones(levels)
    p_in = numpy.array([found["p_in_dbm"] for found in levels])
    if numpy.ptp(p_in) < LEVEL_STEP_DB:
        raise MeasureError(f"the sweep spans {numpy.ptp(p_in):.3f} dB, under {LEVEL_STEP_DB:g} dB")
    sides = []
    for side in (0, 1):
        fund = numpy.array([found["fund_dbm"][side] for found in levels])
        im3 = numpy.array([found["im3_dbm"][side] for found in levels])
        gain_db = numpy.mean(fund - p_in)
        im3_offset_db = numpy.mean(im3 - 3 * p_in)
        crossing = (gain_db - im3_offset_db) / 2
        sides.append((float(crossing), float(numpy.polyfit(p_in, fund, 1)[0]), float(numpy.polyfit(p_in, im3, 1)[0])))
    iip3_dbm, fund_slope, im3_slope = min(sides)
    return {"iip3_dbm": iip3_dbm, "fund_slope": fund_slope, "im3_slope": im3_slope, "sides": sides}


def describe(path, found):
    return (f"{os.path.basename(path)}: {found['p_in_dbm']:.3f} dBm a tone at {found['f_hz'][0] / 1e9:g} and "
            f"{found['f_hz'][1] / 1e9:g} GHz, window {found['start_s'] * 1e9:g} ns + {found['window_s'] * 1e9:g} ns; "
            f"output {found['fund_dbm'][0]:.3f} / {found['fund_dbm'][1]:.3f} dBm, IM3 {found['im3_dbm'][0]:.3f} / "
            f"{found['im3_dbm'][1]:.3f} dBm, floor {found['floor_dbm']:.1f} dBm; IIP3 {found['iip3_dbm'][0]:.3f} / "
            f"{found['iip3_dbm'][1]:.3f} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hayfet.measure.iip3",
        description=f"IIP3 from two-tone windows (wrdata of {SOURCE} and {OUTPUT}); the twotone bench's post script.")
    parser.add_argument("files", nargs="*", help=f"two levels' windows; default $SIGNOFF_DIR/{FILES[0]} and "
                                                 f"{FILES[1]}")
    parser.add_argument("--sweep", action="store_true",
                        help="three or more levels' windows: the crossing of the fitted lines, iip3_sweep_dbm")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        paths = args.files
        if not paths and not args.sweep:
            work = os.environ.get("SIGNOFF_DIR")
            if not work:
                raise MeasureError(f"no FILE given and SIGNOFF_DIR is not set: give the paths of {' and '.join(FILES)}")
            paths = [os.path.join(work, name) for name in FILES]
        levels = [level(path) for path in paths]
        for path, found in zip(paths, levels):
            print(describe(path, found), file=sys.stderr)
        if args.sweep:
            found = sweep_intercept(levels)
        else:
            found = intercept(levels)
    except MeasureError as error:
        print(f"hayfet.measure.iip3: {error}", file=sys.stderr)
        return 1

    # for the run's log; a "name = number" line on stdout is a figure
    if args.sweep:
        print(f"sweep of {len(levels)} levels, lines of 1 and 3 dB/dB; fitted freely, the worse side's fundamental "
              f"rises {found['fund_slope']:.3f} dB/dB and IM3 {found['im3_slope']:.3f} dB/dB", file=sys.stderr)
        print(f"iip3_sweep_dbm = {number(found['iip3_dbm'])}")
        return 0
    print(f"IM3 slope {found['slopes'][0]:.3f} / {found['slopes'][1]:.3f} dB/dB; IIP3 at the higher level "
          f"{found['iip3_high_dbm']:.3f} dBm", file=sys.stderr)
    print(f"iip3_dbm = {number(found['iip3_dbm'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
