"""Not a kit cell: a KLayout XOR of each library cell against the kit's cells.

    python -m quorumcells.signoff.kitxor [cell ...]

For each library cell's GDS (build/cells/<cell>/qc12t__<cell>.gds) the layers
diff (65/20), poly (66/20) and met1 (68/20), flattened and merged, are
XORed (klayout.db Region `^`) with the same layers of every kit cell whose
layout is on this machine: every cell named sky130_fd_sc_*__* or
sky130_ef_sc_*__* (SkyWater's standard-cell libraries and the kit's own
additions to hd) in any GDS file (*.gds, *.gds2, *.gdsii, each also
gzipped) or OASIS file (*.oas, *.oasis) below either folder where the
machine keeps kit files: the folder that holds the kit (PDK_ROOT: the kit's
libs.ref, libraries beside it, the kit's source tree) and the OpenROAD
flow's home (FLOW_HOME: its platforms carry their own copies of kit
libraries, sky130_fd_sc_hs among them). Every cell of a file below a folder
named sky130_fd_sc_* is a kit cell too, whatever its name; any other file
is found by what it holds, not by its name (kit_layout_files). The XOR is
taken in two alignments:
- origin: both cells as drawn;
- bbox: each layer of each cell moved so that the lower-left corner of that
  layer's bounding box is at (0, 0).
A library cell whose XOR with a kit cell is empty on all three layers in one
alignment is equal to that kit cell and fails the check, naming both cells
(quorumcells library specification, §8, not a kit cell). Every pair is
XORed: equality is never decided from a summary of the shapes.

Fails also when FLOW_HOME is not set or not a folder, when no kit cell is
found below the two folders, when a kit layout file is not readable, when a
cell's GDS is missing or not readable as GDS, when it lacks the cell qc12t__<cell>,
and when that cell has none of the three layers (nothing to compare).

Verdict: build/cells/<cell>/kitxor/kitxor.json for one cell, else
build/kitxor/kitxor.json (every cell with a card when none is named). Per
library cell it gives how many kit cells were compared, the kit cells it
equals, and the nearest kit cell: the one with the smallest XOR area (sum of
the three layers, the smaller of the two alignments), with that area in um^2.

It runs no external tool (klayout.db in this process; a missing klayout
module is tools.ToolMissing). Its work is bounded by a count: the files
below the two folders, each read once, and kit cells x library cells x 3
layers x 2 alignments XORs (on this machine 1,608 kit cells in five files:
446 in the kit's sky130_fd_sc_hd, 334 in sky130_fd_sc_hdll beside the kit, 1
of sky130_fd_sc_hd in the kit's source tree, and the flow's platform copies,
437 of sky130_fd_sc_hd, four of them drawn otherwise than the kit's, and 390
of sky130_fd_sc_hs; the numbers and time of a run are in its verdict).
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
KIT_LIBS = "sky130_fd_sc_*"                 # a kit library's folder
KIT_CELLS = ("sky130_fd_sc_*__*", "sky130_ef_sc_*__*")     # a kit cell's name, wherever it lies
KIT_MARKS = (b"sky130_fd_sc_", b"sky130_ef_sc_")            # those names as a GDS stream holds them
GDS_SUFFIXES = (".gds", ".gds2", ".gdsii")
OAS_SUFFIXES = (".oas", ".oasis")           # names may lie in compressed blocks: always read
CHUNK = 1 << 22                             # bytes read at a time when looking for a kit name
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

def _open_stream(p: Path):
    """A layout file's bytes, through gzip when its name ends in .gz."""
    return gzip.open(p, "rb") if p.name.lower().endswith(".gz") else open(p, "rb")


def read_gds(path: Path, what: str):
    """A klayout.db Layout of the GDS file at `path` (gzipped or not; an OASIS
    file of the kit's is read the same way, without the GDS header test);
    SignoffError naming the file when it is missing, empty or not whole."""
    kdb = _kdb()
    p = require_file(Path(path), what)
    try:
        with _open_stream(p) as f:
            head = f.read(4)
    except OSError as exc:                  # a .gz that is not gzip
        raise SignoffError(f"{what} not readable: {p}: {exc}") from exc
    if head != GDS_HEADER and _layout_kind(p) != "oas":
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


def flow_home() -> Path:
    """The OpenROAD flow's home (env FLOW_HOME), whose platforms carry copies of
    kit libraries; not set or not a folder is an error naming it."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SignoffError("FLOW_HOME is not set: the OpenROAD flow's platforms, which carry "
                           "kit libraries (sky130_fd_sc_hs), cannot be read")
    p = Path(home)
    if not p.is_dir():
        raise SignoffError(f"FLOW_HOME={home} is not a folder: the OpenROAD flow's platforms, "
                           f"which carry kit libraries, cannot be read")
    return p


def kit_roots(kit: Path | None = None) -> list[Path]:
    """The folders the kit's layouts are looked for below: the one that holds
    the kit (PDK_ROOT) and the flow's home (FLOW_HOME)."""
    kit = config.pdk_dir() if kit is None else Path(kit)
    return [kit.parent, flow_home()]


def _layout_kind(f: Path) -> str | None:
    n = f.name.lower()
    if n.endswith(".gz"):
        n = n[:-3]
        if any(n.endswith(x) for x in GDS_SUFFIXES):
            return "gds.gz"
        return None
    if any(n.endswith(x) for x in GDS_SUFFIXES):
        return "gds"
    if any(n.endswith(x) for x in OAS_SUFFIXES):
        return "oas"
    return None


