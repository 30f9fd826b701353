"""The sp bench's post script (hayfet.measure.sp): its limits, just past each, and three passive networks run through
ngspice and through the post script as signoff runs it, against hand values.

Hand values (Z0 = 50 ohm): a series 25-ohm resistor, S11 = 25 / 125 = 0.2 (-13.9794 dB), S21 = 100 / 125 = 0.8
(-1.9382 dB). A shunt C, x = w C Z0: S21 = 2 / (2 + jx), S11 = -jx / (2 + jx). A series C, Z = 1 / (j w C):
S21 = 2 Z0 / (Z + 2 Z0), S11 = Z / (Z + 2 Z0).
"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import sp

import postscript
from postscript import printed

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "benches" / "checks"
Z0_OHM = 50.0


def grid(f_start_hz, f_stop_hz, points):
    step = (f_stop_hz - f_start_hz) / (points - 1)
    return [f_start_hz + k * step for k in range(points)]


def write_sp(path, freqs, s11, s21, singlescale=False, order=("s_1_1", "s_2_1")):
    """A file in wrdata's form under wr_vecnames: real and imaginary columns, each vector after its own frequency."""
    vectors = {"s_1_1": s11, "s_2_1": s21}
    head = ["frequency"]
    for k, name in enumerate(order):
        head += ([] if singlescale or k == 0 else ["frequency"]) + [name, name]
    lines = [" ".join(head)]
    for i, f in enumerate(freqs):
        words = [f"{f:.8e}"]
        for k, name in enumerate(order):
            value = complex(vectors[name][i])
            words += ([] if singlescale or k == 0 else [f"{f:.8e}"]) + [f"{value.real:.8e}", f"{value.imag:.8e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(freqs, s11=0.2, s21=0.8):
    return [s11] * len(freqs), [s21] * len(freqs)


def db(x):
    return 20 * math.log10(abs(x))


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.sp", work, *args, env=env)



# Limits: points, band edges ------------------------------------------------------------------------------------

def test_twenty_points_pass(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))
    assert found["points"] == 20


def test_nineteen_points_fail(tmp_path):
    freqs = grid(3.1e9, 5e9, 19)
    with pytest.raises(sp.MeasureError, match="19 points from 3.1 to 5 GHz, fewer than 20"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))


def test_band_to_5_ghz_passes(tmp_path):
    freqs = grid(3.1e9, 5e9, 39)
    assert sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))["points"] == 39


def test_band_ending_at_4_99_ghz_fails(tmp_path):
    freqs = grid(3.1e9, 4.99e9, 39)
    with pytest.raises(sp.MeasureError, match="no point at 5 GHz"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))


def test_band_starting_at_3_11_ghz_fails(tmp_path):
    freqs = grid(3.11e9, 5e9, 39)
    with pytest.raises(sp.MeasureError, match="no point at 3.1 GHz"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))


def test_wider_grid_without_the_edges_fails(tmp_path):
    """3.05 to 5.05 GHz spans the band, but neither edge is on the grid, so the edges' values are unknown."""
    freqs = grid(3.05e9, 5.05e9, 21)
    with pytest.raises(sp.MeasureError, match="no point at 3.1 GHz"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))


def test_points_outside_the_band_are_not_used(tmp_path):
    """3.0 to 5.2 GHz in 0.1 GHz steps: 20 points in the band; the worse values at 3.0 and 5.2 GHz do not count."""
    freqs = grid(3.0e9, 5.2e9, 23)
    s11, s21 = flat(freqs)
    s21[0] = s21[-1] = 0.1
    s11[0] = s11[-1] = 0.9
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))
    assert found["points"] == 20
    assert found["s21_min_db"] == pytest.approx(db(0.8), abs=1e-6)
    assert found["s11_max_db"] == pytest.approx(db(0.2), abs=1e-6)


