"""Benchmark of the simulation steps: wall time, CPU time, ngspice processes
and transients per cell, corner and step, and a projection of CI time.

    python -m quorumcells.char.bench [--cell CELL ...] [--vmin-corner K ...]
                                     [--char-corner K ...] [--kit]

Each step runs through the command-line entry the Makefile calls
(`python -m quorumcells.char.vmin <cell> --corner K`, `python -m
quorumcells.char.edges --corner K` once per Liberty corner, and `python -m
quorumcells.char.characterise <cell> --corner K --edge <that edge>`), inside this Python
process so that ngspice.processes_started() and ngspice.transients_run()
count its sessions and transients, with --out under build/benchmark/ (the
cells' own results are left as they are). The rows run one after another,
each ngspice on one thread. Defaults: inv_1 and c2_vanberkel_1, Vmin at the
spec's Vmin corners (vmin.target_corner and vmin.listed_corners),
characterisation at its Liberty corners. --kit adds the kit cells' rows
(quorumcells.char.kit: their Vmin and datasheet, with the sign-off's
extraction of each kit cell).

CPU time is this process's and its finished children's (the ngspice
sessions'), user + system. The projection of CI time for N_CELLS cells at
every corner is made from the CPU seconds of each measured cell: per cell,
(mean CPU of its Vmin rows) x (number of Vmin corners) + (mean CPU of its
characterisation rows) x (number of Liberty corners); times N_CELLS; plus
the edge shapes, (mean CPU of the edge rows) x (number of Liberty corners); on
CI_CORES cores running one single-threaded job each (make -j), the time
lies between total / CI_CORES and total / CI_CORES + longest job x
(1 - 1 / CI_CORES) (Graham's bound for list scheduling). It covers Vmin and
characterisation only: layout, DRC, LVS, extraction, views, the bench, the
correlation, the kit cells and the tests are not timed here.

Writes build/benchmark/report.md and prints it. A benchmark: nothing here
is a limit, and no test asserts on its seconds; a step that fails exits
non-zero and its row says FAILED.
"""
from __future__ import annotations

import argparse
import contextlib
import datetime
import io
import json
import os
import resource
import sys
import time
from dataclasses import dataclass

from quorumcells import cards, config, runinfo

from . import characterise as CH
from . import edges as E
from . import vmin as V
from .ngspice import SimError, processes_started, transients_run

DEFAULT_CELLS = ["inv_1", "c2_vanberkel_1"]
N_CELLS = 30        # issue 5: 30 cells x 4 Liberty corners, CI on 2 cores
CI_CORES = int(config.spec()["ci"]["min_cores"])


@dataclass
class Row:
    cell: str
    corner: str
    step: str          # vmin / edge / char / kit
    wall_s: float
    cpu_s: float
    processes: int
    transients: int
    result: str
    ok: bool


def _cpu() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def timed(cell: str, corner: str, step: str, fn) -> Row:
    """Run fn() -> (ok, result text); its output is kept out of the report."""
    t0, c0, n0, k0 = time.time(), _cpu(), processes_started(), transients_run()
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            ok, text = fn()
    except SimError as e:
        ok, text = False, str(e)
    if not ok:
        text = f"FAILED: {text or err.getvalue().strip() or out.getvalue().strip()}"
    return Row(cell, corner, step, time.time() - t0, _cpu() - c0,
               processes_started() - n0, transients_run() - k0, text, ok)


def run_vmin(cell: str, corner: str, out) -> tuple[bool, str]:
    rc = V.main([cell, "--corner", corner, "--out", str(out)])
    target = config.spec()["vmin"]["target_corner"]
    p = out / ("vmin.json" if corner == target else f"vmin.{corner}.json")
    if rc != 0 or not p.is_file():
        return False, f"vmin exit {rc}"
    r = json.loads(p.read_text())
    return True, (f"Vmin {r['stepped']['vmin_v']:.2f} V (bisection "
                  f"{r['bisection']['vmin_v']:.2f} V)")


def run_edge(corner: str, path) -> tuple[bool, str]:
    rc = E.main(["--corner", corner, "--out", str(path)])
    if rc != 0 or not path.is_file():
        return False, f"edges exit {rc}"
    r = json.loads(path.read_text())
    return True, f"rise {r['rise_10_90_s'] * 1e9:.4g} ns, fall {r['fall_10_90_s'] * 1e9:.4g} ns"


def run_char(cell: str, corner: str, out, edge) -> tuple[bool, str]:
    rc = CH.main([cell, "--corner", corner, "--edge", str(edge), "--out", str(out)])
    p = out / f"{corner}.json"
    if rc != 0 or not p.is_file():
        return False, f"characterise exit {rc}"
    r = json.loads(p.read_text())
    return True, f"delay {r['datasheet']['delay_s'] * 1e9:.4g} ns"


def run_kit(kit_cell: str, corner: str, out) -> tuple[bool, str]:
    from . import kit as K
    K.run_kit_cell(kit_cell, corner, None, None, out)
    return True, "ok"


