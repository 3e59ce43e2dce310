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


def parse_markdown(path: Path) -> dict[tuple[str, str], dict]:
    """{(cell, corner): {"area_um2", "delay_s", "energy_j", "leakage_w", "line"}}"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"datasheet missing: {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as e:
        raise BenchError(f"datasheet not text: {path}: {e}") from e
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
