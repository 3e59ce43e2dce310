"""The datasheet figures the bench compares: docs/datasheet.md, a row per cell
and corner.

The markdown tables are read strictly: every table under the header row
HEADER must have its separator row and rows of exactly its eight columns,
with numbers in the area, delay, energy and leakage columns and a number or
"not measured" in the Vmin column (not judged here); a table whose header
names one of those figure columns but is not HEADER is an error too (other
tables, such as Vmin by corner, are not read). Anything else is a
BenchError. Units are the header's: um^2, ns, fJ, pW.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .spice import BenchError

HEADER = ["cell", "corner", "area (um^2)", "Vmin (V)", "delay (ns)", "energy (fJ)",
          "leakage (pW)", "run"]
FIGURE_COLUMNS = ("area (um^2)", "delay (ns)", "energy (fJ)", "leakage (pW)")
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _cells(line: str) -> list[str] | None:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")) or len(s) < 2:
        return None
    return [c.strip() for c in s[1:-1].split("|")]


def _num(text: str, where: str) -> float:
    if not _NUM.match(text):
        raise BenchError(f"{where}: not a number: {text!r}")
    x = float(text)
    if not math.isfinite(x):
        raise BenchError(f"{where}: not finite: {text!r}")
    return x


def read_lines(path: Path) -> list[str]:
    """The datasheet's lines; missing or not text is a BenchError naming it."""
    if not path.is_file():
        raise BenchError(f"datasheet missing: {path}")
    try:
        return path.read_text().splitlines()
    except UnicodeDecodeError as e:
        raise BenchError(f"datasheet not text: {path}: {e}") from e


def parse_markdown(path: Path) -> dict[tuple[str, str], dict]:
    """{(cell, corner): {"area_um2", "delay_s", "energy_j", "leakage_w", "line"}}"""
    path = Path(path)
    lines = read_lines(path)
    rows: dict[tuple[str, str], dict] = {}
    tables = 0
    i = 0
    while i < len(lines):
        c = _cells(lines[i])
        if c is None or c != HEADER:
            # another table (the Vmin by corner one) is not read; a header
            # that names a figure column of HEADER but is not HEADER is a
            # damaged figures table
            if c is not None and any(h in c for h in FIGURE_COLUMNS):
                raise BenchError(f"{path}:{i + 1}: table header {c} is not {HEADER}")
            i += 1
            continue
        tables += 1
        sep = _cells(lines[i + 1]) if i + 1 < len(lines) else None
        if sep is None or len(sep) != len(HEADER) or not all(re.fullmatch(r":?-{3,}:?", x)
                                                              for x in sep):
            raise BenchError(f"{path}:{i + 2}: separator row missing or malformed")
        i += 2
        n = 0
        while i < len(lines) and lines[i].strip():
            where = f"{path}:{i + 1}"
            r = _cells(lines[i])
            if r is None:
                raise BenchError(f"{where}: not a table row: {lines[i]!r}")
            if len(r) != len(HEADER):
                raise BenchError(f"{where}: {len(r)} columns, the header has {len(HEADER)}")
            cell, corner = r[0], r[1]
            if not cell or not corner:
                raise BenchError(f"{where}: empty cell or corner column")
            if r[3] != "not measured":
                _num(r[3], f"{where} Vmin")
            fig = {"area_um2": _num(r[2], f"{where} area"),
                   "delay_s": _num(r[4], f"{where} delay") * 1e-9,
                   "energy_j": _num(r[5], f"{where} energy") * 1e-15,
                   "leakage_w": _num(r[6], f"{where} leakage") * 1e-12,
                   "line": i + 1}
            if (cell, corner) in rows:
                raise BenchError(f"{where}: second row for {cell} at {corner} "
                                 f"(first on line {rows[(cell, corner)]['line']})")
            rows[(cell, corner)] = fig
            n += 1
            i += 1
        if n == 0:
            raise BenchError(f"{path}: a table with no rows before line {i + 1}")
    if tables == 0:
        raise BenchError(f"{path}: no table with the header {' | '.join(HEADER)}")
    return rows


