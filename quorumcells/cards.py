"""Cell cards: cells/<cell>/cell.yaml, what a cell is and what it gets.

A cell is its folder: the Hdl21 module <cell>.py, the stick file
<cell>.stick and the card cell.yaml. The card names the cell's family
(quorumcells.families) and what the pipeline does with it:

    family: c2            # a family of quorumcells/families.py
    vmin: true            # Vmin (§5) at vmin.target_corner and vmin.listed_corners
    characterise: true    # Liberty tables and datasheet figures at every Liberty corner
    functional: true      # §8 function: extracted netlist against the Verilog model
    dc_test: false        # §8 the stated test of a cell without logic
    bench:                # the independent bench's table point per Liberty corner:
      tt_025C_0v50: [0, 0]   # [index_1 position, index_2 position], 0-based
      ...

`bench` is a point for every corner of the spec whose use holds liberty when
`characterise` is true, and null otherwise. A card with an unknown family, a
missing or unknown field, or a value of the wrong type fails with the file
and the field named (CardError). The Makefile reads the cell lists through
an include written by `python -m quorumcells.cards make` (build/cells.mk).

    python -m quorumcells.cards check      # every card, or exit 1 naming the file and field
    python -m quorumcells.cards make       # the Makefile's cell and corner lists
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import config
from .families import Family, FamilyError, family as family_named

CARD = "cell.yaml"
FLAGS = ("vmin", "characterise", "functional", "dc_test")
FIELDS = ("family",) + FLAGS + ("bench",)


class CardError(config.ConfigError):
    pass


@dataclass(frozen=True)
class Card:
    cell: str
    path: Path
    family: Family
    vmin: bool
    characterise: bool
    functional: bool
    dc_test: bool
    bench: dict | None               # Liberty corner -> (index_1 pos, index_2 pos)


def liberty_corners() -> list[str]:
    """The corners of the spec whose use holds liberty, in the spec's order."""
    return [c["name"] for c in config.spec()["corners"] if "liberty" in c["use"]]


def card_path(cell: str) -> Path:
    return config.CELLS_DIR / cell / CARD


def read(cell: str, path: Path | None = None) -> Card:
    """The card of `cell` (path: another file, for tests); CardError names the
    file and the field at fault."""
    p = Path(path) if path else card_path(cell)
    if not p.is_file():
        raise CardError(f"{p}: no card (cells/<cell>/{CARD})")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise CardError(f"{p}: not YAML: {e}") from e
    if not isinstance(data, dict):
        raise CardError(f"{p}: not a mapping of fields")
    for k in FIELDS:
        if k not in data:
            raise CardError(f"{p}: field {k!r} missing")
    for k in data:
        if k not in FIELDS:
            raise CardError(f"{p}: field {k!r} unknown (fields: {', '.join(FIELDS)})")
    if not isinstance(data["family"], str):
        raise CardError(f"{p}: field 'family': a name, not {data['family']!r}")
    try:
        fam = family_named(data["family"])
    except FamilyError as e:
        raise CardError(f"{p}: field 'family': {e}") from e
    for k in FLAGS:
        if not isinstance(data[k], bool):
            raise CardError(f"{p}: field {k!r}: true or false, not {data[k]!r}")
    if fam.kind == "tap" and (data["characterise"] or data["vmin"] or data["functional"]):
        raise CardError(f"{p}: field 'characterise'/'vmin'/'functional': a {fam.name} cell "
                        f"has no logic to characterise")
    if data["vmin"] and not data["characterise"]:
        raise CardError(f"{p}: field 'vmin': Vmin needs the cell characterised too")
    bench = data["bench"]
    if data["characterise"]:
        corners = liberty_corners()
        if not isinstance(bench, dict):
            raise CardError(f"{p}: field 'bench': a point per Liberty corner "
                            f"({', '.join(corners)}), not {bench!r}")
        for k in bench:
            if k not in corners:
                raise CardError(f"{p}: field 'bench': {k!r} is not a Liberty corner of the spec")
        rows, cols = config.spec()["liberty"]["table_size"]
        pts = {}
        for k in corners:
            v = bench.get(k)
            if (not isinstance(v, list) or len(v) != 2
                    or not all(isinstance(x, int) and not isinstance(x, bool) for x in v)
                    or not (0 <= v[0] < rows and 0 <= v[1] < cols)):
                raise CardError(f"{p}: field 'bench' at {k}: [index_1 position, index_2 "
                                f"position] within a {rows}x{cols} table, not {v!r}")
            pts[k] = (v[0], v[1])
        bench = pts
    elif bench is not None:
        raise CardError(f"{p}: field 'bench': null for a cell that is not characterised")
    d = p.parent
    for f in (f"{cell}.py", f"{cell}.stick"):
        if path is None and not (d / f).is_file():
            raise CardError(f"{p}: the cell's folder has no {f}")
    return Card(cell=cell, path=p, family=fam, vmin=data["vmin"],
                characterise=data["characterise"], functional=data["functional"],
                dc_test=data["dc_test"], bench=bench)


def cells() -> list[str]:
    """The registry: every folder under cells/ that holds a card."""
    if not config.CELLS_DIR.is_dir():
        raise CardError(f"no cells folder {config.CELLS_DIR}")
    return sorted(p.name for p in config.CELLS_DIR.iterdir()
                  if p.is_dir() and (p / CARD).is_file())


def cards() -> list[Card]:
    return [read(c) for c in cells()]


def family_of(cell: str) -> Family:
    return read(cell).family


def with_flag(flag: str) -> list[str]:
    return [c.cell for c in cards() if getattr(c, flag)]


def make_include() -> str:
    """The Makefile's cell and corner lists (build/cells.mk)."""
    cs = cards()
    sp = config.spec()
    vm = sp["vmin"]
    lines = ["# written by `python -m quorumcells.cards make` from cells/*/cell.yaml and the",
             "# spec's corners; do not edit",
             f"CELLS := {' '.join(c.cell for c in cs)}",
             f"CHARCELLS := {' '.join(c.cell for c in cs if c.characterise)}",
             f"VMINCELLS := {' '.join(c.cell for c in cs if c.vmin)}",
             f"FUNCCELLS := {' '.join(c.cell for c in cs if c.functional)}",
             f"DCCELLS := {' '.join(c.cell for c in cs if c.dc_test)}",
             f"FUNCTIONAL_CORNERS := {' '.join(sp['functional_corners'])}",
             f"LIBERTY_CORNERS := {' '.join(liberty_corners())}",
             f"VMIN_TARGET := {vm['target_corner']}",
             f"VMIN_LISTED := {' '.join(vm['listed_corners'])}"]
    # a folder with a cell's files but no card is not silently left out
    for p in sorted(config.CELLS_DIR.iterdir()):
        if p.is_dir() and not (p / CARD).is_file():
            raise CardError(f"{p}: a cell folder without its card {CARD}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["check"], ["make"]):
        print("usage: python -m quorumcells.cards check|make", file=sys.stderr)
        return 2
    try:
        if argv == ["check"]:
            for c in cards():
                print(f"{c.cell}: family {c.family.name}; "
                      + ", ".join(k for k in FLAGS if getattr(c, k)))
        else:
            sys.stdout.write(make_include())
    except config.ConfigError as e:
        print(f"cards: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
