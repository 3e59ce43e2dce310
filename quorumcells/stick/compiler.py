"""Compile a stick file into the cell's GDS and its pins sidecar.

The grid: column c at x = 0.23 c (poly columns on site centres when c is
odd); rows are named: VPWR/VGND (rails), t<j> (route rows on the met1
tracks, y = 0.17 + 0.34 j), N/P (diffusion rows; N grows up from the
template's ndiff edge, P down from its pdiff edge), PTAP/NTAP (the tap
cell's taps). Three planes share the grid:

  device  diffusion rows: c contact, | gate, - diffusion without contact
          route rows:     | - + poly wires, o poly contact (pad, licon, li1)
          tap rows:       c tap contact
  li1     | - + li1 wires (' faces up only, , down only); contacts are li1 nodes
          (a rail row's | joins the rail)
  met1    | - + met1 wires, x mcon (needs li1 under it); rail row | joins the rail

Nodes in neighbouring columns of a row, or in the same column of two
neighbouring rows, join on a layer when both face each other on it: |
faces up and down, - left and right, + and x all four ways. A contact (c,
o) has li1 but joins li1 wires only through the li1 plane's symbol at its
node; a poly contact o faces all four ways on poly, a gate up and down.
The template (rails, wells, implants, lvtn, areaid.standardc, labels) is
drawn around the PCells from tech/template.yaml.

Devices: a diffusion row's gates are the row's device (N: nfet_01v8_lvt, P:
pfet_01v8) at the spec's L, unless a `fet` line names them:

  fet <row> <column>[,<column>...] <kind> <L> [<W>]   the gates at those columns
  fet <row> * <kind> <L> [<W>]                        every gate of the row

kind is a kind of quorumcells.pcells.mos (nfet, pfet, pfet_lvt) of the row's
polarity; L and W in um (W: the row's W where it is not given). A file
without `fet` lines compiles as before. Gates of other kinds may share a
diffusion run (the PCell checks licon.11, poly.2 and lvtn.3b between them);
gates between the same two contacts share one W, and where the W of a run
changes at a contact, the contact takes the narrower W (mos_strip). A P
run's stretches all hang from the run's top edge, an N run's stand on its
bottom edge; a route row keeps clear of the widest stretch of its
neighbouring diffusion row. A run holding a pfet_lvt gate gets lvtn over its lvt
gates (the PCell, lvtn.4b 0.18 each side) and has its diffusion's top edge
lowered, where it must be, to lvtn.2 / 2 + lvtn.4b below the cell's top
edge, so that a row flipped MX sharing the rail keeps lvtn.2 between the two
cells' lvtn; every lvtn shape stays lvtn.2 / 2 from the left and right
edges, and two lvtn shapes of the cell either touch or keep lvtn.2.

Beside the GDS and the pins sidecar the compiler writes the contacts sidecar
(qc12t__<cell>.contacts.json): the cuts it meant, taken from the stick file's
symbols and the PCells' counts for their sizes, not from the drawn shapes.
Each diffusion, tap and poly contact and each li1-met1 via ('x' on a wire):
its row and column, centre, node, the region its cuts stand in, and how many
licon1 and mcon cuts its PCell draws there; each rail (VPWR, VGND): one mcon
at every site (quorumcells library specification, §8, contacts).
quorumcells.signoff.contacts counts the cuts of the GDS against it.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import gdstk

from .. import config
from ..pcells import (MCON_STACK_MCONS, POLY_CONTACT_LICONS, PCellError, Shapes, licons_per_contact,
                      mcon_stack, mos_strip, poly_contact, tap, tap_licons, to_cell)
from ..pcells.mos import KINDS as MOS_KINDS, LVT_GATE, POLARITY
from ..pcells.shapes import snap
from .parser import Row, Stick, StickError, parse

UP, DOWN, LEFT, RIGHT = "u", "d", "l", "r"
ALL = {UP, DOWN, LEFT, RIGHT}
VERT, HORZ = {UP, DOWN}, {LEFT, RIGHT}
WIRE_PORTS = {"|": VERT, "-": HORZ, "+": ALL, "x": ALL, "'": {UP}, ",": {DOWN}, ".": set()}


class Grid:
    def __init__(self, st: Stick):
        self.st = st
        self.t = config.template()
        self.pitch = self.t["stick"]["column_pitch_um"]
        self.width = snap(st.sites * self.t["site"]["width_um"])
        self.height = self.t["height_um"]
        # the widest stretch of each diffusion row (its W, or a `fet` line's)
        self.wmax = {row.name: max([row.w] + [f.w for f in st.fets if f.row == row.name and f.w])
                     for row in st.rows if row.kind == "diff"}
        # a P row with an lvt gate hangs from lvtn.2 / 2 + lvtn.4b below the top edge
        r = config.rule
        self.ptop = self.t["diffusion"]["pdiff_top_y_um"]
        if any(f.row == "P" and f.kind in LVT_GATE for f in st.fets):
            self.ptop = min(self.ptop, snap(self.height - r("lvtn_spacing") / 2
                                            - r("lvtn_encl_gate")))

    def x(self, c: int) -> float:
        return snap(c * self.pitch)

    def diff_span(self, row: Row) -> tuple[float, float]:
        d = self.t["diffusion"]
        w = self.wmax.get(row.name, row.w)
        if row.name == "N":
            y0 = d["ndiff_bottom_y_um"]
            return y0, snap(y0 + w)
        y1 = self.ptop
        return snap(y1 - w), y1

    def tap_span(self, row: Row) -> tuple[float, float]:
        tc = self.t["tap_cell"]["ptap" if row.name == "PTAP" else "ntap"]
        return tc["bottom_y_um"], tc["top_y_um"]

    def y(self, row: Row) -> float:
        if row.name == "VPWR":
            return self.t["rail"]["vpwr_y_um"]
        if row.name == "VGND":
            return self.t["rail"]["vgnd_y_um"]
        if row.kind == "diff":
            a, b = self.diff_span(row)
            return snap((a + b) / 2)
        if row.kind == "tap":
            a, b = self.tap_span(row)
            return snap((a + b) / 2)
        j = int(row.name[1:])
        return snap(self.t["stick"]["track_y0_um"] + j * self.t["stick"]["track_pitch_um"])

    def extent(self, row: Row) -> tuple[float, float]:
        if row.kind == "diff":
            return self.diff_span(row)
        if row.kind == "tap":
            return self.tap_span(row)
        v = self.y(row)
        return v, v


def _err(st: Stick, row: Row, plane: str, col: int | None, msg: str) -> StickError:
    """An error at a row (and grid column) of a plane; the message names the
    plane, the row, and the grid column and its symbol."""
    c = (row.col0.get(plane, 1) + col) if col is not None else 1
    where = f"plane {plane}, row {row.name}"
    if col is not None:
        syms = row.cols.get(plane, "")
        where += f", column {col}" + (f" ({syms[col]!r})" if col < len(syms) else "")
    return StickError(st.path, row.lines.get(plane, row.line), c, f"{where}: {msg}")


def compile_stick(st: Stick) -> tuple[Shapes, dict]:
    g = Grid(st)
    r = config.rule
    t = g.t
    s = Shapes()
    rows = st.rows
    n = st.ncols
    # rows in y order, none inside a diffusion row
    ys = [g.y(row) for row in rows]
    for i in range(1, len(rows)):
        if ys[i] >= ys[i - 1]:
            raise _err(st, rows[i], "device", None,
                       f"row {rows[i].name} (y={ys[i]}) must lie below row {rows[i - 1].name} (y={ys[i - 1]})")
    for row in rows:
        if row.kind in ("diff", "tap"):
            lo, hi = g.extent(row)
            for other in rows:
                if other.kind == "route" and lo - 0.085 < g.y(other) < hi + 0.085:
                    raise _err(st, other, "device", None,
                               f"row {other.name} lies on diffusion row {row.name} ({lo}..{hi})")
    if sum(1 for row in rows if row.name == "N") > 1 or sum(1 for row in rows if row.name == "P") > 1:
        raise StickError(st.path, 1, 1, "one N row and one P row at most")

    # ---- device plane ----------------------------------------------------
    fet_of = _fet_lines(st)
    strip_span: dict[tuple[int, int], tuple[float, float]] = {}   # diffusion y span per column
    contact_licons: dict[tuple[int, int], int] = {}               # licons the PCell drew per contact
    poly_ports: dict[tuple[int, int], set] = {}
    li_ports: dict[tuple[int, int], set] = {}
    contact_li: dict[tuple[int, int], tuple] = {}   # li1 strap of a diffusion/tap contact
    gate_poly: dict[tuple[int, int], tuple] = {}
    devices = []
    for ri, row in enumerate(rows):
        syms = row.cols["device"]
        if row.kind == "diff":
            kind = "nfet" if row.name == "N" else "pfet"
            d = t["diffusion"]
            top0 = d["pdiff_top_y_um"]
            y0 = d["ndiff_bottom_y_um"] if row.name == "N" else snap(top0 - row.w)
            c = 0
            while c < n:
                if syms[c] == ".":
                    c += 1
                    continue
                e = c
                while e < n and syms[e] != ".":
                    e += 1
                pattern = syms[c:e]
                l0 = config.spec()["devices"][kind]["l_um"]
                named = [fet_of.get((row.name, c + i)) or fet_of.get((row.name, None))
                         for i, ch in enumerate(pattern) if ch == "|"]
                gates = ([(f.kind, f.l, f.w or row.w) if f else (kind, l0, row.w) for f in named]
                         if any(named) else None)
                y0s = y0
                if row.name == "P" and gates and any(gt[0] in LVT_GATE for gt in gates):
                    top = min(top0, snap(g.height - r("lvtn_spacing") / 2 - r("lvtn_encl_gate")))
                    y0s = snap(top - row.w)
                try:
                    strip = mos_strip(kind, row.w, l0, pattern, x0=g.x(c), y0=y0s, pitch=g.pitch,
                                      gates=gates, anchor="bottom" if row.name == "N" else "top")
                except PCellError as exc:
                    raise _err(st, row, "device", c, f"diffusion run {pattern!r}: {exc}") from None
                sb = strip.meta["diff"]
                for i in range(len(pattern)):
                    strip_span[(ri, c + i)] = strip.meta["contact_diff"].get(i, (sb[1], sb[3]))
                for i, n_li in strip.meta["licons"].items():
                    contact_licons[(ri, c + i)] = n_li
                s.merge(strip)
                for i, rect in strip.meta["contact_li"].items():
                    contact_li[(ri, c + i)] = rect
                for i, rect in strip.meta["gate_poly"].items():
                    gate_poly[(ri, c + i)] = rect
                    poly_ports[(ri, c + i)] = set(VERT)
                dev = {"model": strip.meta["model"], "w": row.w, "nf": strip.meta["nf"],
                       "row": row.name, "columns": [c, e - 1]}
                if gates:
                    dev["gates"] = [{"column": c + i, "model": v["model"], "l": v["l"], "w": v["w"]}
                                    for i, v in sorted(strip.meta["gates"].items())]
                    models = sorted({x["model"] for x in dev["gates"]})
                    dev["model"] = models[0] if len(models) == 1 else "mixed: " + ", ".join(models)
                devices.append(dev)
                c = e
        elif row.kind == "tap":
            lo, hi = g.tap_span(row)
            for c, ch in enumerate(syms):
                if ch == "c":
                    tp = tap("ptap" if row.name == "PTAP" else "ntap", g.x(c), lo, hi)
                    s.merge(tp)
                    contact_li[(ri, c)] = tp.meta["li1"]
        elif row.kind == "route":
            for c, ch in enumerate(syms):
                if ch == "c":
                    raise _err(st, row, "device", c, "contact on no diffusion or poly "
                               "('c' stands only in a diffusion or tap row; a poly contact is 'o')")
                if ch == "o":
                    pc = poly_contact(g.x(c), g.y(row))
                    s.merge(pc)
                    poly_ports[(ri, c)] = set(ALL)
                elif ch in "|-+":
                    poly_ports[(ri, c)] = set(WIRE_PORTS[ch])
                    hw = r("poly_width") / 2
                    s.add("poly", g.x(c) - hw, g.y(row) - hw, g.x(c) + hw, g.y(row) + hw)

    # poly wires; beside a poly contact a wire takes the pad's height: no notch (poly.2)
    # a horizontal run of joined poly nodes that holds a poly contact takes the
    # pad's height over its whole length: a step from the pad's height to the
    # wire's between two columns would leave a notch beside a neighbouring
    # vertical (poly.2)
    pad_h = r("licon_size") / 2 + r("poly_encl_licon")
    pad_seg: set[tuple[int, int]] = set()
    for ri, row in enumerate(rows):
        syms = row.cols["device"]
        run: list[int] = []
        for c in range(n):
            run.append(c)
            joined = (c + 1 < n and RIGHT in poly_ports.get((ri, c), ())
                      and LEFT in poly_ports.get((ri, c + 1), ()))
            if not joined:
                if any(syms[k] == "o" for k in run):
                    pad_seg.update((ri, k) for k in run[:-1])
                run = []

    def poly_half(ri, c):
        return pad_h if (ri, c) in pad_seg else r("poly_width") / 2
    _joins(s, "poly", poly_ports, g, rows, r("poly_width") / 2, ends=gate_poly, hhalf=poly_half)

    # poly contacts must reach a gate through poly
    adj: dict = {}
    for (ri, c), ports in poly_ports.items():
        adj.setdefault((ri, c), set())
        if RIGHT in ports and LEFT in poly_ports.get((ri, c + 1), set()):
            adj[(ri, c)].add((ri, c + 1)); adj.setdefault((ri, c + 1), set()).add((ri, c))
    for c in range(n):
        for up in range(len(rows) - 1):
            lo = up + 1
            if DOWN in poly_ports.get((up, c), ()) and UP in poly_ports.get((lo, c), ()):
                adj[(up, c)].add((lo, c)); adj[(lo, c)].add((up, c))
    for (ri, c) in poly_ports:
        if rows[ri].cols["device"][c] != "o":
            continue
        seen, todo = {(ri, c)}, [(ri, c)]
        while todo:
            k = todo.pop()
            for m in adj.get(k, ()):
                if m not in seen:
                    seen.add(m); todo.append(m)
        if not any(k in gate_poly for k in seen):
            raise _err(st, rows[ri], "device", c, "contact on no diffusion or poly: "
                       "this poly contact reaches no gate")

    # ---- li1 plane --------------------------------------------------------
    lw = r("li1_width") / 2
    rail_y = {"VPWR": t["rail"]["vpwr_y_um"], "VGND": t["rail"]["vgnd_y_um"]}
    for ri, row in enumerate(rows):
        for c, ch in enumerate(row.cols["li1"]):
            if ch == ".":
                continue
            ports = WIRE_PORTS[ch]
            if row.kind == "rail":
                if ch != "|":
                    raise _err(st, row, "li1", c, "a rail row takes only '|' (join the rail)")
                li_ports[(ri, c)] = {DOWN} if row.name == "VPWR" else {UP}
                continue
            li_ports[(ri, c)] = li_ports.get((ri, c), set()) | ports
            if (ri, c) not in contact_li:
                s.add("li1", g.x(c) - lw, g.y(row) - lw, g.x(c) + lw, g.y(row) + lw)
    _joins(s, "li1", li_ports, g, rows, lw, ends=contact_li)

    # ---- template: rails, wells, implants ----------------------------------
    W, H = g.width, g.height
    rw = t["rail"]["width_um"] / 2
    lr = t["li1_rail"]["width_um"] / 2
    for name, yr in rail_y.items():
        s.add("met1", 0, yr - rw, W, yr + rw)
        s.add("li1", 0, yr - lr, W, yr + lr)
        i = 0
        while t["rail_mcon_x0_um"] + i * t["site"]["width_um"] < W:
            xm = t["rail_mcon_x0_um"] + i * t["site"]["width_um"]
            h = r("mcon_size") / 2
            s.add("mcon", xm - h, yr - h, xm + h, yr + h)
            i += 1

    # ---- met1 plane ---------------------------------------------------------
    li_rects = [rc for rc in s.rects.get("li1", [])]
    mw = r("met1_width") / 2
    m_ports: dict[tuple[int, int], set] = {}
    for ri, row in enumerate(rows):
        for c, ch in enumerate(row.cols["met1"]):
            if ch == ".":
                continue
            if row.kind == "rail":
                if ch != "|":
                    raise _err(st, row, "met1", c, "a rail row takes only '|' (join the rail)")
                m_ports[(ri, c)] = {DOWN} if row.name == "VPWR" else {UP}
                continue
            m_ports[(ri, c)] = set(WIRE_PORTS[ch])
    for ri, row in enumerate(rows):
        for c, ch in enumerate(row.cols["met1"]):
            if row.kind == "rail" or ch == ".":
                continue
            xc, yc = g.x(c), g.y(row)
            if ch == "x":
                h = r("mcon_size") / 2
                if not any(a <= xc - h + 1e-9 and b <= yc - h + 1e-9 and xc + h <= cc + 1e-9
                           and yc + h <= d + 1e-9 for (a, b, cc, d) in li_rects):
                    raise _err(st, row, "met1", c, "contact on no li1: mcon 'x' needs li1 under it")
                horiz = (RIGHT in m_ports.get((ri, c + 1), set()) or LEFT in m_ports.get((ri, c + 1), set())
                         or RIGHT in m_ports.get((ri, c - 1), set()))
                vert_only = not horiz and any(
                    (k, c) in m_ports for k in (ri - 1, ri + 1))
                wired = bool(m_ports.get((ri, c), set()) & (
                    ({LEFT} if RIGHT in m_ports.get((ri, c - 1), set()) else set())
                    | ({RIGHT} if LEFT in m_ports.get((ri, c + 1), set()) else set())
                    | ({UP} if (ri - 1, c) in m_ports and DOWN in m_ports[(ri - 1, c)] else set())
                    | ({DOWN} if (ri + 1, c) in m_ports and UP in m_ports[(ri + 1, c)] else set())))
                s.merge(mcon_stack(xc, yc, "v" if vert_only else "h", min_area=not wired))
            else:
                s.add("met1", xc - mw, yc - mw, xc + mw, yc + mw)
    _joins(s, "met1", m_ports, g, rows, mw)

    # wells, implants, lvtn, standard-cell area
    nw, im = t["nwell"], t["implant"]
    s.add("nwell", -nw["overhang_um"], nw["lower_y_um"], W + nw["overhang_um"], H + nw["overhang_um"])
    is_tap = any(row.kind == "tap" for row in rows)
    if is_tap and any(row.kind == "diff" for row in rows):
        raise StickError(st.path, 1, 1, "a tap cell has no diffusion rows; a logic cell no tap rows")
    o = im["overhang_um"]
    if is_tap:
        tc = t["tap_cell"]
        s.add("nsdm", 0, -o, W, o)
        s.add("psdm", 0, o, W, tc["psdm_top_y_um"])
        s.add("nsdm", 0, tc["nsdm_bottom_y_um"], W, H - o)
        s.add("psdm", 0, H - o, W, H + o)
    else:
        s.add("nsdm", 0, -o, W, im["boundary_y_um"])
        s.add("psdm", 0, im["boundary_y_um"], W, H + o)
    if any(row.name == "N" for row in rows):
        lv = t["lvtn"]
        s.add("lvtn", 0, lv["bottom_y_um"], W, lv["top_y_um"])
    s.add("areaid.standardc", 0, 0, W, H)
    _check_lvtn(st, g, s)
    # npc: one rectangle per row of poly contacts, over all its contacts
    pc_rows: dict[float, list] = {}
    for ri, row in enumerate(rows):
        xs = [g.x(c) for c, ch in enumerate(row.cols["device"]) if ch == "o"]
        if xs:
            pc_rows[g.y(row)] = xs
    if "npc" in s.rects:
        del s.rects["npc"]
    e = r("licon_size") / 2 + r("npc_encl_poly_licon")
    for yv, xs in pc_rows.items():
        s.add("npc", min(xs) - e, yv - e, max(xs) + e, yv + e)

    # ---- pins and labels ---------------------------------------------------
    pins = {}
    comps = _components(s.rects.get("li1", []))
    for name, (rname, c, direction, ln) in st.pins.items():
        ri = [i for i, row in enumerate(rows) if row.name == rname][0]
        px, py = g.x(c), g.y(rows[ri])
        comp = next((cp for cp in comps if any(_inside(px, py, rc) for rc in cp)), None)
        if comp is None:
            raise StickError(st.path, ln, 1, f"pin {name}: no li1 at row {rname}, column {c}")
        for rc in comp:
            s.add("li1.pin", *rc)
        s.label("li1.label", name, px, py)
        pins[name] = {"direction": direction, "use": "signal", "layer": "li1",
                      "access_um": [px, py], "rects_um": [list(rc) for rc in comp]}
    x0 = t["rail_mcon_x0_um"]
    for name, yr, use in (("VPWR", rail_y["VPWR"], "power"), ("VGND", rail_y["VGND"], "ground")):
        s.add("met1.pin", 0, yr - rw, W, yr + rw)
        s.label("met1.label", name, x0, yr)
        pins[name] = {"direction": "inout", "use": use, "layer": "met1",
                      "rects_um": [[0, snap(yr - rw), W, snap(yr + rw)]]}
    h = r("mcon_size") / 2
    s.add("nwell.pin", x0 - h, H - h, x0 + h, H + h)
    s.label("nwell.label", "VPB", x0, H)
    pins["VPB"] = {"direction": "inout", "use": "power", "layer": "nwell",
                   "rects_um": [[-nw["overhang_um"], nw["lower_y_um"], snap(W + nw["overhang_um"]),
                                 snap(H + nw["overhang_um"])]]}
    s.add("pwell.pin", x0 - h, -h, x0 + h, h)
    s.label("pwell.label", "VNB", x0, 0)
    pins["VNB"] = {"direction": "inout", "use": "ground", "layer": "pwell", "rects_um": []}
    missing = [p for p in st.ports if p not in pins]
    extra = [p for p in pins if p not in st.ports]
    if missing or extra:
        raise StickError(st.path, 1, 1, f"ports line and pins disagree: missing {missing}, not in ports {extra}")
    s.meta["contacts"] = _contact_plan(st, g, s, rail_y, strip_span, contact_licons)
    side = {"cell": st.cell, "name": config.full_name(st.cell), "width_um": W, "height_um": H,
            "sites": st.sites, "ports": st.ports, "pins": {p: pins[p] for p in st.ports},
            "devices": devices, "stick": str(st.path.relative_to(config.REPO))
            if st.path.is_relative_to(config.REPO) else str(st.path)}
    return s, side


CONTACTS_FORMAT = "quorumcells contacts sidecar 1"


def _fet_lines(st: Stick) -> dict:
    """(row, column) -> its `fet` line, (row, None) for a `*` line; every
    line checked against the grid: its columns gates of its row, its kind a
    device kind of the row's polarity."""
    out = {}
    for f in st.fets:
        row = st.row(f.row)
        syms = row.cols["device"]
        if f.kind not in MOS_KINDS:
            raise StickError(st.path, f.line, 1, f"fet: unknown device kind {f.kind!r}; one of "
                                                 f"{', '.join(MOS_KINDS)}")
        want = "n" if f.row == "N" else "p"
        if POLARITY[f.kind] != want:
            raise StickError(st.path, f.line, 1, f"fet: {f.kind} is not a device of row {f.row}")
        if f.columns is None:
            if "|" not in syms:
                raise StickError(st.path, f.line, 1, f"fet: row {f.row} has no gate")
            out[(f.row, None)] = f
            continue
        for c in f.columns:
            if syms[c] != "|":
                raise StickError(st.path, f.line, 1, f"fet: row {f.row}, column {c} "
                                                     f"({syms[c]!r}) is not a gate '|'")
            out[(f.row, c)] = f
    return out


