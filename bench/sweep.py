"""Sweep a cell's timing arcs over every table point of a corner: the run that
chooses the cell's table point (its card's `bench` field).

    python -m bench.sweep <cell> --corner <corner> (--liberty build/lib/qc12t__<corner>.lib
        | --index-1 S,S,... --index-2 F,F,...) [--out build/bench/sweep.<cell>.<corner>.txt]

At each (index_1, index_2) point, the arcs' rising and falling edges are
driven with the corner's shaped edge (bench/shape.py), and the parting of
cell_rise from cell_fall and of rise_transition from fall_transition is
|a - b| / min(a, b), in units of the timing tolerance (bench/compare.py).
The gate needs every such pair of the cell at its point to part by at least
compare.SEPARATION_FACTOR tolerances (else a rise/fall swap would not be
seen). The sweep lists every point with the least parting over the cell's
pairs, marks the points that pass, and names the one with the greatest
least parting. One ngspice session per index_1 value.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from quorumcells import config

from . import compare, corners, deck, libread, shape, spice
from .cells import read_card
from .families import family
from .run import INV, netlist_path
from .spice import BenchError


def sweep(cell: str, corner_name: str, idx1: list[float], idx2: list[float],
          run_root: Path) -> tuple[list[dict], str]:
    card = read_card(cell)
    fam = card.family
    if fam.area_only:
        raise BenchError(f"{cell}: family {fam.name} has no timing arcs")
    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    L = config.spec()["liberty"]
    dth, slo, shi = (float(L["delay_threshold_frac"]), float(L["slew_threshold_frac"][0]),
                     float(L["slew_threshold_frac"][1]))
    sets = corners.settings(corner_name)
    models = str(config.models_lib())
    inv = family("inv")
    ctx = shape.context(corner, models, str(netlist_path(INV)), inv, config.full_name(INV), vdd)
    shp = shape.derive(corner_name, deck.render("inv", "shape", ctx), run_root / "shape", vdd)
    tc = shp.time_unit
    span = max(shp.span(True), shp.span(False))
    t0 = corners.T0_UNITS * tc
    got = spice.subckt_ports(netlist_path(cell), card.full_name)
    if tuple(got) != fam.ports:
        raise BenchError(f"{netlist_path(cell)}: .subckt ports {got}, the deck connects "
                         f"{list(fam.ports)}")
    points, r = [], {}
    for i, s in enumerate(idx1):
        # one deck per index_1 value: its windows and steps follow that row
        edges = []
        for j, c in enumerate(idx2):
            points.append((i, j, s, c))
            for a in fam.arcs():
                for e, up in ((a.rise, True), (a.fall, False)):
                    name = f"p{i}{j}_{e.name}_{a.pin.lower()}"
                    nodes = {p: f"{p.lower()}_{name}" for p in fam.pins}
                    nodes.update(VPWR=f"s_{name}", VPB=f"s_{name}", VGND="0", VNB="0")
                    pts = [(0.0, 0.0 if e.rise else vdd)] + shp.pwl(e.rise, s, t0)
                    edges.append({
                        "name": name, "pin": e.pin, "rise": e.rise, "nodes": nodes,
                        "slew": spice.spice_num(s), "load": spice.spice_num(c),
                        "pwl": deck.pwl(pts),
                        "side": [(p, e.before[p]) for p in fam.inputs if p != e.pin],
                        "outs": [(o, e.before[o]) for o in fam.outputs],
                        "out": a.pin, "in_dir": "rise" if e.rise else "fall",
                        "out_dir": "rise" if up else "fall",
                        "first": slo if up else shi, "second": shi if up else slo})
        tw = max(corners.windows(tc, s, c, span, sets["rest_s"])["tw"] for c in idx2)
        text = deck.render(fam.name, "sweep", {
            "cell": cell, "full": card.full_name, "family": fam.name, "corner": corner,
            "models": models, "netlist": str(netlist_path(cell)), "ports": list(fam.ports),
            "vdd": spice.spice_num(vdd), "dth": dth, "slo": slo, "shi": shi, "edges": edges,
            "abstol": spice.spice_num(sets["abstol"]), "gmin": spice.spice_num(sets["gmin"]),
            "chgtol": spice.spice_num(sets["chgtol"]), "reltol": spice.spice_num(sets["reltol"]),
            "tstep": spice.spice_num(corners.STEP_PER_SLEW * s),
            "tstop": spice.spice_num(t0 + tw), "tmax": spice.spice_num(tw / 200)})
        names = [f"{k}_{e['name']}" for e in edges for k in ("dly", "tran")]
        r.update(spice.run_deck(text, run_root / f"{cell}.{i}", names, f"{cell} sweep row {i}"))
    tol = compare.TOL["timing"]
    rows = []
    for i, j, s, c in points:
        parts = {}
        for a in fam.arcs():
            o = a.pin.lower()
            d = {k: r[f"{m}_p{i}{j}_{e.name}_{o}"] for k, m, e in
                 (("cell_rise", "dly", a.rise), ("cell_fall", "dly", a.fall),
                  ("rise_transition", "tran", a.rise), ("fall_transition", "tran", a.fall))}
            for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                parts[f"{a.related_pin}->{a.pin} {x}/{y}"] = (
                    abs(d[x] - d[y]) / min(abs(d[x]), abs(d[y])) / tol, d[x], d[y])
        least = min(v[0] for v in parts.values())
        rows.append({"i": i, "j": j, "slew": s, "load": c, "least": least, "parts": parts,
                     "ok": least >= compare.SEPARATION_FACTOR})
    out = [f"sweep of {cell} at {corner_name}: shaped edges (time unit tc {tc:.4g} s), "
           f"parting in timing tolerances ({tol * 100:g} %); the gate needs >= "
           f"{compare.SEPARATION_FACTOR:g} on every pair",
           f"{'point':8s} {'index_1 (s)':>12s} {'index_2 (F)':>12s} {'least':>7s}  pairs"]
    for row in rows:
        out.append(f"[{row['i']},{row['j']}]    {row['slew']:12.4g} {row['load']:12.4g} "
                   f"{row['least']:7.2f}{' ok' if row['ok'] else '   '}  "
                   + "; ".join(f"{k} {v[0]:.2f}" for k, v in row["parts"].items()))
    best = max(rows, key=lambda row: row["least"])
    out.append(f"greatest least parting: [{best['i']}, {best['j']}] ({best['least']:.2f} "
               f"tolerances{'' if best['ok'] else ': below the gate, no point passes'})")
    return rows, "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.sweep", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--liberty", type=Path)
    ap.add_argument("--index-1")
    ap.add_argument("--index-2")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--run-dir", type=Path, help="folder of the sweep's ngspice runs "
                                                  "(default build/bench/sweep/<corner>)")
    a = ap.parse_args(argv)
    try:
        if a.liberty:
            lib = libread.read(a.liberty)
            lc = lib.cells.get(config.full_name(a.cell))
            if lc is None or not lc.timing:
                raise BenchError(f"{a.liberty}: no timing tables for {a.cell}")
            t = next(iter(lc.timing.values()))["cell_rise"]
            idx1, idx2 = t.index_1, t.index_2
        elif a.index_1 and a.index_2:
            idx1 = [float(x) for x in a.index_1.split(",")]
            idx2 = [float(x) for x in a.index_2.split(",")]
        else:
            ap.error("give --liberty, or --index-1 and --index-2")
        _, text = sweep(a.cell, a.corner, idx1, idx2,
                        a.run_dir or config.build_dir() / "bench" / "sweep" / a.corner)
    except (BenchError, config.ConfigError, ValueError) as e:
        print(f"bench sweep: FAIL: {e}")
        return 1
    out = a.out or config.build_dir() / "bench" / f"sweep.{a.cell}.{a.corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"(written: {out})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
