"""Substrate tap (ptap: p+ tap in p-substrate) and well tap (ntap: n+ tap in
n-well): a tap diffusion one licon wide, licons along y under an li1 strap.

    tap("ptap", x, y1, y2)

The tap is 0.17 um wide (the licon; no enclosure across it) and runs from y1
to y2; licon.7 asks 0.12 enclosure in one direction, given along y. With
implants=True it also gets its implant (0.125, nsd.5a) and, for an ntap, its
n-well (0.18, diff/tap.10).
"""
from __future__ import annotations

import math

from .. import config
from .shapes import PCellError, Shapes, snap


def tap_licons(y1: float, y2: float) -> int:
    """How many licons tap() draws along a tap from y1 to y2: as many as fit
    at licon.2 spacing inside licon.7's enclosure (at least one)."""
    r = config.rule
    size, space, encl = r("licon_size"), r("licon_spacing"), r("tap_encl_licon_one")
    return max(1, int(math.floor((y2 - y1 - 2 * encl - size) / (size + space) + 1e-9)) + 1)


def tap(kind: str = "ptap", x: float = 0.0, y1: float = 0.0, y2: float = 0.41,
        implants: bool = False) -> Shapes:
    if kind not in ("ptap", "ntap"):
        raise PCellError(f"kind {kind!r}: 'ptap' or 'ntap'")
    r = config.rule
    size, space, encl = r("licon_size"), r("licon_spacing"), r("tap_encl_licon_one")
    h = y2 - y1
    if h < size + 2 * encl - 1e-9:
        raise PCellError(f"tap height {h:.3f} < {size + 2 * encl:.3f} (licon.7)")
    if size * h < r("tap_min_area") - 1e-9:
        raise PCellError(f"tap area {size * h:.5f} < {r('tap_min_area')} um^2 (nsd.10b, psd.10b)")
    n = tap_licons(y1, y2)
    span = (n - 1) * (size + space)
    c0 = y1 + h / 2 - span / 2
    s = Shapes()
    hx = size / 2
    s.add("tap", x - hx, y1, x + hx, y2)
    for k in range(n):
        yc = c0 + k * (size + space)
        s.add("licon1", x - hx, yc - size / 2, x + hx, yc + size / 2)
    li_lo = c0 - size / 2 - r("li1_encl_licon_one")
    li_hi = c0 + span + size / 2 + r("li1_encl_licon_one")
    s.add("li1", x - r("li1_width") / 2, li_lo, x + r("li1_width") / 2, li_hi)
    if implants:
        e = r("implant_encl_diff")
        s.add("psdm" if kind == "ptap" else "nsdm", x - hx - e, y1 - e, x + hx + e, y2 + e)
        if kind == "ntap":
            nw = r("nwell_encl_ntap")
            s.add_min("nwell", x - hx - nw, y1 - nw, x + hx + nw, y2 + nw, r("nwell_width"))
    s.meta.update(kind=kind, li1=(snap(x - r("li1_width") / 2), snap(li_lo),
                                  snap(x + r("li1_width") / 2), snap(li_hi)), licons=n)
    return s
