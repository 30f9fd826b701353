import argparse
import math
import os
import sys
import warnings

import numpy as np
import skrf

from hayfet.measure.sp import MeasureError, default_path

F_START_HZ = 0.1e9
F_STOP_HZ = 20e9
# An end counts as reached within 1 ppm, as the bench's dec 2136 grid stops 0.08 ppm short of 20 GHz.
EDGE_REL = 1e-6
# A Q = 15 resonance is 6.7 % wide at its half-power points; 1 % steps put several points across it.
STEP_MAX = 0.01
Z0_OHM = 50.0
STEM = "stab"
DECIMALS = 6


def read_touchstone(path):
    """(frequencies in Hz, S as an array of 2 x 2 matrices) of a two-port Touchstone file, 50-ohm ports."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the deck must write it")
    with open(path, errors="replace") as f:
        text = f.read()
    if not any(line.lstrip().startswith("#") for line in text.splitlines()):
        # without one, Touchstone's defaults (GHz, magnitude and angle) would be read into it
        raise MeasureError(f"{path}: no option line ('# Hz S RI R 50')")

    # scikit-rf raises ValueError, IndexError and others on a malformed file
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None

    if network.nports < 2:
        raise MeasureError(f"{path}: a {network.nports}-port, where K needs a two-port")
    if network.nports > 2:
        raise MeasureError(f"{path}: a {network.nports}-port, where K is defined for a two-port only")
    freqs = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if len(freqs) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points ({len(freqs)})")
    if not np.all(np.isfinite(freqs)):
        raise MeasureError(f"{path}: NaN or infinity among the frequencies")
    bad = ~np.all(np.isfinite(s), axis=(1, 2))
    if bad.any():
        raise MeasureError(f"{path}: NaN or infinity in S at {freqs[bad][0] / 1e9:.7g} GHz")
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, Z0_OHM, rtol=0, atol=1e-9):
        odd = z0.flat[int(np.argmax(np.abs(z0.ravel() - Z0_OHM)))]
        raise MeasureError(f"{path}: reference impedance {odd.real:g} ohm, not {Z0_OHM:g} ohm")
    return freqs, s


def span(freqs, path):
    """Indices of the points from 0.1 to 20 GHz, refused unless both ends are on the grid and no step exceeds 1 %."""
    rising = np.diff(freqs) > 0
    if not rising.all():
        k = int(np.argmin(rising))
        raise MeasureError(f"{path}: frequency {freqs[k + 1]:.7g} Hz does not rise")
    for edge in (F_START_HZ, F_STOP_HZ):
        if not np.any(np.abs(freqs / edge - 1) <= EDGE_REL):
            raise MeasureError(f"{path}: no point at {edge / 1e9:g} GHz (the grid runs {freqs[0] / 1e9:.7g} to "
                               f"{freqs[-1] / 1e9:.7g} GHz); the span must reach 0.1 and 20 GHz")
    inside = np.flatnonzero((freqs >= F_START_HZ * (1 - EDGE_REL)) & (freqs <= F_STOP_HZ * (1 + EDGE_REL)))
    steps = freqs[inside[1:]] / freqs[inside[:-1]] - 1
    k = int(np.argmax(steps))
    if steps[k] > STEP_MAX:
        raise MeasureError(f"{path}: a step of {100 * steps[k]:.4g} % from {freqs[inside[k]] / 1e9:.7g} GHz, "
                           f"over {100 * STEP_MAX:g} %")
    return inside, float(steps[k])


def stability(freqs, s, path):
    """K (scikit-rf), abs(det S) and the Edwards-Sinsky mu at every point."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=Z0_OHM)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.asarray(network.stability, dtype=float)
    bad = ~np.isfinite(k)
    if bad.any():
        raise MeasureError(f"{path}: S12 S21 is zero at {freqs[bad][0] / 1e9:.7g} GHz, so K is undefined there")

    # scikit-rf has no helper for either
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    det = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - det * np.conj(s11)) + np.abs(s12 * s21))
    return k, np.abs(det), mu


def figures(path):
    """{'k_min', 'delta_max', 'mu_min'}, each with the frequency where it falls, over 0.1 to 20 GHz."""
    freqs, s = read_touchstone(path)
    inside, step = span(freqs, path)
    freqs, s = freqs[inside], s[inside]
    k, delta, mu = stability(freqs, s, path)
    least_k, greatest_delta, least_mu = int(np.argmin(k)), int(np.argmax(delta)), int(np.argmin(mu))
    return {"k_min": float(k[least_k]), "k_min_f_hz": float(freqs[least_k]),
            "delta_max": float(delta[greatest_delta]), "delta_max_f_hz": float(freqs[greatest_delta]),
            "mu_min": float(mu[least_mu]), "mu_min_f_hz": float(freqs[least_mu]),
            "points": len(freqs), "step_max": step}


def rounded(value, toward):
    """value to 6 decimals, rounded toward the failing side so that a figure just past its limit never reads on it."""
    scaled = value * 10 ** DECIMALS
    # within a millionth of the last digit is float noise: 3.4 computed as 3.3999999999999995 reads 3.4
    if abs(scaled - round(scaled)) < 1e-6:
        scaled = round(scaled)
    scaled = math.floor(scaled) if toward == "down" else math.ceil(scaled)
    text = f"{scaled / 10 ** DECIMALS:.{DECIMALS}f}"
    return text.replace("-0.000000", "0.000000")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hayfet.measure.rollett",
                                     description="Rollett K, abs(det S) and mu of a two-port, 0.1 to 20 GHz.")
    parser.add_argument("file", nargs="?", help=f"the Touchstone file; default $SIGNOFF_DIR/{STEM}SUFFIX.s2p")
    parser.add_argument("--suffix", default="", help="appended to the file's stem and to every figure's name")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        path = args.file or default_path(f"{STEM}{args.suffix}.s2p")
        found = figures(path)
    except MeasureError as error:
        print(f"hayfet.measure.rollett: {error}", file=sys.stderr)
        return 1

    print(f"{STEM}{args.suffix}: {found['points']} points from 0.1 to 20 GHz, steps up to "
          f"{100 * found['step_max']:.3g} %", file=sys.stderr)
    # the frequencies in GHz, which no row judges
    for name, toward in (("k_min", "down"), ("delta_max", "up"), ("mu_min", "down")):
        print(f"{name}{args.suffix} = {rounded(found[name], toward)}")
        print(f"{name}{args.suffix}_f_ghz = {found[name + '_f_hz'] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
