"""Write lib/qc12t.v: a functional model with a specify block per cell, from
the cell's family (quorumcells.families: its Verilog form and timing arcs)
and the port order of its CDL."""
from __future__ import annotations

from pathlib import Path

from .. import cards, config
from ..families import POWER_PINS
from ..stategraph import liberty_arcs
from . import ViewError
from .cdllib import read_cell
from .render import render, write_whole

SUPPLY = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}
POLARITY = {"positive_unate": "+", "negative_unate": "-"}


def default_path() -> Path:
    return config.LIB_DIR / f"{config.template()['site']['name']}.v"


def cell_entry(cell: str) -> dict:
    m = cards.family_of(cell)
    name = config.full_name(cell)
    _, ports = read_cell(cell)
    want = set(m.inputs) | set(m.outputs) | set(POWER_PINS)
    if set(ports) != want or len(ports) != len(want):
        raise ViewError(f"{name}: CDL ports {ports}, the family {m.name}'s {sorted(want)}")
    sig = [p for p in ports if p not in POWER_PINS]
    return {"name": name, "doc": m.doc, "ports": sig, "ports_pp": ports,
            "inputs": list(m.inputs), "outputs": list(m.outputs), "body": m.verilog,
            "power": [{"name": p, "supply": SUPPLY[p]} for p in ports if p in POWER_PINS],
            "paths": [{"from": r, "to": o, "pol": POLARITY.get(s, "")}
                      for o, r, s in liberty_arcs(m)]}


def verilog_text(cells: list[str]) -> str:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/cell.yaml in the registry)")
    return render("qc12t.v.j2", lib=config.template()["site"]["name"],
                  cells=[cell_entry(c) for c in cells])


def write(cells: list[str] | None = None, out: Path | None = None) -> Path:
    return write_whole(out or default_path(), verilog_text(cards.cells() if cells is None else cells))
