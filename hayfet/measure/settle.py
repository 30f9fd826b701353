import cmath
import math
import os
import sys

from hayfet.measure import wrdata
from hayfet.measure.sp import MeasureError, number

STEPPED = "enable_stepped.txt"
HELD = "enable_held.txt"
SCALE = "time"
OUTPUT = "v(out)"
SOURCE = "v(src)"
ENABLE = "v(en)"

F_TONE_HZ = 4.05e9
MIN_POINTS_PER_PERIOD = 20
# wrdata prints 9 digits, so a fixed grid reads within 4e-4 of its step at 511 ns
STEP_REL = 1e-3

WINDOW_DB = 1.0
END_DB = 0.1
# The reference must hold within half the end tolerance from the edge on, or the end check means nothing.
REFERENCE_DB = 0.05

AFTER_EDGE_S = 200e-9
# The settled parts: the last 20 ns of each run give its gain, and the stepped run must stay in the window for the
# last 50 ns, so a wake that the window cuts off fails instead of reading as a figure.
SETTLED_S = 20e-9
HOLD_S = 50e-9

# the enable's edge is its 50 % point; low and high are held to 10 % and 90 % of the high level
EDGE_FRACTION = 0.5
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


def read_waveform(path):
    """{name: [values]} of an ngspice wrdata file written under wr_vecnames, time first."""
    names, header_line, rows = wrdata.read(path, SCALE)
    vectors = wrdata.real_vectors(path, names, header_line, SCALE)
    columns = {name: [values[k] for _, values in rows] for name, k in [(SCALE, 0), *vectors.items()]}
    for name in (OUTPUT, SOURCE, ENABLE):
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}; the deck must write it with wrdata")
    return columns


def fixed_step(times, path):
    """The sample step, which must be fixed and put a whole number of at least 20 points in a period."""
    if len(times) < 2:
        raise MeasureError(f"{path}: {len(times)} sample")
    step_s = times[1] - times[0]
    if step_s <= 0:
        raise MeasureError(f"{path}: time does not rise at its second sample")
    for k in range(1, len(times)):
        if abs(times[k] - times[k - 1] - step_s) > STEP_REL * step_s:
            raise MeasureError(f"{path}: the step from {times[k - 1] * 1e9:.6g} to {times[k] * 1e9:.6g} ns is "
                               f"not the first step {step_s * 1e12:.6g} ps; the samples need a fixed step "
                               f"(option interp)")
    points = 1 / (F_TONE_HZ * step_s)
    whole = round(points)
    if abs(points - whole) > 1e-3:
        raise MeasureError(f"{path}: {points:.6g} points in a period of the {F_TONE_HZ / 1e9:g} GHz tone, "
                           f"not a whole number")
    if whole < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"{path}: {whole} points in a period of the tone, fewer than {MIN_POINTS_PER_PERIOD}")
    return step_s, whole


def same_grid(stepped, held, step_s, stepped_path, held_path):
    if len(stepped) != len(held):
        raise MeasureError(f"{stepped_path} holds {len(stepped)} samples and {held_path} {len(held)}; both "
                           f"runs need the same window and step")
    for a, b in zip(stepped, held):
        if abs(a - b) > STEP_REL * step_s:
            raise MeasureError(f"{stepped_path} and {held_path} differ in time at {a * 1e9:.6g} ns")


def enable_edge(times, enable, path):
    """(time of the 50 % point, high level) of the stepped run's one rising edge."""
    high_v = max(enable)
    if high_v <= 0:
        raise MeasureError(f"{path}: the enable never rises above 0 V")
    if enable[0] > LOW_FRACTION * high_v:
        raise MeasureError(f"{path}: the enable starts at {enable[0]:.4g} V, not low (high is {high_v:.4g} V)")
    half_v = EDGE_FRACTION * high_v
    k = next(k for k, v in enumerate(enable) if v >= half_v)
    edge_s = times[k - 1] + (half_v - enable[k - 1]) / (enable[k] - enable[k - 1]) * (times[k] - times[k - 1])
    fallen = next((j for j in range(k, len(enable)) if enable[j] < half_v), None)
    if fallen is not None:
        raise MeasureError(f"{path}: the enable falls again at {times[fallen] * 1e9:.6g} ns")
    if enable[-1] < HIGH_FRACTION * high_v:
        raise MeasureError(f"{path}: the enable ends at {enable[-1]:.4g} V, under 90 % of its high level")
    return edge_s, high_v


