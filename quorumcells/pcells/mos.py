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
the lvt devices; the models have no nfet bin below 0.42); pfet_lvt =
pfet_01v8_lvt, by exception, L >= 0.35 (poly.1b; the models have no bin
below it).

Gates of one strip may differ (`gates`: one (kind, L) per gate, in pattern
order): a p-strip can hold pfet and pfet_lvt gates on one diffusion. Each
gate's poly is its own L wide. The checks take every pair of columns:
contact to gate at least licon.11 (0.055, Magic's value for lvt and
ordinary devices), gate to gate at least poly.2, and an lvt gate to a
non-lvt gate of the strip at least lvtn.3b (0.415 along S/D, Magic's
value). An L = 0.35 gate needs its contacts two columns away at the 0.23
pitch:

          c   -   |   -   c          pfet_lvt, L = 0.35
        +---------#####---------+
        | []      #####      [] |
        +---------#####---------+
              lvtn: the gates + 0.18 (lvtn.4b) each side

lvtn is drawn over every run of neighbouring lvt gates of a p-strip, always
(it makes the device pfet_01v8_lvt): from 0.18 (lvtn.4b) left of the run's
first gate to 0.18 right of its last, and 0.18 below and above the
diffusion.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import partial

from .. import config
from .shapes import PCellError, Shapes, on_grid, snap

KINDS = ("nfet", "pfet", "pfet_lvt")
POLARITY = {"nfet": "n", "pfet": "p", "pfet_lvt": "p"}
LVT_GATE = ("pfet_lvt",)       # kinds whose gates this PCell covers with lvtn


def check_length(kind: str, l: float) -> str | None:
    """Why a gate length does not suit a device kind (None: it does)."""
    dev = config.spec()["devices"][kind]
    if "l_um" in dev:
        if abs(l - dev["l_um"]) > 1e-9:
            return f"{kind} l={l} must be {dev['l_um']} um (spec §2)"
        return None
    lmin = max(dev["l_min_um"], config.rule("pfet_lvt_length"))
    if l < lmin - 1e-9:
        return f"{kind} l={l} < {lmin} um (poly.1b, spec §2)"
    return None


