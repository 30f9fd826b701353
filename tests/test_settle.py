import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import settle
from hayfet.measure.sp import MeasureError

import postscript

ROOT = Path(__file__).resolve().parents[1]

F_HZ = 4.05e9
PERIOD_S = 1 / F_HZ
POINTS = 20
STOP_S = 211e-9
SOURCE_V = 6.32456e-3
HIGH_V = 1.8
GAIN = 9.5
# the enable rises over 8 steps from 10 ns, as in the deck, so its 50 % point is 4 steps after 10 ns
EDGE_START_S = 10e-9
RISE_S = 8 * PERIOD_S / POINTS
EDGE_S = EDGE_START_S + RISE_S / 2
END_AFTER_EDGE_S = STOP_S - EDGE_S

# Hand calculation of an RC envelope's 1 dB time: the amplitude is 1 - exp(-t / tau) of the reference, so it
# reaches 10^(-1/20) = 0.891251 of it when exp(-t / tau) = 0.108749, at t = tau ln(1 / 0.108749) = 2.218712 tau.
# A crossing at 49 ns takes tau = 49 / 2.218712 = 22.0849 ns and one at 51 ns tau = 51 / 2.218712 = 22.9863 ns.
TAU_49_S = 22.0849e-9
TAU_51_S = 22.9863e-9
# Crossings are read within 30 ps: the fundamental over a period of a tone whose amplitude moves reads up to
# 1 / (2 omega) = 20 ps early or late, and the second harmonic of these waveforms adds up to 2 ps.
TOLERANCE_NS = 0.03


def enable_stepped(t_s):
    if t_s <= EDGE_START_S:
        return 0.0
    return HIGH_V * min(1.0, (t_s - EDGE_START_S) / RISE_S)


def enable_held(t_s):
    return HIGH_V


def rc(tau_s, final=1.0):
    def envelope(t_s):
        if t_s < EDGE_S:
            return 0.0
        return final * (1 - math.exp(-(t_s - EDGE_S) / tau_s))
    return envelope


def flat(level=1.0):
    return lambda t_s: level