def held_high(times, enable, high_v, path):
    low = next((k for k, v in enumerate(enable) if v < HIGH_FRACTION * high_v), None)
    if low is not None:
        raise MeasureError(f"{path}: the enable reads {enable[low]:.4g} V at {times[low] * 1e9:.6g} ns; the "
                           f"reference run holds it at {high_v:.4g} V from its operating point")


def cycle_gains(columns, points, path):
    """[(start, centre, gain)] per whole period from the first sample, the gain being the output's fundamental
    over the source's.

    The fundamental over a whole period ignores DC and harmonics, where the peak of 20 samples reads up to 1.2 %
    (0.11 dB) low with the tone's phase. While the amplitude moves, the tone's image frequency shifts the reading by
    up to the change over 1 / (2 omega), 20 ps."""
    times, output, source = columns[SCALE], columns[OUTPUT], columns[SOURCE]
    # Phases are taken from the sample's place on the grid, as the printed times carry 9 digits (2.5 fs at 511 ns),
    # which would leak a DC level into the fundamental.
    step_s = (times[-1] - times[0]) / (len(times) - 1)
    phasors = [cmath.exp(-2j * math.pi * F_TONE_HZ * k * step_s) * 2 / points for k in range(points)]
    cycles = []
    for first in range(0, len(times) - points + 1, points):
        out = abs(sum(output[first + k] * p for k, p in enumerate(phasors)))
        src = abs(sum(source[first + k] * p for k, p in enumerate(phasors)))
        if src == 0:
            raise MeasureError(f"{path}: no tone at the source from {times[first] * 1e9:.6g} ns")
        start_s = times[first]
        cycles.append((start_s, start_s + (points - 1) / 2 * step_s, out / src))
    return cycles


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def settled_gain(cycles, end_s, period_s):
    """Mean gain of the whole periods in the run's last 20 ns."""
    last = [gain for start, _, gain in cycles if start >= end_s - SETTLED_S - period_s / 2]
    return sum(last) / len(last)


