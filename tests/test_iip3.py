import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import iip3
from hayfet.measure.sp import MeasureError

import postscript
from postscript import printed

ROOT = Path(__file__).resolve().parents[1]

STEP_S = 5e-12
SAMPLES = 8000
START_S = 20e-9
F1_HZ = 4.025e9
F2_HZ = 4.075e9
LOW_DBM = -35.0
HIGH_DBM = -30.0

# Hand value: y = a1 x + a3 x^3 driven by two tones of amplitude A gives IM3 of (3/4) a3 A^3 beside a fundamental of
# a1 A, which meet at A_IIP3 = sqrt(4/3 abs(a1 / a3)). With a1 = 10 and a3 = -1000/3, A_IIP3 = sqrt(0.04) = 0.2 V of
# EMF, so the available power into 50 ohm is 0.04 / (8 x 50) = 0.1 mW, -10 dBm. At -35 dBm a tone the cubic also
# lowers the fundamental by (9/4) abs(a3 / a1) A^2, 0.08 dB, so the two-level figure reads -10.04 dBm.
A1 = 10.0
A3 = -1000.0 / 3
HAND_IIP3_DBM = 10 * math.log10((4 / 3) * abs(A1 / A3) / (8 * 50) / 1e-3)


def tone_v(p_dbm):
    """EMF amplitude of a tone of this available power behind 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def load_v(p_dbm):
    """Amplitude across the 50-ohm load for this output power."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def write_window(path, source, output, start_s=START_S, samples=SAMPLES, step_s=STEP_S):
    """A file in wrdata's form under wr_vecnames, each vector after its own time column; source and output are
    functions of time."""
    lines = ["time v(src) time v(out)"]
    for n in range(samples):
        t = start_s + n * step_s
        lines.append(f"{t:.8e} {source(t):.8e} {t:.8e} {output(t):.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def tones(amplitude_v, f1_hz=F1_HZ, f2_hz=F2_HZ, second_v=None):
    second_v = amplitude_v if second_v is None else second_v
    return lambda t: amplitude_v * math.cos(2 * math.pi * f1_hz * t) + second_v * math.cos(2 * math.pi * f2_hz * t)


def polynomial(path, p_dbm, coefficients, f1_hz=F1_HZ, f2_hz=F2_HZ, **window):
    """The two tones through y = sum of coefficients[k] x^k."""
    source = tones(tone_v(p_dbm), f1_hz, f2_hz)
    output = lambda t: sum(c * source(t) ** k for k, c in coefficients.items())
    return write_window(path, source, output, **window)


def cubic(path, p_dbm, **window):
    return polynomial(path, p_dbm, {1: A1, 3: A3}, **window)


def components(path, p_dbm, outputs, extra_source=(), second_v=None, **window):
    """Tones at p_dbm, and an output of the given {frequency: dBm} at the load."""
    tone = tones(tone_v(p_dbm), second_v=second_v)
    source = lambda t: tone(t) + sum(v * math.cos(2 * math.pi * f * t) for f, v in extra_source)
    waves = [(f, load_v(p)) for f, p in outputs.items()]
    output = lambda t: sum(v * math.cos(2 * math.pi * f * t + 0.3) for f, v in waves)
    return write_window(path, source, output, **window)


def products(p_dbm, gain_db=20.0, iip3_dbm=(-10.0, -10.0)):
    """Output bins for a level: fundamentals at p_dbm + gain, IM3 placed so each side reads its iip3_dbm."""
    fund = p_dbm + gain_db
    lower, upper = (fund - 2 * (side - p_dbm) for side in iip3_dbm)
    return {F1_HZ: fund, F2_HZ: fund, 2 * F1_HZ - F2_HZ: lower, 2 * F2_HZ - F1_HZ: upper}


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.iip3", work, *args, env=env)



def two_levels(tmp_path, write, low_dbm=LOW_DBM, high_dbm=HIGH_DBM):
    return (write(tmp_path / iip3.FILES[0], low_dbm), write(tmp_path / iip3.FILES[1], high_dbm))


def measured(*paths):
    return iip3.intercept([iip3.level(str(path)) for path in paths])


# the cubic by hand

def test_hand_value():
    assert HAND_IIP3_DBM == pytest.approx(-10.0, abs=1e-9)


def test_cubic_against_the_hand_value(tmp_path):
    found = measured(*two_levels(tmp_path, cubic))
    assert found["iip3_dbm"] == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert found["iip3_dbm"] == pytest.approx(-10.04, abs=0.005)
    assert found["slopes"] == pytest.approx((3.0, 3.0), abs=1e-4)
    low = found["low"]
    assert low["p_in_dbm"] == pytest.approx(LOW_DBM, abs=1e-6)
    assert low["f_hz"] == pytest.approx((F1_HZ, F2_HZ), rel=1e-12)
    assert low["im3_f_hz"] == pytest.approx((3.975e9, 4.125e9), rel=1e-12)


def test_post_prints_the_cubic(tmp_path):
    two_levels(tmp_path, cubic)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"iip3_dbm": pytest.approx(-10.04, abs=0.005)}


