"""The noise bench's post script (hayfet.measure.nf): its limits, just past each, and the design review's cross-checks
(DR-6) run through ngspice and through the post script as signoff runs it.

Hand values: a matched pad of loss L at T, its source at 290 K and its load noiseless, has F = 1 + (L - 1) T / 290 K.
For L = 2 (3.01 dB): 2.5623 dB at -40 C, 3.0856 dB at 27 C, 3.4928 dB at 85 C. The wrong forms at 85 C: the source
at the circuit's temperature gives F = L, 3.0103 dB; dividing by k 290 K with the source at 358.15 K gives
F = L T / 290 K, 3.9270 dB. A noiseless through: F = 1, 0 dB. The architecture's 3.00 dB at 27 C is the pad at
290 K (3.01 dB); at 27 C (300.15 K) the hand value is 3.0856 dB, still within its 0.1 dB.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import nf, sp

import postscript
from postscript import printed

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "benches" / "checks"
K_J_K = 1.380649e-23
LOSS = 2.0
TEMPS_C = [-40, 27, 85]
# The figures the architecture's section 4 and DR-6 state, each within 0.1 dB.
STATED_DB = {-40: 2.56, 27: 3.00, 85: 3.49}


def pad_db(temp_c, loss=LOSS):
    return 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)


def noise_row(f_hz, nf_db, gain=0.35, source_t_k=290.0):
    """One frequency's three vectors, consistent with a 50-ohm source at source_t_k and the given F."""
    share = math.sqrt(4 * K_J_K * source_t_k * 50) * gain
    total = share * math.sqrt(10 ** (nf_db / 10))
    return f_hz, total, total / gain, share


def write_noise(path, rows):
    """A file in wrdata's form under wr_vecnames, each vector after its own frequency column."""
    lines = ["frequency onoise_spectrum frequency inoise_spectrum frequency onoise_rsrc"]
    for f, total, inp, share in rows:
        lines.append(f"{f:.8e} {total:.8e} {f:.8e} {inp:.8e} {f:.8e} {share:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.nf", work, *args, env=env)



# Limits and bad input ------------------------------------------------------------------------------------------

def test_by_hand(tmp_path):
    found = nf.figures(write_noise(tmp_path / "noise.txt", [noise_row(4.05e9, 10 * math.log10(2))]))
    assert found["f"] == pytest.approx(2, rel=1e-6)
    assert found["source_t_k"] == pytest.approx(290, abs=1e-3)


def test_picks_the_centre_row(tmp_path):
    """4.05 GHz among others, first, middle and last; the other rows differ, so a wrong pick shows."""
    for rows in ([(4.05e9, 4.0), (4.1e9, 1.0), (4.2e9, 7.0)],
                 [(4.0e9, 1.0), (4.05e9, 4.0), (4.1e9, 7.0)],
                 [(3.9e9, 7.0), (4.0e9, 1.0), (4.05e9, 4.0)]):
        path = write_noise(tmp_path / "noise.txt", [noise_row(f, v) for f, v in rows])
        assert nf.figures(path)["nf_centre_db"] == pytest.approx(4.0, abs=1e-6)


def test_no_centre_point_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [noise_row(4.0e9, 3.0), noise_row(4.1e9, 3.0)])
    with pytest.raises(sp.MeasureError, match="no point at 4.05 GHz"):
        nf.figures(path)


def test_missing_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not printed(done.stdout)


@pytest.mark.parametrize("new, reason", [("1.2x4e-09", "not a number"), ("nan", "NaN or infinity"),
                                         ("-nan", "NaN or infinity"), ("", "numbers where the header names")],
                         ids=["garbled", "nan", "minus-nan", "short-line"])
def test_spoiled_line_fails(tmp_path, new, reason):
    path = write_noise(tmp_path / "noise.txt", [noise_row(4.05e9, 3.0)])
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[1] = new
    lines[1] = " ".join(w for w in words if w)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.MeasureError, match=reason):
        nf.figures(path)
    done = post(tmp_path)
    assert done.returncode == 1 and reason in done.stderr
    assert not printed(done.stdout)


def test_missing_column_fails(tmp_path):
    lines = ["frequency onoise_spectrum frequency inoise_spectrum", "4.05e9 1e-9 4.05e9 3e-9"]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.MeasureError, match="no column onoise_rsrc"):
        nf.figures(tmp_path / "noise.txt")


def test_zero_source_share_fails(tmp_path):
    f, total, inp, _ = noise_row(4.05e9, 3.0)
    path = write_noise(tmp_path / "noise.txt", [(f, total, inp, 0.0)])
    with pytest.raises(sp.MeasureError, match="share of the output noise is zero"):
        nf.figures(path)


@pytest.mark.parametrize("source_t_k, passes", [(290.99, True), (289.01, True), (291.01, False), (288.99, False),
                                                (358.15, False), (317.0, False)])
def test_source_temperature_limit(tmp_path, source_t_k, passes):
    """Within 1 K of 290 K passes; just past fails, as do DR-6's source at 85 C and ngspice 45's temp=16.85."""
    path = write_noise(tmp_path / "noise.txt", [noise_row(4.05e9, 3.0, source_t_k=source_t_k)])
    if passes:
        assert nf.figures(path)["source_t_k"] == pytest.approx(source_t_k, abs=1e-3)
    else:
        with pytest.raises(sp.MeasureError, match=f"reads {source_t_k:.2f} K, not 290 K"):
            nf.figures(path)


