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
  on an access point x = 0.23 + 0.46 i, y = 0.17 + 0.34 j of the cell.

    python -m quorumcells.views check-lef lib/qc12t.lef
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import config
from .region import Region, components


class LefParseError(ValueError):
    pass


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    ports: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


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
        elif t.startswith("ANTENNA"):
            tk.statement()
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


def check(path: Path | str, expect_cells: list[str] | None = None) -> list[str]:
    """Every problem of the LEF file; [] is a pass."""
    path = Path(path)
    if not path.is_file():
        return [f"LEF missing: {path}"]
    try:
        lef = parse(path.read_text())
    except UnicodeDecodeError as e:
        return [f"LEF not text: {path}: {e}"]
    except LefParseError as e:
        return [f"LEF does not parse: {path}: {e}"]
    return check_lef(lef, expect_cells)
