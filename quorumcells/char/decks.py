"""SPICE decks of the benches, from the templates of decks/.

bench.cir.j2: the walk bench (Vmin's: inv_1 drivers, FO4 inv_1 load, the
walk of stategraph.covering_walk), the arcs bench (copies of the cell on
ideal PWL sources and capacitors, the characteriser's tables and leakage)
and the datasheet bench (one copy on the §5.1 bench); edge.cir.j2: the
inv_1 chain of the input edge shape (quorumcells.char.edges).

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
# The arcs bench's output holds: open (a conductance of 1e-24 S, 0.5 yA at
# 0.5 V) and closed (the leakage's operating point).
R_OPEN = 1e24
R_HOLD = 1e6
# Time unit of a bench that is not being run: beyond the end of any run.
IDLE_TW_S = 1.0
DRIVER = "inv_1"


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


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(_TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _options() -> dict:
    return {"gmin": S.GMIN_TRAN, "abstol": S.ABSTOL, "chgtol": S.CHGTOL, "reltol": S.RELTOL}


def render_edge(run_dir: Path, driver: N.Subckt, corner: dict, stages: int, fanout: int,
                source_10_90_s: float, slew_span: float, tw: float, t0: float) -> Path:
    """The edge chain (decks/edge.cir.j2): `stages` inv_1 in a chain, each
    output loaded by `fanout` inv_1 A inputs (the next stage among them),
    stage 1 fed an ideal ramp whose 10-90 % time is source_10_90_s.
    Nodes: e_in, e_s1 .. e_s<stages>. Returns the deck's path."""
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        cells_file = run_dir / "cells.sp"
        cells_file.write_text(f"* subcircuits copied from:\n*   {driver.path}\n"
                              + cells_text([driver]))
        sup = {"VPWR": "e_vdd", "VPB": "e_vdd", "VGND": "0", "VNB": "0"}
        lines = []
        for k in range(1, stages + 1):
            a = "e_in" if k == 1 else f"e_s{k - 1}"
            lines.append(N.instance(f"xe_s{k}", driver, {"A": a, "Y": f"e_s{k}", **sup}))
            idle = fanout - (1 if k < stages else 0)
            for n in range(idle):
                lines.append(N.instance(f"xe_l{k}_{n}", driver,
                                        {"A": f"e_s{k}", "Y": f"e_l{k}_{n}", **sup}))
    except N.NetlistError as e:
        raise S.SimError(DRIVER, corner["name"], "(edge deck)", str(e)) from e
    deck = run_dir / "edge.cir"
    deck.write_text(_env().get_template("edge.cir.j2").render(
        title=f"inv_1 edge chain @ {corner['name']}", models=str(config.models_lib()),
        section=corner["section"], temp_c=corner["temp_c"], cells_file=str(cells_file),
        vdd=float(corner["vdd_v"]), tw=tw, t0=t0, ramp=source_10_90_s / slew_span,
        source_10_90=f"{source_10_90_s:g}", instances=lines, **_options()))
    return deck


def render(run_dir: Path, dut: Dut, driver: N.Subckt, corner: dict, benches: list[str],
           walk: list[C.Arc], vdd: float, instances: int = 1) -> Path:
    """Write cells.sp and bench.cir into run_dir; return the deck's path.
    benches: any of "walk" (the Vmin bench: starts idle, supply 0 V, time
    unit IDLE_TW_S), "arcs" (`instances` copies of the cell on ideal
    sources and capacitors) and "ds" (one copy on the §5.1 bench); the last
    two at the corner's supply, every source static until the
    characteriser alters it. A port left without a connection, or a clash of
    subcircuits, raises SimError."""
    try:
        return _render(run_dir, dut, driver, corner, benches, walk, vdd, instances)
    except N.NetlistError as e:
        raise S.SimError(dut.cell, corner["name"], "(deck)", str(e)) from e


def ic_param(prefix: str, out: str) -> str:
    """The deck's parameter that sets output `out` of a bench instance at the
    operating point (.ic and .nodeset: the level, 0 or 1, of the state)."""
    return f"{prefix}_{out}_q".lower()


def _render(run_dir: Path, dut: Dut, driver: N.Subckt, corner: dict, benches: list[str],
            walk: list[C.Arc], vdd: float, instances: int) -> Path:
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
        "cells_file": str(cells_file), "fanout": fanout, "vdd": float(corner["vdd_v"]),
        "slew_lo": lo, "slew_hi": hi, "inputs": f.inputs, "outputs": f.outputs,
        "r_open": f"{R_OPEN:g}", **_options(),
        # the operating points' iteration limit of the characteriser's benches
        # (ngspice's default, 100, for the walk bench)
        "itl1": S.ITL1 if ("arcs" in benches or "ds" in benches) else 0,
    }

    def inv(name: str, a: str, y: str, sup: str) -> str:
        return N.instance(name, driver, {"A": a, "Y": y, "VPWR": sup, "VPB": sup,
                                         "VGND": "0", "VNB": "0"})
    if "walk" in benches:
        drv = {pin: inv(f"xw_drv_{pin}", f"w_i{pin}", f"w_{pin}", "w_vdrv") for pin in f.inputs}
        loads = [inv(f"xw_ld_{out}_{n}", f"w_{out}", f"w_ld_{out}_{n}", "w_vdrv")
                 for out in f.outputs for n in range(fanout)]
        ctx["walk"] = {
            "vdd": 0.0, "tw": IDLE_TW_S, "edge": WALK_EDGE_S,
            "sources": walk_pwl(dut, walk, "w_tw", "w_edge", "{w_vdd}", inverted=True),
            "drivers": drv, "loads": loads,
            "dut": N.instance("xw_dut", dut.sub, dut.conn("w", "vpwr")),
        }
    if "arcs" in benches:
        ctx["arcs"] = [{"k": k, "p": f"t{k}",
                        "ic": {o: ic_param(f"t{k}", o) for o in f.outputs},
                        "dut": N.instance(f"xt{k}_dut", dut.sub, dut.conn(f"t{k}", "vpwr"))}
                       for k in range(instances)]
    if "ds" in benches:
        ctx["ds"] = {
            "drivers": [inv(f"xd_drv_{pin}", f"d_i{pin}", f"d_{pin}", "d_vdrv")
                        for pin in f.inputs],
            "loads": [inv(f"xd_ld_{out}_{n}", f"d_{out}", f"d_ld_{out}_{n}", "d_vdrv")
                      for out in f.outputs for n in range(fanout)],
            "ic": {o: ic_param("d", o) for o in f.outputs},
            "dut": N.instance("xd_dut", dut.sub, dut.conn("d", "vpwr")),
        }
    deck = run_dir / "bench.cir"
    deck.write_text(_env().get_template("bench.cir.j2").render(**ctx))
    return deck