@pytest.mark.parametrize("f1_hz, f2_hz", [(F1_HZ, F2_HZ), (F2_HZ, F1_HZ)], ids=["f1-below", "f1-above"])
def test_tones_in_either_order(tmp_path, f1_hz, f2_hz):
    write = lambda path, p_dbm: polynomial(path, p_dbm, {1: A1, 3: A3}, f1_hz=f1_hz, f2_hz=f2_hz)
    found = measured(*two_levels(tmp_path, write))
    assert found["iip3_dbm"] == pytest.approx(-10.04, abs=0.005)
    assert found["low"]["f_hz"] == pytest.approx((F1_HZ, F2_HZ), rel=1e-12)


def test_levels_in_either_order(tmp_path):
    low, high = two_levels(tmp_path, cubic)
    assert measured(low, high)["iip3_dbm"] == measured(high, low)["iip3_dbm"]
    swapped = post(tmp_path, str(high), str(low))
    assert swapped.returncode == 0, swapped.stderr
    assert printed(swapped.stdout) == printed(post(tmp_path).stdout)


def test_figure_is_the_lower_levels(tmp_path):
    """IIP3 -12 dBm at the lower level and -11 dBm at the higher: IM3 -61 and -48 dBm, 2.6 dB/dB."""
    low = components(tmp_path / "low.txt", LOW_DBM, products(LOW_DBM, iip3_dbm=(-12, -12)))
    high = components(tmp_path / "high.txt", HIGH_DBM, products(HIGH_DBM, iip3_dbm=(-11, -11)))
    found = measured(high, low)
    assert found["iip3_dbm"] == pytest.approx(-12, abs=1e-4)
    assert found["iip3_high_dbm"] == pytest.approx(-11, abs=1e-4)
    assert found["slopes"] == pytest.approx((2.6, 2.6), abs=1e-4)


# the worse IM3 product, on either side

@pytest.mark.parametrize("sides", [(-12.0, -9.0), (-9.0, -12.0)], ids=["lower-worse", "upper-worse"])
def test_worse_side(tmp_path, sides):
    low = components(tmp_path / "low.txt", LOW_DBM, products(LOW_DBM, iip3_dbm=sides))
    high = components(tmp_path / "high.txt", HIGH_DBM, products(HIGH_DBM, iip3_dbm=sides))
    found = measured(low, high)
    assert found["iip3_dbm"] == pytest.approx(-12.0, abs=1e-4)
    assert found["low"]["iip3_dbm"] == pytest.approx(sides, abs=1e-4)


# the slope window, just past each edge

@pytest.mark.parametrize("slope, passes", [(2.49, False), (2.51, True), (3.49, True), (3.51, False)])
def test_slope_edges(tmp_path, slope, passes):
    """IIP3 -10 dBm at the lower level; the higher level's IM3 is 5 x slope dB above the lower level's."""
    low_bins = products(LOW_DBM)
    high_bins = products(HIGH_DBM)
    for f_hz in (2 * F1_HZ - F2_HZ, 2 * F2_HZ - F1_HZ):
        high_bins[f_hz] = low_bins[f_hz] + 5 * slope
    low = components(tmp_path / "low.txt", LOW_DBM, low_bins)
    high = components(tmp_path / "high.txt", HIGH_DBM, high_bins)
    if passes:
        assert measured(low, high)["slopes"] == pytest.approx((slope, slope), abs=1e-4)
    else:
        with pytest.raises(MeasureError, match=f"rises {slope:.3f} dB/dB .* no small-signal intercept"):
            measured(low, high)


def test_fifth_order_fails(tmp_path):
    """y = a1 x + a5 x^5: its IM3 rises 5 dB/dB."""
    write = lambda path, p_dbm: polynomial(path, p_dbm, {1: A1, 5: -1e5})
    two_levels(tmp_path, write)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "rises 5.000 dB/dB" in done.stderr
    assert not printed(done.stdout)