def measure(stepped_path, held_path):
    """{'settle_ns', ...}; raises MeasureError for any run that cannot be judged or that fails."""
    stepped = read_waveform(stepped_path)
    held = read_waveform(held_path)
    step_s, points = fixed_step(stepped[SCALE], stepped_path)
    fixed_step(held[SCALE], held_path)
    same_grid(stepped[SCALE], held[SCALE], step_s, stepped_path, held_path)
    period_s = points * step_s
    end_s = stepped[SCALE][-1]

    edge_s, high_v = enable_edge(stepped[SCALE], stepped[ENABLE], stepped_path)
    held_high(held[SCALE], held[ENABLE], high_v, held_path)
    if end_s - edge_s < AFTER_EDGE_S - step_s / 2:
        raise MeasureError(f"{stepped_path}: the run ends {(end_s - edge_s) * 1e9:.6g} ns after the enable's "
                           f"edge, under {AFTER_EDGE_S * 1e9:g} ns")

    # reference: settled gain from its own end, and flat from the edge on
    held_cycles = cycle_gains(held, points, held_path)
    reference = settled_gain(held_cycles, end_s, period_s)
    if reference <= 0:
        raise MeasureError(f"{held_path}: no tone at the output in the last {SETTLED_S * 1e9:g} ns")
    judged = [(start, gain) for start, _, gain in held_cycles if start >= edge_s]
    worst = max(judged, key=lambda cycle: abs(db(cycle[1] / reference)))
    if abs(db(worst[1] / reference)) > REFERENCE_DB:
        raise MeasureError(f"{held_path}: the reference has not settled: its gain is "
                           f"{db(worst[1] / reference):+.4g} dB from its last {SETTLED_S * 1e9:g} ns at "
                           f"{worst[0] * 1e9:.6g} ns (allowed {REFERENCE_DB:g} dB from the edge on)")

    # stepped run against the reference, from the last whole period before the edge
    low, high = 10 ** (-WINDOW_DB / 20), 10 ** (WINDOW_DB / 20)
    cycles = [(centre, gain / reference) for start, centre, gain in cycle_gains(stepped, points, stepped_path)
              if start + period_s <= edge_s + step_s / 2 or start >= edge_s]
    before = [k for k, (centre, _) in enumerate(cycles) if centre < edge_s]
    if not before:
        raise MeasureError(f"{stepped_path}: no whole period before the enable's edge")
    cycles = cycles[before[-1]:]
    off_db = db(cycles[0][1])
    if low <= cycles[0][1] <= high:
        raise MeasureError(f"{stepped_path}: with the enable low the gain is already {off_db:+.4g} dB from the "
                           f"reference, inside the {WINDOW_DB:g} dB window; there is no wake to time")

    outside = [k for k, (_, ratio) in enumerate(cycles) if not low <= ratio <= high]
    if len(outside) == len(cycles):
        best = max(db(ratio) for _, ratio in cycles[1:]) if len(cycles) > 1 else off_db
        raise MeasureError(f"{stepped_path}: the gain never enters the {WINDOW_DB:g} dB window of the "
                           f"reference (at best {best:+.4g} dB)")
    last = outside[-1]
    if last == len(cycles) - 1:
        raise MeasureError(f"{stepped_path}: the gain leaves the {WINDOW_DB:g} dB window in the last period "
                           f"of the run")
    (centre_a, ratio_a), (centre_b, ratio_b) = cycles[last], cycles[last + 1]
    bound = low if ratio_a < low else high
    crossing_s = centre_a + (bound - ratio_a) / (ratio_b - ratio_a) * (centre_b - centre_a)
    # a wake within about a period may interpolate to just before the edge; it counts from the edge
    crossing_s = max(crossing_s, edge_s)
    if end_s - crossing_s < HOLD_S:
        raise MeasureError(f"{stepped_path}: the gain settles {(crossing_s - edge_s) * 1e9:.6g} ns after the "
                           f"edge, less than {HOLD_S * 1e9:g} ns before the run's end: the wake exceeds the "
                           f"window")

    end_db = db(settled_gain(cycle_gains(stepped, points, stepped_path), end_s, period_s) / reference)
    if abs(end_db) > END_DB:
        raise MeasureError(f"{stepped_path}: the run ends {end_db:+.4g} dB from the reference (over its last "
                           f"{SETTLED_S * 1e9:g} ns), more than {END_DB:g} dB")

    return {"settle_ns": (crossing_s - edge_s) * 1e9, "edge_ns": edge_s * 1e9, "end_ns": end_s * 1e9,
            "reference_db": db(reference), "off_db": off_db, "end_db": end_db, "points": points,
            "step_ps": step_s * 1e12}


def default_path(name):
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise MeasureError(f"no files given and SIGNOFF_DIR is not set: give the paths of {STEPPED} and {HELD}")
    return os.path.join(work, name)


USAGE = f"usage: python3 -m hayfet.measure.settle [STEPPED HELD]  (default $SIGNOFF_DIR/{STEPPED} and {HELD})"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (0, 2):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        stepped_path, held_path = args if args else (default_path(STEPPED), default_path(HELD))
        found = measure(stepped_path, held_path)
    except MeasureError as error:
        print(f"hayfet.measure.settle: {error}", file=sys.stderr)
        return 1
    # for the run's log only: a "name = number" line on stdout would be judged as a figure
    print(f"settle: edge at {found['edge_ns']:.4f} ns, run to {found['end_ns']:.4f} ns, {found['points']} points "
          f"a period ({found['step_ps']:.6g} ps); reference gain {found['reference_db']:.3f} dB, enable low "
          f"{found['off_db']:+.2f} dB, end {found['end_db']:+.4f} dB from the reference", file=sys.stderr)
    print(f"settle_ns = {number(found['settle_ns'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
