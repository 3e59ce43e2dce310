"""Read what the Verilog delays and the timing correlation need from a
Liberty file: its units, each cell's input-pin capacitances and each timing
arc's sense and tables; and bilinear interpolation in a table.

The file is parsed with liberty-parser. Anything asked for that the file
lacks (the file itself, a cell, a pin, an arc, a table, an attribute) raises
LibertyError naming the file and what is missing; nothing is defaulted.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ViewError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)\s*$")
_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}


class LibertyError(ViewError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]          # input transition
    index_2: tuple[float, ...]          # output load
    values: tuple[tuple[float, ...], ...]


@dataclass
class Arc:
    related_pin: str
    pin: str
    sense: str
    tables: dict[str, Table]


@dataclass
class Cell:
    name: str
    inputs: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> attribute -> value
    arcs: dict[tuple[str, str], Arc] = field(default_factory=dict)       # (related pin, pin) -> arc


@dataclass
class Library:
    path: Path
    name: str
    time_unit_s: float                  # seconds per Liberty time unit
    cap_unit_f: float                   # farads per Liberty capacitance unit
    voltage: float | None
    temperature: float | None
    cells: dict[str, Cell]

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name} (cells: {', '.join(sorted(self.cells))})")
        return self.cells[name]

    def arc(self, cell: str, related_pin: str, pin: str) -> Arc:
        c = self.cell(cell)
        if (related_pin, pin) not in c.arcs:
            raise LibertyError(f"{self.path}: {cell} has no timing arc {related_pin} -> {pin}")
        return c.arcs[(related_pin, pin)]

    def table(self, cell: str, related_pin: str, pin: str, kind: str) -> Table:
        a = self.arc(cell, related_pin, pin)
        if kind not in a.tables:
            raise LibertyError(f"{self.path}: {cell} arc {related_pin} -> {pin} has no {kind} table")
        return a.tables[kind]

    def pin_attr(self, cell: str, pin: str, attr: str) -> float:
        c = self.cell(cell)
        if pin not in c.inputs:
            raise LibertyError(f"{self.path}: {cell} has no input pin {pin}")
        if attr not in c.inputs[pin]:
            raise LibertyError(f"{self.path}: {cell} pin {pin} has no {attr}")
        return c.inputs[pin][attr]

    def smallest_index_1(self) -> float:
        """The least input-transition index of every table of the file."""
        vals = [t.index_1[0] for c in self.cells.values() for a in c.arcs.values()
                for t in a.tables.values()]
        if not vals:
            raise LibertyError(f"{self.path}: no timing table")
        return min(vals)


def _s(v) -> str:
    return str(v).strip().strip('"').strip()


def _numbers(text: str, what: str) -> tuple[float, ...]:
    try:
        out = tuple(float(x) for x in text.replace("\\", "").replace('"', "").split(",") if x.strip())
    except ValueError as e:
        raise LibertyError(f"{what}: not a list of numbers: {text[:80]!r}") from e
    if not out or not all(math.isfinite(x) for x in out):
        raise LibertyError(f"{what}: empty or not finite: {text[:80]!r}")
    return out


def _attr_list(g, key: str, what: str) -> list[tuple[float, ...]]:
    v = g.get_attributes(key)
    if not v:
        return []
    rows = v[0] if isinstance(v[0], list) else v
    return [_numbers(_s(getattr(r, "value", r)), f"{what} {key}") for r in rows]


def _table(g, templates: dict, what: str) -> Table:
    tpl = templates.get(_s(g.args[0])) if g.args else None
    idx = {}
    for k in ("index_1", "index_2"):
        rows = _attr_list(g, k, what)
        if not rows and tpl is not None:
            rows = _attr_list(tpl, k, f"{what} template")
        if len(rows) != 1:
            raise LibertyError(f"{what}: no {k}")
        idx[k] = rows[0]
    vals = _attr_list(g, "values", what)
    if len(vals) != len(idx["index_1"]) or any(len(r) != len(idx["index_2"]) for r in vals):
        raise LibertyError(f"{what}: values are {len(vals)} rows of "
                           f"{sorted({len(r) for r in vals})}, the indices "
                           f"{len(idx['index_1'])} x {len(idx['index_2'])}")
    for k in ("index_1", "index_2"):
        ix = idx[k]
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise LibertyError(f"{what}: {k} does not increase: {ix}")
    return Table(idx["index_1"], idx["index_2"], tuple(vals))


def _unit(text: str, what: str) -> float:
    m = _UNIT.match(text)
    if not m:
        raise LibertyError(f"{what}: unit {text!r} not understood")
    return float(m[1]) * _SCALE[m[2]]


def read(path: Path) -> Library:
    """Parse a Liberty file into a Library; LibertyError names what is missing."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty missing: {path}")
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:               # the parser raises its own several kinds
        raise LibertyError(f"{path}: liberty-parser: {type(e).__name__}: {e}") from e
    try:
        return _read(path, lib)
    except (IndexError, KeyError, TypeError, AttributeError, ValueError) as e:
        raise LibertyError(f"{path}: not read: {type(e).__name__}: {e}") from e