def test_f_below_one_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [noise_row(4.05e9, -0.1)])
    with pytest.raises(sp.MeasureError, match="below 1"):
        nf.figures(path)


def test_deck_lines_in_the_docs_are_the_checks_lines():
    """The lines nf's text gives the LNA's bench are those the cross-checks run."""
    doc_lines = [line.strip() for line in nf.__doc__.split("The deck's lines")[1].split("Why dtemp")[0].splitlines()]
    deck_lines = {line.strip() for line in (CHECKS / "nf_pad_3db.sp").read_text().splitlines()}
    wanted = [line for line in doc_lines if line and not line.startswith("(") and not line.endswith(":")]
    assert len(wanted) >= 10
    missing = [line for line in wanted if line not in deck_lines]
    assert not missing, missing


# The cross-checks through ngspice and the post script -----------------------------------------------------------

def run_deck(work, deck, temp_c, edit=None, ngspice_error=None):
    """The deck as signoff runs it: .temp after the title line, batch ngspice on one thread, SIGNOFF_DIR set."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the cross-checks cannot run"
    text = (CHECKS / deck).read_text()
    assert not re.search(r"^\.temp", text, re.M | re.I), "the corner's temperature is signoff's to give"
    title, rest = text.split("\n", 1)
    text = f"{title}\n.temp {temp_c}\n{rest}"
    if edit:
        text = edit(text)
    (work / "run.sp").write_text(text)
    done = subprocess.run([exe, "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(work), OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    if ngspice_error:
        assert ngspice_error in log, log
    else:
        assert done.returncode == 0 and "error" not in log.lower(), log
    assert f"TEMP = {temp_c:.6f}" in log, log


def nf_via_post(work):
    done = post(work)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert set(found) == {"nf_centre_db"}
    return found["nf_centre_db"]


@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_pad_3_db(tmp_path, temp_c):
    run_deck(tmp_path, "nf_pad_3db.sp", temp_c)
    reading = nf_via_post(tmp_path)
    assert reading == pytest.approx(pad_db(temp_c), abs=0.005)
    assert reading == pytest.approx(STATED_DB[temp_c], abs=0.1)


def test_pad_at_85_c_is_not_a_wrong_form(tmp_path):
    run_deck(tmp_path, "nf_pad_3db.sp", 85)
    reading = nf_via_post(tmp_path)
    source_at_corner_db = 10 * math.log10(LOSS)
    over_k_290_db = 10 * math.log10(LOSS * 358.15 / 290)
    assert source_at_corner_db == pytest.approx(3.01, abs=0.01)
    assert over_k_290_db == pytest.approx(3.92, abs=0.01)
    assert abs(reading - source_at_corner_db) > 0.4 and abs(reading - over_k_290_db) > 0.4


@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_noiseless_through(tmp_path, temp_c):
    run_deck(tmp_path, "nf_through.sp", temp_c)
    assert nf_via_post(tmp_path) == pytest.approx(0.0, abs=0.01)


def post_fails(work, reason):
    done = post(work)
    assert done.returncode == 1, done.stdout
    assert reason in done.stderr
    assert not printed(done.stdout)


def without_alter(text):
    return text.replace("alter rsrc dtemp = dtemp_src\n", "")


@pytest.mark.parametrize("temp_c", [27, 85])
def test_source_left_at_the_corner_fails(tmp_path, temp_c):
    """DR-6's failing case: no instance temperature, the source at the corner's temperature; at 27 C too, where the
    pad's reading alone could not tell (0.08 dB)."""
    run_deck(tmp_path, "nf_pad_3db.sp", temp_c, without_alter)
    post_fails(tmp_path, f"reads {temp_c + 273.15:.2f} K, not 290 K")


def test_instance_temp_16_85_fails_in_ngspice_45(tmp_path):
    """`Rsrc ... temp=16.85` puts the source's noise at 16.85 + 273.15 + 27 = 317.00 K in ngspice 45, at any corner."""
    def edit(text):
        return without_alter(text).replace("Rsrc src in 50\n", "Rsrc src in 50 temp=16.85\n")
    run_deck(tmp_path, "nf_pad_3db.sp", 85, edit)
    post_fails(tmp_path, "reads 317.00 K, not 290 K")


def test_alter_before_op_fails(tmp_path):
    """Before op, @rsrc[temp] reads -273.15, so dtemp puts the source at 648.15 K."""
    run_deck(tmp_path, "nf_pad_3db.sp", 85, lambda text: text.replace("op\n", "", 1))
    post_fails(tmp_path, "reads 648.15 K, not 290 K")


def test_squared_noise_vectors_fail(tmp_path):
    """Under sqrnoise the vectors are V^2/Hz; read as V/sqrt(Hz) they put the source near 0 K."""
    run_deck(tmp_path, "nf_pad_3db.sp", 27, lambda text: text.replace("op\n", "set sqrnoise\nop\n", 1))
    post_fails(tmp_path, "reads 0.00 K, not 290 K")


def test_noiseless_source_fails(tmp_path):
    """A noiseless source has no onoise_rsrc: ngspice's wrdata errors (which voids a signoff run) and the post fails."""
    run_deck(tmp_path, "nf_through.sp", 27, lambda text: text.replace("Rsrc src in 50\n", "Rsrc src in 50 noisy=0\n"),
             ngspice_error="no such vector onoise_rsrc")
    done = post(tmp_path)
    assert done.returncode == 1, done.stdout
    assert not printed(done.stdout)
