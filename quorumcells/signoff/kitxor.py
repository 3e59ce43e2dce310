"""Not a kit cell: a KLayout XOR of each library cell against the kit's cells.

    python -m quorumcells.signoff.kitxor [cell ...]

For each library cell's GDS (build/cells/<cell>/qc12t__<cell>.gds) the layers
diff (65/20), poly (66/20) and met1 (68/20), flattened and merged, are
XORed (klayout.db Region `^`) with the same layers of every cell of every
`sky130_fd_sc_*` library of the kit, read where they lie under the folder
that holds the kit (PDK_ROOT): every *.gds and *.gds.gz below a folder named
sky130_fd_sc_* there, in the kit's libs.ref (sky130_fd_sc_hd on this
machine), beside the kit (sky130_fd_sc_hdll) or deeper (kit_gds_files), in
two alignments:
- origin: both cells as drawn;
- bbox: each layer of each cell moved so that the lower-left corner of that
  layer's bounding box is at (0, 0).
A library cell whose XOR with a kit cell is empty on all three layers in one
alignment is equal to that kit cell and fails the check, naming both cells
(quorumcells library specification, §8, not a kit cell). Every pair is
XORed: equality is never decided from a summary of the shapes.

Fails also when no sky130_fd_sc_* GDS is found under the kit, when a cell's
GDS is missing or not readable as GDS, when it lacks the cell qc12t__<cell>,
and when that cell has none of the three layers (nothing to compare).

Verdict: build/cells/<cell>/kitxor/kitxor.json for one cell, else
build/kitxor/kitxor.json (every cell with a card when none is named). Per
library cell it gives how many kit cells were compared, the kit cells it
equals, and the nearest kit cell: the one with the smallest XOR area (sum of
the three layers, the smaller of the two alignments), with that area in um^2.

It runs no external tool (klayout.db in this process; a missing klayout
module is tools.ToolMissing). Its work is bounded by a count: kit cells x
library cells x 3 layers x 2 alignments XORs (on this machine 781 kit cells:
446 of sky130_fd_sc_hd in the kit's libs.ref, 334 of sky130_fd_sc_hdll beside
the kit, 1 of sky130_fd_sc_hd in the kit's source tree; with three library
cells about 1.3 s in all, `python -m quorumcells.signoff.kitxor` at commit
f389cd1).
"""
from __future__ import annotations

import fnmatch
import gzip
import os
import sys
import time
from pathlib import Path

from quorumcells import cards, config, tools
from quorumcells.signoff.common import CheckFailed, SignoffError, cli, require_file
from quorumcells.signoff.common import cell_gds as cell_gds_path

STEP = "kitxor"
LAYERS = ("diff", "poly", "met1")          # tech/sky130a.yaml names: 65/20, 66/20, 68/20
ALIGNMENTS = ("origin", "bbox")
KIT_LIBS = "sky130_fd_sc_*"
DBU_UM = 0.001                              # the grid every region is brought to (1 nm)
GDS_HEADER = b"\x00\x06\x00\x02"            # a GDSII stream opens with its HEADER record


def _kdb():
    try:
        import klayout.db as kdb
    except ImportError as exc:
        raise tools.ToolMissing(f"tool not found: klayout (Python module klayout.db not "
                                f"importable in {sys.executable}: {exc})") from exc
    return kdb


# ---------------------------------------------------------------- reading

def read_gds(path: Path, what: str):
    """A klayout.db Layout of the GDS file at `path`; SignoffError naming the
    file when it is missing, empty or not a whole GDS stream."""
    kdb = _kdb()
    p = require_file(Path(path), what)
    opener = gzip.open if p.name.endswith(".gz") else open
    try:
        with opener(p, "rb") as f:
            head = f.read(4)
    except OSError as exc:                  # a .gz that is not gzip
        raise SignoffError(f"{what} not readable: {p}: {exc}") from exc
    if head != GDS_HEADER:
        raise SignoffError(f"{what} not readable: {p}: not a GDSII stream (first bytes "
                           f"{head.hex()})")
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as exc:
        raise SignoffError(f"{what} not readable: {p}: {exc}") from exc
    return ly