def test_levels_apart_edges(tmp_path):
    low = cubic(tmp_path / "low.txt", LOW_DBM)
    assert measured(low, cubic(tmp_path / "a.txt", LOW_DBM + 3.01))["slopes"] == pytest.approx((3, 3), abs=1e-3)
    with pytest.raises(MeasureError, match="2.990 dB apart, under 3 dB"):
        measured(low, cubic(tmp_path / "b.txt", LOW_DBM + 2.99))


def test_tones_differ_between_levels_fails(tmp_path):
    low = cubic(tmp_path / "low.txt", LOW_DBM)
    high = polynomial(tmp_path / "high.txt", HIGH_DBM, {1: A1, 3: A3}, f2_hz=4.125e9)
    with pytest.raises(MeasureError, match="the levels' tones differ"):
        measured(low, high)


# the numerical floor, just past

@pytest.mark.parametrize("below_db, passes", [(29.9, False), (30.1, True)])
@pytest.mark.parametrize("sides, weaker", [((-10.0, -9.0), 4.125e9), ((-9.0, -10.0), 3.975e9)],
                         ids=["upper-weaker", "lower-weaker"])
def test_floor_margin(tmp_path, below_db, passes, sides, weaker):
    """A spur at 4.05 GHz, midway between the tones, where no product falls; the weaker IM3 product is the one held."""
    bins = products(LOW_DBM, iip3_dbm=sides)
    bins[4.05e9] = bins[weaker] - below_db
    path = components(tmp_path / "low.txt", LOW_DBM, bins)
    if passes:
        assert iip3.level(str(path))["floor_dbm"] == pytest.approx(bins[4.05e9], abs=1e-4)
    else:
        with pytest.raises(MeasureError, match=f"IM3 at {weaker / 1e9:g} GHz stands 29.9 dB above the numerical "
                                               f"floor, under the 30 dB needed"):
            iip3.level(str(path))


def test_rounding_floor(tmp_path):
    """A linear output holds IM3 at the level of wrdata's rounding only, which is the floor."""
    write = lambda path, p_dbm: polynomial(path, p_dbm, {1: A1})
    with pytest.raises(MeasureError, match="stands -?[0-9.]+ dB above the numerical floor"):
        iip3.level(str(write(tmp_path / "low.txt", LOW_DBM)))


def test_spur_on_a_product_is_no_floor(tmp_path):
    """A fifth-order product at 3.925 GHz lies on the tones' grid, so it is not read as the floor."""
    bins = products(LOW_DBM)
    bins[3.925e9] = bins[2 * F1_HZ - F2_HZ]
    assert iip3.level(str(components(tmp_path / "low.txt", LOW_DBM, bins)))["floor_dbm"] < -150


def test_no_output_fails(tmp_path):
    path = write_window(tmp_path / "low.txt", tones(tone_v(LOW_DBM)), lambda t: 0.0)
    with pytest.raises(MeasureError, match="no output at f1"):
        iip3.level(str(path))


# the bins: tones off them, windows not whole, products beyond them

def test_tone_off_the_bins_fails(tmp_path):
    path = polynomial(tmp_path / "low.txt", LOW_DBM, {1: A1, 3: A3}, f1_hz=4.0251e9)
    with pytest.raises(MeasureError, match="a tone is off the window's bins or the window is not whole periods"):
        iip3.level(str(path))


def test_window_one_sample_short_fails(tmp_path):
    path = cubic(tmp_path / "low.txt", LOW_DBM, samples=SAMPLES - 1)
    with pytest.raises(MeasureError, match="not whole periods"):
        iip3.level(str(path))


def test_window_of_one_spacing_period_fails(tmp_path):
    """20 ns with the tones at 4.0 and 4.05 GHz: whole periods, but every bin near them holds a product."""
    path = polynomial(tmp_path / "low.txt", LOW_DBM, {1: A1, 3: A3}, f1_hz=4.0e9, f2_hz=4.05e9, samples=4000)
    with pytest.raises(MeasureError, match="two or more periods of the tones' spacing"):
        iip3.level(str(path))


