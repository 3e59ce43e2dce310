"""Read and check a cell's netlist (Magic's extracted netlist, or a CDL).

read_subckt(path, name) returns the subcircuit's ports and the text of every
.subckt block in the file (the cell and any subcells it calls), ready to be
written into a deck. The file is checked first: a missing file, a missing
`.subckt <name>`, a block without `.ends`, a line that is no element,
comment or continuation, a call of a subcircuit or model that is neither in
the file nor one of the kit's sky130_fd_pr devices, or a cell without a
transistor raises NetlistError. A netlist is never repaired.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(RuntimeError):
    pass


KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
_PARAM = re.compile(r"^\w+=\S+$")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    text: str          # every .subckt block of the file, joined
    path: Path
    devices: int       # transistors in the named cell and the subcells it calls


def _logical_lines(raw: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for i, ln in enumerate(raw.splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"line {i}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((i, s))
    return out


def read_subckt(path: Path, name: str) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    raw = path.read_text(errors="replace")
    blocks: dict[str, dict] = {}
    cur = None
    for i, s in _logical_lines(raw):
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"{path}:{i}: .subckt inside .subckt {cur['name']}")
            f = s.split()
            if len(f) < 2:
                raise NetlistError(f"{path}:{i}: .subckt without a name")
            ports = [p for p in f[2:] if "=" not in p]
            cur = {"name": f[1], "ports": ports, "lines": [s], "calls": [], "mos": 0}
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise NetlistError(f"{path}:{i}: .ends without .subckt")
            cur["lines"].append(".ends")
            blocks[cur["name"]] = cur
            cur = None
            continue
        if low.startswith(".end"):
            if cur is not None:
                raise NetlistError(f"{path}:{i}: .end inside .subckt {cur['name']}")
            continue
        if low.startswith((".option", ".param")) and cur is None:
            continue          # file-level settings; the deck sets its own
        if cur is None:
            raise NetlistError(f"{path}:{i}: element outside any .subckt: {s[:60]!r}")
        kind = low[0]
        f = s.split()
        cur["lines"].append(s)
        if kind == "x":
            nodes = [t for t in f[1:] if "=" not in t]
            params = [t for t in f[1:] if "=" in t]
            if len(nodes) < 2 or not all(_PARAM.match(p) for p in params):
                raise NetlistError(f"{path}:{i}: unreadable instance line {s[:80]!r}")
            target = nodes[-1]
            cur["calls"].append((i, target))
            if KIT_DEVICE.match(target) and ("fet" in target):
                if len(nodes) != 5:
                    raise NetlistError(f"{path}:{i}: transistor needs 4 nodes: {s[:80]!r}")
                cur["mos"] += 1
        elif kind in "cr":
            if len(f) < 4:
                raise NetlistError(f"{path}:{i}: unreadable element line {s[:80]!r}")
            try:
                spice_value(f[3])
            except ValueError:
                raise NetlistError(f"{path}:{i}: unreadable value in {s[:80]!r}") from None
        elif kind in "md":
            if len(f) < 4:
                raise NetlistError(f"{path}:{i}: unreadable element line {s[:80]!r}")
            cur["calls"].append((i, f[5] if kind == "m" and len(f) > 5 else f[-1]))
            if kind == "m":
                cur["mos"] += 1
        else:
            raise NetlistError(f"{path}:{i}: not a netlist line: {s[:80]!r}")
    if cur is not None:
        raise NetlistError(f"{path}: .subckt {cur['name']} has no .ends")
    if name not in blocks:
        found = ", ".join(sorted(blocks)) or "none"
        raise NetlistError(f"{path}: no .subckt {name} (found: {found})")
    for b in blocks.values():
        for i, target in b["calls"]:
            if target not in blocks and not KIT_DEVICE.match(target):
                raise NetlistError(f"{path}:{i}: calls {target!r}, neither a subcircuit "
                                   f"of the file nor a kit device")

    def count(n: str, seen: tuple = ()) -> int:
        if n in seen:
            raise NetlistError(f"{path}: subcircuit {n} calls itself")
        b = blocks[n]
        return b["mos"] + sum(count(t, seen + (n,)) for _, t in b["calls"] if t in blocks)

    devices = count(name)
    if devices == 0:
        raise NetlistError(f"{path}: .subckt {name} has no transistor")
    text = "\n".join("\n".join(b["lines"]) for b in blocks.values()) + "\n"
    return Subckt(name=name, ports=tuple(blocks[name]["ports"]), text=text,
                  path=path.resolve(), devices=devices)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(tok: str) -> float:
    """A SPICE value with its suffix (0.37784f, 1meg); ValueError if none."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                 tok.lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def instance(inst: str, sub: Subckt, conn: dict[str, str]) -> str:
    """An X line calling `sub`, its ports connected by name from `conn`."""
    missing = [p for p in sub.ports if p not in conn]
    if missing:
        raise NetlistError(f"{sub.path}: ports {missing} of {sub.name} have no connection "
                           f"(ports: {' '.join(sub.ports)})")
    return f"{inst} {' '.join(conn[p] for p in sub.ports)} {sub.name}"