@dataclass(frozen=True)
class MosStrip:
    kind: str
    w: float
    l: float
    pattern: str
    pitch: float = 0.23
    gates_spec: tuple | None = None     # one (kind, l[, w]) per gate; None: all (kind, l, w)

    def gate_specs(self) -> list[tuple[str, float, float]]:
        n = self.pattern.count("|")
        if self.gates_spec is None:
            return [(self.kind, self.l, self.w)] * n
        return [(g[0], float(g[1]), float(g[2]) if len(g) > 2 else self.w) for g in self.gates_spec]

    def segments(self) -> list[tuple[int, int, float]]:
        """(first contact, next contact, W) of each stretch between two
        contacts, left to right: the W of its gates (the strip's w where it
        has none)."""
        ws = dict(zip(self.gates, (g[2] for g in self.gate_specs())))
        cs = self.contacts
        out = []
        for a, b in zip(cs, cs[1:]):
            gs = [i for i in range(a, b) if i in ws]
            out.append((a, b, ws[gs[0]] if gs else self.w))
        return out

    def _side_gap(self, c: int, rng) -> float | None:
        """Distance from contact column c's centre to the edge of the nearest
        gate in columns rng (None: no gate there)."""
        specs = dict(zip(self.gates, self.gate_specs()))
        g = [i for i in rng if i in specs]
        if not g:
            return None
        j = min(g, key=lambda i: abs(i - c))
        return abs(j - c) * self.pitch - specs[j][1] / 2

    def contact_w(self) -> dict[int, float]:
        """W of each contact column. Where the stretches beside a contact
        differ in W, the contact takes the narrower W (the wider stretch
        reaches to the contact's centre) when the wider stretch's gate next
        to it keeps poly.7 of diffusion to that centre; else the wider W
        (the wider diffusion reaches the contact's far edge)."""
        r = config.rule
        out: dict[int, float] = {}
        segs = self.segments()
        for a, b, w in segs:
            for c in (a, b):
                out.setdefault(c, w)
        for (a0, c, wl), (_, b1, wr) in zip(segs, segs[1:]):
            if wl == wr:
                continue
            wide = range(a0, c) if wl > wr else range(c + 1, b1)
            gap = self._side_gap(c, wide)
            narrow_ok = gap is None or gap >= r("diff_ext_past_gate") - 1e-9
            out[c] = min(wl, wr) if narrow_ok else max(wl, wr)
        return out

    def check(self) -> None:
        r = config.rule
        dev = config.spec()["devices"]
        if self.kind not in KINDS:
            raise PCellError(f"unknown device kind {self.kind!r}; one of {KINDS}")
        if not (on_grid(self.w) and on_grid(self.l) and on_grid(self.pitch)):
            raise PCellError(f"w, l and pitch must be on the {config.tech()['grid_um']} um grid")
        p = self.pattern
        if not p or set(p) - set("c|-"):
            raise PCellError(f"pattern {p!r}: only c, | and - are allowed")
        if self.gates_spec is not None and len(self.gates_spec) != p.count("|"):
            raise PCellError(f"pattern {p!r} has {p.count('|')} gates, gates gives "
                             f"{len(self.gates_spec)}")
        specs = self.gate_specs()
        kinds = {self.kind} | {g[0] for g in specs}
        for k in kinds:
            if k not in KINDS:
                raise PCellError(f"unknown device kind {k!r}; one of {KINDS}")
            if POLARITY[k] != POLARITY[self.kind]:
                raise PCellError(f"gate of kind {k} on the diffusion of a {self.kind} strip")
        wmin = max([dev[k]["w_min_um"] for k in kinds] + [r("fet_width_lvt")])
        for ww in {self.w} | {g[2] for g in specs}:
            if not on_grid(ww):
                raise PCellError(f"w={ww} must be on the {config.tech()['grid_um']} um grid")
            if ww < wmin - 1e-9:
                raise PCellError(f"{self.kind} w={ww} < {wmin} um (diff/tap.2, spec §2)")
        why = check_length(self.kind, self.l)
        if why:
            raise PCellError(why)
        for k, gl, _ in specs:
            if not on_grid(gl):
                raise PCellError(f"l={gl} must be on the {config.tech()['grid_um']} um grid")
            why = check_length(k, gl)
            if why:
                raise PCellError(why)
        if p[0] != "c" or p[-1] != "c":
            raise PCellError(f"pattern {p!r} must start and end with a contact 'c'")
        if "|" not in p:
            raise PCellError(f"pattern {p!r} has no gate")
        for i in range(len(p) - 1):
            a, b = p[i], p[i + 1]
            if a == "|" and b == "|":
                raise PCellError(f"pattern {p!r}: adjacent gates {self.pitch - self.l:.3f} apart (poly.2)")
            if a == "c" and b == "c":
                raise PCellError(f"pattern {p!r}: adjacent contacts (licon.2)")
        cs = self.contacts
        for a, b in zip(cs, cs[1:]):
            seg = {specs[self.gates.index(i)][2] for i in range(a, b) if i in self.gates}
            if len(seg) > 1:
                raise PCellError(f"pattern {p!r}: gates between contacts {a} and {b} differ in "
                                 f"w {sorted(seg)}: one W between two contacts")
        gl = {i: g[:2] for i, g in zip(self.gates, specs)}
        segs = self.segments()
        cw = self.contact_w()
        end = r("licon_size") / 2 + r("diff_encl_licon")
        for (a0, c, wl), (_, b1, wr) in zip(segs, segs[1:]):
            if wl == wr:
                continue
            wide, narrow = ((range(a0, c), range(c + 1, b1)) if wl > wr
                            else (range(c + 1, b1), range(a0, c)))
            if cw[c] == min(wl, wr):
                # the wider stretch reaches the contact's centre; the narrower's gate
                # keeps poly.4 from it
                gap, rule, name = self._side_gap(c, narrow), "poly_to_diff", "poly.4"
            else:
                # the wider diffusion reaches the contact's far edge: the wider
                # stretch's gate has poly.7 beyond it; the narrower's keeps poly.4
                gw = self._side_gap(c, wide)
                if gw is not None and gw + end < r("diff_ext_past_gate") - 1e-9:
                    raise PCellError(f"pattern {p!r}: W changes at contact {c}; gate "
                                     f"{gw + end:.3f} from the diffusion's edge < "
                                     f"{r('diff_ext_past_gate')} (poly.7)")
                gap = self._side_gap(c, narrow)
                gap = None if gap is None else gap - end
                rule, name = "poly_to_diff", "poly.4"
            if gap is not None and gap < r(rule) - 1e-9:
                raise PCellError(f"pattern {p!r}: W changes at contact {c}; the narrower "
                                 f"stretch's gate {gap:.3f} from the wider diffusion < "
                                 f"{r(rule)} ({name})")
        for i in self.contacts:
            for j, (k, lj) in gl.items():
                gap = abs(i - j) * self.pitch - r("licon_size") / 2 - lj / 2
                if gap < r("licon_to_gate") - 1e-9:
                    raise PCellError(f"pattern {p!r}: contact {i} to gate {j} (l={lj}) "
                                     f"{gap:.3f} < {r('licon_to_gate')} (licon.11)")
        g = sorted(gl.items())
        for a in range(len(g)):
            for b in range(a + 1, len(g)):
                (i, (ki, li)), (j, (kj, lj)) = g[a], g[b]
                gap = (j - i) * self.pitch - li / 2 - lj / 2
                if gap < r("poly_spacing") - 1e-9:
                    raise PCellError(f"pattern {p!r}: gates {i} and {j} {gap:.3f} apart "
                                     f"< {r('poly_spacing')} (poly.2)")
                if (ki in LVT_GATE) != (kj in LVT_GATE) and gap < r("lvt_fet_to_fet_sd") - 1e-9:
                    raise PCellError(f"pattern {p!r}: lvt gate and non-lvt gate {i}, {j} "
                                     f"{gap:.3f} apart < {r('lvt_fet_to_fet_sd')} (lvtn.3b)")

    @property
    def gates(self) -> list[int]:
        return [i for i, s in enumerate(self.pattern) if s == "|"]

    @property
    def contacts(self) -> list[int]:
        return [i for i, s in enumerate(self.pattern) if s == "c"]

    def lvt_runs(self) -> list[list[int]]:
        """Runs of neighbouring lvt gates (no non-lvt gate between them):
        each a list of gate columns."""
        runs, cur = [], []
        for i, (k, _, _) in zip(self.gates, self.gate_specs()):
            if k in LVT_GATE:
                cur.append(i)
            elif cur:
                runs.append(cur)
                cur = []
        if cur:
            runs.append(cur)
        return runs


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
              y0: float = 0.0, pitch: float = 0.23, implants: bool = False,
              gates: list[tuple] | None = None, anchor: str = "bottom") -> Shapes:
    """Draw a strip; see the module docstring. With implants=True the device
    also gets its own implant (nsd.5a/psd.5a), lvtn (nfet) or n-well
    (pfet, diff/tap.8), for use outside a cell template. gates: one
    (kind, L) or (kind, L, W) per gate in pattern order, for a strip whose
    gates differ; gates between the same two contacts share W. Where the
    stretches beside a contact differ in W, the contact column takes the
    narrower W and the wider stretch reaches to the contact's centre (so
    that the narrower stretch's gates keep their poly clear of the wider
    diffusion, poly.4). anchor: "bottom" (every stretch from y0 up) or "top"
    (every stretch down from y0 + w)."""
    if anchor not in ("bottom", "top"):
        raise PCellError(f"anchor {anchor!r}: 'bottom' or 'top'")
    m = MosStrip(kind, w, l, pattern, pitch, tuple(tuple(g) for g in gates) if gates else None)
    m.check()
    r = config.rule
    s = Shapes()
    half = r("licon_size") / 2
    end = half + r("diff_encl_licon")
    xs = [x0 + i * pitch for i in range(len(pattern))]
    dx1, dx2 = xs[0] - end, xs[-1] + end
    top = y0 + w

    def span(ww):
        return (y0, y0 + ww) if anchor == "bottom" else (top - ww, top)
    specs = dict(zip(m.gates, m.gate_specs()))
    cw = m.contact_w()
    uniform = all(g[2] == w for g in specs.values())
    if uniform:
        s.add("diff", dx1, y0, dx2, y0 + w)
    else:
        for a, b, ww in m.segments():
            lo, hi = span(ww)
            s.add("diff", xs[a], lo, xs[b], hi)
        for c, ww in cw.items():
            lo, hi = span(ww)
            s.add("diff", xs[c] - end, lo, xs[c] + end, hi)
    contact_li = {}
    licons = {}
    contact_diff = {}          # each contact column's own diffusion y span
    for i in m.contacts:
        lo, _ = span(cw.get(i, w))
        rows = licon_rows(cw.get(i, w))
        li_lo = lo + rows[0] - half - r("li1_encl_licon_one")
        li_hi = lo + rows[-1] + half + r("li1_encl_licon_one")
        for yc in rows:
            s.add("licon1", xs[i] - half, lo + yc - half, xs[i] + half, lo + yc + half)
        s.add("li1", xs[i] - r("li1_width") / 2, li_lo, xs[i] + r("li1_width") / 2, li_hi)
        contact_li[i] = (snap(xs[i] - r("li1_width") / 2), snap(li_lo),
                         snap(xs[i] + r("li1_width") / 2), snap(li_hi))
        licons[i] = len(rows)
        contact_diff[i] = (snap(lo), snap(lo + cw.get(i, w)))
    cap = r("poly_endcap")
    gate_poly = {}
    for i in m.gates:
        gl = specs[i][1]
        lo, hi = span(specs[i][2])
        s.add("poly", xs[i] - gl / 2, lo - cap, xs[i] + gl / 2, hi + cap)
        gate_poly[i] = (snap(xs[i] - gl / 2), snap(lo - cap), snap(xs[i] + gl / 2), snap(hi + cap))
    lvtn = []
    e4 = r("lvtn_encl_gate")
    for run in m.lvt_runs():
        a = xs[run[0]] - specs[run[0]][1] / 2 - e4
        b = xs[run[-1]] + specs[run[-1]][1] / 2 + e4
        lo = min(span(specs[i][2])[0] for i in run)
        hi = max(span(specs[i][2])[1] for i in run)
        s.add("lvtn", a, lo - e4, b, hi + e4)
        lvtn.append((snap(a), snap(lo - e4), snap(b), snap(hi + e4)))
    bb = s.bbox(["diff"])
    if implants:
        e = r("implant_encl_diff")
        s.add("nsdm" if kind == "nfet" else "psdm", bb[0] - e, bb[1] - e, bb[2] + e, bb[3] + e)
        if kind == "nfet":
            s.add("lvtn", bb[0] - e, bb[1] - cap - e, bb[2] + e, bb[3] + cap + e)
        else:
            n = r("nwell_encl_pdiff")
            s.add_min("nwell", bb[0] - n, bb[1] - n, bb[2] + n, bb[3] + n, r("nwell_width"))
    models = config.spec()["devices"]
    s.meta.update(kind=kind, w=w, l=l, nf=len(m.gates), pattern=pattern,
                  model=models[kind]["model"],
                  diff=(snap(bb[0]), snap(bb[1]), snap(bb[2]), snap(bb[3])),
                  contact_li=contact_li, gate_poly=gate_poly, licon_rows=licon_rows(w),
                  licons=licons, contact_diff=contact_diff,
                  gates={i: {"kind": k, "model": models[k]["model"], "l": gl, "w": gw}
                         for i, (k, gl, gw) in specs.items()},
                  lvtn=lvtn)
    return s