def test_product_beyond_the_bins_fails(tmp_path):
    """5 ps steps reach 100 GHz; with tones at 90 and 97.5 GHz, 2f2 - f1 falls at 105 GHz."""
    path = polynomial(tmp_path / "low.txt", LOW_DBM, {1: A1, 3: A3}, f1_hz=90e9, f2_hz=97.5e9)
    with pytest.raises(MeasureError, match="no bin for 2f2 - f1 at 105 GHz"):
        iip3.level(str(path))


@pytest.mark.parametrize("below_db, passes", [(99.9, False), (100.1, True)])
def test_source_leakage_edges(tmp_path, below_db, passes):
    spur = (1e9, tone_v(LOW_DBM) * 10 ** (-below_db / 20))
    path = components(tmp_path / "low.txt", LOW_DBM, products(LOW_DBM), extra_source=[spur])
    if passes:
        iip3.level(str(path))
    else:
        with pytest.raises(MeasureError, match="stands 99.9 dB under them"):
            iip3.level(str(path))


@pytest.mark.parametrize("apart_db, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_unequal_tones_edges(tmp_path, apart_db, passes):
    second_v = tone_v(LOW_DBM) * 10 ** (apart_db / 20)
    path = components(tmp_path / "low.txt", LOW_DBM, products(LOW_DBM), second_v=second_v)
    if passes:
        iip3.level(str(path))
    else:
        with pytest.raises(MeasureError, match="the tones differ by 0.110 dB"):
            iip3.level(str(path))


@pytest.mark.parametrize("start_s, passes", [(START_S - STEP_S, False), (START_S, True)])
def test_window_start_edges(tmp_path, start_s, passes):
    path = cubic(tmp_path / "low.txt", LOW_DBM, start_s=start_s)
    if passes:
        iip3.level(str(path))
    else:
        with pytest.raises(MeasureError, match="starts at 19.995 ns, before the settling time of 20 ns"):
            iip3.level(str(path))


# missing and garbled files

def test_missing_file_fails(tmp_path):
    cubic(tmp_path / iip3.FILES[0], LOW_DBM)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "twotone_2.txt: no such file" in done.stderr
    assert not printed(done.stdout)


def test_no_file_and_no_signoff_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = post(None, env=env)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_one_level_fails(tmp_path):
    done = post(tmp_path, str(cubic(tmp_path / "low.txt", LOW_DBM)))
    assert done.returncode == 1
    assert "1 levels; the intercept takes two" in done.stderr


def spoil(path, line_no, old, new):
    lines = path.read_text().splitlines()
    assert old in lines[line_no], lines[line_no]
    lines[line_no] = lines[line_no].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line_no, old, new, reason", [
    (5, "e-08 ", "x-08 ", "not a number"),
    (5, "e-08 ", "e-08 0 ", "5 numbers where the header names 4 columns"),
    (5, " ", "", "3 numbers where the header names 4 columns"),
    (0, "v(out)", "v(outp)", "no column v(out)"),
    (0, "v(src)", "v(out)", "vector v(out) written twice"),
    (0, "time v(src)", "frequency v(src)", "the first column is 'frequency', not time"),
    (5, "2.00200000e-08 ", "2.00200001e-08 ", "the time columns differ"),
], ids=["garbled", "long-line", "short-line", "no-output", "twice", "not-time", "time-columns"])
def test_spoiled_file_fails(tmp_path, line_no, old, new, reason):
    path = spoil(cubic(tmp_path / iip3.FILES[0], LOW_DBM), line_no, old, new)
    cubic(tmp_path / iip3.FILES[1], HIGH_DBM)
    with pytest.raises(MeasureError, match=re.escape(reason)):
        iip3.level(str(path))
    done = post(tmp_path)
    assert done.returncode == 1 and reason in done.stderr
    assert not printed(done.stdout)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_nan_or_infinity_fails(tmp_path, value):
    path = cubic(tmp_path / "low.txt", LOW_DBM)
    lines = path.read_text().splitlines()
    words = lines[9].split()
    words[3] = value
    lines[9] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN or infinity"):
        iip3.level(str(path))


def test_no_header_fails(tmp_path):
    path = cubic(tmp_path / "low.txt", LOW_DBM)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        iip3.level(str(path))


