"""Write lib/qc12t.v: a functional model with a specify block per cell, from
the cell's functional model (quorumcells.views.cellmodel) and the port order
of its CDL."""
from __future__ import annotations

from pathlib import Path

from .. import config
from . import ViewError
from .cdllib import read_cell, verilog_expr
from .cellmodel import POWER_PINS, model
from .render import render, write_whole

SUPPLY = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}
DOC = {"inv": "inverter", "buf": "buffer", "c2": "2-input C-element (Muller)",
       "tap": "well and substrate tap, no logic"}


def default_path() -> Path:
    return config.LIB_DIR / f"{config.template()['site']['name']}.v"


def cell_entry(cell: str) -> dict:
    m = model(cell)
    name = config.full_name(cell)
    _, ports = read_cell(cell)
    want = set(m.inputs) | set(m.outputs) | set(POWER_PINS)
    if set(ports) != want or len(ports) != len(want):
        raise ViewError(f"{name}: CDL ports {ports}, the functional model's {sorted(want)}")
    sig = [p for p in ports if p not in POWER_PINS]
    e = {"name": name, "kind": m.kind, "doc": DOC[m.family], "ports": sig, "ports_pp": ports,
         "inputs": list(m.inputs), "outputs": list(m.outputs),
         "power": [{"name": p, "supply": SUPPLY[p]} for p in ports if p in POWER_PINS],
         "paths": [{"from": r, "to": o, "pol": {"positive_unate": "+", "negative_unate": "-"}.get(s, "")}
                   for o, r, s in m.arcs]}
    if m.kind == "combinational":
        e["assigns"] = [{"name": o, "expr": verilog_expr(m.functions[o])} for o in m.outputs]
    elif m.kind == "celement":
        if any(f != m.node for f in m.state_functions.values()):
            raise ViewError(f"{name}: state functions other than the node itself")
        e["node"] = m.node
        e["agree"] = " && ".join(f"{m.inputs[0]} == {i}" for i in m.inputs[1:])
    return e


def verilog_text(cells: list[str]) -> str:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/<cell>.stick in the registry)")
    return render("qc12t.v.j2", lib=config.template()["site"]["name"],
                  cells=[cell_entry(c) for c in cells])


def write(cells: list[str] | None = None, out: Path | None = None) -> Path:
    return write_whole(out or default_path(), verilog_text(config.cells() if cells is None else cells))
