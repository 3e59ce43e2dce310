"""Abutment contexts as GDS: the cells referenced, never flattened.

    python -m quorumcells.signoff.contexts <cell>
    python -m quorumcells.signoff.contexts --library

Cell context (quorumcells library specification, §3 and §8):
    row 0:  tap_1 | cell | cell MY | tap_1            (y = 0 .. H)
    row 1:  the same row flipped MX about y = H: it shares the VPWR rail
The library context: one row in which every cell of the library (tap_1
included) stands next to every other cell and next to itself, in every pair
of orientations (R0, MY), with tap_1 at both ends; and the MX row on top.
The order is an Euler circuit of the complete directed graph (loops
included) on the nodes (cell, orientation), so each ordered neighbour pair
appears at least once. Wherever the cells since the last tap would grow wider
than template `tap.max_distance_um`, a tap_1 is put in and the cell before it
is repeated after it, so no neighbour pair is lost and no diffusion is further
from a tap than a placed row allows.

A cell's width and height are those of its `areaid.standardc` (GDS 81/4)
rectangle, which must be one rectangle with its lower-left corner at (0, 0).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from quorumcells import cards, config
from quorumcells.signoff.common import SignoffError, cell_gds, cli, require_file

STEP = "contexts"
R0, MY = "R0", "MY"
EPS = 1e-6


@dataclass(frozen=True)
class Placed:
    cell: str          # library cell (config name, e.g. inv_1)
    x: float           # left edge of the placed cell, um
    orient: str        # R0, MY (row 0); MX, R180 (row 1)
    row: int


def tap_cell() -> str:
    return config.template()["tap"]["cell"]


def tap_spacing_um() -> float:
    return float(config.template()["tap"]["max_distance_um"])


def boundary_layer() -> tuple[int, int]:
    g = config.template()["boundary_layer"]["gds"]
    return int(g[0]), int(g[1])


def read_cell(gds: Path, top: str) -> tuple[gdstk.Library, gdstk.Cell]:
    p = require_file(gds, "GDS")
    try:
        lib = gdstk.read_gds(str(p))
    except Exception as exc:  # gdstk raises plain RuntimeError on bad files
        raise SignoffError(f"cannot read GDS {p}: {exc}") from exc
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise SignoffError(f"{p}: no cell {top} (has {sorted(cells)[:8]})")
    for c in lib.cells:
        for r in c.references:
            if not isinstance(r.cell, gdstk.Cell):
                raise SignoffError(f"{p}: {c.name} references a cell not in the file: {r.cell!r}")
    return lib, cells[top]


def cell_box(cell: gdstk.Cell) -> tuple[float, float]:
    """(width, height) of the cell's areaid.standardc rectangle."""
    lay, dt = boundary_layer()
    polys = cell.get_polygons(layer=lay, datatype=dt)
    if len(polys) != 1:
        raise SignoffError(f"{cell.name}: {len(polys)} shapes on {lay}/{dt} "
                           f"(areaid.standardc), need one rectangle")
    pts = polys[0].points
    (x0, y0), (x1, y1) = pts.min(axis=0), pts.max(axis=0)
    if len(pts) != 4 or abs(polys[0].area() - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise SignoffError(f"{cell.name}: areaid.standardc is not a rectangle")
    if abs(x0) > EPS or abs(y0) > EPS:
        raise SignoffError(f"{cell.name}: areaid.standardc starts at ({x0}, {y0}), not (0, 0)")
    return round(float(x1), 4), round(float(y1), 4)


def _signature(c: gdstk.Cell):
    polys = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                   for p in c.polygons)
    paths = sorted((tuple(p.layers), tuple(map(tuple, p.spine().round(4).tolist())))
                   for p in c.paths)
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(round(v, 4) for v in lb.origin))
                    for lb in c.labels)
    refs = sorted((r.cell.name if isinstance(r.cell, gdstk.Cell) else str(r.cell),
                   tuple(round(v, 4) for v in r.origin), round(r.rotation, 6),
                   bool(r.x_reflection), r.magnification) for r in c.references)
    return polys, paths, labels, refs


