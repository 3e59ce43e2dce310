"""Write a cell's CDL from its Hdl21 module (run in the Hdl21 venv).

    .venv/hdl/bin/python quorumcells/cdl.py <cell> <out.cdl>

The module is cells/<cell>/<cell>.py, attribute CELL. The CDL keeps Hdl21's
X lines and the kit's full model names, with w (all fingers), l and nf per
device; it starts with a comment line (netgen may take a file whose first
line is .SUBCKT for an unknown format). The file is written whole or not at
all.
"""
import importlib.util
import io
import os
import re
import sys
from pathlib import Path

import hdl21 as h

REPO = Path(__file__).resolve().parents[1]
KEEP = ("w", "l", "nf", "m")
PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)")


def load(cell: str):
    # the cell's folder holds its three files and nothing else: no __pycache__
    sys.dont_write_bytecode = True
    src = REPO / "cells" / cell / f"{cell}.py"
    if not src.is_file():
        raise SystemExit(f"cdl: no Hdl21 module {src}")
    spec = importlib.util.spec_from_file_location(f"qc_cell_{cell}", src)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "CELL"):
        raise SystemExit(f"cdl: {src} has no CELL")
    return mod.CELL


def to_cdl(module, cell: str) -> str:
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    out = [f"* qc12t__{cell}: CDL written by quorumcells/cdl.py from cells/{cell}/{cell}.py (Hdl21 {h.__version__})"]
    for ln in lines:
        if not ln or ln.startswith("*"):
            continue
        up = ln.upper()
        if up.startswith(".SUBCKT") or up.startswith(".ENDS"):
            out.append(re.sub(r"\s+", " ", ln))
            continue
        if ln[0] in "xX":
            m = PARAM.search(ln)
            head = (ln[:m.start()] if m else ln).split()
            params = {k.lower(): v.strip("'\"") for k, v in PARAM.findall(ln)}
            keep = " ".join(f"{k}={params[k]}" for k in KEEP if k in params)
            out.append(f"{' '.join(head)} {keep}")
            continue
        raise SystemExit(f"cdl: unexpected netlist line for {cell}: {ln!r}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: cdl.py <cell> <out.cdl>")
    cell, out = argv[1], Path(argv[2])
    text = to_cdl(load(cell), cell)
    if f".SUBCKT qc12t__{cell}".upper() not in text.upper():
        raise SystemExit(f"cdl: module of {cell} is not named qc12t__{cell}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)


if __name__ == "__main__":
    main(sys.argv)
