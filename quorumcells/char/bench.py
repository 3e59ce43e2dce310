"""Benchmark of the benches: wall time and ngspice processes per cell and corner.

    python -m quorumcells.char.bench [--corner C ...] [--cell CELL ...] [--no-kit]

Runs Vmin (stepped + bisection) and characterisation of each cell on its
extracted netlist, and the kit cells' Vmin and datasheet, into
build/bench/ (the cells' own results are left as they are), and prints one
line per cell, corner and step. A benchmark: nothing here is a limit, and
no test asserts on its seconds. The kit rows include the sign-off's
extraction of the kit cell (Magic, and its own ngspice operating-point
check, which is not among the processes counted here).
"""
from __future__ import annotations

import argparse
import os
import sys
import time

from quorumcells import config

from . import common
from . import kit as K
from . import vmin as V
from .characterise import area_from_pins, characterise
from .ngspice import SimError, processes_started

DEFAULT_CELLS = ["inv_1", "c2_vanberkel_1"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--no-kit", action="store_true")
    a = ap.parse_args(argv)
    corners = a.corner or [config.spec()["vmin"]["target_corner"]]
    cells = a.cell or DEFAULT_CELLS
    out = config.build_dir() / "benchmark"
    rows = []
    rc = 0

    def timed(label, corner, step, fn):
        nonlocal rc
        t0, n0 = time.time(), processes_started()
        try:
            fn()
            ok = "ok"
        except SimError as e:
            ok = f"FAILED: {e}"
            rc = 1
        rows.append((label, corner, step, time.time() - t0, processes_started() - n0, ok))
        r = rows[-1]
        print(f"{r[0]:26s} {r[1]:14s} {r[2]:6s} {r[3]:7.1f} s  {r[4]:2d} ngspice  {r[5]}",
              flush=True)

    print(f"{'cell':26s} {'corner':14s} {'step':6s} {'wall':>9s}  processes  "
          f"(cpus here: {os.cpu_count()}, one thread per ngspice)")
    for corner in corners:
        for cell in cells:
            try:
                dut = common.library_dut(cell, corner)
                drv = common.driver_subckt(cell, corner)
            except SimError as e:
                print(f"{cell:26s} {corner:14s} FAILED: {e}")
                rc = 1
                continue
            timed(cell, corner, "vmin",
                  lambda: V.run(dut, drv, corner, out / cell / "vmin", str(dut.sub.path)))
            pins = common.cell_dir(cell) / f"{config.full_name(cell)}.pins.json"
            timed(cell, corner, "char",
                  lambda: characterise(dut, drv, corner, out / cell / "char",
                                       area_from_pins(pins, cell, corner)))
        if a.no_kit:
            continue
        for kc in K.KIT_CELLS:
            timed(kc, corner, "kit",
                  lambda: K.run_kit_cell(kc, corner, None, None, out / kc))
    total = sum(r[3] for r in rows)
    print(f"total {total:.1f} s, {sum(r[4] for r in rows)} ngspice processes")
    return rc


if __name__ == "__main__":
    sys.exit(main())