# ----------------------------------------------------------------- Vmin
VMIN_WINDOWS_HEADER = ["cell", "corner", "Vmin (V)", "scanned (V)", "every arc passes",
                       "some arc fails", "run"]
_RANGE = re.compile(r"^(\d+\.\d+)(?:-(\d+\.\d+))?(?: V)?$")


def _tables(lines: list[str], header: list[str], path: Path) -> list[list[tuple[int, list[str]]]]:
    """Every table under `header`: its rows as (line number, cells)."""
    out = []
    i = 0
    while i < len(lines):
        if _cells(lines[i]) != header:
            i += 1
            continue
        sep = _cells(lines[i + 1]) if i + 1 < len(lines) else None
        if sep is None or len(sep) != len(header) or not all(re.fullmatch(r":?-{3,}:?", x)
                                                              for x in sep):
            raise BenchError(f"{path}:{i + 2}: separator row missing or malformed")
        i += 2
        rows = []
        while i < len(lines) and lines[i].strip():
            r = _cells(lines[i])
            if r is None or len(r) != len(header):
                raise BenchError(f"{path}:{i + 1}: not a row of {len(header)} columns: "
                                 f"{lines[i]!r}")
            rows.append((i + 1, r))
            i += 1
        if not rows:
            raise BenchError(f"{path}: a table with no rows before line {i + 1}")
        out.append(rows)
    return out


def _ranges(text: str, where: str) -> list[tuple[float, float]]:
    """"0.21-1.80 V, 0.30 V" -> [(0.21, 1.8), (0.3, 0.3)]; "none" -> []."""
    if text == "none":
        return []
    out = []
    for part in text.split(","):
        m = _RANGE.match(part.strip())
        if not m:
            raise BenchError(f"{where}: not a supply range: {part.strip()!r}")
        lo = float(m.group(1))
        hi = float(m.group(2)) if m.group(2) else lo
        if hi < lo:
            raise BenchError(f"{where}: range {part.strip()!r} runs downwards")
        out.append((lo, hi))
    return out


def _vmin_cell(text: str, where: str) -> float | None:
    return None if text == "not measured" else _num(text, where)