def projection(rows: list[Row], n_vmin: int, n_char: int) -> list[str]:
    """Lines of the report's projection (see the module's text)."""
    lines = []
    er = [r for r in rows if r.step == "edge"]
    if not er or not all(r.ok for r in er):
        return ["- not projected: an edge row is missing or FAILED"]
    e_mean = sum(r.cpu_s for r in er) / len(er)
    fixed = e_mean * n_char
    cells = sorted({r.cell for r in rows if r.step in ("vmin", "char")})
    for cell in cells:
        got = {}
        for step in ("vmin", "char"):
            rs = [r for r in rows if r.cell == cell and r.step == step]
            if not rs or not all(r.ok for r in rs):
                got = None
                break
            got[step] = (sum(r.cpu_s for r in rs) / len(rs), max(r.cpu_s for r in rs), len(rs))
        if got is None:
            lines.append(f"- {N_CELLS} cells like {cell}: not projected (a Vmin or "
                         f"characterisation row of it is missing or FAILED)")
            continue
        (v_mean, v_max, v_n), (c_mean, c_max, c_n) = got["vmin"], got["char"]
        per_cell = v_mean * n_vmin + c_mean * n_char
        total = per_cell * N_CELLS + fixed
        lo = total / CI_CORES
        hi = lo + max(v_max, c_max, max(r.cpu_s for r in er)) * (1 - 1 / CI_CORES)
        lines.append(
            f"- {N_CELLS} cells like {cell}: {v_mean:.1f} s CPU per Vmin corner (mean of {v_n}) "
            f"x {n_vmin} + {c_mean:.1f} s per characterisation corner (mean of {c_n}) x "
            f"{n_char} = {per_cell:.0f} s per cell; x {N_CELLS} + edge shapes {e_mean:.1f} s "
            f"x {n_char} = {total / 60:.1f} min of jobs; on {CI_CORES} cores "
            f"{lo / 60:.1f} to {hi / 60:.1f} min")
    return lines


def report(rows: list[Row], meta: dict, n_vmin: int, n_char: int) -> str:
    out = ["# Benchmark of the simulation steps", "",
           f"Run: `{meta['command']}`, commit {meta['commit']}, {meta['date']}; "
           f"{meta['cpus']} CPUs here, load average {meta['load0']:.2f} at the start and "
           f"{meta['load1']:.2f} at the end; each ngspice on one thread, rows one after "
           f"another.", "",
           "| cell | corner | step | wall s | CPU s | ngspice processes | transients | result |",
           "|---|---|---|---:|---:|---:|---:|---|"]
    for r in rows:
        out.append(f"| {r.cell} | {r.corner} | {r.step} | {r.wall_s:.1f} | {r.cpu_s:.1f} | "
                   f"{r.processes} | {r.transients} | {r.result} |")
    tw = sum(r.wall_s for r in rows)
    out += ["", f"Total: {tw:.1f} s wall, {sum(r.cpu_s for r in rows):.1f} s CPU, "
            f"{sum(r.processes for r in rows)} ngspice processes, "
            f"{sum(r.transients for r in rows)} transients.", "",
            f"## Projection: {N_CELLS} cells x {n_char} Liberty corners "
            f"(and {n_vmin} Vmin corners) on {CI_CORES} cores", "",
            f"From each measured cell's CPU seconds: per cell, the mean CPU of its Vmin rows "
            f"x {n_vmin} Vmin corners + the mean CPU of its characterisation rows x {n_char} "
            f"Liberty corners; x {N_CELLS} cells; + the mean CPU of the edge rows x {n_char} "
            f"Liberty corners; on {CI_CORES} cores each running one "
            f"single-threaded job (make -j{CI_CORES}) between total / {CI_CORES} and that + "
            f"the longest job x (1 - 1/{CI_CORES}). Vmin and characterisation only: layout, "
            f"DRC, LVS, extraction, views, the bench, the correlation, the kit cells and the "
            f"tests are not timed here.", ""]
    out += projection(rows, n_vmin, n_char)
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--vmin-corner", action="append", help="default: the spec's Vmin corners")
    ap.add_argument("--char-corner", action="append",
                    help="default: the spec's Liberty corners")
    ap.add_argument("--kit", action="store_true", help="add the kit cells' rows")
    a = ap.parse_args(argv)
    vp = config.spec()["vmin"]
    all_vmin = [vp["target_corner"]] + list(vp["listed_corners"])
    all_char = cards.liberty_corners()
    vmin_corners = a.vmin_corner or all_vmin
    char_corners = a.char_corner or all_char
    cells = a.cell or DEFAULT_CELLS
    base = config.build_dir() / "benchmark"
    meta = {"command": " ".join(["python -m quorumcells.char.bench"] + (argv or sys.argv[1:])),
            "commit": runinfo.commit(), "cpus": os.cpu_count(), "load0": os.getloadavg()[0],
            "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    rows: list[Row] = []

    def add(row: Row) -> None:
        rows.append(row)
        print(f"{row.cell:22s} {row.corner:14s} {row.step:5s} {row.wall_s:7.1f} s wall "
              f"{row.cpu_s:7.1f} s CPU {row.processes:3d} ngspice {row.transients:5d} tran  "
              f"{row.result}", flush=True)

    edge = {k: base / "edge" / f"{k}.json" for k in char_corners}
    for k in char_corners:
        add(timed("inv_1", k, "edge", lambda: run_edge(k, edge[k])))
    for cell in cells:
        for k in vmin_corners:
            add(timed(cell, k, "vmin", lambda: run_vmin(cell, k, base / cell / "vmin")))
        for k in char_corners:
            add(timed(cell, k, "char", lambda: run_char(cell, k, base / cell / "char", edge[k])))
    if a.kit:
        from . import kit as K
        for k in char_corners:
            for kc in K.KIT_CELLS:
                add(timed(kc, k, "kit", lambda: run_kit(kc, k, base / "kit" / kc)))
    meta["load1"] = os.getloadavg()[0]
    text = report(rows, meta, len(all_vmin), len(all_char))
    path = base / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print()
    print(text, end="")
    print(f"(written to {path})")
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