def test_empty_file_fails(tmp_path):
    (tmp_path / "low.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        iip3.level(str(tmp_path / "low.txt"))


def test_short_file_fails(tmp_path):
    path = cubic(tmp_path / "low.txt", LOW_DBM, samples=iip3.MIN_SAMPLES - 1)
    with pytest.raises(MeasureError, match="63 rows, fewer than 64"):
        iip3.level(str(path))


def test_uneven_steps_fail(tmp_path):
    """The raw time points of a transient, not linearized."""
    path = cubic(tmp_path / "low.txt", LOW_DBM)
    lines = path.read_text().splitlines()
    t = float(lines[100].split()[0]) + 0.1 * STEP_S
    words = lines[100].split()
    words[0] = words[2] = f"{t:.8e}"
    lines[100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="the time steps differ by 0.1 of the first"):
        iip3.level(str(path))


def test_time_not_rising_fails(tmp_path):
    path = cubic(tmp_path / "low.txt", LOW_DBM)
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="the time does not rise"):
        iip3.level(str(path))


# second method: the crossing of a power sweep's fitted lines

def test_sweep_against_the_two_level_figure(tmp_path):
    """Lines of 1 and 3 dB/dB through five levels from -55 to -35 dBm, against the hand value and the figure from
    -35 and -30 dBm."""
    paths = [cubic(tmp_path / f"sweep_{k}.txt", p_dbm) for k, p_dbm in enumerate((-55, -50, -45, -40, -35))]
    sweep = iip3.sweep_intercept([iip3.level(str(path)) for path in paths])
    two_level = measured(*two_levels(tmp_path, cubic))
    assert sweep["iip3_dbm"] == pytest.approx(HAND_IIP3_DBM, abs=0.1)
    assert sweep["iip3_dbm"] == pytest.approx(two_level["iip3_dbm"], abs=0.1)
    assert sweep["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert sweep["fund_slope"] == pytest.approx(1.0, abs=0.01)
    done = post(tmp_path, "--sweep", *map(str, paths))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"iip3_sweep_dbm": pytest.approx(sweep["iip3_dbm"], abs=1e-4)}


def test_sweep_of_two_levels_fails(tmp_path):
    with pytest.raises(MeasureError, match="a sweep takes three or more"):
        iip3.sweep_intercept([iip3.level(str(path)) for path in two_levels(tmp_path, cubic)])


# the bench's own deck through ngspice, a cubic in place of the LNA

# B1 = 10 and B3 = -4000/3 on the voltage at RFIN, half the EMF when matched, are 5 and -500/3 on the EMF, so
# A_IIP3 = sqrt(4/3 x 0.03) = 0.2 V of EMF, -10 dBm as above.
STAND_IN = """.subckt lna RFIN RFOUT VDD GND EN
Rin RFIN GND 50
Bout RFOUT GND V = 10 * v(RFIN, GND) - 4000 / 3 * v(RFIN, GND) * v(RFIN, GND) * v(RFIN, GND)
Rdd VDD GND 1k
Ren EN GND 1k
.ends
"""


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_bench_deck_with_a_cubic(tmp_path, kit):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's deck cannot run"
    built = ROOT / "build" / kit / "benches" / "twotone.sp"
    assert built.is_file(), f"{built} is missing: run make lna-netlists first"
    text = built.read_text()
    assert text.count("\n.end\n") == 1 or text.endswith("\n.end\n")
    deck = text.replace("\n.end\n", "\n" + STAND_IN + ".param vdd=1.8\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()

    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"iip3_dbm": pytest.approx(-10.04, abs=0.02)}
    found = measured(tmp_path / iip3.FILES[0], tmp_path / iip3.FILES[1])
    assert (found["low"]["p_in_dbm"], found["high"]["p_in_dbm"]) == pytest.approx((LOW_DBM, HIGH_DBM), abs=0.01)
    assert found["low"]["f_hz"] == pytest.approx((F1_HZ, F2_HZ), rel=1e-9)
    assert found["low"]["start_s"] == pytest.approx(20e-9, rel=1e-9)
    assert found["low"]["window_s"] == pytest.approx(40e-9, rel=1e-9)


@pytest.mark.parametrize("sides", [(-12.0, -9.0), (-9.0, -12.0)], ids=["lower-worse", "upper-worse"])
def test_sweep_takes_the_worse_side(tmp_path, sides):
    levels = [iip3.level(str(components(tmp_path / f"sweep_{k}.txt", p_dbm, products(p_dbm, iip3_dbm=sides))))
              for k, p_dbm in enumerate((-45, -40, -35))]
    found = iip3.sweep_intercept(levels)
    assert found["iip3_dbm"] == pytest.approx(-12.0, abs=1e-4)
    assert [side[0] for side in found["sides"]] == pytest.approx(sides, abs=1e-4)
