"""The sizing's equations against hand values, and its common-gate noise factor against ngspice's .noise on a
bare common-gate stage at one point on each kit (the second method for the corrected equation (17))."""

import math
import os
import sys
from pathlib import Path

import pytest

from hayfet import kits
from hayfet.lna import design, sizing
from hayfet.measure import nf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "characterisation"))
import sweep  # noqa: E402
import tables  # noqa: E402


def test_gm1_for_match_by_hand():
    # Rs 50, R_L 300, ro 1 kohm: 1/50 + 250 / 50000 = 0.025 S; with ro infinite the bare 20 mS.
    assert sizing.gm1_for_match(50.0, 300.0, 1000.0) == pytest.approx(0.025)
    assert sizing.gm1_for_match(50.0, 300.0, 1e30) == pytest.approx(0.020)


def test_noise_factor_is_equation_8_at_resonance():
    # gamma 1.2, gm1 25 mS, Rs 50: 1 + 1.2 / 1.25 = 1.96 (2.92 dB).
    assert sizing.cg_noise_factor(1.2, 0.025, 50.0, 0j) == pytest.approx(1.96)


def test_noise_factor_with_output_conductance_by_hand():
    # go = gm / 5: the returned share of M1's noise is gm / (gm + go) squared smaller: 1 + 0.96 x (1 / 1.2)^2 = 1.6667.
    assert sizing.cg_noise_factor(1.2, 0.025, 50.0, 0j, 0.005) == pytest.approx(1 + 0.96 / 1.44)


def test_noise_factor_band_edge_penalty_by_hand():
    # Ys = j 10 mS (off resonance): |1 + j 0.5|^2 = 1.25; F = 1 + 0.96 x 1.25 = 2.2. A lossy Ys of 2 mS adds 0.1.
    assert sizing.cg_noise_factor(1.2, 0.025, 50.0, 0.01j) == pytest.approx(2.2)
    assert sizing.cg_noise_factor(1.2, 0.025, 50.0, 0.002 + 0j) == pytest.approx(1 + 0.96 * 1.21 + 0.1)


def test_a_bias_no_corner_holds_fails():
    kit = kits.load("sky130")
    with pytest.raises(sizing.SizingError, match="outside gm/Id"):
        sizing.device_holding(kit, "nmos", "ss_hot", "vdd", "gm_s_per_um", 1.0)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "ROOT", str(tmp_path))
    monkeypatch.setattr(sizing, "_TABLES", {})
    with pytest.raises(tables.TableError):
        sizing.device(kits.load("ihp"), "nmos", "tt", "vdd", 10.0)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_cg_noise_factor_against_noise_analysis(kit_name, tmp_path):
    """A bare common-gate stage at gm/Id 10 and VDS = VDD, its width giving about the matched 25 mS: an ideal Ls resonating with the table's Cgs at 4.05 GHz,
    the gate held by a source, the drain by a noiseless 100-ohm load to VDD; the source resistor at 290 K. The
    predicted F (table gamma and gm) against .noise through hayfet.measure.nf, within 0.5 dB (SKY130's flicker
    noise, which the table's gamma leaves out, is about a tenth of the thermal noise at 4 GHz)."""
    kit = kits.load(kit_name)
    rows = tables.read_table(ROOT / "characterisation" / f"{kit.NAME}_nmos.csv")
    d = tables.at_gm_id(rows, "tt", kit.VDD_V, 10.0)
    finger_w_um = 4.0
    fingers = max(1, round(0.025 / (d["gm_s_per_um"] * finger_w_um)))
    w_um = fingers * finger_w_um
    gm = d["gm_s_per_um"] * w_um
    c_s = d["cgs_f_per_um"] * w_um
    w0 = 2 * math.pi * design.F_CENTRE_HZ
    ls = 1 / (w0 ** 2 * c_s)
    line = kit.mos_line("1", "d", "g", "s", "0", "nmos", finger_w_um, kit.L_MIN_UM["nmos"], fingers)
    line = line if line[0] in "Xx" else "X" + line
    corner = next(c for c in sweep.corners(kit) if c["name"] == "tt")
    m = sweep.model(kit)
    deck = [f"* bare common-gate stage: noise factor at {design.F_CENTRE_HZ:g} Hz",
            f".lib {m['lib']} {m['section']['tt']}", f".temp {corner['temp_c']:g}",
            line, f"Vg g 0 {d['vgs_v']:g}", f"Ls s 0 {ls:.6g}", "Vdd vdd 0 dc {0}".format(kit.VDD_V),
            "Rload vdd d 100 noisy=0", "Cout d out 1", "Rout out 0 1meg noisy=0",
            "Vsrc src 0 dc 0 ac 1", "Csrc src in 1", "Rsrc in s 50",
            ".control", "op", "let dtemp_src = 16.85 - @rsrc[temp]", "alter rsrc dtemp = dtemp_src",
            f"noise v(out) vsrc lin 1 {design.F_CENTRE_HZ:g} {design.F_CENTRE_HZ:g} 1", "set wr_vecnames",
            f"wrdata {tmp_path}/noise.txt onoise_spectrum inoise_spectrum onoise_rsrc", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(sweep.init_text(kit))
    (tmp_path / "cg.spice").write_text("\n".join(deck) + "\n")
    sweep.run_ngspice(kit, str(tmp_path), "cg")
    measured_db = nf.figures(str(tmp_path / "noise.txt"))["nf_centre_db"]
    go = d["gds_s_per_um"] * fingers * finger_w_um
    predicted_db = 10 * math.log10(sizing.cg_noise_factor(d["gamma"], gm, 50.0, 0j, go))
    assert measured_db == pytest.approx(predicted_db, abs=0.5), (measured_db, predicted_db)