def layer_regions(ly, cell) -> dict[str, object]:
    """The cell's diff, poly and met1, flattened, on the 1 nm grid, merged."""
    kdb = _kdb()
    scale = ly.dbu / DBU_UM
    out = {}
    for name in LAYERS:
        ln, dt = config.layer(name)
        li = ly.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if abs(scale - 1.0) > 1e-12:
            r = r.transformed(kdb.ICplxTrans(scale))
        r.merge()
        out[name] = r
    return out


def aligned(regions: dict) -> dict:
    """Each layer moved so that its bounding box starts at (0, 0)."""
    out = {}
    for name, r in regions.items():
        b = r.bbox()
        out[name] = r.dup() if r.is_empty() else r.moved(-b.left, -b.bottom)
    return out


class KitCell:
    __slots__ = ("name", "library", "gds", "by_alignment")

    def __init__(self, name: str, library: str, gds: Path, regions: dict):
        self.name, self.library, self.gds = name, library, gds
        self.by_alignment = {"origin": regions, "bbox": aligned(regions)}


def kit_gds_files(kit: Path | None = None) -> tuple[list[Path], list[str]]:
    """The GDS files of the kit's sky130_fd_sc_* libraries, and the libraries
    found without a GDS. A library is a folder named sky130_fd_sc_* wherever
    it lies under the kits' folder (PDK_ROOT, the folder that holds the kit):
    in the kit's libs.ref, beside the kit (sky130_fd_sc_hdll on this
    machine), or deeper (a source tree's per-cell GDS); every *.gds and
    *.gds.gz below such a folder is read, its library being that folder's
    name. No GDS at all is an error naming where it looked."""
    kit = config.pdk_dir() if kit is None else Path(kit)
    root = kit.parent
    libs: dict[Path, str] = {}
    for d, subdirs, _ in os.walk(root):
        for name in list(subdirs):
            if fnmatch.fnmatch(name, KIT_LIBS):
                libs[Path(d) / name] = name
                subdirs.remove(name)            # its GDS are found below, once
    files: dict[Path, Path] = {}
    for d in sorted(libs):
        for f in sorted(d.rglob("*")):
            if f.is_file() and (f.name.endswith(".gds") or f.name.endswith(".gds.gz")):
                files.setdefault(f.resolve(), f)
    if not files:
        raise SignoffError(f"no {KIT_LIBS} GDS under the kit: no *.gds or *.gds.gz below a "
                           f"folder named {KIT_LIBS} under {root} (the folder holding the kit "
                           f"{kit})")
    out = sorted(files.values())
    without = sorted({libs[d] for d in libs
                      if d.parent in (root, kit / "libs.ref")
                      and not any(d in f.parents for f in out)})
    return out, without


def library_of(f: Path) -> str:
    """The sky130_fd_sc_* folder a kit GDS lies below (its nearest)."""
    for p in Path(f).parents:
        if fnmatch.fnmatch(p.name, KIT_LIBS):
            return p.name
    raise SignoffError(f"kit GDS {f} lies below no {KIT_LIBS} folder")


def kit_cells(files: list[Path]) -> tuple[list[KitCell], list[dict]]:
    """Every cell of every kit GDS, flattened (each cell with all it places)."""
    cells: list[KitCell] = []
    per_file = []
    for f in files:
        ly = read_gds(f, "kit GDS")
        n = 0
        for c in ly.each_cell():
            cells.append(KitCell(c.name, library_of(f), f, layer_regions(ly, c)))
            n += 1
        if n == 0:
            raise SignoffError(f"kit GDS holds no cell: {f}")
        per_file.append({"library": library_of(f), "gds": str(f), "cells": n})
    return cells, per_file


def library_cell(cell: str, gds: Path | None = None) -> tuple[Path, dict]:
    """(GDS path, layer regions) of library cell `cell` (top qc12t__<cell>)."""
    gds = cell_gds_path(cell) if gds is None else Path(gds)
    ly = read_gds(gds, "cell GDS")
    top = config.full_name(cell)
    c = ly.cell(top)
    if c is None:
        names = sorted(x.name for x in ly.each_cell())[:10]
        raise SignoffError(f"cell GDS not usable: {gds}: no cell {top} in it (cells: "
                           f"{', '.join(names) or 'none'})")
    regions = layer_regions(ly, c)
    if all(r.is_empty() for r in regions.values()):
        raise SignoffError(f"cell GDS not usable: {gds}: cell {top} has no "
                           f"{', '.join(_layer_text(n) for n in LAYERS)} shapes: nothing to "
                           f"compare with the kit")
    return gds, regions


