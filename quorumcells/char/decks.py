"""SPICE decks of the benches, from the template decks/bench.cir.j2.

A Dut is the cell under test: its netlist's subcircuit, the function the
benches drive (cells.Function) and how the function's pins map onto the
subcircuit's ports (for a library cell by name; for the kit's maj3 wired as
a C-element, Q is the port X and the input C together).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from quorumcells import config

from .. import stategraph as C
from . import netlist as N
from . import ngspice as S

_TEMPLATES = Path(__file__).resolve().parent / "decks"
POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# The ideal source's own edge in the walk bench (10 % .. 90 % is 0.8 of it).
# The inv_1 driver shapes the edge the cell sees; this only has to be short
# against the driver's own delay at every supply of the scan.
WALK_EDGE_S = 1e-9
# Time unit of a bench that is not being run: beyond the end of any run.
IDLE_TW_S = 1.0


@dataclass(frozen=True)
class Dut:
    cell: str                        # name in messages and files
    sub: N.Subckt
    func: C.Function
    pin_ports: dict = field(default_factory=dict)   # function pin -> [ports]; default same name

    def ports_of(self, pin: str) -> list[str]:
        return list(self.pin_ports.get(pin, [pin]))

    def conn(self, prefix: str, supply: str) -> dict[str, str]:
        c = {}
        for pin in self.func.inputs + self.func.outputs:
            for port in self.ports_of(pin):
                c[port] = f"{prefix}_{pin}"
        for port, net in POWER.items():
            c[port] = f"{prefix}_{supply}" if net == "vpwr" else "0"
        return c


def _pwl(values: list[tuple[str, str]]) -> str:
    return " ".join(f"{t} {v}" for t, v in values)


def walk_pwl(dut: Dut, walk: list[C.Arc], tw: str, edge: str, high: str,
             inverted: bool) -> list[tuple[str, str]]:
    """PWL text per input: step k's edge from (k+1)*tw to (k+1)*tw+edge.
    inverted: the source drives an inverting driver (its level is the
    opposite of the DUT input's)."""
    f = dut.func
    start = C.initial_state(f)[0]
    out = []
    for k, pin in enumerate(f.inputs):
        def lvl(x: int) -> str:
            return high if (x ^ inverted) else "0"
        cur = start[k]
        pts = [("0", lvl(cur))]
        for n, a in enumerate(walk):
            if a.pin != pin:
                continue
            new = a.dst[0][k]
            pts.append((f"{{{n + 1}*{tw}}}", lvl(cur)))
            pts.append((f"{{{n + 1}*{tw}+{edge}}}", lvl(new)))
            cur = new
        out.append((pin, _pwl(pts)))
    return out


def dut_copy(sub: N.Subckt, prefix: str = "dut__") -> N.Subckt:
    """The DUT's subcircuits renamed <prefix><name> (the .subckt lines and
    the calls between them), so that a DUT netlist never clashes with the
    driver's, even when both are an inv_1 (e.g. a test's planted copy)."""
    names = set()
    for ln in sub.text.splitlines():
        if ln.lower().startswith(".subckt"):
            names.add(ln.split()[1])
    out = []
    for ln in sub.text.splitlines():
        f = ln.split()
        if ln.lower().startswith(".subckt"):
            f[1] = prefix + f[1]
        elif f and f[0][0] in "xX":
            nodes = [k for k, t in enumerate(f) if "=" not in t]
            if f[nodes[-1]] in names:
                f[nodes[-1]] = prefix + f[nodes[-1]]
        out.append(" ".join(f))
    return N.Subckt(name=prefix + sub.name, ports=sub.ports, text="\n".join(out) + "\n",
                    path=sub.path, devices=sub.devices)


def cells_text(subs: list[N.Subckt]) -> str:
    """Every subcircuit once; two different texts under one name is an error."""
    seen: dict[str, str] = {}
    parts = []
    for s in subs:
        blocks = s.text.split(".ends\n")
        for b in blocks:
            if not b.strip():
                continue
            name = b.strip().split()[1]
            if name in seen:
                if seen[name] != b:
                    raise N.NetlistError(f"subcircuit {name} defined twice, differently "
                                         f"({s.path})")
                continue
            seen[name] = b
            parts.append(b + ".ends\n")
    return "".join(parts)


def render(run_dir: Path, dut: Dut, driver: N.Subckt, corner: dict, benches: list[str],
           walk: list[C.Arc], vdd: float) -> Path:
    """Write cells.sp and bench.cir into run_dir; return the deck's path.
    Every bench starts idle (supply 0 V, time unit IDLE_TW_S). A port
    left without a connection, or a clash of subcircuits, raises SimError."""
    try:
        return _render(run_dir, dut, driver, corner, benches, walk, vdd)
    except N.NetlistError as e:
        raise S.SimError(dut.cell, corner["name"], "(deck)", str(e)) from e


def _render(run_dir: Path, dut: Dut, driver: N.Subckt, corner: dict, benches: list[str],
            walk: list[C.Arc], vdd: float) -> Path:
    sp = config.spec()
    run_dir.mkdir(parents=True, exist_ok=True)
    cells_file = run_dir / "cells.sp"
    dsub = dut_copy(dut.sub)
    dut = Dut(cell=dut.cell, sub=dsub, func=dut.func, pin_ports=dut.pin_ports)
    text = cells_text([dsub, driver])
    cells_file.write_text("* subcircuits copied from (the cell under test's renamed dut__*):\n"
                          + f"*   {dsub.path}\n*   {driver.path}\n" + text)
    f = dut.func
    lib = sp["liberty"]
    lo, hi = lib["slew_threshold_frac"]
    fanout = int(sp["vmin"]["load"]["fanout"])
    ctx = {
        "title": f"{dut.cell} @ {corner['name']}: {', '.join(benches)}",
        "benches": benches, "models": str(config.models_lib()),
        "section": corner["section"], "temp_c": corner["temp_c"],
        "gmin": S.GMIN_TRAN, "abstol": S.ABSTOL, "chgtol": S.CHGTOL, "reltol": S.RELTOL,
        "cells_file": str(cells_file), "fanout": fanout,
        "slew_lo": lo, "slew_hi": hi,
    }
    if "walk" in benches:
        drv = {}
        for pin in f.inputs:
            drv[pin] = N.instance(f"xw_drv_{pin}", driver,
                                  {"A": f"w_i{pin}", "Y": f"w_{pin}", "VPWR": "w_vdrv",
                                   "VPB": "w_vdrv", "VGND": "0", "VNB": "0"})
        loads = []
        for out in f.outputs:
            for n in range(fanout):
                loads.append(N.instance(f"xw_ld_{out}_{n}", driver,
                                        {"A": f"w_{out}", "Y": f"w_ld_{out}_{n}",
                                         "VPWR": "w_vdrv", "VPB": "w_vdrv",
                                         "VGND": "0", "VNB": "0"}))
        ctx["walk"] = {
            "vdd": 0.0, "tw": IDLE_TW_S, "edge": WALK_EDGE_S,
            "sources": walk_pwl(dut, walk, "w_tw", "w_edge", "{w_vdd}", inverted=True),
            "drivers": drv, "loads": loads,
            "dut": N.instance("xw_dut", dut.sub, dut.conn("w", "vpwr")),
        }
    if "table" in benches:
        ctx["table"] = {
            "vdd": 0.0, "tw": IDLE_TW_S, "slew": 1e-9, "cl": 1e-15,
            "sources": walk_pwl(dut, walk, "t_tw", "t_ramp", "{t_vdd}", inverted=False),
            "outputs": f.outputs,
            "dut": N.instance("xt_dut", dut.sub, dut.conn("t", "vpwr")),
        }
    if "leak" in benches:
        ctx["leak"] = {
            "vdd": 0.0, "pins": f.inputs + f.outputs, "inputs": f.inputs,
            "outputs": f.outputs,
            "dut": N.instance("xl_dut", dut.sub, dut.conn("l", "vpwr")),
        }
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(_TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = run_dir / "bench.cir"
    deck.write_text(env.get_template("bench.cir.j2").render(**ctx))
    return deck
