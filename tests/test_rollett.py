import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import rollett
from hayfet.measure.sp import MeasureError

import postscript
from postscript import printed

ROOT = Path(__file__).resolve().parents[1]
F_START_HZ = 0.1e9
F_STOP_HZ = 20e9

# Hand values, with D = S11 S22 - S12 S21, K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) and
# mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).
#
# Stable: S11 = 0.5, S21 = 2j, S12 = 0.05j, S22 = 0.4.
#   D = 0.2 - (0.05j)(2j) = 0.2 + 0.1 = 0.3
#   K = (1 - 0.25 - 0.16 + 0.09) / (2 x 0.05 x 2) = 0.68 / 0.2 = 3.4
#   mu = 0.75 / (|0.4 - 0.3 x 0.5| + 0.1) = 0.75 / 0.35 = 2.142857
STABLE = {"s": (0.5, 2j, 0.05j, 0.4), "k": 3.4, "delta": 0.3, "mu": 0.75 / 0.35}
# Potentially unstable, the same with S12 = 0.5.
#   D = 0.2 - 0.5 x 2 = -0.8
#   K = (1 - 0.25 - 0.16 + 0.64) / (2 x 0.5 x 2) = 1.23 / 2 = 0.615
#   mu = 0.75 / (|0.4 + 0.8 x 0.5| + 1) = 0.75 / 1.8 = 0.416667
UNSTABLE = {"s": (0.5, 2, 0.5, 0.4), "k": 0.615, "delta": 0.8, "mu": 0.75 / 1.8}
# Between the two, S12 = 0.2j.
#   D = 0.2 - (0.2j)(2j) = 0.6
#   K = (1 - 0.25 - 0.16 + 0.36) / (2 x 0.2 x 2) = 0.95 / 0.8 = 1.1875
#   mu = 0.75 / (|0.4 - 0.6 x 0.5| + 0.4) = 0.75 / 0.5 = 1.5
MIDDLE = {"s": (0.5, 2j, 0.2j, 0.4), "k": 1.1875, "delta": 0.6, "mu": 1.5}


def log_grid(f_start_hz=F_START_HZ, f_stop_hz=F_STOP_HZ, points=600):
    ratio = (f_stop_hz / f_start_hz) ** (1 / (points - 1))
    return [f_start_hz * ratio ** k for k in range(points - 1)] + [f_stop_hz]


def write_touchstone(path, freqs, matrices, option="# Hz S RI R 50"):
    """Touchstone 1.0 in the two-port order S11 S21 S12 S22, each as real and imaginary parts."""
    lines = ["! written by tests/test_rollett.py"] + ([option] if option else [])
    for f_hz, values in zip(freqs, matrices):
        words = [repr(float(f_hz))]
        for value in values:
            value = complex(value)
            words += [repr(value.real), repr(value.imag)]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(freqs, case=STABLE):
    return [case["s"]] * len(freqs)


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.rollett", work, *args, env=env)



# hand-built matrices

@pytest.mark.parametrize("case", [STABLE, UNSTABLE, MIDDLE], ids=["stable", "unstable", "middle"])
def test_figures_of_a_hand_built_matrix(tmp_path, case):
    freqs = log_grid()
    found = rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs, case))))
    assert found["k_min"] == pytest.approx(case["k"], rel=1e-12)
    assert found["delta_max"] == pytest.approx(case["delta"], rel=1e-12)
    assert found["mu_min"] == pytest.approx(case["mu"], rel=1e-12)
    assert found["points"] == len(freqs)


def test_potentially_unstable_reads_below_one(tmp_path):
    freqs = log_grid()
    write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs, UNSTABLE))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = printed(run.stdout)
    assert found["k_min"] == 0.615 and found["k_min"] < 1
    assert found["delta_max"] == 0.8
    assert found["mu_min"] == pytest.approx(UNSTABLE["mu"], abs=1e-6) and found["mu_min"] < 1