def _layer_text(name: str) -> str:
    ln, dt = config.layer(name)
    return f"{name} ({ln}/{dt})"


# ---------------------------------------------------------------- compare

def compare(regions: dict, kit: list[KitCell]) -> dict:
    """XOR one library cell's layers with every kit cell's, in both alignments."""
    ours = {"origin": regions, "bbox": aligned(regions)}
    um2 = DBU_UM * DBU_UM
    equal = []
    best = None
    for k in kit:
        for al in ALIGNMENTS:
            areas = {}
            for name in LAYERS:
                x = ours[al][name] ^ k.by_alignment[al][name]
                areas[name] = 0 if x.is_empty() else x.area()
            total = sum(areas.values())
            if all(areas[n] == 0 for n in LAYERS):
                equal.append({"kit_cell": k.name, "library": k.library, "alignment": al})
            if best is None or total < best[0]:
                best = (total, k, al, areas)
    total, k, al, areas = best
    return {
        "compared": len(kit),
        "equal": equal,
        "nearest": {"kit_cell": k.name, "library": k.library, "alignment": al,
                    "xor_area_um2": round(total * um2, 6),
                    "by_layer_um2": {n: round(areas[n] * um2, 6) for n in LAYERS}},
        "pass": not equal,
    }


def check(cells: list[str] | None = None, kit: Path | None = None,
          gds: dict[str, Path] | None = None) -> dict:
    """The gate over `cells` (default: every cell with a card). `gds` maps a
    cell to a GDS path read in place of its build folder's."""
    t0 = time.monotonic()
    kit_dir = config.pdk_dir() if kit is None else Path(kit)
    files, without = kit_gds_files(kit_dir)
    kcells, per_file = kit_cells(files)
    t_kit = time.monotonic() - t0
    cells = list(cards.cells() if cells is None else cells)
    if not cells:
        raise SignoffError("no library cell to compare")
    gds = gds or {}
    result, failures = {}, []
    for cell in cells:
        if cell not in gds:
            config.cell_src(cell)                   # a name with no card is no cell
        path, regions = library_cell(cell, gds.get(cell))
        r = compare(regions, kcells)
        r = {"gds": str(path), "top": config.full_name(cell), **r}
        result[cell] = r
        for e in r["equal"]:
            failures.append(f"{config.full_name(cell)} equals kit cell {e['kit_cell']} on "
                            f"diff, poly and met1 (XOR empty on all three, alignment "
                            f"{e['alignment']})")
    ok = not failures
    nearest = "; ".join(f"{c}: {v['compared']} kit cells, nearest {v['nearest']['kit_cell']} "
                        f"{v['nearest']['xor_area_um2']} um2 ({v['nearest']['alignment']})"
                        for c, v in result.items())
    verdict = {
        "cells": result,
        "kit": {"dir": str(kit_dir), "libraries": per_file,
                "libraries_without_gds": without, "cells": len(kcells),
                "seconds_reading": round(t_kit, 2)},
        "layers": {n: list(config.layer(n)) for n in LAYERS},
        "alignments": list(ALIGNMENTS),
        "failures": failures,
        "pass": ok,
        "summary": ("; ".join(failures) if failures else
                    f"no library cell equal to a kit cell ({nearest})"),
    }
    if not ok:
        raise CheckFailed(verdict)
    return verdict


def verdict_path(cells: list[str]) -> Path:
    if len(cells) == 1:
        return config.run_dir(cells[0], STEP) / "kitxor.json"
    d = config.build_dir() / STEP
    d.mkdir(parents=True, exist_ok=True)
    return d / "kitxor.json"


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if any(a.startswith("-") for a in argv):
        print("usage: python -m quorumcells.signoff.kitxor [cell ...]", file=sys.stderr)
        return 2
    return cli(STEP, lambda: verdict_path(argv), lambda: check(argv or None),
               ["quorumcells.signoff.kitxor", *argv])


if __name__ == "__main__":
    sys.exit(main())