def _fingered(kind: str, w: float = 0.42, l: float = 0.15, nf: int = 1, **kw) -> Shapes:
    """A device of nf fingers, every source and drain contacted: c|c|c...,
    or c-|-c-|-c... where L needs the contacts two columns from the gate."""
    if nf < 1:
        raise PCellError(f"nf={nf} < 1")
    pitch = kw.get("pitch", 0.23)
    r = config.rule
    if pitch - r("licon_size") / 2 - l / 2 >= r("licon_to_gate") - 1e-9:
        return mos_strip(kind, w, l, "c|" * nf + "c", **kw)
    return mos_strip(kind, w, l, "c" + "-|-c" * nf, **kw)


nfet = partial(_fingered, "nfet")
nfet.__doc__ = "nfet_01v8_lvt, nf fingers with shared diffusion (defaults: the smallest legal device)."
pfet = partial(_fingered, "pfet")
pfet.__doc__ = "pfet_01v8, nf fingers with shared diffusion (defaults: the smallest legal device)."


def pfet_lvt(w: float = 0.42, l: float = 0.35, nf: int = 1, **kw) -> Shapes:
    """pfet_01v8_lvt (spec §2, by exception), nf fingers with shared
    diffusion, lvtn over the gates (defaults: the smallest legal device)."""
    return _fingered("pfet_lvt", w=w, l=l, nf=nf, **kw)
