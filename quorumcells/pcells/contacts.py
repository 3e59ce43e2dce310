"""Poly contact and li1-met1 contact stack.

poly_contact(x, y, orient): licon1 on a poly pad, an li1 pad over it and npc
around it, centred at (x, y). The pads are long along `orient` (default
"h", along x): licon.8a (0.08) and li.5 (0.08) at the two ends, licon.8
(0.05) and no li1 enclosure on the long sides.

        +-----------+  poly 0.33 x 0.27
        |+---------+|  li1  0.33 x 0.17
        ||   [ ]   ||  licon1 0.17
        |+---------+|
        +-----------+

mcon_stack(x, y, orient): mcon on an li1 square (enclosure 0, ct.4) under a
met1 pad, 0.03 on two sides (m1.4) and 0.06 on the other two (m1.5), long
along `orient` ("h" or "v"); with min_area (the default, for a pad standing
alone) lengthened to m1.6's area. The stick compiler joins its pads to wires
and asks min_area=False.
"""
from __future__ import annotations

import math

from .. import config
from .shapes import PCellError, Shapes


# cuts each PCell here draws: poly_contact one licon1 (its pad is one licon
# wide, licon.8/licon.8a), mcon_stack one mcon
POLY_CONTACT_LICONS = 1
MCON_STACK_MCONS = 1


def poly_contact(x: float = 0.0, y: float = 0.0, orient: str = "h", npc: bool = True) -> Shapes:
    """Poly contact centred at (x, y), long along `orient` ("h": x, "v": y)."""
    if orient not in ("h", "v"):
        raise PCellError(f"orient {orient!r}: 'h' or 'v'")
    r = config.rule
    s = Shapes()
    h = r("licon_size") / 2
    s.add("licon1", x - h, y - h, x + h, y + h)
    long_p, short_p = h + r("poly_encl_licon_one"), h + r("poly_encl_licon")
    long_l, short_l = h + r("li1_encl_licon_one"), r("li1_width") / 2
    px, py = (long_p, short_p) if orient == "h" else (short_p, long_p)
    lx, ly = (long_l, short_l) if orient == "h" else (short_l, long_l)
    s.add("poly", x - px, y - py, x + px, y + py)
    s.add("li1", x - lx, y - ly, x + lx, y + ly)
    if npc:
        n = h + r("npc_encl_poly_licon")
        s.add("npc", x - n, y - n, x + n, y + n)
    s.meta.update(poly=(x - px, y - py, x + px, y + py), li1=(x - lx, y - ly, x + lx, y + ly))
    return s


def mcon_stack(x: float = 0.0, y: float = 0.0, orient: str = "h", min_area: bool = True) -> Shapes:
    if orient not in ("h", "v"):
        raise PCellError(f"orient {orient!r}: 'h' or 'v'")
    r = config.rule
    s = Shapes()
    h = r("mcon_size") / 2
    s.add("mcon", x - h, y - h, x + h, y + h)
    s.add("li1", x - h, y - h, x + h, y + h)
    a, b = h + r("met1_encl_mcon_one"), h + r("met1_encl_mcon")
    if min_area:
        # a pad standing alone meets m1.6 by itself: lengthen it along `orient`
        need = r("met1_min_area") / (2 * b) / 2
        a = max(a, math.ceil(need / config.tech()["grid_um"] - 1e-9) * config.tech()["grid_um"])
    ex, ey = (a, b) if orient == "h" else (b, a)
    s.add("met1", x - ex, y - ey, x + ex, y + ey)
    s.meta.update(met1=(x - ex, y - ey, x + ex, y + ey))
    return s