# Least and greatest, in both orders ----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [0, -1], ids=["first", "last"])
def test_least_s21(tmp_path, where):
    freqs = grid(3.1e9, 5e9, 20)
    s11, s21 = flat(freqs)
    s21 = [0.8 + 0.01 * k for k in range(20)]
    s21[where] = 0.5j
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))
    assert found["s21_min_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert found["s21_min_f_hz"] == freqs[where]


@pytest.mark.parametrize("where", [0, -1], ids=["first", "last"])
def test_greatest_s11(tmp_path, where):
    freqs = grid(3.1e9, 5e9, 20)
    s11, s21 = flat(freqs)
    s11 = [0.2 - 0.005 * k for k in range(20)]
    s11[where] = -0.3 + 0.4j
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))
    assert found["s11_max_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert found["s11_max_f_hz"] == freqs[where]


@pytest.mark.parametrize("peak, dip", [(0, -1), (-1, 0), (7, 12), (12, 7)],
                         ids=["peak-first", "dip-first", "peak-inside", "dip-inside"])
def test_s21_ripple(tmp_path, peak, dip):
    freqs = grid(3.1e9, 5e9, 20)
    s11, s21 = flat(freqs)
    s21 = [0.8 + 0.001 * k for k in range(20)]
    s21[peak] = 4.0j
    s21[dip] = -0.5
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))
    assert found["s21_ripple_db"] == pytest.approx(db(4.0) - db(0.5), abs=1e-6)
    assert db(4.0) - db(0.5) == pytest.approx(18.0618, abs=1e-4)
    assert (found["s21_max_f_hz"], found["s21_min_f_hz"]) == (freqs[peak], freqs[dip])


def test_flat_s21_has_no_ripple(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    found = sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))
    assert found["s21_ripple_db"] == 0
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["s21_ripple_db"] == 0


def test_ripple_leaves_out_points_outside_the_band(tmp_path):
    freqs = grid(3.0e9, 5.2e9, 23)
    s11, s21 = flat(freqs)
    s21[0] = 8.0
    s21[-1] = 0.1
    s21[5] = 0.4
    assert sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))["s21_ripple_db"] == pytest.approx(db(2), abs=1e-6)


def test_columns_by_name_not_position(tmp_path):
    """S21 written before S11, and with one frequency column (wr_singlescale): the same figures."""
    freqs = grid(3.1e9, 5e9, 20)
    s11, s21 = flat(freqs)
    a = sp.figures(write_sp(tmp_path / "a.txt", freqs, s11, s21))
    b = sp.figures(write_sp(tmp_path / "b.txt", freqs, s11, s21, singlescale=True, order=("s_2_1", "s_1_1")))
    assert (a["s21_min_db"], a["s11_max_db"]) == (b["s21_min_db"], b["s11_max_db"])
    assert a["s21_min_db"] == pytest.approx(db(0.8), abs=1e-6)


# Bad input fails -----------------------------------------------------------------------------------------------

