"""The LNA's noise figure at the band centre, from an ngspice .noise run: the noise bench's post script.

    python3 -m hayfet.measure.nf [FILE]        FILE defaults to $SIGNOFF_DIR/noise.txt

| figure       | condition                                                                          | unit |
|--------------|------------------------------------------------------------------------------------|------|
| nf_centre_db | 10 log10 F at 4.05 GHz; 50-ohm source at 290 K, the rest at the corner's temperature | dB   |

F = total output noise over the source resistor's share of it, both from ngspice's noise1 plot, with the source
resistor held at 290 K and everything else at the corner's temperature (the design review, DR-6). The share is
ngspice's own per-element contribution onoise_rsrc (the summary that `noise ... 1` writes).

The deck's lines (the source resistor named Rsrc, 50 ohm; the 50-ohm load noiseless, as F leaves out the load's noise):

    Vsrc src 0 dc 0 ac 1
    Rsrc src in 50
    Rload out 0 50 noisy=0
    .control
    op
    let dtemp_src = 16.85 - @rsrc[temp]
    alter rsrc dtemp = dtemp_src
    noise v(out) vsrc lin 1 4.05g 4.05g 1
    set wr_vecnames
    wrdata noise.txt onoise_spectrum inoise_spectrum onoise_rsrc
    .endc

Why dtemp and not temp: ngspice 45's resistor noise takes an instance `temp=` plus the nominal temperature in
Celsius, so `temp=16.85` makes the source 317.0 K at every corner; `dtemp` is added to the circuit's temperature as
it should be. `op` must come first: before it, @rsrc[temp] reads -273.15.

A second method guards the share: the source's noise temperature is onoise_rsrc^2 / (4 k 50 ohm |H|^2), with
|H| = onoise_spectrum / inoise_spectrum, the gain from the source's EMF to the output. It must read 290 K within
1 K (0.015 dB at most), which catches a source left at the corner's temperature (DR-6's failing case), the temp=
offset above, alter before op, and V^2/Hz vectors (sqrnoise). It fails, exiting 1 with the reason, on a missing or
garbled file, a NaN, no point at 4.05 GHz, a missing column, a zero source share, a source not at 290 K, or
F below 1.

noise.txt is written into ngspice's working folder, the run's own, which signoff gives the post script as
$SIGNOFF_DIR (signoff does not pass $SIGNOFF_DIR to ngspice: a deck naming it is voided).
"""

import math
import sys

from hayfet.measure.sp import EDGE_REL, MeasureError, default_path, number, read_wrdata

F_CENTRE_HZ = 4.05e9
T0_K = 290.0
R_SOURCE_OHM = 50.0
BOLTZMANN_J_K = 1.380649e-23
SOURCE_T_TOL_K = 1.0
# F below 1 by more than wrdata's 9 digits can explain is negative noise (see signoff's trap), not a figure.
F_FLOOR = 1 - 1e-6
COLUMNS = ("onoise_spectrum", "inoise_spectrum", "onoise_rsrc")


def figures(path):
    """{'nf_centre_db', 'f', 'source_t_k', 'gain'} at 4.05 GHz."""
    freqs, columns = read_wrdata(path)
    for name in COLUMNS:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}; the deck must write it with wrdata")
        if isinstance(columns[name][0], complex):
            raise MeasureError(f"{path}: {name} is complex; the noise1 plot's vectors are real")
    at = [i for i, f in enumerate(freqs) if abs(f / F_CENTRE_HZ - 1) <= EDGE_REL]
    if not at:
        raise MeasureError(f"{path}: no point at {F_CENTRE_HZ / 1e9:g} GHz")
    i = at[0]
    total_v = columns["onoise_spectrum"][i]
    input_v = columns["inoise_spectrum"][i]
    share_v = columns["onoise_rsrc"][i]
    if share_v == 0:
        raise MeasureError(f"{path}: the source resistor's share of the output noise is zero (noisy=0 on Rsrc?)")
    if total_v <= 0 or input_v <= 0:
        raise MeasureError(f"{path}: output noise {total_v:g}, input-referred {input_v:g}: both must be positive")
    gain = total_v / input_v
    source_t_k = share_v ** 2 / (4 * BOLTZMANN_J_K * R_SOURCE_OHM * gain ** 2)
    if abs(source_t_k - T0_K) > SOURCE_T_TOL_K:
        raise MeasureError(f"{path}: the source resistor's noise reads {source_t_k:.2f} K, not {T0_K:g} K: hold Rsrc "
                           f"(50 ohm) at 290 K by dtemp after op, as this module's text shows; leave sqrnoise unset")
    f = total_v ** 2 / share_v ** 2
    if f < F_FLOOR:
        raise MeasureError(f"{path}: F = {f:.6g} is below 1: the total output noise is less than the source's share")
    return {"nf_centre_db": 10 * math.log10(f), "f": f, "source_t_k": source_t_k, "gain": gain}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        path = args[0] if args else default_path("noise.txt")
        found = figures(path)
    except MeasureError as error:
        print(f"hayfet.measure.nf: {error}", file=sys.stderr)
        return 1
    # For the run's log; no "name = number" here, so signoff judges only nf_centre_db.
    print(f"nf: at 4.05 GHz the source resistor's noise reads {found['source_t_k']:.2f} K, "
          f"gain from the source EMF {found['gain']:.5g}", file=sys.stderr)
    print(f"nf_centre_db = {number(found['nf_centre_db'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