def _read(path: Path, lib) -> Library:
    if lib.get("time_unit") is None:
        raise LibertyError(f"{path}: no time_unit")
    tu = _unit(_s(lib["time_unit"]), f"{path} time_unit")
    cl = lib.get_attributes("capacitive_load_unit")
    if not cl:
        raise LibertyError(f"{path}: no capacitive_load_unit")
    num, unit = cl[0][0], _s(cl[0][1]).lower()
    if unit not in _CAP:
        raise LibertyError(f"{path}: capacitive_load_unit {cl[0]} not understood")
    cu = float(num) * _CAP[unit]
    templates = {_s(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    nv, nt = lib.get("nom_voltage"), lib.get("nom_temperature")
    cells = {}
    for cg in lib.get_groups("cell"):
        cell = Cell(_s(cg.args[0]))
        for pg in cg.get_groups("pin"):
            pin = _s(pg.args[0])
            d = _s(pg.get("direction", ""))
            if d == "input":
                attrs = {}
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    if pg.get(k) is not None:
                        attrs[k] = float(pg[k])
                for k in ("rise_capacitance_range", "fall_capacitance_range"):
                    v = pg.get_attributes(k)
                    if v:
                        lo, hi = (float(x) for x in v[0])
                        attrs[k + "_min"], attrs[k + "_max"] = lo, hi
                cell.inputs[pin] = attrs
            elif d == "output":
                for tg in pg.get_groups("timing"):
                    if tg.get("related_pin") is None:
                        raise LibertyError(f"{path}: {cell.name} pin {pin}: a timing group without related_pin")
                    rels = _s(tg["related_pin"]).split()
                    sense = _s(tg.get("timing_sense", ""))
                    tabs = {}
                    for k in TABLES:
                        gs = tg.get_groups(k)
                        if len(gs) > 1:
                            raise LibertyError(f"{path}: {cell.name} {rels} -> {pin}: {k} twice")
                        if gs:
                            tabs[k] = _table(gs[0], templates, f"{path}: {cell.name} {' '.join(rels)} -> {pin} {k}")
                    for r in rels:
                        if (r, pin) in cell.arcs:
                            raise LibertyError(f"{path}: {cell.name}: two timing groups {r} -> {pin}")
                        cell.arcs[(r, pin)] = Arc(r, pin, sense, tabs)
        cells[cell.name] = cell
    return Library(path=path, name=_s(lib.args[0]) if lib.args else "", time_unit_s=tu,
                   cap_unit_f=cu, voltage=float(nv) if nv is not None else None,
                   temperature=float(nt) if nt is not None else None, cells=cells)


def _segment(ix: tuple[float, ...], x: float, extrapolate: bool, what: str) -> tuple[int, float]:
    """The segment k of ix holding x and the fraction along it."""
    lo, hi = ix[0], ix[-1]
    if not extrapolate and not (lo <= x <= hi):
        raise LibertyError(f"{what}: {x:.6g} outside the index [{lo:.6g}, {hi:.6g}]")
    k = 0
    while k < len(ix) - 2 and x > ix[k + 1]:
        k += 1
    return k, (x - ix[k]) / (ix[k + 1] - ix[k])


def bilinear(t: Table, x: float, y: float, what: str = "table", extrapolate: bool = False) -> float:
    """The table's value at input transition x and load y: bilinear in the
    grid cell that holds (x, y). Outside the indices a LibertyError names the
    table, unless extrapolate, when the end cells are extended linearly (as
    OpenSTA's table model does)."""
    if len(t.index_1) < 2 or len(t.index_2) < 2:
        raise LibertyError(f"{what}: a table of one row or column is not interpolated")
    i, u = _segment(t.index_1, x, extrapolate, f"{what} index_1")
    j, w = _segment(t.index_2, y, extrapolate, f"{what} index_2")
    v = t.values
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
            + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])
