"""Read a stick file: a text grid of diffusion rows, poly columns, contacts
and li1/met1 straps. quorumcells/stick/compiler.py's docstring gives the
format.

Every error names file, line and column (1-based) of what it objects to.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

PLANES = ("device", "li1", "met1")

# symbols allowed per plane and row kind
DEVICE_DIFF = set(".c|-")          # contact, gate, diffusion without contact
DEVICE_ROUTE = set(".|-+oc")       # poly wires, poly contact (c here is refused: no diffusion)
DEVICE_RAIL = set(".")
DEVICE_TAP = set(".c")             # tap contact
WIRE = set(".|-+',")               # li1 and met1 wires; ' faces up only, , down only
MET1 = WIRE | {"x"}                # x: mcon (li1 to met1)

ROW_RE = re.compile(r"^(VPWR|VGND|N|P|PTAP|NTAP|t(?:[0-9]|1[01]))$")


@dataclass(frozen=True)
class Fet:
    """A `fet` line: the gates of a diffusion row at `columns` (None: every
    gate of the row) are devices of `kind` at gate length `l` (um), and of
    width `w` (um; None: the row's W)."""
    row: str
    columns: tuple[int, ...] | None
    kind: str
    l: float
    line: int
    w: float | None = None


class StickError(ValueError):
    def __init__(self, path, line: int, col: int, msg: str):
        self.path, self.line, self.col = str(path), line, col
        super().__init__(f"{path}:{line}:{col}: {msg}")


@dataclass
class Row:
    name: str
    w: float | None
    line: int                       # line of this row in its first plane
    cols: dict[str, str] = field(default_factory=dict)     # plane -> symbols
    col0: dict[str, int] = field(default_factory=dict)     # plane -> text column of symbol 0
    lines: dict[str, int] = field(default_factory=dict)    # plane -> line number

    @property
    def kind(self) -> str:
        if self.name in ("VPWR", "VGND"):
            return "rail"
        if self.name in ("N", "P"):
            return "diff"
        if self.name in ("PTAP", "NTAP"):
            return "tap"
        return "route"


@dataclass
class Stick:
    path: Path
    cell: str
    sites: int
    ports: list[str]
    pins: dict[str, tuple[str, int, str, int]]   # name -> (row, column, direction, line)
    rows: list[Row]
    fets: list["Fet"] = field(default_factory=list)   # `fet` lines, in file order

    @property
    def ncols(self) -> int:
        return 2 * self.sites + 1

    def row(self, name: str) -> Row:
        for r in self.rows:
            if r.name == name:
                return r
        raise KeyError(name)


def _allowed(plane: str, kind: str) -> set[str]:
    if plane == "device":
        return {"diff": DEVICE_DIFF, "route": DEVICE_ROUTE, "rail": DEVICE_RAIL,
                "tap": DEVICE_TAP}[kind]
    if plane == "li1":
        return WIRE
    return MET1


def parse(path: str | Path) -> Stick:
    path = Path(path)
    if not path.is_file():
        raise StickError(path, 0, 0, "no such stick file")
    text = path.read_text()
    if not text.strip():
        raise StickError(path, 1, 1, "empty stick file")
    head: dict[str, tuple[list[str], int]] = {}
    pins: dict[str, tuple[str, int, str, int]] = {}
    fets: list[Fet] = []
    planes: dict[str, list[Row]] = {}
    plane = None
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        if "|" not in line:
            toks = line.split()
            key = toks[0]
            if key == "layer":
                if len(toks) != 2 or toks[1] not in PLANES:
                    raise StickError(path, ln, 1, f"'layer' takes one of {', '.join(PLANES)}")
                plane = toks[1]
                if plane in planes:
                    raise StickError(path, ln, 1, f"plane {plane} given twice")
                planes[plane] = []
                continue
            if key == "pin":
                if len(toks) != 5 or not toks[3].isdigit() or toks[4] not in ("input", "output"):
                    raise StickError(path, ln, 1, "pin takes: pin <name> <row> <column> <input|output>")
                if toks[1] in pins:
                    raise StickError(path, ln, 5, f"pin {toks[1]} given twice")
                pins[toks[1]] = (toks[2], int(toks[3]), toks[4], ln)
                continue
            if key == "fet":
                fets.append(_fet_line(path, ln, raw, toks))
                continue
            if key in ("cell", "sites", "ports"):
                if key in head:
                    raise StickError(path, ln, 1, f"{key} given twice")
                head[key] = (toks[1:], ln)
                continue
            raise StickError(path, ln, 1, f"unknown keyword {key!r}")
        # a grid row
        if plane is None:
            raise StickError(path, ln, 1, "grid row before any 'layer' line")
        left, right = line.split("|", 1)
        toks = left.split()
        if not toks:
            raise StickError(path, ln, 1, "grid row without a row name")
        name = toks[0]
        if not ROW_RE.match(name):
            raise StickError(path, ln, raw.index(name) + 1, f"unknown row name {name!r}")
        w = None
        if name in ("N", "P"):
            if plane == "device":
                if len(toks) != 2:
                    raise StickError(path, ln, 1, f"row {name} needs its W in um: '{name} 0.42 | ...'")
                try:
                    w = float(toks[1])
                except ValueError:
                    raise StickError(path, ln, raw.index(toks[1]) + 1, f"W {toks[1]!r} is not a number")
        elif len(toks) != 1:
            raise StickError(path, ln, raw.index(toks[1]) + 1, f"row {name} takes no value")
        syms = right.strip()
        c0 = raw.index("|") + 2 + (len(right) - len(right.lstrip()))  # 1-based column of symbol 0
        r = Row(name, w, ln)
        r.cols[plane], r.col0[plane], r.lines[plane] = syms, c0, ln
        planes[plane].append(r)
    for key in ("cell", "sites", "ports"):
        if key not in head:
            raise StickError(path, 1, 1, f"missing '{key}' line")
    cell_toks, cl = head["cell"]
    if len(cell_toks) != 1:
        raise StickError(path, cl, 1, "cell takes one name")
    if cell_toks[0] != path.stem:
        raise StickError(path, cl, 6, f"cell {cell_toks[0]!r} does not match file name {path.stem!r}")
    s_toks, sl = head["sites"]
    if len(s_toks) != 1 or not s_toks[0].isdigit() or int(s_toks[0]) < 1:
        raise StickError(path, sl, 7, "sites takes a whole number >= 1")
    sites = int(s_toks[0])
    ports, pl = head["ports"]
    if len(set(ports)) != len(ports) or not ports:
        raise StickError(path, pl, 7, "ports must be a list of distinct names")
    if "device" not in planes:
        raise StickError(path, 1, 1, "no 'layer device' block")
    ncols = 2 * sites + 1
    # rows: same names, same order in every plane given
    ref = planes["device"]
    rows: list[Row] = []
    for r in ref:
        if any(x.name == r.name for x in rows):
            raise StickError(path, r.line, 1, f"row {r.name} given twice")
        rows.append(r)
    for pname, prow in planes.items():
        if pname == "device":
            continue
        if [x.name for x in prow] != [x.name for x in ref]:
            ln = prow[0].line if prow else 1
            for a, b in zip(prow, ref):
                if a.name != b.name:
                    ln = a.line
                    break
            raise StickError(path, ln, 1, f"plane {pname} must list the rows of plane device, in the same order")
        for a, b in zip(prow, rows):
            b.cols[pname], b.col0[pname], b.lines[pname] = a.cols[pname], a.col0[pname], a.lines[pname]
    for r in rows:
        for pname in PLANES:
            syms = r.cols.get(pname, "." * ncols)
            r.cols[pname] = syms
            if pname not in r.lines:
                continue
            if len(syms) != ncols:
                raise StickError(path, r.lines[pname], r.col0[pname] + min(len(syms), ncols),
                                 f"ragged row {r.name}: {len(syms)} columns, the cell has {ncols} (2 x sites + 1)")
            allowed = _allowed(pname, r.kind)
            for i, ch in enumerate(syms):
                if ch not in allowed:
                    raise StickError(path, r.lines[pname], r.col0[pname] + i,
                                     f"unknown symbol {ch!r} in plane {pname}, row {r.name} "
                                     f"(allowed: {''.join(sorted(allowed))})")
    for pname, (rname, col, _dir, ln) in pins.items():
        if pname not in ports:
            raise StickError(path, ln, 5, f"pin {pname} is not in the ports line")
        if not any(r.name == rname for r in rows):
            raise StickError(path, ln, 5, f"pin {pname}: no row {rname}")
        if not 0 <= col < ncols:
            raise StickError(path, ln, 5, f"pin {pname}: column {col} outside 0..{ncols - 1}")
    seen: dict[tuple[str, int | None], int] = {}     # (row, column or None for *) -> line
    for f in fets:
        if not any(r.name == f.row and r.kind == "diff" for r in rows):
            raise StickError(path, f.line, 5, f"fet: no diffusion row {f.row}")
        clash = [ln for (rw, c), ln in seen.items()
                 if rw == f.row and (c is None or f.columns is None or c in f.columns)]
        if clash:
            raise StickError(path, f.line, 5, f"fet: a gate of row {f.row} is also given on "
                                              f"line {clash[0]}")
        for c in f.columns or ():
            if not 0 <= c < ncols:
                raise StickError(path, f.line, 5, f"fet: column {c} outside 0..{ncols - 1}")
        for c in f.columns or (None,):
            seen[(f.row, c)] = f.line
    return Stick(path, cell_toks[0], sites, ports, pins, rows, fets)


def _fet_line(path, ln: int, raw: str, toks: list[str]) -> Fet:
    """fet <row> <column>[,<column>...]|* <kind> <L> [<W>]"""
    usage = "fet takes: fet <row> <column>[,<column>...]|* <kind> <L in um> [<W in um>]"
    if len(toks) not in (5, 6):
        raise StickError(path, ln, 1, usage)
    _, row, cols, kind, l_txt = toks[:5]
    w = None
    if len(toks) == 6:
        try:
            w = float(toks[5])
        except ValueError:
            raise StickError(path, ln, raw.rindex(toks[5]) + 1,
                             f"fet: W {toks[5]!r} is not a number") from None
    if row not in ("N", "P"):
        raise StickError(path, ln, raw.index(row) + 1, f"fet: row {row!r} is not a diffusion row (N, P)")
    if cols == "*":
        columns = None
    else:
        parts = cols.split(",")
        if not all(x.isdigit() for x in parts):
            raise StickError(path, ln, raw.index(cols) + 1, f"fet: columns {cols!r}: " + usage)
        columns = tuple(int(x) for x in parts)
        if len(set(columns)) != len(columns):
            raise StickError(path, ln, raw.index(cols) + 1, f"fet: column given twice in {cols!r}")
    try:
        l = float(l_txt)
    except ValueError:
        raise StickError(path, ln, raw.rindex(l_txt) + 1, f"fet: L {l_txt!r} is not a number") from None
    return Fet(row, columns, kind, l, ln, w)
