"""Read an ngspice binary raw file (`set filetype=binary; write f.raw ...`).

Returns {name (lower case): numpy array}; 'time' for a transient. Real
data only; a complex or truncated file raises ValueError.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


def read_raw(path: Path) -> dict[str, np.ndarray]:
    blob = Path(path).read_bytes()
    key = b"Binary:\n"
    cut = blob.find(key)
    if cut < 0:
        raise ValueError("no 'Binary:' section")
    head = blob[:cut].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names: list[str] = []
    flags = ""
    in_vars = False
    for ln in head:
        if ln.startswith("Flags:"):
            flags = ln.split(":", 1)[1].strip()
        elif ln.startswith("No. Variables:"):
            nvar = int(ln.split(":", 1)[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":", 1)[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars and ln.startswith("\t"):
            parts = ln.split()
            names.append(parts[1].lower())
    if "complex" in flags:
        raise ValueError("complex data not expected")
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError("header incomplete")
    body = blob[cut + len(key):]
    need = nvar * npts * 8
    if len(body) < need:
        raise ValueError(f"{len(body)} data bytes, {need} expected")
    arr = np.frombuffer(body[:need], dtype="<f8").reshape(npts, nvar)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}