def test_swapped_ports_change_mu_only(tmp_path):
    """S11 and S22 exchanged: K and abs(D) are symmetric in the ports, mu is not.

    mu = (1 - 0.16) / (|0.5 - 0.3 x 0.4| + 0.1) = 0.84 / 0.48 = 1.75
    """
    freqs = log_grid()
    s11, s21, s12, s22 = STABLE["s"]
    found = rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, [(s22, s21, s12, s11)] * len(freqs))))
    assert found["k_min"] == pytest.approx(STABLE["k"], rel=1e-12)
    assert found["delta_max"] == pytest.approx(STABLE["delta"], rel=1e-12)
    assert found["mu_min"] == pytest.approx(0.84 / 0.48, rel=1e-12)


# the least and the greatest, in both orders

@pytest.mark.parametrize("first, second", [(UNSTABLE, MIDDLE), (MIDDLE, UNSTABLE)], ids=["least_first", "least_last"])
def test_least_k_and_greatest_delta_either_way(tmp_path, first, second):
    freqs = log_grid()
    matrices = flat(freqs)
    low, high = 100, 500
    matrices[low], matrices[high] = first["s"], second["s"]
    found = rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, matrices)))
    where = freqs[low] if first is UNSTABLE else freqs[high]
    assert found["k_min"] == pytest.approx(UNSTABLE["k"], rel=1e-12)
    assert found["k_min_f_hz"] == pytest.approx(where, rel=1e-12)
    assert found["delta_max"] == pytest.approx(UNSTABLE["delta"], rel=1e-12)
    assert found["delta_max_f_hz"] == pytest.approx(where, rel=1e-12)
    assert found["mu_min"] == pytest.approx(UNSTABLE["mu"], rel=1e-12)
    assert found["mu_min_f_hz"] == pytest.approx(where, rel=1e-12)


@pytest.mark.parametrize("where", [0, -1], ids=["at_0.1_ghz", "at_20_ghz"])
def test_least_k_at_either_end(tmp_path, where):
    freqs = log_grid()
    matrices = flat(freqs)
    matrices[where] = MIDDLE["s"]
    found = rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, matrices)))
    assert found["k_min"] == pytest.approx(MIDDLE["k"], rel=1e-12)
    assert found["k_min_f_hz"] == pytest.approx(freqs[where], rel=1e-12)


def test_points_beyond_the_span_are_not_judged(tmp_path):
    freqs = [0.099e9] + log_grid() + [20.1e9]
    matrices = flat(freqs)
    matrices[0] = matrices[-1] = UNSTABLE["s"]
    found = rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, matrices)))
    assert found["k_min"] == pytest.approx(STABLE["k"], rel=1e-12)
    assert found["points"] == len(freqs) - 2


# the span's ends, just inside and just past 1 ppm

@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_start_of_the_span(tmp_path, offset, passes):
    freqs = log_grid(f_start_hz=F_START_HZ * (1 + offset))
    path = str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs)))
    if passes:
        assert rollett.figures(path)["k_min"] == pytest.approx(STABLE["k"])
    else:
        with pytest.raises(MeasureError, match="no point at 0.1 GHz"):
            rollett.figures(path)


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_end_of_the_span(tmp_path, offset, passes):
    freqs = log_grid(f_stop_hz=F_STOP_HZ * (1 - offset))
    path = str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs)))
    if passes:
        assert rollett.figures(path)["k_min"] == pytest.approx(STABLE["k"])
    else:
        with pytest.raises(MeasureError, match="no point at 20 GHz"):
            rollett.figures(path)


def test_grid_stopping_where_dec_400_stops_fails(tmp_path):
    """ngspice's sp dec 400 from 0.1 to 20 GHz ends at 19.95262 GHz."""
    freqs = [F_START_HZ * 10 ** (k / 400) for k in range(921)]
    with pytest.raises(MeasureError, match="no point at 20 GHz"):
        rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))))


# the step, just inside and just past 1 %

@pytest.mark.parametrize("step, passes", [(0.00999, True), (0.01001, False), (0.011, False)])
def test_step(tmp_path, step, passes):
    """A grid of 0.9 % steps with one step of the given size near 1 GHz."""
    freqs = [F_START_HZ]
    while freqs[-1] * 1.009 < F_STOP_HZ:
        freqs.append(freqs[-1] * (1 + step) if len(freqs) == 260 else freqs[-1] * 1.009)
    freqs.append(F_STOP_HZ)
    path = str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs)))
    if passes:
        assert rollett.figures(path)["step_max"] == pytest.approx(step, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match=rf"a step of {100 * step:.4g} % from 1.018151 GHz, over 1 %"):
            rollett.figures(path)


