"""Pin names agree across the views (quorumcells library specification, §4 and
§12, committed views: "a pin renamed in one view").

For every cell, the set of pin names is read from each view on its own:

- LEF: the MACRO's PIN names (quorumcells.views.lefcheck.parse);
- Liberty, each file given (one per corner): the cell's `pin` groups that are
  not `direction : internal` (a statetable's internal node) and its `pg_pin`
  groups, read with liberty-parser;
- Verilog: the port list of the cell's module under `ifdef USE_POWER_PINS`;
  the module of the `else` branch must list the same ports less the power
  pins (VPWR, VGND, VPB, VNB), in the same order;
- CDL: the ports of the cell's .SUBCKT line (continuation lines joined);
- GDS: the texts on li1.label, met1.label, nwell.label and pwell.label of the
  cell, read with KLayout.

A pin that one view has and another lacks is a problem naming the cell, the
pin and the views on each side. The Verilog port order must also be the CDL
.SUBCKT order (the Verilog writer's rule). A missing or unreadable view is a
problem, never a pass.

    check(lef, libs, verilog, cdl, gds, expect_cells) -> list[str]
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import config
from ..families import POWER_PINS

LABEL_LAYERS = ("li1.label", "met1.label", "nwell.label", "pwell.label")


class ViewReadError(ValueError):
    pass


def _text(path: Path, what: str) -> str:
    if not path.is_file():
        raise ViewReadError(f"{what} missing: {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError as e:
        raise ViewReadError(f"{what} not text: {path}: {e}") from e


def lef_pins(path: Path) -> dict[str, list[str]]:
    from .lefcheck import read

    lef, probs = read(path)
    if lef is None:
        raise ViewReadError(probs[0])
    return {n: list(m.pins) for n, m in lef.macros.items()}


def liberty_pins(path: Path) -> dict[str, list[str]]:
    text = _text(path, "Liberty")
    try:
        from liberty.parser import parse_liberty
    except Exception as e:          # the parser is this check's tool
        raise ViewReadError(f"liberty-parser cannot be loaded: {e}") from e
    try:
        lib = parse_liberty(text)
    except Exception as e:          # liberty-parser raises its own and lark's errors
        raise ViewReadError(f"Liberty does not parse: {path}: {type(e).__name__}: {str(e)[:200]}") from e
    out = {}
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        pins = []
        for g in c.get_groups("pg_pin"):
            pins.append(str(g.args[0]).strip('"'))
        for g in c.get_groups("pin"):
            d = g.get_attributes("direction")
            if d and str(d[0]).strip('"') == "internal":
                continue
            pins.append(str(g.args[0]).strip('"'))
        if name in out:
            raise ViewReadError(f"Liberty {path}: cell {name} twice")
        out[name] = pins
    if not out:
        raise ViewReadError(f"Liberty {path}: no cell")
    return out


_MODULE = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;", re.S)


def verilog_pins(path: Path) -> tuple[dict[str, list[str]], list[str]]:
    """Module -> ports under USE_POWER_PINS, and the problems of the other branch."""
    text = _text(path, "Verilog")
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    full: dict[str, list[str]] = {}
    plain: dict[str, list[str]] = {}
    branch = None            # None outside `ifdef USE_POWER_PINS, "power" / "plain" inside
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        if s.startswith("`ifdef USE_POWER_PINS"):
            branch = "power"
        elif s.startswith("`else") and branch == "power":
            branch = "plain"
        elif s.startswith("`endif") and branch is not None:
            branch = None
        elif re.match(r"module\b", s):
            chunk = s
            while ";" not in chunk and i + 1 < len(lines):
                i += 1
                chunk += " " + lines[i].strip()
            m = _MODULE.match(chunk)
            if not m:
                raise ViewReadError(f"Verilog {path}: module header not understood: {chunk[:120]!r}")
            name = m[1]
            ports = [p.strip() for p in m[2].split(",") if p.strip()]
            if any(not re.fullmatch(r"\w+", p) for p in ports):
                raise ViewReadError(f"Verilog {path}: module {name}: ports {ports} not plain names")
            target = plain if branch == "plain" else full
            if name in target:
                raise ViewReadError(f"Verilog {path}: module {name} twice")
            target[name] = ports
        i += 1
    if not full:
        raise ViewReadError(f"Verilog {path}: no module")
    problems = []
    for name, ports in full.items():
        if name not in plain:
            problems.append(f"{name}: Verilog: no module without USE_POWER_PINS")
            continue
        want = [p for p in ports if p not in POWER_PINS]
        if plain[name] != want:
            problems.append(f"{name}: Verilog: ports without USE_POWER_PINS {plain[name]}, "
                            f"with it less the power pins {want}")
    for name in sorted(set(plain) - set(full)):
        problems.append(f"{name}: Verilog: a module without USE_POWER_PINS only")
    return full, problems


def cdl_pins(path: Path) -> dict[str, list[str]]:
    text = _text(path, "CDL")
    joined = []
    for ln in text.splitlines():
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    out = {}
    for ln in joined:
        t = ln.split()
        if t and t[0].upper() == ".SUBCKT":
            if len(t) < 2:
                raise ViewReadError(f"CDL {path}: a .SUBCKT line without a name")
            if t[1] in out:
                raise ViewReadError(f"CDL {path}: .SUBCKT {t[1]} twice")
            out[t[1]] = [p for p in t[2:] if "=" not in p]
    if not out:
        raise ViewReadError(f"CDL {path}: no .SUBCKT")
    return out


def gds_pins(path: Path) -> dict[str, list[str]]:
    from .lefcheck import GdsError, kl_read

    name = path.name[:-4] if path.name.endswith(".gds") else path.name
    try:
        db, ly, top = kl_read(path, name)
    except GdsError as e:
        raise ViewReadError(str(e)) from e
    pins = []
    for lname in LABEL_LAYERS:
        lay, tt = config.layer(lname)
        it = top.begin_shapes_rec(ly.layer(lay, tt))
        while not it.at_end():
            if it.shape().is_text():
                pins.append(it.shape().text.string)
            it.next()
    return {name: pins}


def check(lef: Path | str, libs: list[Path | str], verilog: Path | str, cdl: Path | str,
          gds: list[Path | str], expect_cells: list[str] | None = None) -> list[str]:
    """Every pin-name disagreement between the views; [] is a pass. `gds`: each
    cell's GDS, named <cell name>.gds; `expect_cells`: the cell names every view
    must hold (default: the LEF's macros)."""
    problems: list[str] = []
    views: dict[str, dict[str, list[str]]] = {}

    def take(label, fn, path):
        try:
            views[label] = fn(Path(path))
        except ViewReadError as e:
            problems.append(str(e))

    take("LEF", lef_pins, lef)
    if not libs:
        problems.append("no Liberty file given")
    for lp in libs:
        take(f"Liberty {Path(lp).name}", liberty_pins, lp)
    try:
        vfull, vprobs = verilog_pins(Path(verilog))
        views["Verilog"] = vfull
        problems += vprobs
    except ViewReadError as e:
        problems.append(str(e))
    take("CDL", cdl_pins, cdl)
    if not gds:
        problems.append("no GDS given")
    g: dict[str, list[str]] = {}
    for gp in gds:
        try:
            g.update(gds_pins(Path(gp)))
        except ViewReadError as e:
            problems.append(str(e))
    views["GDS"] = g

    cells = expect_cells if expect_cells is not None else sorted(views.get("LEF", {}))
    if not cells:
        problems.append("no cells to compare (no LEF macros and none expected)")
    for view, cmap in views.items():
        for extra in sorted(set(cmap) - set(cells)):
            problems.append(f"{extra}: in the {view}, not one of the cells {sorted(cells)}")
    for cell in cells:
        have = {}
        for view, cmap in views.items():
            if cell not in cmap:
                problems.append(f"{cell}: no cell {cell} in the {view}")
                continue
            ps = cmap[cell]
            dup = sorted({p for p in ps if ps.count(p) > 1})
            if dup and view != "GDS":        # a GDS may label one pin on more than one shape
                problems.append(f"{cell}: {view}: pin(s) {dup} listed twice")
            have[view] = set(ps)
        for pin in sorted(set().union(*have.values()) if have else ()):
            with_ = [v for v in have if pin in have[v]]
            without = [v for v in have if pin not in have[v]]
            if without:
                problems.append(f"{cell}: pin {pin} is in the {', '.join(with_)}, not in the "
                                f"{', '.join(without)}")
        if "Verilog" in views and "CDL" in views and cell in views["Verilog"] and cell in views["CDL"]:
            if views["Verilog"][cell] != views["CDL"][cell] and set(views["Verilog"][cell]) == set(views["CDL"][cell]):
                problems.append(f"{cell}: Verilog port order {views['Verilog'][cell]}, the CDL "
                                f".SUBCKT order {views['CDL'][cell]}")
    return problems


def view_paths(lib_dir: Path, corners: list[str], cells: list[str], build: Path | None = None) -> dict:
    """The keyword arguments of check() for the views in lib_dir (qc12t.lef,
    qc12t__<corner>.lib, qc12t.v, qc12t.cdl) and the cells' GDS in the build folder."""
    from .lefcheck import gds_paths

    site = config.template()["site"]["name"]
    lib_dir = Path(lib_dir)
    return {"lef": lib_dir / f"{site}.lef",
            "libs": [lib_dir / f"{site}__{k}.lib" for k in corners],
            "verilog": lib_dir / f"{site}.v", "cdl": lib_dir / f"{site}.cdl",
            "gds": gds_paths(cells, build),
            "expect_cells": [config.full_name(c) for c in cells]}