def _rect_gap(a, b) -> float:
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _check_lvtn(st: Stick, g: Grid, s: Shapes) -> None:
    """Every lvtn shape lvtn.2 / 2 inside the left, right and top edges
    (the template's band over the nfet rows runs edge to edge and is left
    out of the edge check); two lvtn shapes that do not touch keep lvtn.2."""
    r = config.rule
    rects = s.rects.get("lvtn", [])
    half = r("lvtn_spacing") / 2
    for rc in rects:
        full = rc[0] <= 1e-9 and rc[2] >= g.width - 1e-9
        if not full and (rc[0] < half - 1e-9 or rc[2] > g.width - half + 1e-9
                         or rc[3] > g.height - half + 1e-9):
            raise StickError(st.path, 1, 1, f"lvtn {rc} stands closer than {half} um to the "
                                            f"cell's edge (lvtn.2 / 2)")
    comps = _components(rects)
    for i in range(len(comps)):
        for j in range(i + 1, len(comps)):
            gap = min(_rect_gap(a, b) for a in comps[i] for b in comps[j])
            if gap < r("lvtn_spacing") - 1e-9:
                raise StickError(st.path, 1, 1, f"lvtn shapes {comps[i][0]} and {comps[j][0]} "
                                                f"{gap:.3f} um apart (lvtn.2, "
                                                f"{r('lvtn_spacing')})")