def _holds_kit_name(f: Path) -> bool:
    """Whether a GDS stream holds a kit cell's name (read in chunks, with the
    longest mark's length kept across a chunk's end); an unreadable file is
    an error naming it."""
    keep = max(len(m) for m in KIT_MARKS) - 1
    try:
        with _open_stream(f) as fh:
            tail = b""
            while True:
                block = fh.read(CHUNK)
                if not block:
                    return False
                buf = tail + block
                if any(m in buf for m in KIT_MARKS):
                    return True
                tail = buf[-keep:]
    except (OSError, EOFError) as exc:
        raise SignoffError(f"kit layout not readable: {f}: {exc}") from exc


def under_kit_library(f: Path) -> str | None:
    """The nearest folder named sky130_fd_sc_* that a file lies below, or None."""
    for p in Path(f).parents:
        if fnmatch.fnmatch(p.name, KIT_LIBS):
            return p.name
    return None


def kit_layout_files(roots: list[Path]) -> tuple[list[Path], list[str]]:
    """The layout files that hold kit cells below `roots`, and the folders
    named sky130_fd_sc_* where a library lies (directly below a root or in a
    kit's libs.ref) without any layout file. A file is one
    when it lies below a folder named sky130_fd_sc_*, when its stream holds
    a kit cell's name (a GDS, gzipped or not), or when it is OASIS (read
    whole, since OASIS may compress its names). Links to folders are not
    followed; a file reached twice (a link) is read once. No such file at
    all is an error naming where it looked."""
    files: dict[Path, Path] = {}
    libs: set[Path] = set()
    def unreadable(exc: OSError):
        raise SignoffError(f"kit folder not readable: {exc.filename}: {exc.strerror}") from exc

    for root in roots:
        for d, subdirs, names in os.walk(root, onerror=unreadable):
            subdirs.sort()
            for name in subdirs:
                if fnmatch.fnmatch(name, KIT_LIBS):
                    libs.add(Path(d) / name)
            for name in sorted(names):
                f = Path(d) / name
                kind = _layout_kind(f)
                if kind is None or not f.is_file():
                    continue
                if (under_kit_library(f) or kind == "oas" or _holds_kit_name(f)):
                    files.setdefault(f.resolve(), f)
    out = sorted(files.values())
    if not out:
        raise SignoffError(f"no kit cell's layout found: no GDS or OASIS file holding a cell "
                           f"named {' or '.join(KIT_CELLS)}, and none below a folder named "
                           f"{KIT_LIBS}, under {' or '.join(str(r) for r in roots)}")
    without = sorted({d.name for d in libs
                      if (d.parent in roots or d.parent.name == "libs.ref")
                      and not any(d in f.parents for f in out)})
    return out, without


def library_of(name: str, f: Path) -> str:
    """A kit cell's library: the part of its name before '__' when that names
    one (sky130_fd_sc_hs for sky130_fd_sc_hs__inv_1), else the sky130_fd_sc_*
    folder its file lies below."""
    head = name.split("__", 1)[0]
    if any(fnmatch.fnmatch(name, p) for p in KIT_CELLS):
        return head
    lib = under_kit_library(f)
    if lib is None:
        raise SignoffError(f"kit layout {f}: cell {name} is no kit cell")
    return lib


def kit_cells(files: list[Path]) -> tuple[list[KitCell], list[dict]]:
    """Every kit cell of every kit layout file, flattened (each cell with all
    it places): in a file below a sky130_fd_sc_* folder every cell, elsewhere
    the cells named as kit cells."""
    cells: list[KitCell] = []
    per_file = []
    for f in files:
        ly = read_gds(f, "kit layout")
        whole = under_kit_library(f) is not None
        n = 0
        libs: dict[str, int] = {}
        for c in ly.each_cell():
            if not whole and not any(fnmatch.fnmatch(c.name, p) for p in KIT_CELLS):
                continue
            lib = library_of(c.name, f)
            cells.append(KitCell(c.name, lib, f, layer_regions(ly, c)))
            libs[lib] = libs.get(lib, 0) + 1
            n += 1
        if n == 0 and whole:
            raise SignoffError(f"kit layout holds no cell: {f}")
        if n:
            per_file.append({"gds": str(f), "cells": n, "libraries": libs})
    if not cells:
        raise SignoffError(f"no kit cell in the kit layout files: {', '.join(map(str, files))}")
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
                equal.append({"kit_cell": k.name, "library": k.library, "alignment": al,
                              "gds": str(k.gds)})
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
    roots = kit_roots(kit_dir)
    files, without = kit_layout_files(roots)
    kcells, per_file = kit_cells(files)
    by_lib: dict[str, dict] = {}
    for k in kcells:
        e = by_lib.setdefault(k.library, {"library": k.library, "cells": 0, "files": []})
        e["cells"] += 1
        if str(k.gds) not in e["files"]:
            e["files"].append(str(k.gds))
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
                            f"{e['alignment']}; {e['gds']})")
    ok = not failures
    nearest = "; ".join(f"{c}: {v['compared']} kit cells, nearest {v['nearest']['kit_cell']} "
                        f"{v['nearest']['xor_area_um2']} um2 ({v['nearest']['alignment']})"
                        for c, v in result.items())
    verdict = {
        "cells": result,
        "kit": {"dir": str(kit_dir), "roots": [str(r) for r in roots],
                "libraries": sorted(by_lib.values(), key=lambda e: e["library"]),
                "files": per_file, "libraries_without_gds": without, "cells": len(kcells),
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
