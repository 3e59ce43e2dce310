"""The LEF gate: reads a cell LEF and lists every problem against the
quorumcells library specification, §3 (numbers from the spec's YAML,
template section). An empty list is a pass; a missing file or a line the
parser does not know is a problem.

Checked from the LEF itself:
- a SITE of the spec's name, size and class is defined, and every MACRO
  names it as its SITE;
- each MACRO's SIZE: the width a whole, positive number of site widths, the
  height the spec's;
- VPWR and VGND each have one met1 rectangle 0.48 um wide (the spec's rail
  width), centred on y = 4.08 / y = 0, over the full cell width (x from 0
  to the SIZE width), with no other met1 of that pin touching it;
- every signal pin is on li1, and each of its shapes (connected rectangles)
  contains an mcon-sized square (ct.1, 0.17 um; li1 enclosure 0) centred
  on an access point x = 0.23 + 0.46 i, y = 0.17 + 0.34 j of the cell;
- every INPUT signal pin carries ANTENNAGATEAREA and every OUTPUT signal pin
  ANTENNADIFFAREA, above 0 (§4; the values themselves are checked against
  the layout by quorumcells.views.antenna.check).

Checked against the cells' GDS (check_against_layout, §4: "each pin's shapes
are the GDS's shapes of that pin on the same layer"; GDS read with KLayout,
apart from the LEF writer): each pin's LEF shapes, as a region on their
layer, equal the GDS shapes of that pin on that layer, and OBS on li1 and
met1 equal the drawing less the pin shapes; the verdict names the macro, the
pin, the layer and the rectangles that differ.

    python -m quorumcells.views check-lef build/lib/qc12t.lef
    check_against_layout(lef, gds_paths(cells))
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import config
from .region import Region, components


class LefParseError(ValueError):
    pass


# the antenna statements a cell LEF carries (LEF 5.7 PIN: ANTENNAGATEAREA value ;
# ANTENNADIFFAREA value ;); the LAYER form and the other ANTENNA statements are
# not written by quorumcells.views.lef and are parse errors here.
ANTENNA_KEYS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    ports: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    antenna: dict[str, float] = field(default_factory=dict)     # ANTENNAGATEAREA etc., um^2


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    size: tuple[int, int] | None = None
    origin: tuple[int, int] | None = None
    site: str = ""
    symmetry: str = ""
    foreign: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


@dataclass
class LefSite:
    name: str
    cls: str = ""
    symmetry: str = ""
    size: tuple[int, int] | None = None


@dataclass
class Lef:
    sites: dict[str, LefSite] = field(default_factory=dict)
    macros: dict[str, LefMacro] = field(default_factory=dict)


def _nm(tok: str, line: int) -> int:
    try:
        v = float(tok)
    except ValueError:
        raise LefParseError(f"line {line}: {tok!r} is not a number") from None
    n = round(v * 1000)
    if abs(n - v * 1000) > 1e-6:
        raise LefParseError(f"line {line}: {tok} is not on the 1 nm database grid")
    return n


class _Tokens:
    def __init__(self, text: str):
        self.toks: list[tuple[str, int]] = []
        for ln, raw in enumerate(text.splitlines(), 1):
            s = raw.split("#", 1)[0]
            for t in s.split():
                self.toks.append((t, ln))
        self.i = 0

    def more(self) -> bool:
        return self.i < len(self.toks)

    def next(self) -> tuple[str, int]:
        if not self.more():
            raise LefParseError("unexpected end of file")
        t = self.toks[self.i]
        self.i += 1
        return t

    def statement(self) -> tuple[list[str], int]:
        """Tokens up to the next ';' (not included)."""
        out = []
        t, ln = self.next()
        first = ln
        while t != ";":
            out.append(t)
            t, ln = self.next()
        return out, first

    def expect(self, word: str):
        t, ln = self.next()
        if t != word:
            raise LefParseError(f"line {ln}: {word!r} expected, found {t!r}")


def _geometry(tk: _Tokens, end_word: str, what: str) -> list[tuple[str, tuple]]:
    """LAYER / RECT statements up to END (PORT or OBS body)."""
    out = []
    layer = None
    while True:
        t, ln = tk.next()
        if t == "END":
            return out
        if t == "LAYER":
            st, _ = tk.statement()
            if len(st) != 1:
                raise LefParseError(f"line {ln}: LAYER takes one name in {what}")
            layer = st[0]
        elif t == "RECT":
            st, _ = tk.statement()
            if len(st) != 4:
                raise LefParseError(f"line {ln}: RECT takes four numbers in {what}")
            if layer is None:
                raise LefParseError(f"line {ln}: RECT before any LAYER in {what}")
            x1, y1, x2, y2 = (_nm(v, ln) for v in st)
            if not (x1 < x2 and y1 < y2):
                raise LefParseError(f"line {ln}: empty or reversed RECT in {what}")
            out.append((layer, (x1, y1, x2, y2)))
        else:
            raise LefParseError(f"line {ln}: {t!r} not understood in {what}")


def _pin(tk: _Tokens, name: str, macro: str) -> LefPin:
    p = LefPin(name)
    while True:
        t, ln = tk.next()
        if t == "END":
            _end_of(tk, name)
            return p
        if t in ("DIRECTION", "USE", "SHAPE"):
            st, _ = tk.statement()
            if len(st) != 1:
                raise LefParseError(f"line {ln}: {t} takes one word in pin {name}")
            setattr(p, t.lower(), st[0])
        elif t in ANTENNA_KEYS:
            st, _ = tk.statement()
            if len(st) != 1:
                raise LefParseError(f"line {ln}: {t} takes one area (um^2) in pin {name}, "
                                    f"found {' '.join(st)!r}")
            if t in p.antenna:
                raise LefParseError(f"line {ln}: {t} twice in pin {name}")
            try:
                v = float(st[0])
            except ValueError:
                raise LefParseError(f"line {ln}: {t} {st[0]!r} is not a number") from None
            if not v >= 0 or v == float("inf"):
                raise LefParseError(f"line {ln}: {t} {st[0]} is not an area")
            p.antenna[t] = v
        elif t == "PORT":
            p.ports += _geometry(tk, "END", f"{macro} pin {name}")
        else:
            raise LefParseError(f"line {ln}: {t!r} not understood in {macro} pin {name}")


def _end_of(tk: _Tokens, name: str) -> None:
    """After END: the name of the block it closes."""
    t2, ln2 = tk.next()
    if t2 != name:
        raise LefParseError(f"line {ln2}: END {name} expected, found END {t2}")


def _macro(tk: _Tokens, name: str) -> LefMacro:
    m = LefMacro(name)
    while True:
        t, ln = tk.next()
        if t == "END":
            _end_of(tk, name)
            return m
        if t == "PIN":
            pn, _ = tk.next()
            if pn in m.pins:
                raise LefParseError(f"line {ln}: pin {pn} twice in {name}")
            m.pins[pn] = _pin(tk, pn, name)
        elif t == "OBS":
            m.obs += _geometry(tk, "END", f"{name} OBS")
        else:
            st, _ = tk.statement()
            if t == "CLASS":
                m.cls = " ".join(st)
            elif t == "FOREIGN":
                m.foreign = st[0] if st else ""
            elif t == "ORIGIN":
                if len(st) != 2:
                    raise LefParseError(f"line {ln}: ORIGIN takes two numbers")
                m.origin = (_nm(st[0], ln), _nm(st[1], ln))
            elif t == "SIZE":
                if len(st) != 3 or st[1] != "BY":
                    raise LefParseError(f"line {ln}: SIZE w BY h expected")
                m.size = (_nm(st[0], ln), _nm(st[2], ln))
            elif t == "SYMMETRY":
                m.symmetry = " ".join(st)
            elif t == "SITE":
                if len(st) != 1:
                    raise LefParseError(f"line {ln}: SITE takes one name")
                m.site = st[0]
            else:
                raise LefParseError(f"line {ln}: {t!r} not understood in MACRO {name}")


def _site(tk: _Tokens, name: str) -> LefSite:
    s = LefSite(name)
    while True:
        t, ln = tk.next()
        if t == "END":
            _end_of(tk, name)
            return s
        st, _ = tk.statement()
        if t == "CLASS":
            s.cls = " ".join(st)
        elif t == "SYMMETRY":
            s.symmetry = " ".join(st)
        elif t == "SIZE":
            if len(st) != 3 or st[1] != "BY":
                raise LefParseError(f"line {ln}: SIZE w BY h expected")
            s.size = (_nm(st[0], ln), _nm(st[2], ln))
        else:
            raise LefParseError(f"line {ln}: {t!r} not understood in SITE {name}")


def parse(text: str) -> Lef:
    """The subset of LEF 5.7 that a cell LEF uses; anything else is an error."""
    tk = _Tokens(text)
    lef = Lef()
    ended = False
    while tk.more():
        t, ln = tk.next()
        if ended:
            raise LefParseError(f"line {ln}: {t!r} after END LIBRARY")
        if t == "SITE":
            n, _ = tk.next()
            if n in lef.sites:
                raise LefParseError(f"line {ln}: SITE {n} twice")
            lef.sites[n] = _site(tk, n)
        elif t == "MACRO":
            n, _ = tk.next()
            if n in lef.macros:
                raise LefParseError(f"line {ln}: MACRO {n} twice")
            lef.macros[n] = _macro(tk, n)
        elif t == "END":
            t2, _ = tk.next()
            if t2 != "LIBRARY":
                raise LefParseError(f"line {ln}: END {t2} at the top level")
            ended = True
        elif t in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN"):
            tk.statement()
        else:
            raise LefParseError(f"line {ln}: {t!r} not understood at the top level")
    if not ended:
        raise LefParseError("no END LIBRARY (file cut short?)")
    return lef


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def check_lef(lef: Lef, expect_cells: list[str] | None = None) -> list[str]:
    tpl = config.spec()["template"]
    site_name = tpl["site"]["name"]
    sw = round(tpl["site"]["width_um"] * 1000)
    sh = round(tpl["site"]["height_um"] * 1000)
    h = round(tpl["height_um"] * 1000)
    rail_w = round(tpl["rail"]["width_um"] * 1000)
    rail_layer = tpl["rail"]["layer"]
    rail_y = {"VGND": round(tpl["rail"]["vgnd_y_um"] * 1000),
              "VPWR": round(tpl["rail"]["vpwr_y_um"] * 1000)}
    pin_layer = tpl["pin_layer"]
    g = tpl["pin_grid"]
    x0, dx = round(g["x0_um"] * 1000), round(g["dx_um"] * 1000)
    y0, dy = round(g["y0_um"] * 1000), round(g["dy_um"] * 1000)
    half = round(config.rule("mcon_size") * 1000) // 2      # ct.1, 0.17 um: 85 nm each side

    problems: list[str] = []
    s = lef.sites.get(site_name)
    if s is None:
        problems.append(f"no SITE {site_name} (found {sorted(lef.sites)})")
    else:
        if s.size != (sw, sh):
            problems.append(f"SITE {site_name}: SIZE {s.size}, spec {(sw, sh)} nm")
        if s.cls != tpl["site"]["class"]:
            problems.append(f"SITE {site_name}: CLASS {s.cls!r}, spec {tpl['site']['class']!r}")
        if s.symmetry != tpl["site"]["symmetry"]:
            problems.append(f"SITE {site_name}: SYMMETRY {s.symmetry!r}, spec {tpl['site']['symmetry']!r}")
    if not lef.macros:
        problems.append("no MACRO")
    if expect_cells is not None and sorted(lef.macros) != sorted(expect_cells):
        problems.append(f"MACROs {sorted(lef.macros)}, expected {sorted(expect_cells)}")

    for name, m in lef.macros.items():
        if m.site != site_name:
            problems.append(f"{name}: SITE {m.site!r}, the spec's is {site_name!r}")
        if m.size is None:
            problems.append(f"{name}: no SIZE")
            continue
        w, hh = m.size
        if w <= 0 or w % sw:
            problems.append(f"{name}: SIZE width {_um(w)} is not a whole number of {_um(sw)} um sites")
        if hh != h:
            problems.append(f"{name}: SIZE height {_um(hh)}, the spec's {_um(h)}")
        if m.origin not in (None, (0, 0)):
            problems.append(f"{name}: ORIGIN {m.origin}, not 0 0")
        for rail, yc in rail_y.items():
            p = m.pins.get(rail)
            if p is None:
                problems.append(f"{name}: no pin {rail}")
                continue
            want = (0, yc - rail_w // 2, w, yc + rail_w // 2)
            met = [r for lay, r in p.ports if lay == rail_layer]
            hits = [r for r in met if r == want]
            if len(hits) != 1:
                problems.append(f"{name}: {rail}: no {rail_layer} rail {_um(rail_w)} um wide over "
                                f"x 0..{_um(w)} centred on y = {_um(yc)} (found "
                                f"{[tuple(_um(v) for v in r) for r in met]})")
                continue
            for r in met:
                if r is hits[0]:
                    continue
                if min(r[2], want[2]) >= max(r[0], want[0]) and min(r[3], want[3]) >= max(r[1], want[1]):
                    problems.append(f"{name}: {rail}: other {rail_layer} {r} touches the rail "
                                    f"(the rail is then not {_um(rail_w)} um wide)")
        nx = max(0, (w - x0) // dx + 1) if w > x0 else 0
        ny = (hh - y0) // dy + 1 if hh > y0 else 0
        points = [(x0 + i * dx, y0 + j * dy) for i in range(nx) for j in range(ny)]
        for pn, p in m.pins.items():
            if p.use in ("SIGNAL", "CLOCK"):
                key = {"INPUT": "ANTENNAGATEAREA", "OUTPUT": "ANTENNADIFFAREA"}.get(p.direction)
                if key is None:
                    problems.append(f"{name}: signal pin {pn}: DIRECTION {p.direction!r}, not INPUT or OUTPUT")
                elif key not in p.antenna:
                    problems.append(f"{name}: {p.direction.lower()} pin {pn}: no {key}")
                elif not p.antenna[key] > 0:
                    problems.append(f"{name}: {p.direction.lower()} pin {pn}: {key} {p.antenna[key]:.6f}, "
                                    f"not above 0")
            if p.use != "SIGNAL":
                continue
            if not p.ports:
                problems.append(f"{name}: signal pin {pn} has no shape")
                continue
            off = sorted({lay for lay, _ in p.ports if lay != pin_layer})
            if off:
                problems.append(f"{name}: signal pin {pn} has shapes on {off}, not only {pin_layer}")
            rects = [r for lay, r in p.ports if lay == pin_layer]
            for comp in components(rects):
                reg = Region.from_rects(comp)
                bx1 = min(r[0] for r in comp)
                bx2 = max(r[2] for r in comp)
                by1 = min(r[1] for r in comp)
                by2 = max(r[3] for r in comp)
                ok = any(reg.covers((x - half, y - half, x + half, y + half))
                         for x, y in points if bx1 <= x <= bx2 and by1 <= y <= by2)
                if not ok:
                    problems.append(f"{name}: pin {pn} shape at ({_um(bx1)}, {_um(by1)})-({_um(bx2)}, "
                                    f"{_um(by2)}) holds no {_um(2 * half)} um square centred on an "
                                    f"access point (x = {_um(x0)} + {_um(dx)} i, y = {_um(y0)} + {_um(dy)} j)")
    return problems


def read(path: Path | str) -> tuple[Lef | None, list[str]]:
    """The parsed LEF, or None and the problem (missing, not text, does not parse)."""
    path = Path(path)
    if not path.is_file():
        return None, [f"LEF missing: {path}"]
    try:
        return parse(path.read_text()), []
    except UnicodeDecodeError as e:
        return None, [f"LEF not text: {path}: {e}"]
    except LefParseError as e:
        return None, [f"LEF does not parse: {path}: {e}"]


def check(path: Path | str, expect_cells: list[str] | None = None) -> list[str]:
    """Every problem of the LEF file; [] is a pass."""
    lef, problems = read(path)
    if lef is None:
        return problems
    return check_lef(lef, expect_cells)


# ------------------------------------------------------------- LEF against layout (KLayout)

class GdsError(ValueError):
    pass


def kl_read(path: Path, name: str):
    """klayout.db, the Layout read from `path` and its cell `name`; GdsError names
    the file when it is missing or KLayout cannot read it."""
    try:
        import klayout.db as db
    except Exception as e:          # KLayout is this check's tool
        raise GdsError(f"KLayout (klayout.db) cannot be loaded: {e}") from e
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"GDS missing: {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:          # KLayout raises RuntimeError on a bad stream
        raise GdsError(f"GDS not readable: {path}: {e}") from e
    if not ly.has_cell(name):
        raise GdsError(f"GDS {path} has no cell {name}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise GdsError(f"GDS {path}: database unit {ly.dbu} um, the LEF's grid is 0.001 um")
    return db, ly, ly.cell(name)


def gds_paths(cells: list[str], build: Path | None = None) -> list[Path]:
    """build/cells/<cell>/qc12t__<cell>.gds of each cell (the build folder by default)."""
    b = Path(build) if build else config.build_dir()
    return [b / "cells" / c / f"{config.full_name(c)}.gds" for c in cells]


def _kl_pins(db, ly, top):
    """Pin -> (LEF layer, KLayout Region) and layer -> OBS Region, from the GDS alone:
    signal pins the li1 pin shapes (li1.pin) that a li1 label names; VPWR/VGND the
    met1 pin shapes a met1 label names; VPB the n-well drawing that holds its
    nwell label or a nwell pin shape of that name; VNB the boundary
    (areaid.standardc) less the n-well, with the pwell pin shapes its pwell label
    names. OBS: li1 and met1 drawing less the named pin shapes of that layer."""

    def region(lname):
        lay, dt = config.layer(lname)
        return db.Region(top.begin_shapes_rec(ly.layer(lay, dt))).merged()

    def texts(lname):
        lay, tt = config.layer(lname)
        return db.Texts(top.begin_shapes_rec(ly.layer(lay, tt)))

    def names(tx):
        return sorted({t.string for t in tx.each()})

    pins: dict[str, tuple[str, object]] = {}
    problems: list[str] = []

    def put(pn, layer, reg):
        if pn in pins:
            problems.append(f"{top.name}: label {pn} on both {pins[pn][0]} and {layer}")
            return
        pins[pn] = (layer, reg)

    named = {}
    for layer in ("li1", "met1"):
        pin_r, tx = region(f"{layer}.pin"), texts(f"{layer}.label")
        named[layer] = db.Region()
        for pn in names(tx):
            reg = pin_r.interacting(tx.with_text(pn, False))
            put(pn, layer, reg)
            named[layer] += reg
    nw, nw_pin, tx = region("nwell"), region("nwell.pin"), texts("nwell.label")
    for pn in names(tx):
        t1 = tx.with_text(pn, False)
        put(pn, "nwell", (nw.interacting(t1) + nw.overlapping(nw_pin.interacting(t1))).merged())
    bnd_l = config.template()["boundary_layer"]["name"]
    sub = region(bnd_l) - nw
    pw_pin, tx = region("pwell.pin"), texts("pwell.label")
    for pn in names(tx):
        put(pn, "pwell", (sub + pw_pin.interacting(tx.with_text(pn, False))).merged())
    obs = {layer: (region(layer) - named[layer]).merged() for layer in ("li1", "met1")}
    return pins, obs, region(bnd_l).bbox(), problems


def _rects_um(reg, limit: int = 6) -> str:
    rs = [p.bbox() for p in reg.merged().decompose_trapezoids_to_region(1).each()]
    rs.sort(key=lambda b: (b.bottom, b.left))
    s = ", ".join(f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)})" for b in rs[:limit])
    return s + (f" and {len(rs) - limit} more" if len(rs) > limit else "")


def _differ(db, lef_rects, gds_reg, what: str) -> str | None:
    lreg = db.Region()
    for r in lef_rects:
        lreg.insert(db.Box(*r))
    lreg.merge()
    only_lef, only_gds = lreg - gds_reg, gds_reg - lreg
    if only_lef.is_empty() and only_gds.is_empty():
        return None
    parts = []
    if not only_lef.is_empty():
        parts.append(f"in the LEF only {_rects_um(only_lef)}")
    if not only_gds.is_empty():
        parts.append(f"in the GDS only {_rects_um(only_gds)}")
    return f"{what}: the LEF and GDS shapes differ: " + "; ".join(parts) + " um"


def check_against_layout(lef_path: Path | str, gds: list[Path | str]) -> list[str]:
    """Each MACRO's pins and OBS against its cell's GDS (quorumcells library
    specification, §4: each pin's shapes are the GDS's shapes of that pin on the
    same layer), as regions: the LEF shapes of a pin on a layer must cover
    exactly the GDS shapes of that pin on that layer (see _kl_pins for what the
    GDS shapes of a pin are; read with KLayout, apart from the LEF writer).
    `gds`: the cells' GDS files, each named <macro>.gds; [] is a pass."""
    lef, problems = read(lef_path)
    if lef is None:
        return problems
    by_name = {}
    for gp in gds:
        gp = Path(gp)
        by_name[gp.name[:-4] if gp.name.endswith(".gds") else gp.name] = gp
    for name in sorted(set(lef.macros) - set(by_name)):
        problems.append(f"{name}: MACRO in the LEF, no GDS given for it")
    for name, gp in by_name.items():
        m = lef.macros.get(name)
        if m is None:
            problems.append(f"{name}: GDS {gp}, no MACRO {name} in the LEF")
            continue
        try:
            db, ly, top = kl_read(gp, name)
            gpins, gobs, bbox, probs = _kl_pins(db, ly, top)
        except GdsError as e:
            problems.append(str(e))
            continue
        except Exception as e:      # a KLayout error on a readable file is a failure, not a pass
            problems.append(f"{name}: GDS {gp}: KLayout region ops failed: {type(e).__name__}: {e}")
            continue
        problems += probs
        if m.size is not None and (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0) + m.size:
            problems.append(f"{name}: SIZE {_um(m.size[0])} BY {_um(m.size[1])}, the GDS boundary "
                            f"({_um(bbox.left)} {_um(bbox.bottom)} {_um(bbox.right)} {_um(bbox.top)})")
        for pn in sorted(set(gpins) - set(m.pins)):
            problems.append(f"{name}: pin {pn}: labelled on {gpins[pn][0]} in the GDS, not in the LEF")
        for pn, p in m.pins.items():
            if pn not in gpins:
                problems.append(f"{name}: pin {pn}: in the LEF, no label {pn} in the GDS ({gp})")
                continue
            glayer, greg = gpins[pn]
            layers = {lay for lay, _ in p.ports}
            for lay in sorted(layers - {glayer}):
                problems.append(f"{name}: pin {pn}: LEF shapes on {lay}, the GDS has pin {pn} on {glayer}")
            d = _differ(db, [r for lay, r in p.ports if lay == glayer], greg, f"{name}: pin {pn} on {glayer}")
            if d:
                problems.append(d)
        for lay in sorted({lay for lay, _ in m.obs} - set(gobs)):
            problems.append(f"{name}: OBS on {lay}, the layout's obstructions are li1 and met1 only")
        for lay, greg in gobs.items():
            d = _differ(db, [r for ll, r in m.obs if ll == lay], greg, f"{name}: OBS on {lay}")
            if d:
                problems.append(d)
    return problems
