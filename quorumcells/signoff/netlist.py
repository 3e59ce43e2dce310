"""Readers for the netlists and extraction files the sign-off steps compare.

- SPICE/CDL: the port list of a named `.subckt` and its element lines
  (continuation lines joined).
- Magic's .ext file of a flat cell: ports with their index, nodes, the
  substrate node, `equiv` aliases and devices.

Every reader raises SignoffError on anything it does not understand rather
than return a partial answer.
"""
from __future__ import annotations

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from quorumcells.signoff.common import SignoffError, require_file


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise SignoffError("continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[str] = field(default_factory=list)   # X/M/C/R/... lines, joined


def read_subckt(path: Path, name: str) -> Subckt:
    """The `.subckt <name> ports...` of a SPICE or CDL file, with its element
    lines up to `.ends`. Fails if the subcircuit is absent, defined twice, or
    not closed."""
    p = require_file(path, "netlist")
    try:
        text = p.read_text()
    except UnicodeDecodeError as exc:
        raise SignoffError(f"netlist not text: {p}: {exc}") from exc
    found: list[Subckt] = []
    cur: Subckt | None = None
    for line in _logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise SignoffError(f"{p}: .subckt line without a name: {line!r}")
            if cur is not None:
                raise SignoffError(f"{p}: .subckt inside .subckt {cur.name}")
            ports = []
            for w in words[2:]:
                if "=" in w or w.upper() == "PARAMS:":
                    break          # parameters follow the ports
                ports.append(w)
            cur = Subckt(words[1], ports)
        elif key == ".ends":
            if cur is None:
                raise SignoffError(f"{p}: .ends without .subckt")
            if cur.name == name:
                found.append(cur)
            cur = None
        elif cur is not None:
            cur.elements.append(line)
    if cur is not None:
        raise SignoffError(f"{p}: .subckt {cur.name} not closed by .ends")
    if not found:
        raise SignoffError(f"{p}: no .subckt {name}")
    if len(found) > 1:
        raise SignoffError(f"{p}: .subckt {name} defined {len(found)} times")
    sc = found[0]
    if len(set(sc.ports)) != len(sc.ports):
        raise SignoffError(f"{p}: .subckt {name} names a port twice: {sc.ports}")
    return sc


def port_faults(layout: list[str], schematic: list[str]) -> dict:
    """Where one .subckt port list (`layout`) differs from the reference
    (`schematic`): ports_missing, ports_extra, and, for the same ports in
    another order, ports_out_of_order (position from 1, both names)."""
    out: dict = {}
    missing = [p for p in schematic if p not in layout]
    extra = [p for p in layout if p not in schematic]
    if missing:
        out["ports_missing"] = missing
    if extra:
        out["ports_extra"] = extra
    if not missing and not extra and layout != schematic:
        out["ports_out_of_order"] = [{"position": i, "layout": a, "schematic": b}
                                     for i, (a, b) in enumerate(zip(layout, schematic), 1)
                                     if a != b]
    return out



# ----------------------------------------------------------------- .ext

def join_nets(names, pairs) -> list[set[str]]:
    """The nets of `names` joined pairwise by `pairs` (union-find): each a set
    of names, in the order of their sorted members."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for n in names:
        find(n)
    for a, b in pairs:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    groups: dict[str, set[str]] = {}
    for n in list(parent):
        groups.setdefault(find(n), set()).add(n)
    return sorted(groups.values(), key=lambda s: sorted(s))


@dataclass
class Ext:
    """The electrical content of one flat cell's .ext file."""
    path: Path
    ports: dict[str, int]                 # name -> index
    nodes: list[str]                      # node and substrate names
    substrate: str | None                 # the substrate node's name, if any
    equiv: list[tuple[str, str]]          # names joined by `equiv`
    devices: list[str]                    # device lines (and fet lines)
    uses: list[str]                       # subcell uses

    def nets(self) -> list[set[str]]:
        """Nodes with their aliases joined (union-find over equiv lines);
        port names that name no node and no alias are nets of their own."""
        return join_nets([*self.nodes, *self.ports], self.equiv)

    def port_order(self) -> list[str]:
        return [n for n, _ in sorted(self.ports.items(), key=lambda kv: kv[1])]


_EXT_KEYS_IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses",
                     "parameters", "cap", "killnode", "resist", "distance", "attr",
                     "subcap", "properties", "abstract", "merge"}


def read_ext(path: Path) -> Ext:
    p = require_file(path, "extraction file")
    ports: dict[str, int] = {}
    nodes: list[str] = []
    substrate = None
    equiv: list[tuple[str, str]] = []
    devices: list[str] = []
    uses: list[str] = []
    seen_header = False
    try:
        text = p.read_text()
    except UnicodeDecodeError as exc:
        raise SignoffError(f"{p}: not text: {exc}") from exc
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            w = shlex.split(line)
        except ValueError as exc:
            raise SignoffError(f"{p}:{n}: unparsed line {line!r}") from exc
        key = w[0]
        if key == "tech":
            seen_header = True
        if key == "port":
            if len(w) < 3 or not re.fullmatch(r"-?\d+", w[2]):
                raise SignoffError(f"{p}:{n}: unparsed port line {line!r}")
            name, idx = w[1], int(w[2])
            if name in ports and ports[name] != idx:
                raise SignoffError(f"{p}:{n}: port {name} has two indices "
                                   f"{ports[name]} and {idx}")
            ports[name] = idx
        elif key == "node":
            nodes.append(w[1])
        elif key == "substrate":
            nodes.append(w[1])
            substrate = w[1]
        elif key == "equiv":
            if len(w) != 3:
                raise SignoffError(f"{p}:{n}: unparsed equiv line {line!r}")
            equiv.append((w[1], w[2]))
        elif key in ("device", "fet"):
            devices.append(line)
        elif key == "use":
            uses.append(line)
        elif key in _EXT_KEYS_IGNORED:
            continue
        else:
            raise SignoffError(f"{p}:{n}: unknown .ext line {line!r}")
    if not seen_header:
        raise SignoffError(f"{p}: no 'tech' line: not a Magic .ext file")
    idx = sorted(ports.values())
    if len(set(idx)) != len(idx):
        raise SignoffError(f"{p}: two ports share an index: {ports}")
    return Ext(p, ports, nodes, substrate, equiv, devices, uses)