def _contact_plan(st: Stick, g: Grid, s: Shapes, rail_y: dict[str, float],
                  strip_span: dict | None = None, contact_licons: dict | None = None) -> dict:
    """The cuts the compiler means, per contact and per rail site (see the
    module docstring). Counts come from the stick symbols and the PCells'
    count functions; only the node names are read from the drawn li1/met1."""
    t = g.t
    rows = st.rows
    node_at = _node_namer(st, g, s, rail_y)
    hx = g.pitch / 2                      # regions of neighbouring columns tile
    hy_route = t["stick"]["track_pitch_um"] / 4
    contacts = []
    for ri, row in enumerate(rows):
        dev, met = row.cols["device"], row.cols["met1"]
        if row.kind == "diff":
            ylo, yhi = g.diff_span(row)
        elif row.kind == "tap":
            ylo, yhi = g.tap_span(row)
        else:
            ylo, yhi = snap(g.y(row) - hy_route), snap(g.y(row) + hy_route)
        for c in range(st.ncols):
            mcons = MCON_STACK_MCONS if met[c] == "x" else 0
            ylo_c, yhi_c = (strip_span or {}).get((ri, c), (ylo, yhi))
            if row.kind == "diff" and dev[c] == "c":
                kind, licons = "diffusion", (contact_licons or {}).get((ri, c),
                                                                       licons_per_contact(row.w))
                pcell = f"mos_strip {'nfet' if row.name == 'N' else 'pfet'} w={row.w}"
            elif row.kind == "tap" and dev[c] == "c":
                lo, hi = g.tap_span(row)
                kind, licons = "tap", tap_licons(lo, hi)
                pcell = f"tap {'ptap' if row.name == 'PTAP' else 'ntap'} {lo}..{hi}"
            elif row.kind == "route" and dev[c] == "o":
                kind, licons, pcell = "poly", POLY_CONTACT_LICONS, "poly_contact"
            elif mcons:
                kind, licons, pcell = "via", 0, "mcon_stack"
            else:
                continue
            if mcons and pcell != "mcon_stack":
                pcell += " + mcon_stack"
            x, y = g.x(c), g.y(row)
            contacts.append({
                "id": f"{row.name}:c{c}", "kind": kind, "row": row.name, "column": c,
                "stick_line": row.lines.get("met1" if kind == "via" else "device", row.line),
                "x_um": x, "y_um": y, "node": node_at(x, y),
                "region_um": [snap(x - hx), ylo_c, snap(x + hx), yhi_c],
                "licons": licons, "mcons": mcons, "pcell": pcell})
    # unnamed nodes: named after their first contact
    nodes: dict[str, list[str]] = {}
    inner: dict[int, str] = {}
    for ct in contacts:
        key = ct["node"]
        if isinstance(key, int):
            key = inner.setdefault(key, f"inner@{ct['id']}")
        elif key is None:
            key = f"no li1@{ct['id']}"
        ct["node"] = key
        nodes.setdefault(key, []).append(ct["id"])
    for ct in contacts:
        ct["contacts_on_node"] = len(nodes[ct["node"]])
    rails = []
    sw = t["site"]["width_um"]
    rw = t["rail"]["width_um"] / 2
    for name, yr in rail_y.items():
        for i in range(st.sites):
            rails.append({"id": f"{name}:site{i}", "rail": name, "site": i,
                          "x_um": snap(t["rail_mcon_x0_um"] + i * sw), "y_um": yr,
                          "region_um": [snap(i * sw), snap(yr - rw), snap((i + 1) * sw), snap(yr + rw)],
                          "licons": 0, "mcons": 1})
    return {"format": CONTACTS_FORMAT, "cell": st.cell, "name": config.full_name(st.cell),
            "stick": str(st.path.relative_to(config.REPO)) if st.path.is_relative_to(config.REPO)
            else str(st.path),
            "width_um": g.width, "height_um": g.height,
            "layers": {k: list(config.layer(k)) for k in ("licon1", "mcon")},
            "meant": {"licon1": sum(c["licons"] for c in contacts),
                      "mcon": sum(c["mcons"] for c in contacts) + len(rails)},
            "contacts": contacts, "rails": rails, "nodes": nodes}


