"""The cells the bench measures: each cell's card, cells/<cell>/cell.yaml,
read by the bench itself (fields `family`, `bench` and `vmin` only).

    family: c2                 # a family of the bench's table (bench/families.py)
    vmin: true                 # the datasheet gives its Vmin (bench/vmin.py checks it)
    bench:                     # the table point per Liberty corner:
      tt_025C_0v50: [0, 0]     #   [index_1 position, index_2 position], 0-based
      ...                      # null for a cell without timing tables (tap)

The point of a corner is where the bench measures every table of the cell:
chosen per corner so that cell_rise and cell_fall, and rise_transition and
fall_transition, part there by at least compare.SEPARATION_FACTOR timing
tolerances (the gate checks it on every run; bench/sweep.py sweeps the
table points of a corner and prints each pair's parting, the run that
chooses a point). A card missing or not read, a family not in the bench's
table, or no point for the corner is a BenchError naming the card and the
field.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from quorumcells import config

from .families import Family, family as family_named
from .spice import BenchError


@dataclass(frozen=True)
class Cell:
    name: str
    card: Path
    family: Family
    points: dict | None           # corner -> (index_1 position, index_2 position)
    vmin: bool | None = None      # the card's `vmin` (None: no such field; the Vmin check needs it)

    @property
    def full_name(self) -> str:
        return config.full_name(self.name)

    def point(self, corner: str) -> tuple[int, int]:
        if self.points is None:
            raise BenchError(f"{self.card}: field 'bench' is null: no table point for "
                             f"{corner}")
        if corner not in self.points:
            raise BenchError(f"{self.card}: field 'bench' has no point for {corner}")
        return self.points[corner]


def card_path(cell: str) -> Path:
    return config.CELLS_DIR / cell / "cell.yaml"


def read_yaml(p: Path, missing: str, what: str):
    """A YAML file the bench reads (a card, the kit list): missing or not
    YAML is a BenchError naming the file."""
    if not p.is_file():
        raise BenchError(missing)
    try:
        return yaml.safe_load(p.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as e:
        raise BenchError(f"{p}: {what} not read: {type(e).__name__}: {str(e)[:200]}") from None


def read_card(cell: str, path: Path | None = None) -> Cell:
    p = Path(path) if path else card_path(cell)
    data = read_yaml(p, f"{p}: no card for cell {cell}", "card")
    if not isinstance(data, dict):
        raise BenchError(f"{p}: card is not a mapping of fields")
    if "family" not in data:
        raise BenchError(f"{p}: field 'family' missing")
    try:
        fam = family_named(data["family"])
    except BenchError as e:
        raise BenchError(f"{p}: field 'family': {e}") from None
    vmin = data.get("vmin")
    if vmin is not None and not isinstance(vmin, bool):
        raise BenchError(f"{p}: field 'vmin': true or false, not {vmin!r}")
    if "bench" not in data:
        raise BenchError(f"{p}: field 'bench' missing")
    b = data["bench"]
    if b is None:
        if not fam.area_only:
            raise BenchError(f"{p}: field 'bench' is null, but family {fam.name} has timing "
                             f"tables to re-measure")
        return Cell(cell, p, fam, None, vmin)
    if fam.area_only:
        raise BenchError(f"{p}: field 'bench': family {fam.name} has no tables; expected null")
    if not isinstance(b, dict):
        raise BenchError(f"{p}: field 'bench': a point per Liberty corner, not {b!r}")
    pts = {}
    for k, v in b.items():
        if (not isinstance(v, list) or len(v) != 2
                or not all(isinstance(x, int) and not isinstance(x, bool) and x >= 0
                           for x in v)):
            raise BenchError(f"{p}: field 'bench' at {k}: [index_1 position, index_2 position] "
                             f"(integers from 0), not {v!r}")
        pts[str(k)] = (v[0], v[1])
    return Cell(cell, p, fam, pts, vmin)


def netlist_path(cell: str) -> Path:
    """A library cell's extracted netlist with parasitic C (the build's pex step)."""
    return config.build_dir() / "cells" / cell / "pex" / f"{config.full_name(cell)}.pex.spice"


def checked_netlist(cell: str, fam: Family) -> Path:
    """netlist_path(cell), whose .subckt line must have the family's port
    order (the order the bench's decks connect)."""
    from .spice import subckt_ports
    p = netlist_path(cell)
    got = subckt_ports(p, config.full_name(cell))
    if tuple(got) != tuple(fam.ports):
        raise BenchError(f"{p}: .subckt ports {got}, the bench's decks connect "
                         f"{list(fam.ports)}")
    return p
