"""The library CDL, build/lib/qc12t.cdl: each cell's CDL (build/cells/<cell>/qc12t__<cell>.cdl,
written from its Hdl21 module) in one file, and the .SUBCKT port order reader."""
from __future__ import annotations

import re
from pathlib import Path

from .. import cards, config
from . import ViewError
from .render import write_whole


def cdl_path(cell: str) -> Path:
    return config.build_dir() / "cells" / cell / f"{config.full_name(cell)}.cdl"


def default_path() -> Path:
    return config.views_dir() / f"{config.template()['site']['name']}.cdl"


def _subckts(text: str) -> dict[str, list[str]]:
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].upper() == ".SUBCKT":
            if len(t) < 2:
                raise ViewError(f"a .SUBCKT line without a name: {line!r}")
            ports = [p for p in t[2:] if "=" not in p]
            out[t[1]] = ports
    return out


def read_cell(cell: str) -> tuple[str, list[str]]:
    """The cell's CDL text and the port order of its .SUBCKT line."""
    p = cdl_path(cell)
    if not p.is_file():
        raise ViewError(f"CDL missing: {p}")
    text = p.read_text()
    name = config.full_name(cell)
    subs = _subckts(text)
    if name not in subs:
        raise ViewError(f"{p}: no .SUBCKT {name}")
    n_sub = sum(1 for l in text.splitlines() if l.split()[:1] and l.split()[0].upper() == ".SUBCKT")
    n_end = sum(1 for l in text.splitlines() if l.split()[:1] and l.split()[0].upper() == ".ENDS")
    if n_sub != n_end:
        raise ViewError(f"{p}: {n_sub} .SUBCKT and {n_end} .ENDS lines")
    return text, subs[name]


def cdl_text(cells: list[str]) -> str:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/cell.yaml in the registry)")
    lib = config.template()["site"]["name"]
    parts = [f"* {lib}: CDL of the qc12t library (quorumcells library specification, §4),\n"
             f"* each cell's CDL from build/cells/<cell>/, written by its Hdl21 module.\n"]
    seen: dict[str, str] = {}
    for c in cells:
        text, _ = read_cell(c)
        for s in _subckts(text):
            if s in seen:
                raise ViewError(f".SUBCKT {s} in the CDL of {seen[s]} and of {c}")
            seen[s] = c
        parts.append(text if text.endswith("\n") else text + "\n")
    return "\n".join(parts)


def write(cells: list[str] | None = None, out: Path | None = None) -> Path:
    return write_whole(out or default_path(), cdl_text(cards.cells() if cells is None else cells))


def verilog_expr(func: str) -> str:
    """A Liberty function as a Verilog expression (the operators our models use)."""
    if re.search(r"[^A-Za-z0-9_!&|*+^()' ]", func) or "'" in func:
        raise ViewError(f"function {func!r}: operator the Verilog writer does not translate")
    e = func.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"\s+", " ", e).strip()