def test_frequencies_that_do_not_rise_fail(tmp_path):
    freqs = log_grid()
    freqs[300] = freqs[299]
    with pytest.raises(MeasureError, match="does not rise"):
        rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))))


# values that cannot be judged

@pytest.mark.parametrize("bad", [math.nan, math.inf, complex(0, math.nan)], ids=["nan", "inf", "nan_imaginary"])
@pytest.mark.parametrize("entry", [0, 1, 2, 3], ids=["s11", "s21", "s12", "s22"])
def test_nan_or_infinity_fails(tmp_path, bad, entry):
    freqs = log_grid()
    matrices = flat(freqs)
    values = list(matrices[400])
    values[entry] = bad
    matrices[400] = tuple(values)
    with pytest.raises(MeasureError, match="NaN or infinity in S at"):
        rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, matrices)))


def test_nan_frequency_fails(tmp_path):
    freqs = log_grid()
    freqs[400] = math.nan
    with pytest.raises(MeasureError, match="NaN or infinity"):
        rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))))


def test_no_reverse_path_fails(tmp_path):
    """S12 = 0 makes K's denominator zero: scikit-rf returns infinity, which is no figure."""
    freqs = log_grid()
    matrices = flat(freqs)
    matrices[200] = (0.5, 2j, 0, 0.4)
    with pytest.raises(MeasureError, match="S12 S21 is zero at"):
        rollett.figures(str(write_touchstone(tmp_path / "stab.s2p", freqs, matrices)))


# missing and garbled files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        rollett.figures(str(tmp_path / "stab.s2p"))


def spoiled(tmp_path, change):
    freqs = log_grid()
    path = write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


@pytest.mark.parametrize("change, reason", [
    (lambda lines: lines[:100] + [lines[100].replace(" ", " x", 1)] + lines[101:], "scikit-rf cannot read it"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:], "scikit-rf cannot read it"),
    (lambda lines: lines[:100] + [lines[100] + " 0.5"] + lines[101:], "scikit-rf cannot read it"),
    (lambda lines: lines[:100] + [lines[100].replace(" ", ",", 1)] + lines[101:], "scikit-rf cannot read it"),
    (lambda lines: ["<html><body>502 Bad Gateway</body></html>"], "no option line"),
    (lambda lines: [line for line in lines if not line.startswith("#")], "no option line"),
    (lambda lines: [""], "no option line"),
    (lambda lines: lines[:2], "fewer than two frequency points (0)"),
    (lambda lines: lines[:3], "fewer than two frequency points (1)"),
], ids=["word", "short_row", "long_row", "comma", "html", "no_option_line", "empty", "no_data", "one_point"])
def test_garbled_file_fails(tmp_path, change, reason):
    with pytest.raises(MeasureError, match=re.escape(reason)):
        rollett.figures(spoiled(tmp_path, change))


def test_other_reference_impedance_fails(tmp_path):
    freqs = log_grid()
    path = write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs), option="# Hz S RI R 75")
    with pytest.raises(MeasureError, match="reference impedance 75 ohm, not 50 ohm"):
        rollett.figures(str(path))


def test_one_port_fails(tmp_path):
    freqs = log_grid()
    path = tmp_path / "stab.s1p"
    path.write_text("# Hz S RI R 50\n" + "".join(f"{f!r} 0.5 0.0\n" for f in freqs))
    with pytest.raises(MeasureError, match="a 1-port, where K needs a two-port"):
        rollett.figures(str(path))


# as signoff runs it