def write_run(path, envelope, enable, points=POINTS, stop_s=STOP_S, times=None):
    """A wrdata file under wr_vecnames and wr_singlescale: the source tone, and at the output the tone times the
    envelope on a DC level and with a second harmonic, which the fundamental must ignore."""
    step_s = PERIOD_S / points
    if times is None:
        times = [k * step_s for k in range(round(stop_s / step_s) + 1)]
    lines = [" time            v(out)          v(src)          v(en)           "]
    for t_s in times:
        phase = 2 * math.pi * F_HZ * t_s
        level = envelope(t_s)
        out = (0.3 + GAIN * SOURCE_V * level * math.sin(phase + 0.7)
               + 0.05 * GAIN * SOURCE_V * level * math.sin(2 * phase))
        lines.append(f" {t_s:.8e}  {out:.8e}  {SOURCE_V * math.sin(phase):.8e}  {enable(t_s):.8e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def runs(tmp_path, envelope, held=flat(), stepped_enable=enable_stepped, held_enable=enable_held, **options):
    stepped_path = write_run(tmp_path / settle.STEPPED, envelope, stepped_enable, **options)
    held_path = write_run(tmp_path / settle.HELD, held, held_enable, **options)
    return str(stepped_path), str(held_path)


def measured(tmp_path, envelope, **options):
    return settle.measure(*runs(tmp_path, envelope, **options))


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.settle", work, *args, env=env)


# RC envelopes against the hand calculation

@pytest.mark.parametrize("tau_s, settle_ns", [(TAU_49_S, 49.0), (TAU_51_S, 51.0)])
def test_rc_envelope_crosses_at_the_hand_value(tmp_path, tau_s, settle_ns):
    found = measured(tmp_path, rc(tau_s))
    assert found["settle_ns"] == pytest.approx(settle_ns, abs=TOLERANCE_NS)
    assert found["edge_ns"] == pytest.approx(EDGE_S * 1e9, abs=1e-6)
    assert found["reference_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-6)
    # the RC envelope is exp(-8.6) short of its final value at the end: -0.002 dB
    assert abs(found["end_db"]) < 0.005


def test_post_prints_the_figure(tmp_path):
    runs(tmp_path, rc(TAU_49_S))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    figure = re.fullmatch(r"settle_ns = (\d+\.\d{4})\n", run.stdout)
    assert figure, run.stdout
    assert float(figure.group(1)) == pytest.approx(49.0, abs=TOLERANCE_NS)
    assert "edge at 10.0494 ns" in run.stderr


def test_a_gain_that_approaches_from_above(tmp_path):
    """Twice the reference's amplitude at the edge, decaying with tau 20 ns: 1 + exp(-t / tau) = 10^(1/20) =
    1.122018 at t = tau ln(1 / 0.122018) = 2.103583 tau = 42.0717 ns."""
    found = measured(tmp_path, lambda t_s: 1 + math.exp(-(t_s - EDGE_S) / 20e-9) if t_s >= EDGE_S else 0.0)
    assert found["settle_ns"] == pytest.approx(42.0717, abs=TOLERANCE_NS)


@pytest.mark.parametrize("first_level, second_level", [(0.5, 0.85), (0.85, 0.5)])
def test_the_last_entry_counts(tmp_path, first_level, second_level):
    """In at 20 ns, out from 30 to 35 ns and from 40 to 45 ns at unequal depths: settled at 45 ns in either order."""
    def envelope(t_s):
        after_ns = (t_s - EDGE_S) * 1e9
        if after_ns < 20:
            return 0.5
        if 30 <= after_ns < 35:
            return first_level
        if 40 <= after_ns < 45:
            return second_level
        return 1.0

    found = measured(tmp_path, envelope)
    # the entry lies between the centres of the periods on either side of the step
    assert abs(found["settle_ns"] - 45) < PERIOD_S * 1e9


# runs that must fail

def test_a_flat_dead_envelope_fails(tmp_path):
    """The stepped run 40 dB under the reference throughout: its own end would call it settled from the edge."""
    with pytest.raises(MeasureError, match=r"never enters the 1 dB window of the reference \(at best -40 dB\)"):
        measured(tmp_path, flat(0.01))


@pytest.mark.parametrize("end_db, passes", [
    (-0.09, True), (-0.11, False), (0.09, True), (0.11, False), (-0.2, False), (0.2, False),
])
def test_the_end_against_the_reference(tmp_path, end_db, passes):
    envelope = rc(TAU_49_S, final=10 ** (end_db / 20))
    if passes:
        assert measured(tmp_path, envelope)["end_db"] == pytest.approx(end_db, abs=0.005)
    else:
        with pytest.raises(MeasureError, match=r"ends [+-]0\.\d+ dB from the reference \(over its last 20 ns\), "
                                               r"more than 0.1 dB"):
            measured(tmp_path, envelope)


@pytest.mark.parametrize("offset_ns, passes", [(-0.05, True), (0.05, False)])
def test_a_wake_cut_off_by_the_window_fails(tmp_path, offset_ns, passes):
    """The wake must leave the run's last 50 ns in the window, and the run ends 200.95 ns after the edge. The gain
    ramps linearly from half the reference's to all of it over 10 ns and crosses 0.891251 after 7.82502 ns."""
    crossing_ns = END_AFTER_EDGE_S * 1e9 - 50 + offset_ns
    start_ns = crossing_ns - 7.82502

    def envelope(t_s):
        after_ns = (t_s - EDGE_S) * 1e9
        return 0.5 + 0.05 * min(10.0, max(0.0, after_ns - start_ns))

    if passes:
        assert measured(tmp_path, envelope)["settle_ns"] == pytest.approx(crossing_ns, abs=TOLERANCE_NS)
    else:
        with pytest.raises(MeasureError, match="the wake exceeds the window"):
            measured(tmp_path, envelope)


def test_a_gain_still_moving_at_the_end_fails(tmp_path):
    def envelope(t_s):
        return 0.5 if STOP_S - 2e-9 <= t_s < STOP_S - 1e-9 else rc(TAU_49_S)(t_s)

    with pytest.raises(MeasureError, match="the wake exceeds the window"):
        measured(tmp_path, envelope)


@pytest.mark.parametrize("drift_db, passes", [(0.04, True), (0.06, False), (-0.04, True), (-0.06, False)])
def test_a_reference_that_has_not_settled(tmp_path, drift_db, passes):
    """The reference's amplitude moves linearly from the edge to 20 ns before the end by drift_db."""
    def reference(t_s):
        if t_s < EDGE_S:
            return 10 ** (drift_db / 20)
        fraction = max(0.0, (STOP_S - 20e-9 - t_s) / (STOP_S - 20e-9 - EDGE_S))
        return 10 ** (fraction * drift_db / 20)

    if passes:
        measured(tmp_path, rc(TAU_49_S), held=reference)
    else:
        with pytest.raises(MeasureError, match="the reference has not settled"):
            measured(tmp_path, rc(TAU_49_S), held=reference)


def test_a_gain_out_in_the_last_period_fails(tmp_path):
    def envelope(t_s):
        return 0.3 if 210.65e-9 <= t_s < 210.85e-9 else rc(TAU_49_S)(t_s)

    with pytest.raises(MeasureError, match="leaves the 1 dB window in the last period"):
        measured(tmp_path, envelope)


@pytest.mark.parametrize("first_db, second_db", [(0.03, -0.06), (-0.06, 0.03)])
def test_the_reference_is_judged_on_its_worst_period(tmp_path, first_db, second_db):
    def reference(t_s):
        if 50e-9 <= t_s < 60e-9:
            return 10 ** (first_db / 20)
        if 100e-9 <= t_s < 110e-9:
            return 10 ** (second_db / 20)
        return 1.0

    with pytest.raises(MeasureError, match=r"the reference has not settled: its gain is -0.06\d* dB"):
        measured(tmp_path, rc(TAU_49_S), held=reference)


def test_a_gain_in_the_window_with_the_enable_low_fails(tmp_path):
    with pytest.raises(MeasureError, match="no wake to time"):
        measured(tmp_path, flat())


# the window, the step and the enable

@pytest.mark.parametrize("stop_s, passes", [(EDGE_S + 200e-9 + PERIOD_S, True), (EDGE_S + 199.9e-9, False)])
def test_window_of_200_ns_after_the_edge(tmp_path, stop_s, passes):
    if passes:
        measured(tmp_path, rc(TAU_49_S), stop_s=stop_s)
    else:
        with pytest.raises(MeasureError, match=r"ends 199\.\d+ ns after the enable's edge, under 200 ns"):
            measured(tmp_path, rc(TAU_49_S), stop_s=stop_s)


@pytest.mark.parametrize("points, passes", [(20, True), (19, False)])
def test_points_in_a_period(tmp_path, points, passes):
    if passes:
        measured(tmp_path, rc(TAU_49_S), points=points)
    else:
        with pytest.raises(MeasureError, match="19 points in a period of the tone, fewer than 20"):
            measured(tmp_path, rc(TAU_49_S), points=points)


def test_a_step_that_is_no_whole_part_of_the_period_fails(tmp_path):
    times = [k * PERIOD_S / 20.5 for k in range(round(STOP_S * 20.5 / PERIOD_S) + 1)]
    with pytest.raises(MeasureError, match="20.5 points in a period of the .* tone, not a whole number"):
        measured(tmp_path, rc(TAU_49_S), times=times)


@pytest.mark.parametrize("which", ["stepped", "held"])
def test_a_step_that_is_not_fixed_fails(tmp_path, which):
    step_s = PERIOD_S / POINTS
    times = [k * step_s for k in range(round(STOP_S / step_s) + 1)]
    times[5000] += 0.01 * step_s
    stepped_path, held_path = runs(tmp_path, rc(TAU_49_S))
    write_run(Path(stepped_path if which == "stepped" else held_path), rc(TAU_49_S) if which == "stepped"
              else flat(), enable_stepped if which == "stepped" else enable_held, times=times)
    with pytest.raises(MeasureError, match="is not the first step"):
        settle.measure(stepped_path, held_path)


def test_runs_of_different_length_fail(tmp_path):
    stepped_path, held_path = runs(tmp_path, rc(TAU_49_S))
    write_run(Path(held_path), flat(), enable_held, stop_s=STOP_S + PERIOD_S)
    with pytest.raises(MeasureError, match="both runs need the same window and step"):
        settle.measure(stepped_path, held_path)


def test_a_reference_whose_enable_is_not_held_fails(tmp_path):
    with pytest.raises(MeasureError, match="the reference run holds it at 1.8 V"):
        measured(tmp_path, rc(TAU_49_S), held_enable=enable_stepped)


def test_swapped_files_fail(tmp_path):
    stepped_path, held_path = runs(tmp_path, rc(TAU_49_S))
    with pytest.raises(MeasureError, match="the enable starts at 1.8 V, not low"):
        settle.measure(held_path, stepped_path)


def test_an_enable_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="the enable never rises above 0 V"):
        measured(tmp_path, rc(TAU_49_S), stepped_enable=lambda t_s: 0.0)


def test_an_enable_that_falls_again_fails(tmp_path):
    def enable(t_s):
        return 0.0 if 100e-9 <= t_s < 101e-9 else enable_stepped(t_s)

    with pytest.raises(MeasureError, match="the enable falls again at 100"):
        measured(tmp_path, rc(TAU_49_S), stepped_enable=enable)


# missing and garbled files

@pytest.mark.parametrize("name", [settle.STEPPED, settle.HELD])
def test_a_missing_file_fails(tmp_path, name):
    runs(tmp_path, rc(TAU_49_S))
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        settle.measure(str(tmp_path / settle.STEPPED), str(tmp_path / settle.HELD))
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert "no such file" in run.stderr


def spoiled(tmp_path, name, change):
    runs(tmp_path, rc(TAU_49_S))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return str(tmp_path / settle.STEPPED), str(tmp_path / settle.HELD)


def replace_word(row, column, word):
    def change(lines):
        words = lines[row].split()
        words[column] = word
        lines[row] = " ".join(words)
        return lines
    return change


@pytest.mark.parametrize("name", [settle.STEPPED, settle.HELD])
@pytest.mark.parametrize("change, reason", [
    (replace_word(3000, 1, "1.2e-0x3"), "not a number"),
    (replace_word(3000, 1, "nan"), "NaN or infinity"),
    (replace_word(3000, 3, "inf"), "NaN or infinity"),
    (lambda lines: lines[:3000] + [" ".join(lines[3000].split()[:3])] + lines[3001:], "3 numbers where the header"),
    (lambda lines: lines[1:], "no header of vector names"),
    (replace_word(0, 2, "v(in)"), r"no column v\(src\)"),
    (replace_word(0, 3, "v(out)"), r"vector v\(out\) written twice"),
    (replace_word(0, 0, "frequency"), "the first column is 'frequency', not time"),
    (lambda lines: lines[:1], "a header and no data"),
    (lambda lines: [], "empty"),
    (lambda lines: lines[:3000] + lines[3001:], "is not the first step"),
])
def test_a_garbled_file_fails(tmp_path, name, change, reason):
    with pytest.raises(MeasureError, match=reason):
        settle.measure(*spoiled(tmp_path, name, change))


def test_separate_time_columns_are_read(tmp_path):
    """wrdata without wr_singlescale writes a time column before each vector; equal columns are one scale."""
    def change(lines):
        rows = [line.split() for line in lines]
        return [" ".join([r[0], r[1], r[0], r[2], r[0], r[3]]) for r in rows]

    stepped_path, held_path = spoiled(tmp_path, settle.STEPPED, change)
    assert settle.measure(stepped_path, held_path)["settle_ns"] == pytest.approx(49.0, abs=TOLERANCE_NS)

    def unequal(lines):
        lines = change(lines)
        words = lines[3000].split()
        words[2] = "1e-3"
        lines[3000] = " ".join(words)
        return lines

    with pytest.raises(MeasureError, match="the time columns differ"):
        settle.measure(*spoiled(tmp_path, settle.STEPPED, unequal))


def test_no_tone_at_the_source_fails(tmp_path):
    stepped_path, held_path = spoiled(tmp_path, settle.HELD, lambda lines: lines[:1] + [
        " ".join(words[:2] + ["0"] + words[3:]) for words in (line.split() for line in lines[1:])])
    with pytest.raises(MeasureError, match="no tone at the source"):
        settle.measure(stepped_path, held_path)


def test_post_without_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run(["python3", "-m", "hayfet.measure.settle"], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 1 and run.stdout == ""
    assert "SIGNOFF_DIR is not set" in run.stderr


def test_post_with_one_file_named_fails(tmp_path):
    run = post(tmp_path, str(tmp_path / settle.STEPPED))
    assert run.returncode == 2 and run.stdout == ""


# the bench's own control code through ngspice

# Stand-in cell: the output follows the input times the charge of an RC from the enable (tau 22.0849 ns, the hand
# value above for 49 ns), so the stepped run wakes as an RC envelope and the held run starts charged. The enable's
# 98.8 ps ramp delays the RC by half its length to first order, which puts the crossing 49 ns after its 50 % point.
STAND_IN = """.subckt lna RFIN RFOUT VDD GND EN
Rin RFIN GND 50
Rcharge EN state 22.0849k
Cstate state GND 1p
Bgain drive GND V = 10 * V(RFIN) * V(state) / V(VDD)
Rdrive drive RFOUT 50
Rbias VDD GND 200
.ends"""
ELEMENTS = ["Xdut in out vdd 0 en lna", "Vdd vdd 0 {vdd}",
            "Ven en 0 pulse({en_held*vdd} {vdd} 10n 98.765432p 98.765432p 1 2)",
            "Vrf src 0 dc 0 sin(0 6.32456m 4.05g)", "Rsrc src in 50", "Rload out 0 50"]


def bench_code(kit):
    """The code block of the enable bench's schematic, as xschem writes it into the deck."""
    text = (ROOT / "xschem" / kit / "tb_enable.sch").read_text()
    found = re.search(r"\{name=control only_toplevel=false value=\"(.*?)\"\}", text, re.S)
    assert found, "tb_enable.sch has no code block"
    return found.group(1)


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_bench_code_with_an_rc_stand_in(tmp_path, kit):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's control code cannot run"
    deck = "\n".join(["* stand-in for the enable bench", ".param vdd=1.2", STAND_IN, *ELEMENTS, bench_code(kit),
                      ".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    checked = post(tmp_path)
    assert checked.returncode == 0, checked.stderr
    figure = re.fullmatch(r"settle_ns = (\d+\.\d{4})\n", checked.stdout)
    assert figure, checked.stdout
    assert float(figure.group(1)) == pytest.approx(49.0, abs=TOLERANCE_NS)
    # the stand-in's gain from the source's EMF: 10 over the source and input resistors' halving, then halved again
    # by the 50-ohm drive into the load, 2.5 or 7.96 dB
    assert "reference gain 7.959 dB" in checked.stderr
