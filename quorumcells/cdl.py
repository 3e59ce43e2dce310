"""Write a cell's CDL from its Hdl21 module (run in the Hdl21 venv).

    .venv/hdl/bin/python quorumcells/cdl.py <cell> <out.cdl> [--cells DIR]

The module is cells/<cell>/<cell>.py (DIR/<cell>/<cell>.py with --cells),
attribute CELL. The CDL keeps Hdl21's X lines and the kit's full model
names, with w (all fingers), l and nf per device; it starts with a comment
line (netgen may take a file whose first line is .SUBCKT for an unknown
format). The file is written whole or not at all.

Every failure ends the run with exit code 1 and one line on stderr that
names it, starting `cdl: `: the module file missing, the module that does
not load (its exception; for a syntax error the line number and the line),
no CELL, a netlist line the writer does not know (the line), a subcircuit
of another name, or hdl21 not importable by the interpreter that runs this
(the Hdl21 venv's python is the Makefile's HDLPY).
"""
import importlib.util
import io
import os
import re
import sys
from pathlib import Path

try:
    import hdl21 as h
except ImportError as _exc:        # run by a python without the Hdl21 venv's packages
    raise SystemExit(f"cdl: cannot import hdl21 under {sys.executable}: {_exc} "
                     f"(the CDL writer runs under the Hdl21 venv's python, HDLPY)") from None

REPO = Path(__file__).resolve().parents[1]
KEEP = ("w", "l", "nf", "m")
PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)")


def load(cell: str, cells_dir: Path | None = None):
    # the cell's folder holds its three files and nothing else: no __pycache__
    sys.dont_write_bytecode = True
    src = Path(cells_dir or REPO / "cells") / cell / f"{cell}.py"
    if not src.is_file():
        raise SystemExit(f"cdl: no Hdl21 module {src}")
    spec = importlib.util.spec_from_file_location(f"qc_cell_{cell}", src)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except SyntaxError as exc:
        line = (exc.text or "").strip()
        raise SystemExit(f"cdl: cannot load {src}: SyntaxError at line {exc.lineno}: "
                         f"{exc.msg}: {line!r}") from None
    except Exception as exc:        # any error of the module is the module's fault
        raise SystemExit(f"cdl: cannot load {src}: {type(exc).__name__}: {exc}") from None
    if not hasattr(mod, "CELL"):
        raise SystemExit(f"cdl: {src} has no CELL")
    return mod.CELL


def to_cdl(module, cell: str) -> str:
    buf = io.StringIO()
    try:
        h.netlist(module, buf, fmt="spice")
    except Exception as exc:        # Hdl21's own checks of the module
        raise SystemExit(f"cdl: Hdl21 cannot netlist the CELL of {cell}: "
                         f"{type(exc).__name__}: {exc}") from None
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
    args = list(argv[1:])
    cells_dir = None
    if len(args) == 4 and args[2] == "--cells":
        cells_dir = Path(args[3])
        args = args[:2]
    if len(args) != 2:
        raise SystemExit("usage: cdl.py <cell> <out.cdl> [--cells DIR]")
    cell, out = args[0], Path(args[1])
    text = to_cdl(load(cell, cells_dir), cell)
    if f".SUBCKT qc12t__{cell}".upper() not in text.upper():
        raise SystemExit(f"cdl: module of {cell} is not named qc12t__{cell}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)


if __name__ == "__main__":
    main(sys.argv)