def test_post_prints_each_figure_once_rounded_toward_failing(tmp_path):
    freqs = log_grid()
    write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = printed(run.stdout)
    assert set(found) == {"k_min", "k_min_f_ghz", "delta_max", "delta_max_f_ghz", "mu_min", "mu_min_f_ghz"}
    assert found["k_min"] == 3.4 and found["delta_max"] == 0.3
    # mu 2.1428571...: down to 2.142857; a delta of 0.3000001 would read 0.300001
    assert found["mu_min"] == 2.142857
    assert rollett.rounded(0.3000001, "up") == "0.300001"
    assert rollett.rounded(0.9999999, "down") == "0.999999"
    assert found["k_min_f_ghz"] == 0.1
    assert "600 points from 0.1 to 20 GHz" in run.stderr


def test_post_with_a_suffix_reads_its_own_file(tmp_path):
    freqs = log_grid()
    write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs, UNSTABLE))
    write_touchstone(tmp_path / "stab_ideal_supply.s2p", freqs, flat(freqs))
    found = printed(post(tmp_path, "--suffix", "_ideal_supply").stdout)
    assert found["k_min_ideal_supply"] == 3.4
    assert "k_min" not in found


def test_post_fails_on_a_refused_file(tmp_path):
    freqs = log_grid(f_stop_hz=19.9e9)
    write_touchstone(tmp_path / "stab.s2p", freqs, flat(freqs))
    run = post(tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no point at 20 GHz" in run.stderr


def test_post_without_a_file_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert "no such file" in run.stderr


def test_post_without_signoff_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run(["python3", "-m", "hayfet.measure.rollett"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "SIGNOFF_DIR is not set" in run.stderr


# the bench's own control code through ngspice, on a resistive T in place of the cell

# Series 25 ohm at port 1, shunt 50 ohm, series 50 ohm at port 2, so z11 = 75, z22 = 100 and z12 = z21 = 50 ohm.
# With Z0 = 50 ohm and Dz = (z11 + Z0)(z22 + Z0) - z12 z21 = 125 x 150 - 2500 = 16250:
#   S11 = ((z11 - Z0)(z22 + Z0) - z12 z21) / Dz = (25 x 150 - 2500) / 16250 = 1/13
#   S22 = ((z11 + Z0)(z22 - Z0) - z12 z21) / Dz = (125 x 50 - 2500) / 16250 = 3/13
#   S21 = S12 = 2 z21 Z0 / Dz = 5000 / 16250 = 4/13
#   D = 3/169 - 16/169 = -1/13
#   K = (1 - 1/169 - 9/169 + 1/169) / (32/169) = 5, as (2 Re z11 Re z22 - Re z12 z21) / |z12 z21| = 12500 / 2500
#   mu = (168/169) / (|3/13 + 1/169| + 16/169) = 168 / 56 = 3 (5 with the ports exchanged)
T_NETWORK = "\n".join([
    ".subckt lna RFIN RFOUT VDD GND EN",
    "R1 RFIN mid 25", "R2 mid GND 50", "R3 mid RFOUT 50", "Rsupply VDD GND 1k", "Ren EN GND 1k",
    ".ends"])


def bench_control(kit):
    text = (ROOT / "xschem" / kit / "tb_stab.sch").read_text()
    found = re.search(r"^\.control\n.*?^\.endc(?=\"\})", text, re.M | re.S)
    assert found, "tb_stab.sch has no .control block"
    return found.group(0).splitlines()


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_bench_on_a_resistive_t_against_the_hand_values(tmp_path, kit):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's control code cannot run"
    deck = "\n".join(["* resistive T in place of lna", T_NETWORK, "Xdut in out vdd 0 en lna", "Vdd supply 0 1.0",
                      "Lbond supply vdd 1n", "Ven en 0 1.0", "Vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
                      "Vport2 out 0 dc 0 ac 1 portnum 2 z0 50"] + bench_control(kit) + [".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    for suffix in ("", "_ideal_supply"):
        checked = post(tmp_path, "--suffix", suffix) if suffix else post(tmp_path)
        assert checked.returncode == 0, checked.stderr
        found = printed(checked.stdout)
        assert found[f"k_min{suffix}"] == pytest.approx(5, abs=2e-6)
        assert found[f"delta_max{suffix}"] == pytest.approx(1 / 13, abs=2e-6)
        assert found[f"mu_min{suffix}"] == pytest.approx(3, abs=2e-6)
        assert "4916 points from 0.1 to 20 GHz, steps up to 0.108 %" in checked.stderr
