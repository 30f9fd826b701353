import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "characterisation"))
import tables  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
SUPPLY_SCALE = {"tt": 1.0, "ss_hot": 0.9, "ff_cold": 1.1}
# drain voltages of the tables, as fractions of the corner's supply
VDS_SHARE = {"half": 0.5, "bias": 0.7, "vdd": 1.0}
GM_ID_SPAN = (5.0, 19.5)


class SizingError(RuntimeError):
    """A design that the kit's devices cannot meet as described, or a table that is missing."""


_TABLES = {}


def table(kit, kind):
    path = os.path.join(ROOT, "characterisation", f"{kit.NAME}_{kind}.csv")
    if path not in _TABLES:
        _TABLES[path] = tables.read_table(path)
    return _TABLES[path]


def corner_vdd(kit, corner):
    return SUPPLY_SCALE[corner] * kit.VDD_V


_LOOKUPS = {}


def device(kit, kind, corner, vds, gm_id, vsb_v=0.0):
    """Per-um figures of a device at an inversion level from its table. vds is a key of VDS_SHARE or a voltage,
    which is interpolated linearly between the table's two nearest drain voltages."""
    key = (kit.NAME, kind, corner, vds, round(gm_id, 9), round(vsb_v, 9))
    if key in _LOOKUPS:
        return _LOOKUPS[key]
    vdd = corner_vdd(kit, corner)
    if isinstance(vds, str):
        point = tables.at_gm_id(table(kit, kind), corner, round(VDS_SHARE[vds] * vdd, 6), gm_id, vsb_v)
    else:
        points = sorted(round(share * vdd, 6) for share in VDS_SHARE.values())
        vds_v = min(max(vds, points[0]), points[-1])
        low = max(p for p in points if p <= vds_v)
        high = min(p for p in points if p >= vds_v)
        a = tables.at_gm_id(table(kit, kind), corner, low, gm_id, vsb_v)
        if high == low:
            point = a
        else:
            b = tables.at_gm_id(table(kit, kind), corner, high, gm_id, vsb_v)
            share = (vds_v - low) / (high - low)
            point = {k: (a[k] + share * (b[k] - a[k]) if isinstance(a[k], float) else a[k]) for k in a}
    _LOOKUPS[key] = point
    return point


def device_holding(kit, kind, corner, vds, key, value, vsb_v=0.0):
    """The device at the corner where figure `key` (per um, or vgs_v) equals value, by bisection on gm/Id."""
    lo, hi = GM_ID_SPAN
    f_lo = device(kit, kind, corner, vds, lo, vsb_v)[key] - value
    f_hi = device(kit, kind, corner, vds, hi, vsb_v)[key] - value
    if f_lo * f_hi > 0:
        raise SizingError(f"{kit.NAME} {kind} at {corner}: {key} {value:.4g} lies outside gm/Id "
                          f"{lo:g} to {hi:g} (VSB {vsb_v:.3g} V)")
    for _ in range(40):
        mid = (lo + hi) / 2
        f_mid = device(kit, kind, corner, vds, mid, vsb_v)[key] - value
        if (f_mid > 0) == (f_lo > 0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
    return device(kit, kind, corner, vds, (lo + hi) / 2, vsb_v)