def parse_vmin(path: Path, corners: list[str], start_v: float) -> dict:
    """The datasheet's Vmin claims:
    {"vmin": {(cell, corner): V}, "windows": {(cell, corner): {"scanned": (lo, hi),
    "pass": [(lo, hi)], "fail": [(lo, hi)]}}, "kit": {(row label, corner): V or None}}.
    A library cell's Vmin stands in three places (the table "Vmin by corner",
    its figure row at a Liberty corner that is a Vmin corner, the supply
    windows' table); they must agree. A kit row is a figure row whose cell
    column reads "<kit cell>, <environment>"."""
    path = Path(path)
    lines = read_lines(path)
    vmin: dict[tuple[str, str], float] = {}
    where_of: dict[tuple[str, str], str] = {}

    def put(key, v, where):
        if key in vmin and abs(vmin[key] - v) > 1e-9:
            raise BenchError(f"{where}: Vmin of {key[0]} at {key[1]} is {v:.2f} V, but "
                             f"{where_of[key]} says {vmin[key]:.2f} V")
        vmin.setdefault(key, v)
        where_of.setdefault(key, where)

    by = ["cell"] + [f"{k} (V)" for k in corners] + ["run"]
    tabs = _tables(lines, by, path)
    if len(tabs) != 1:
        raise BenchError(f"{path}: {len(tabs)} tables with the header {' | '.join(by)}, "
                         f"expected one (Vmin by corner)")
    for ln, r in tabs[0]:
        for k, text in zip(corners, r[1:-1]):
            where = f"{path}:{ln} Vmin of {r[0]} at {k}"
            v = _vmin_cell(text, where)
            if v is not None:
                put((r[0], k), v, f"{path}:{ln}")
    kit: dict[tuple[str, str], float | None] = {}
    for rows in _tables(lines, HEADER, path):
        for ln, r in rows:
            where = f"{path}:{ln} Vmin"
            v = _vmin_cell(r[3], where)
            if re.fullmatch(r"\S+, .+", r[0]):
                if (r[0], r[1]) in kit:
                    raise BenchError(f"{path}:{ln}: second row for {r[0]} at {r[1]}")
                kit[(r[0], r[1])] = v
            elif r[1] in corners:
                if v is None:
                    if (r[0], r[1]) in vmin:
                        raise BenchError(f"{path}:{ln}: {r[0]} at {r[1]}: Vmin not measured, "
                                         f"but {where_of[(r[0], r[1])]} gives one")
                else:
                    put((r[0], r[1]), v, f"{path}:{ln}")
    wins: dict[tuple[str, str], dict] = {}
    wt = _tables(lines, VMIN_WINDOWS_HEADER, path)
    if len(wt) != 1:
        raise BenchError(f"{path}: {len(wt)} tables with the header "
                         f"{' | '.join(VMIN_WINDOWS_HEADER)}, expected one (supply windows)")
    for ln, r in wt[0]:
        where = f"{path}:{ln}"
        key = (r[0], r[1])
        if key in wins:
            raise BenchError(f"{where}: second supply-window row for {r[0]} at {r[1]}")
        v = _num(r[2], f"{where} Vmin")
        put(key, v, where)
        sc = _ranges(r[3], f"{where} scanned")
        if len(sc) != 1:
            raise BenchError(f"{where}: scanned {r[3]!r}: one range expected")
        ok, bad = _ranges(r[4], f"{where} passes"), _ranges(r[5], f"{where} fails")
        # the rule: Vmin is the lower end of the passing window that reaches the
        # scan's start (every supply from there down to Vmin passes)
        top = [w for w in ok if abs(w[1] - start_v) < 1e-9]
        if len(top) != 1 or abs(top[0][0] - v) > 1e-9:
            raise BenchError(f"{where}: Vmin {v:.2f} V is not the lower end of a passing window "
                             f"reaching the scan's start {start_v:.2f} V ({r[4]!r})")
        wins[key] = {"scanned": sc[0], "pass": ok, "fail": bad}
    for key in vmin:
        if key not in wins:
            raise BenchError(f"{path}: {key[0]} has a Vmin at {key[1]} but no row in the "
                             f"supply windows' table")
    return {"vmin": vmin, "windows": wins, "kit": kit}


# -------------------------------------------------- the drivers' source edges
_SOURCE = re.compile(
    r"Source edges before the drivers( of the kit's rows)? at (\S+): the library's "
    r"input-edge shape \(the edge_rise_tau and edge_fall_tau lines in the header of (\S+)\), "
    r"10-90 % ([0-9.]+) (ps|ns|us|ms|s) rising and ([0-9.]+) (ps|ns|us|ms|s) falling")
_UNIT = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def parse_sources(path: Path) -> dict[tuple[str, str], tuple[float, float]]:
    """The source edges the datasheet states before its drivers:
    {("cells" or "kit", corner): (rising 10-90 % time, falling), in s}. The
    statement is the sentence "Source edges before the drivers [of the kit's
    rows] at <corner>: the library's input-edge shape (...), 10-90 % <t>
    rising and <t> falling" under each table (line breaks anywhere); a
    corner stated twice is an error."""
    path = Path(path)
    text = " ".join(" ".join(read_lines(path)).split())
    out: dict[tuple[str, str], tuple[float, float]] = {}
    for m in _SOURCE.finditer(text):
        key = ("kit" if m[1] else "cells", m[2])
        if key in out:
            raise BenchError(f"{path}: source edges before the drivers{m[1] or ''} at {m[2]} "
                             f"stated twice")
        r, f = float(m[4]) * _UNIT[m[5]], float(m[6]) * _UNIT[m[7]]
        if not (r > 0 and f > 0):
            raise BenchError(f"{path}: source edges at {m[2]}: {m[0]!r}: not positive times")
        out[key] = (r, f)
    return out