def merge_cells(sources: list[gdstk.Cell]) -> list[gdstk.Cell]:
    """The cells of several sources with their subcells, each name once. Two
    different cells with one name are an error (never one silently kept)."""
    seen: dict[str, gdstk.Cell] = {}
    for top in sources:
        for c in [top] + list(top.dependencies(True)):
            if not isinstance(c, gdstk.Cell):
                raise SignoffError(f"{top.name}: reference to a missing cell {c!r}")
            if c.name in seen:
                if seen[c.name] is not c and _signature(seen[c.name]) != _signature(c):
                    raise SignoffError(f"two different cells named {c.name} in the context")
                continue
            seen[c.name] = c
    return list(seen.values())


def reference(c: gdstk.Cell, x: float, w: float, h: float, orient: str) -> gdstk.Reference:
    """Place cell c (box 0..w x 0..h) with its box's left edge at x.
    Row 0: R0, MY. Row 1 (mirrored about y = h): MX, R180 (= MY then MX)."""
    if orient == "R0":
        return gdstk.Reference(c, (x, 0.0))
    if orient == "MY":   # (u, v) -> (x + w - u, v)
        return gdstk.Reference(c, (x + w, 0.0), rotation=math.pi, x_reflection=True)
    if orient == "MX":   # (u, v) -> (x + u, 2h - v)
        return gdstk.Reference(c, (x, 2 * h), x_reflection=True)
    if orient == "R180":  # (u, v) -> (x + w - u, 2h - v)
        return gdstk.Reference(c, (x + w, 2 * h), rotation=math.pi)
    raise ValueError(orient)


UPPER = {R0: "MX", MY: "R180"}


def build(row: list[tuple[str, str]], cells: dict[str, gdstk.Cell], top_name: str,
          out: Path) -> dict:
    """Write a context GDS: `row` (library cell, R0|MY) from x = 0 and the same
    row flipped MX above it. Returns a description (placements, size)."""
    boxes = {name: cell_box(c) for name, c in cells.items()}
    heights = {round(h, 4) for _, h in boxes.values()}
    if len(heights) != 1:
        raise SignoffError(f"cells of one row differ in height: {boxes}")
    h = heights.pop()
    lib = gdstk.Library(name="qc12t_contexts", unit=1e-6, precision=1e-9)
    for c in merge_cells(list(cells.values())):
        lib.add(c)
    if top_name in {c.name for c in lib.cells}:
        raise SignoffError(f"context name {top_name} is taken by a cell")
    top = gdstk.Cell(top_name)
    placed: list[Placed] = []
    x = 0.0
    for name, orient in row:
        w, _ = boxes[name]
        top.add(reference(cells[name], x, w, h, orient))
        top.add(reference(cells[name], x, w, h, UPPER[orient]))
        placed.append(Placed(name, round(x, 4), orient, 0))
        placed.append(Placed(name, round(x, 4), UPPER[orient], 1))
        x = round(x + w, 4)
    lib.add(top)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return {"gds": str(out), "top": top_name, "width_um": x, "height_um": 2 * h,
            "row_height_um": h, "cells_in_row": len(row),
            "row": [f"{n}:{o}" for n, o in row]}


# ------------------------------------------------------------ sequences

def cell_row(cell: str) -> list[tuple[str, str]]:
    """tap_1 | cell | cell MY | tap_1"""
    t = tap_cell()
    return [(t, R0), (cell, R0), (cell, MY), (t, R0)]


