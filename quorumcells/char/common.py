"""Paths, the DUT description and run records shared by the benches."""
from __future__ import annotations

import datetime
import json
import math
import os
import resource
import sys
from pathlib import Path

from quorumcells import config, runinfo

from .. import stategraph as C
from . import netlist as N
from .decks import Dut
from .ngspice import SimError

DRIVER_CELL = "inv_1"


def pex_netlist(cell: str) -> Path:
    """build/cells/<cell>/pex/qc12t__<cell>.pex.spice (not created here)."""
    name = config.full_name(cell)
    return config.build_dir() / "cells" / cell / "pex" / f"{name}.pex.spice"


def cell_dir(cell: str) -> Path:
    return config.build_dir() / "cells" / cell


def kit_dir(kit_cell: str) -> Path:
    return config.build_dir() / "kit" / kit_cell


def load_subckt(cell: str, corner: str, path: Path, name: str) -> N.Subckt:
    try:
        return N.read_subckt(path, name)
    except N.NetlistError as e:
        raise SimError(cell, corner, "(netlist)", str(e)) from e


def library_dut(cell: str, corner: str, netlist: Path | None = None) -> Dut:
    path = Path(netlist) if netlist else pex_netlist(cell)
    try:
        func = C.function_of(cell)
    except C.UnknownCell as e:
        raise SimError(cell, corner, "(function)", str(e)) from e
    sub = load_subckt(cell, corner, path, config.full_name(cell))
    return Dut(cell=cell, sub=sub, func=func)


def driver_subckt(cell: str, corner: str, netlist: Path | None = None) -> N.Subckt:
    """The library's inv_1 (its extracted netlist): the benches' drivers and loads."""
    path = Path(netlist) if netlist else pex_netlist(DRIVER_CELL)
    sub = load_subckt(cell, corner, path, config.full_name(DRIVER_CELL))
    for p in ("A", "Y", "VPWR", "VGND", "VPB", "VNB"):
        if p not in sub.ports:
            raise SimError(cell, corner, "(driver netlist)",
                           f"{path}: {sub.name} has no port {p} (ports: {' '.join(sub.ports)})")
    return sub


def commit() -> str:
    return runinfo.commit()


def run_record(extra: dict | None = None) -> dict:
    rec = {"command": " ".join([Path(sys.executable).name, "-m",
                                sys.modules["__main__"].__spec__.name
                                if getattr(sys.modules["__main__"], "__spec__", None)
                                else sys.argv[0]] + sys.argv[1:]),
           "commit": commit(),
           "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    if extra:
        rec.update(extra)
    return rec


def children_cpu_s() -> float:
    """CPU time (user + system) of the ended child processes (the ngspice
    sessions) of this Python process so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def check_finite(obj, where: str, cell: str, corner: str) -> None:
    """No NaN or infinity anywhere in a result about to be written."""
    if isinstance(obj, dict):
        for k, v in obj.items():
            check_finite(v, f"{where}.{k}", cell, corner)
    elif isinstance(obj, (list, tuple)):
        for n, v in enumerate(obj):
            check_finite(v, f"{where}[{n}]", cell, corner)
    elif isinstance(obj, float) and not math.isfinite(obj):
        raise SimError(cell, corner, where, "value is not finite")


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)
