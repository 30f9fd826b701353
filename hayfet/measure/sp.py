"""The LNA's S-parameter figures over its band, from an ngspice .sp run: the sp bench's post script.

    python3 -m hayfet.measure.sp [FILE]        FILE defaults to $SIGNOFF_DIR/sp.txt

| figure        | condition                                             | unit |
|---------------|-------------------------------------------------------|------|
| s21_min_db    | least 20 log10 abs(S21), 3.1 to 5 GHz                 | dB   |
| s11_max_db    | greatest 20 log10 abs(S11), 3.1 to 5 GHz              | dB   |
| s21_ripple_db | greatest minus least 20 log10 abs(S21), 3.1 to 5 GHz  | dB   |

The deck's lines (two 50-ohm ports; the grid must hold both band edges, so a linear sweep from edge to edge):

    Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
    Vport2 out 0 dc 0 ac 1 portnum 2 z0 50
    .control
    sp lin 39 3.1g 5g
    set wr_vecnames
    wrdata sp.txt s_1_1 s_2_1
    .endc

sp.txt is written into ngspice's working folder, the run's own, which signoff gives the post script as
$SIGNOFF_DIR (signoff does not pass $SIGNOFF_DIR to ngspice: a deck naming it is voided).

ngspice 45's wrdata writes a complex vector as two columns, real then imaginary, both headed by the vector's name;
without wr_singlescale each vector is preceded by its own frequency column. Both forms are read. The header
(wr_vecnames) is required: columns are taken by name, never by position, so S11 and S21 cannot be swapped.
Points outside 3.1 to 5 GHz are allowed and not used. It fails, exiting 1 with the reason, on a missing file, no
header, a garbled or short line, a NaN or infinity, frequencies not rising, differing frequency columns, a band
edge off the grid, fewer than 20 points in the band, or a zero abs(S21) or abs(S11).
"""

import math
import os
import sys

from hayfet.measure import wrdata
from hayfet.measure.wrdata import MeasureError

F_LOW_HZ = 3.1e9
F_HIGH_HZ = 5.0e9
MIN_POINTS = 20
# A band edge counts as on the grid within 1 ppm: wrdata prints 9 digits, and 4.99 GHz is 2000 ppm off.
EDGE_REL = 1e-6
SCALE = "frequency"


def read_wrdata(path):
    """Columns of an ngspice wrdata file written under wr_vecnames: (frequencies, {name: values}).

    A name heading two neighbouring columns is a complex vector (real, imaginary); a name heading one is real.
    """
    names, header_line, rows = wrdata.read(path, SCALE)
    vectors, i = {}, 0
    while i < len(names):
        name = names[i]
        if name == SCALE:
            i += 1
            continue
        if name in vectors:
            raise MeasureError(f"{path}:{header_line}: vector {name} written twice")
        width = 2 if i + 1 < len(names) and names[i + 1] == name else 1
        vectors[name] = (i, width)
        i += width
    freqs, columns = [], {name: [] for name in vectors}
    for n, values in rows:
        f_hz = values[0]
        if freqs and f_hz <= freqs[-1]:
            raise MeasureError(f"{path}:{n}: frequency {f_hz:g} Hz does not rise")
        freqs.append(f_hz)
        for name, (k, width) in vectors.items():
            columns[name].append(complex(values[k], values[k + 1]) if width == 2 else values[k])
    return freqs, columns


def complex_column(columns, name, path):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name}; the deck must write it with wrdata")
    values = columns[name]
    if not isinstance(values[0], complex):
        raise MeasureError(f"{path}: {name} has one column; write the complex vector, not its magnitude")
    return values


def on_grid(freqs, f_hz):
    return any(abs(f / f_hz - 1) <= EDGE_REL for f in freqs)


def band(freqs, path):
    """Indices of the points from 3.1 to 5 GHz, both edges on the grid and at least 20 points."""
    for edge in (F_LOW_HZ, F_HIGH_HZ):
        if not on_grid(freqs, edge):
            raise MeasureError(f"{path}: no point at {edge / 1e9:g} GHz (the grid runs {freqs[0] / 1e9:.6g} to "
                               f"{freqs[-1] / 1e9:.6g} GHz); the band's edges must be on the grid")
    inside = [i for i, f in enumerate(freqs) if F_LOW_HZ * (1 - EDGE_REL) <= f <= F_HIGH_HZ * (1 + EDGE_REL)]
    if len(inside) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(inside)} points from 3.1 to 5 GHz, fewer than {MIN_POINTS}")
    return inside


def magnitude_db(value, name, f_hz, path):
    if value == 0:
        raise MeasureError(f"{path}: abs({name}) is zero at {f_hz / 1e9:g} GHz")
    return 20 * math.log10(abs(value))


def figures(path):
    """{'s21_min_db', 's11_max_db', 's21_ripple_db'} and the frequencies where they fall."""
    freqs, columns = read_wrdata(path)
    s11 = complex_column(columns, "s_1_1", path)
    s21 = complex_column(columns, "s_2_1", path)
    inside = band(freqs, path)
    s21_db = [(magnitude_db(s21[i], "S21", freqs[i], path), freqs[i]) for i in inside]
    s11_db = [(magnitude_db(s11[i], "S11", freqs[i], path), freqs[i]) for i in inside]
    s21_min = min(s21_db)
    s21_max = max(s21_db)
    s11_max = max(s11_db)
    return {"s21_min_db": s21_min[0], "s21_min_f_hz": s21_min[1],
            "s11_max_db": s11_max[0], "s11_max_f_hz": s11_max[1],
            "s21_ripple_db": s21_max[0] - s21_min[0], "s21_max_f_hz": s21_max[1], "points": len(inside)}


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def default_path(name):
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise MeasureError(f"no FILE given and SIGNOFF_DIR is not set: give the path of {name}")
    return os.path.join(work, name)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        path = args[0] if args else default_path("sp.txt")
        found = figures(path)
    except MeasureError as error:
        print(f"hayfet.measure.sp: {error}", file=sys.stderr)
        return 1
    # Where the figures fall, for the run's log; no "name = number" here, so signoff judges only the figures below.
    print(f"sp: {found['points']} points from 3.1 to 5 GHz; least S21 at {found['s21_min_f_hz'] / 1e9:g} GHz, "
          f"greatest S21 at {found['s21_max_f_hz'] / 1e9:g} GHz, greatest S11 at {found['s11_max_f_hz'] / 1e9:g} GHz",
          file=sys.stderr)
    print(f"s21_min_db = {number(found['s21_min_db'])}")
    print(f"s11_max_db = {number(found['s11_max_db'])}")
    print(f"s21_ripple_db = {number(found['s21_ripple_db'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