def euler_circuit(nodes: list[tuple[str, str]]) -> list[tuple[str, str]]:
    """An Euler circuit of the complete directed graph with loops on `nodes`
    (every ordered pair (u, v), u == v included, is one edge). Every node has
    equal in- and out-degree, so the circuit exists; Hierholzer's algorithm,
    deterministic (edges taken in the given node order)."""
    if not nodes:
        return []
    unused = {u: list(reversed(nodes)) for u in nodes}   # pop() takes nodes in order
    stack = [nodes[0]]
    circuit: list[tuple[str, str]] = []
    while stack:
        u = stack[-1]
        if unused[u]:
            stack.append(unused[u].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    n = len(nodes)
    if len(circuit) != n * n + 1:
        raise SignoffError(f"Euler circuit has {len(circuit)} nodes, expected {n * n + 1}")
    return circuit


def library_row(lib_cells: list[str], widths: dict[str, float],
                budget_um: float | None = None) -> list[tuple[str, str]]:
    """Every cell next to every cell, R0 and MY, tap_1 at both ends and
    wherever the cells since the last tap would exceed `budget_um`."""
    t = tap_cell()
    budget = tap_spacing_um() if budget_um is None else budget_um
    names = sorted(set(lib_cells) | {t})
    nodes = [(c, o) for c in names for o in (R0, MY)]
    seq = euler_circuit(nodes)
    row: list[tuple[str, str]] = [(t, R0)]
    run = 0.0                       # width since the last tap
    prev: tuple[str, str] | None = None
    for node in seq:
        if node[0] == t:
            row.append(node)
            run, prev = 0.0, node
            continue
        w = widths[node[0]]
        if run > 0 and run + w > budget + EPS:
            # tap in between; repeat the cell before it so that the pair
            # (prev, node) still stands side by side
            row.append((t, R0))
            row.append(prev)
            run = widths[prev[0]]
        row.append(node)
        run += w
        prev = node
    if row[-1][0] != t:
        row.append((t, R0))
    return row


def pairs(row: list[tuple[str, str]]) -> set[tuple[tuple[str, str], tuple[str, str]]]:
    return set(zip(row, row[1:]))


# ------------------------------------------------------------------ API

def load_cells(names: list[str], gds_of=None) -> dict[str, gdstk.Cell]:
    gds_of = gds_of or cell_gds
    out = {}
    for n in names:
        _, c = read_cell(gds_of(n), config.full_name(n))
        out[n] = c
    return out


def cell_context(cell: str, out: Path, gds_of=None) -> dict:
    names = sorted({cell, tap_cell()})
    cells = load_cells(names, gds_of)
    return build(cell_row(cell), cells, f"{config.full_name(cell)}__ctx", out)


def library_context(out: Path, lib_cells: list[str] | None = None, gds_of=None) -> dict:
    lib_cells = sorted(lib_cells if lib_cells is not None else cards.cells())
    if not lib_cells:
        raise SignoffError("the library has no cells (no cells/<cell>/<cell>.stick)")
    names = sorted(set(lib_cells) | {tap_cell()})
    cells = load_cells(names, gds_of)
    widths = {n: cell_box(c)[0] for n, c in cells.items()}
    row = library_row(names, widths)
    want = {(a, b) for a in [(c, o) for c in names for o in (R0, MY)]
            for b in [(c, o) for c in names for o in (R0, MY)]}
    missing = want - pairs(row)
    if missing:
        raise SignoffError(f"library row misses neighbour pairs: {sorted(missing)[:5]}")
    d = build(row, cells, f"{config.prefix()}ctx__library", out)
    d["cells"] = names
    return d


def library_dir(*parts: str) -> Path:
    d = config.build_dir() / "library"
    d = d.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv == ["--library"]:
        rd = lambda: library_dir(STEP)      # noqa: E731
        def body():
            d = library_context(rd() / f"{config.prefix()}ctx__library.gds")
            return {**d, "pass": True, "summary": f"{d['cells_in_row']} cells a row"}
    elif len(argv) == 1 and not argv[0].startswith("-"):
        cell = argv[0]
        rd = lambda: config.run_dir(cell, STEP)  # noqa: E731
        def body():
            d = cell_context(cell, rd() / f"{config.full_name(cell)}__ctx.gds")
            return {**d, "cell": cell, "pass": True, "summary": " | ".join(d["row"])}
    else:
        print("usage: python -m quorumcells.signoff.contexts <cell> | --library", file=sys.stderr)
        return 2
    return cli(STEP, lambda: rd() / f"{STEP}.json", body, ["quorumcells.signoff.contexts"] + argv)


if __name__ == "__main__":
    sys.exit(main())
