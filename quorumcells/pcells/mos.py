"""Fingered MOS devices with shared diffusion.

    mos_strip("nfet", w=0.42, l=0.15, pattern="c|c|c")

A strip is one diffusion rectangle along x, with columns at `pitch` um:
    c   contacted diffusion: licons stacked along W under one li1 strap
    |   gate: poly across the diffusion, poly.8 endcap above and below
    -   diffusion with no contact (a node inside a series stack)
The pattern starts and ends with `c`. Column i sits at x0 + i * pitch; the
diffusion's lower edge is at y0, its upper edge at y0 + w.

          c   |   c   |   c
        +-----#-------#-----+  <- y0 + w
        | [] # | [] # | [] |     [] licon1 under an li1 strap
        +-----#-------#-----+  <- y0
              ^ poly, l wide

Devices (quorumcells library specification, §2): nfet = nfet_01v8_lvt,
L = 0.15; pfet = pfet_01v8, L = 0.15; W >= 0.42 per finger (diff/tap.2 for
the lvt devices; the models have no nfet bin below 0.42).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import partial

from .. import config
from .shapes import PCellError, Shapes, on_grid, snap

KINDS = ("nfet", "pfet")


@dataclass(frozen=True)
class MosStrip:
    kind: str
    w: float
    l: float
    pattern: str
    pitch: float = 0.23

    def check(self) -> None:
        r = config.rule
        dev = config.spec()["devices"]
        if self.kind not in KINDS:
            raise PCellError(f"unknown device kind {self.kind!r}; one of {KINDS}")
        if not (on_grid(self.w) and on_grid(self.l) and on_grid(self.pitch)):
            raise PCellError(f"w, l and pitch must be on the {config.tech()['grid_um']} um grid")
        wmin = max(dev[self.kind]["w_min_um"], r("fet_width_lvt"))
        if self.w < wmin - 1e-9:
            raise PCellError(f"{self.kind} w={self.w} < {wmin} um (diff/tap.2, spec §2)")
        if abs(self.l - dev[self.kind]["l_um"]) > 1e-9:
            raise PCellError(f"{self.kind} l={self.l} must be {dev[self.kind]['l_um']} um (spec §2)")
        p = self.pattern
        if not p or set(p) - set("c|-"):
            raise PCellError(f"pattern {p!r}: only c, | and - are allowed")
        if p[0] != "c" or p[-1] != "c":
            raise PCellError(f"pattern {p!r} must start and end with a contact 'c'")
        if "|" not in p:
            raise PCellError(f"pattern {p!r} has no gate")
        gap = self.pitch - r("licon_size") / 2 - self.l / 2
        if "c|" in p or "|c" in p:
            if gap < r("licon_to_gate") - 1e-9:
                raise PCellError(f"contact to gate {gap:.3f} < {r('licon_to_gate')} (licon.11)")
        for i in range(len(p) - 1):
            a, b = p[i], p[i + 1]
            if a == "|" and b == "|":
                raise PCellError(f"pattern {p!r}: adjacent gates {self.pitch - self.l:.3f} apart (poly.2)")
            if a == "c" and b == "c":
                raise PCellError(f"pattern {p!r}: adjacent contacts (licon.2)")

    @property
    def gates(self) -> list[int]:
        return [i for i, s in enumerate(self.pattern) if s == "|"]

    @property
    def contacts(self) -> list[int]:
        return [i for i, s in enumerate(self.pattern) if s == "c"]


def licon_rows(w: float) -> list[float]:
    """Centres (from the diffusion's lower edge) of the licons along W:
    licon.1 size, licon.2 spacing, licon.5c 0.06 enclosure along W."""
    r = config.rule
    size, space, encl = r("licon_size"), r("licon_spacing"), r("diff_encl_licon_one")
    n = max(1, int(math.floor((w - 2 * encl - size) / (size + space) + 1e-9)) + 1)
    span = (n - 1) * (size + space)
    y0 = w / 2 - span / 2
    return [snap(y0 + k * (size + space)) for k in range(n)]


def licons_per_contact(w: float) -> int:
    """How many licons mos_strip draws in each contacted column ('c') of a
    strip of width w."""
    return len(licon_rows(w))


def mos_strip(kind: str, w: float, l: float, pattern: str, x0: float = 0.0,
              y0: float = 0.0, pitch: float = 0.23, implants: bool = False) -> Shapes:
    """Draw a strip; see the module docstring. With implants=True the device
    also gets its own implant (nsd.5a/psd.5a), lvtn (nfet) or n-well
    (pfet, diff/tap.8), for use outside a cell template."""
    m = MosStrip(kind, w, l, pattern, pitch)
    m.check()
    r = config.rule
    s = Shapes()
    half = r("licon_size") / 2
    end = half + r("diff_encl_licon")
    xs = [x0 + i * pitch for i in range(len(pattern))]
    dx1, dx2 = xs[0] - end, xs[-1] + end
    s.add("diff", dx1, y0, dx2, y0 + w)
    rows = licon_rows(w)
    li_lo = y0 + rows[0] - half - r("li1_encl_licon_one")
    li_hi = y0 + rows[-1] + half + r("li1_encl_licon_one")
    contact_li = {}
    for i in m.contacts:
        for yc in rows:
            s.add("licon1", xs[i] - half, y0 + yc - half, xs[i] + half, y0 + yc + half)
        s.add("li1", xs[i] - r("li1_width") / 2, li_lo, xs[i] + r("li1_width") / 2, li_hi)
        contact_li[i] = (snap(xs[i] - r("li1_width") / 2), snap(li_lo),
                         snap(xs[i] + r("li1_width") / 2), snap(li_hi))
    cap = r("poly_endcap")
    gate_poly = {}
    for i in m.gates:
        s.add("poly", xs[i] - l / 2, y0 - cap, xs[i] + l / 2, y0 + w + cap)
        gate_poly[i] = (snap(xs[i] - l / 2), snap(y0 - cap), snap(xs[i] + l / 2), snap(y0 + w + cap))
    if implants:
        e = r("implant_encl_diff")
        s.add("nsdm" if kind == "nfet" else "psdm", dx1 - e, y0 - e, dx2 + e, y0 + w + e)
        if kind == "nfet":
            s.add("lvtn", dx1 - e, y0 - cap - e, dx2 + e, y0 + w + cap + e)
        else:
            n = r("nwell_encl_pdiff")
            s.add_min("nwell", dx1 - n, y0 - n, dx2 + n, y0 + w + n, r("nwell_width"))
    s.meta.update(kind=kind, w=w, l=l, nf=len(m.gates), pattern=pattern,
                  model=config.spec()["devices"][kind]["model"],
                  diff=(snap(dx1), snap(y0), snap(dx2), snap(y0 + w)),
                  contact_li=contact_li, gate_poly=gate_poly, licon_rows=rows)
    return s


def _fingered(kind: str, w: float = 0.42, l: float = 0.15, nf: int = 1, **kw) -> Shapes:
    """A device of nf fingers, every source and drain contacted: c|c|c..."""
    if nf < 1:
        raise PCellError(f"nf={nf} < 1")
    return mos_strip(kind, w, l, "c|" * nf + "c", **kw)


nfet = partial(_fingered, "nfet")
nfet.__doc__ = "nfet_01v8_lvt, nf fingers with shared diffusion (defaults: the smallest legal device)."
pfet = partial(_fingered, "pfet")
pfet.__doc__ = "pfet_01v8, nf fingers with shared diffusion (defaults: the smallest legal device)."
