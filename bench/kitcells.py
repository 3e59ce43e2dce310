"""The kit's cells the datasheet sets beside the library's, as the bench sees
them: the list compare/kit_cells.yaml (read here by the bench itself: each
kit cell's family, the library pins its ports are tied to, and the kit's
inverter of its own environment), each cell's extracted netlist
(build/kit/<kit_cell>/<kit_cell>.pex.spice, Magic's extraction of the kit's
layout), and a wrapper subcircuit per cell that the bench's decks instance
with the family's port order (inputs, outputs, VPWR VGND VPB VNB), so that
one deck template serves the library's cells and the kit's.

A wrapper ties each port of the kit cell to the library pin of the same
name, or to the pin whose `pin_ports` entry lists it (the kit's maj3_1:
X and C both to Q, a C-element); a port tied to nothing, or a family pin
that no port reaches, is a BenchError naming the kit cell and the port.

The datasheet's two rows of each kit cell name their environment: "at equal
load" (the library's inv_1 drives each input and four of its inputs load
each output) and "in the kit's own environment" (the kit's own inverter
does). ENVIRONMENTS maps those labels to the bench's names.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from quorumcells import config

from .cells import checked_netlist, read_yaml
from .families import Family, family as family_named
from .spice import BenchError, subckt_ports

INV = "inv_1"                 # the library's inverter: drivers and load at equal load
EQUAL_LOAD = "at equal load"
OWN_ENV = "in the kit's own environment"
ENVIRONMENTS = (EQUAL_LOAD, OWN_ENV)
WRAP_PREFIX = "qcbench_"


@dataclass(frozen=True)
class KitCell:
    name: str                 # the kit's cell name
    family: Family            # the bench's family whose function it is driven with
    pin_ports: dict           # library pin -> the kit ports tied to it
    own_inv: str              # the kit's inverter of its own environment

    @property
    def wrapper(self) -> str:
        return WRAP_PREFIX + self.name


def list_path() -> Path:
    return config.REPO / "compare" / "kit_cells.yaml"


def read_list(path: Path | None = None) -> dict[str, KitCell]:
    """The kit cells of compare/kit_cells.yaml (fields family, pin_ports,
    own_inv; the others are the datasheet's words)."""
    p = Path(path or list_path())
    data = read_yaml(p, f"kit list missing: {p}", "kit list")
    if not isinstance(data, dict) or not data:
        raise BenchError(f"{p}: not a mapping of kit cells")
    out = {}
    for name, k in data.items():
        if not isinstance(k, dict):
            raise BenchError(f"{p}: {name}: not a mapping of fields")
        for f in ("family", "pin_ports", "own_inv"):
            if f not in k:
                raise BenchError(f"{p}: {name}: field {f!r} missing")
        try:
            fam = family_named(k["family"])
        except BenchError as e:
            raise BenchError(f"{p}: {name}: field 'family': {e}") from None
        pp = k["pin_ports"]
        if not isinstance(pp, dict) or not all(
                isinstance(v, list) and all(isinstance(x, str) for x in v) for v in pp.values()):
            raise BenchError(f"{p}: {name}: field 'pin_ports': a mapping of pin -> [ports], "
                             f"not {pp!r}")
        out[name] = KitCell(name, fam, {str(a): list(b) for a, b in pp.items()},
                            str(k["own_inv"]))
    for k in out.values():
        if k.own_inv not in out or out[k.own_inv].family.name != "inv":
            raise BenchError(f"{p}: {k.name}: field 'own_inv': {k.own_inv!r} is not an "
                             f"inverter (family inv) of the list")
    return out


def netlist_path(kit_cell: str) -> Path:
    """Magic's extraction of the kit cell (the sign-off's kit extraction)."""
    return config.build_dir() / "kit" / kit_cell / f"{kit_cell}.pex.spice"


def port_map(k: KitCell, kit_ports: list[str]) -> list[str]:
    """For each port of the kit cell's .subckt line, the library pin it is
    tied to."""
    tied = {}
    for pin, ports in k.pin_ports.items():
        if pin not in k.family.ports:
            raise BenchError(f"kit cell {k.name}: pin_ports names {pin!r}, not a pin of family "
                             f"{k.family.name} ({' '.join(k.family.ports)})")
        for q in ports:
            tied[q] = pin
    out = []
    for q in kit_ports:
        if q in tied:
            out.append(tied[q])
        elif q in k.family.ports:
            out.append(q)
        else:
            raise BenchError(f"kit cell {k.name}: port {q} is tied to no pin of family "
                             f"{k.family.name} ({' '.join(k.family.ports)})")
    missing = [p for p in k.family.ports if p not in out]
    if missing:
        raise BenchError(f"kit cell {k.name}: no port reaches pin(s) {' '.join(missing)}")
    return out


def wrapper_text(k: KitCell, netlist: Path) -> str:
    """The wrapper subcircuit: the family's ports, one instance of the kit
    cell with each port on its pin."""
    kit_ports = subckt_ports(netlist, k.name)
    pins = port_map(k, kit_ports)
    return (f"* {k.wrapper}: {k.name} with the ports of family {k.family.name} "
            f"(bench/kitcells.py)\n"
            f".subckt {k.wrapper} {' '.join(k.family.ports)}\n"
            f"X0 {' '.join(pins)} {k.name}\n"
            f".ends {k.wrapper}\n")


def library_inverter() -> tuple[str, Path]:
    """The library's inv_1 as drivers and load at equal load: its subcircuit
    name and extracted netlist, whose .subckt line must have the inv
    family's port order."""
    return config.full_name(INV), checked_netlist(INV, family_named("inv"))


def environment(kits: dict, k: str, env: str) -> tuple[list[Path], list[str], str]:
    """A kit cell in one environment: (the netlists to include, the wrapper
    subcircuits to write into the deck, the subcircuit of the drivers' and
    loads' inverter). At equal load the inverter is the library's extracted
    inv_1; in the kit's own environment the kit's own_inv through its
    wrapper (the same wrapper once when the kit cell is that inverter). The
    wrappers go into the deck itself, so a deck names no file of its run
    folder."""
    kc = kits[k]
    net = netlist_path(k)
    nets, wraps = [net], [wrapper_text(kc, net)]
    if env == EQUAL_LOAD:
        inv_full, inv_net = library_inverter()
        nets.append(inv_net)
    elif env == OWN_ENV:
        inv = kits[kc.own_inv]
        inv_full = inv.wrapper
        if inv.name != k:
            inet = netlist_path(inv.name)
            nets.append(inet)
            wraps.append(wrapper_text(inv, inet))
    else:
        raise BenchError(f"kit cell {k}: environment {env!r} is none of "
                         f"{', '.join(ENVIRONMENTS)}")
    return nets, wraps, inv_full
