import math
import os


class MeasureError(Exception):
    pass


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path, scale):
    """(names, rows) of an ngspice wrdata file written under wr_vecnames, names in lower case.

    Every row is a list of finite floats, one per name; the columns headed `scale` (one, or one before each vector
    without wr_singlescale) must be first and agree on every row."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the deck must write it with wrdata")
    with open(path) as f:
        lines = [(n, line.split()) for n, line in enumerate(f, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header_line, header = lines[0]
    if any(is_number(word) for word in header):
        raise MeasureError(f"{path}:{header_line}: no header of vector names; `set wr_vecnames` before wrdata")
    names = [word.lower() for word in header]
    if names[0] != scale:
        raise MeasureError(f"{path}:{header_line}: the first column is {header[0]!r}, not {scale}")
    scales = [k for k, name in enumerate(names) if name == scale]

    rows = []
    for n, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{n}: {len(words)} numbers where the header names {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{n}: NaN or infinity in {' '.join(words)!r}")
        if any(values[k] != values[0] for k in scales[1:]):
            raise MeasureError(f"{path}:{n}: the {scale} columns differ")
        rows.append((n, values))
    if not rows:
        raise MeasureError(f"{path}: a header and no data")
    return names, header_line, rows


def real_vectors(path, names, header_line, scale):
    """name -> column index of each vector but the scale; a name written twice fails."""
    vectors = {}
    for k, name in enumerate(names):
        if name == scale:
            continue
        if name in vectors:
            raise MeasureError(f"{path}:{header_line}: vector {name} written twice")
        vectors[name] = k
    return vectors