def good_file(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    return write_sp(tmp_path / "sp.txt", freqs, *flat(freqs))


def spoil(path, line_no, old, new):
    lines = path.read_text().splitlines()
    assert old in lines[line_no]
    lines[line_no] = lines[line_no].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert not printed(done.stdout)


def test_no_file_and_no_signoff_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = post(None, env=env)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("old, new, reason", [
    ("2.00000000e-01", "2.0000000Xe-01", "not a number"),
    ("2.00000000e-01", "nan", "NaN or infinity"),
    ("2.00000000e-01", "-nan", "NaN or infinity"),
    ("8.00000000e-01", "inf", "NaN or infinity"),
    (" 0.00000000e+00", "", "numbers where the header names"),
], ids=["garbled", "nan", "minus-nan", "inf", "short-line"])
def test_spoiled_line_fails(tmp_path, old, new, reason):
    path = spoil(good_file(tmp_path), 7, old, new)
    with pytest.raises(sp.MeasureError, match=reason):
        sp.figures(path)
    done = post(tmp_path)
    assert done.returncode == 1 and reason in done.stderr
    assert not printed(done.stdout)


def test_no_header_fails(tmp_path):
    path = good_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(sp.MeasureError, match="wr_vecnames"):
        sp.figures(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "sp.txt").write_text("")
    with pytest.raises(sp.MeasureError, match="empty"):
        sp.figures(tmp_path / "sp.txt")


def test_frequency_not_rising_fails(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    freqs[5], freqs[6] = freqs[6], freqs[5]
    with pytest.raises(sp.MeasureError, match="does not rise"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, *flat(freqs)))


def test_differing_frequency_columns_fail(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[3] = "9.99900000e+09"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.MeasureError, match="frequency columns differ"):
        sp.figures(path)


def test_magnitude_instead_of_complex_fails(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    lines = ["frequency s_1_1 s_1_1 frequency mag(s_2_1)"] + [f"{f:.8e} 0.2 0 {f:.8e} 0.8" for f in freqs]
    (tmp_path / "sp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.MeasureError, match="no column s_2_1"):
        sp.figures(tmp_path / "sp.txt")
    lines = ["frequency s_1_1 s_1_1 frequency s_2_1"] + [f"{f:.8e} 0.2 0 {f:.8e} 0.8" for f in freqs]
    (tmp_path / "sp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.MeasureError, match="s_2_1 has one column"):
        sp.figures(tmp_path / "sp.txt")


def test_zero_s21_fails(tmp_path):
    freqs = grid(3.1e9, 5e9, 20)
    s11, s21 = flat(freqs)
    s21[4] = 0
    with pytest.raises(sp.MeasureError, match="abs\\(S21\\) is zero"):
        sp.figures(write_sp(tmp_path / "sp.txt", freqs, s11, s21))


# Passive networks through ngspice and the post script -----------------------------------------------------------

def run_deck(work, deck):
    """The deck as signoff runs it: batch ngspice on one thread, SIGNOFF_DIR set to the run's folder."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the cross-checks cannot run"
    shutil.copy(CHECKS / deck, work / "run.sp")
    done = subprocess.run([exe, "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(work), OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "error" not in log.lower(), log
    return log


def figures_via_post(work, deck):
    run_deck(work, deck)
    done = post(work)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert set(found) == {"s21_min_db", "s11_max_db", "s21_ripple_db"}
    return found


def shunt_c(f_hz, c_f):
    x = 2 * math.pi * f_hz * c_f * Z0_OHM
    return -1j * x / (2 + 1j * x), 2 / (2 + 1j * x)


def series_c(f_hz, c_f):
    z = 1 / (1j * 2 * math.pi * f_hz * c_f)
    return z / (z + 2 * Z0_OHM), 2 * Z0_OHM / (z + 2 * Z0_OHM)


def test_series_25_ohm(tmp_path):
    found = figures_via_post(tmp_path, "sp_series_25ohm.sp")
    assert found["s21_min_db"] == pytest.approx(db(0.8), abs=5e-4)
    assert found["s11_max_db"] == pytest.approx(db(0.2), abs=5e-4)
    assert db(0.8) == pytest.approx(-1.9382, abs=1e-4) and db(0.2) == pytest.approx(-13.9794, abs=1e-4)


def test_shunt_1_pf(tmp_path):
    """Least S21 and greatest S11 at the last point (5 GHz); the complex values at 4.05 GHz, so a real part read as
    an imaginary one, or S11 for S21, shows."""
    found = figures_via_post(tmp_path, "sp_shunt_1pf.sp")
    s11_hand, s21_hand = shunt_c(5e9, 1e-12)
    assert found["s21_min_db"] == pytest.approx(db(s21_hand), abs=5e-4)
    assert found["s11_max_db"] == pytest.approx(db(s11_hand), abs=5e-4)
    freqs, columns = sp.read_wrdata(tmp_path / "sp.txt")
    i = min(range(len(freqs)), key=lambda k: abs(freqs[k] - 4.05e9))
    assert freqs[i] == pytest.approx(4.05e9, rel=1e-9)
    s11_hand, s21_hand = shunt_c(4.05e9, 1e-12)
    assert columns["s_1_1"][i] == pytest.approx(s11_hand, abs=1e-6)
    assert columns["s_2_1"][i] == pytest.approx(s21_hand, abs=1e-6)
    assert db(s21_hand) == pytest.approx(-1.4759, abs=1e-4) and db(s11_hand) == pytest.approx(-5.4044, abs=1e-4)


def test_shunt_1_pf_ripple(tmp_path):
    """S21 of a shunt 1 pF falls across the band, so its ripple is S21 at 3.1 GHz over S21 at 5 GHz."""
    found = figures_via_post(tmp_path, "sp_shunt_1pf.sp")
    ripple_db = db(shunt_c(3.1e9, 1e-12)[1]) - db(shunt_c(5e9, 1e-12)[1])
    assert found["s21_ripple_db"] == pytest.approx(ripple_db, abs=5e-4)
    assert ripple_db == pytest.approx(1.1626, abs=1e-4)


def test_series_1_pf(tmp_path):
    """Least S21 and greatest S11 at the first point (3.1 GHz)."""
    found = figures_via_post(tmp_path, "sp_series_1pf.sp")
    s11_hand, s21_hand = series_c(3.1e9, 1e-12)
    assert found["s21_min_db"] == pytest.approx(db(s21_hand), abs=5e-4)
    assert found["s11_max_db"] == pytest.approx(db(s11_hand), abs=5e-4)
    assert db(s21_hand) == pytest.approx(-1.0160, abs=1e-4) and db(s11_hand) == pytest.approx(-6.8069, abs=1e-4)