def _node_namer(st: Stick, g: Grid, s: Shapes, rail_y: dict[str, float]):
    """(x, y) -> the name of the net whose li1 lies there: a pin or rail name
    (names joined by '+' where the drawn li1/met1 join two), the index of an
    unnamed net, or None where no li1 lies. Nets: li1 and met1 pieces joined
    through the drawn mcons."""
    li = s.rects.get("li1", [])
    m1 = s.rects.get("met1", [])
    li_c, m1_c = _components(li), _components(m1)
    parent = list(range(len(li_c) + len(m1_c)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def comp_at(comps, x, y, base):
        for k, cp in enumerate(comps):
            if any(_inside(x, y, rc) for rc in cp):
                return base + k
        return None
    for (a, b, c, d) in s.rects.get("mcon", []):
        x, y = (a + c) / 2, (b + d) / 2
        i, j = comp_at(li_c, x, y, 0), comp_at(m1_c, x, y, len(li_c))
        if i is not None and j is not None:
            parent[find(i)] = find(j)
    names: dict[int, set] = {}
    for pname, (rname, c, _d, _ln) in st.pins.items():
        row = st.row(rname)
        k = comp_at(li_c, g.x(c), g.y(row), 0)
        if k is not None:
            names.setdefault(find(k), set()).add(pname)
    for rname, yr in rail_y.items():
        k = comp_at(m1_c, g.width / 2, yr, len(li_c))
        if k is not None:
            names.setdefault(find(k), set()).add(rname)

    def node_at(x, y):
        k = comp_at(li_c, x, y, 0)
        if k is None:
            return None
        root = find(k)
        return "+".join(sorted(names[root])) if root in names else root
    return node_at


def _joins(s: Shapes, layer: str, ports: dict, g: Grid, rows: list[Row], half: float,
           ends: dict | None = None, hhalf=None) -> None:
    """Draw `layer` between neighbouring nodes that face each other on it:
    along a row 2*half tall (hhalf(row, column) may say otherwise), down a
    column 2*half wide, from the lower node's top to the upper node's bottom
    (a node's extent is in `ends` where it has one, else its row's y)."""
    ends = ends or {}
    n = g.st.ncols
    for ri, row in enumerate(rows):
        for c in range(n - 1):
            if RIGHT in ports.get((ri, c), ()) and LEFT in ports.get((ri, c + 1), ()):
                h = hhalf(ri, c) if hhalf else half
                s.add(layer, g.x(c), g.y(row) - h, g.x(c + 1), g.y(row) + h)
    for c in range(n):
        for up in range(len(rows) - 1):
            lo = up + 1
            if DOWN in ports.get((up, c), ()) and UP in ports.get((lo, c), ()):
                y_hi = ends[(up, c)][1] if (up, c) in ends else g.y(rows[up])
                y_lo = ends[(lo, c)][3] if (lo, c) in ends else g.y(rows[lo])
                if y_hi > y_lo:
                    s.add(layer, g.x(c) - half, y_lo, g.x(c) + half, y_hi)


def _inside(x, y, rc):
    return rc[0] - 1e-9 <= x <= rc[2] + 1e-9 and rc[1] - 1e-9 <= y <= rc[3] + 1e-9


def _touch(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _components(rects):
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    groups: dict[int, list] = {}
    for i, rc in enumerate(rects):
        groups.setdefault(find(i), []).append(rc)
    return list(groups.values())


def build(cell: str, stick_path: Path | None = None, out_dir: Path | None = None) -> Path:
    """stick file -> <out_dir>/qc12t__<cell>.gds, .pins.json and
    .contacts.json, written whole or not at all: on any error the old outputs
    are removed too."""
    stick_path = Path(stick_path or config.cell_src(cell) / f"{cell}.stick")
    out_dir = Path(out_dir or config.run_dir(cell))
    name = config.full_name(cell)
    gds, side_p = out_dir / f"{name}.gds", out_dir / f"{name}.pins.json"
    cont_p = out_dir / f"{name}.contacts.json"
    for p in (gds, side_p, cont_p):
        if p.exists():
            p.unlink()
    st = parse(stick_path)
    if st.cell != cell:
        raise StickError(stick_path, 1, 1, f"stick file is for cell {st.cell}, not {cell}")
    shapes, side = compile_stick(st)
    lib = gdstk.Library(name="qc12t", unit=1e-6, precision=1e-9)
    lib.add(to_cell(shapes, name))
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp_g, tmp_s = gds.with_suffix(".gds.tmp"), side_p.with_suffix(".json.tmp")
    tmp_c = cont_p.with_suffix(".json.tmp")
    lib.write_gds(str(tmp_g))
    tmp_s.write_text(json.dumps(side, indent=1) + "\n")
    tmp_c.write_text(json.dumps(shapes.meta["contacts"], indent=1) + "\n")
    os.replace(tmp_g, gds)
    os.replace(tmp_s, side_p)
    os.replace(tmp_c, cont_p)
    return gds
