"""Timing correlation of a Liberty corner (quorumcells library specification,
§4; `correlation` in the spec's numbers): OpenSTA with the corner's Liberty
against ngspice on the same chain of extracted netlists.

    python -m quorumcells.views.correlation --corner K [--lib PATH] [--pex-root DIR] [--out FILE]

The chain is `correlation.chain` (e.g. inv_1, c2_vanberkel_1.A, inv_1,
inv_1: each stage's input pin, the cell's only input when none is named),
each stage driving the next; the last stage drives `output_load` (four inv_1
A inputs). Side inputs of a stage (the C-element's B) are held at the level
the edge needs: the source state of the family's state-graph arc on which
that input edge moves the output (quorumcells.stategraph). Two runs of the
chain, one per edge of the driver's input (rise, fall).

Driver (`correlation.driver`): the smallest index_1 value S of the corner's
Liberty (over all its tables) is the driver's input transition.
- OpenSTA: `set_driving_cell` inv_1 with -input_transition_rise/fall S on
  the chain's input port. OpenSTA puts only the load-dependent part of the
  driving cell's delay on the port (its gate delay at the port's load minus
  its gate delay at zero load; OpenSTA's GraphDelayCalc::findInputArcDelay),
  so the port's `set_input_delay` is that zero-load delay, read from the
  driving cell's cell_rise/cell_fall table at (S, 0) (linear extension below
  the least load index, as OpenSTA's table model does). Arrivals are then
  counted from the driver input's 50 % point. The run checks that OpenSTA's
  arrival at the port equals the driving cell's table delay at S and the
  port load OpenSTA reports, so that this convention is the one OpenSTA used.
- ngspice: an extracted inv_1 fed an ideal ramp whose 10-90 % time is S.

Figures: for each edge of the driver's input and each stage, the arrival of
the stage output's 50 % crossing from the driver input's 50 % crossing:
OpenSTA's `report_checks -path_delay max` and `min` (the same path), and
ngspice's crossing times (linear interpolation between samples; each node
must start and end in its band, 0-10 % or 90-100 % of the supply, and cross
50 % once, in the expected direction, or the run fails by name). Judged:
|STA - SPICE| / SPICE <= correlation.max_error for every stage, edge and
analysis. The driver's own output (the chain's input) is reported, not
judged: it is outside the chain.

ngspice runs in its own run folder with a .spiceinit holding the project's
compatibility mode (set ngbehavior=hsa) and one thread; the kit's combined
model library at the corner's section, temperature and supply. The
transient's window is bounded by a count: WINDOW_FACTOR times OpenSTA's
greatest arrival at the last stage after the ramp, with at least
STEPS_PER_WINDOW steps; an edge not settled within it fails by name.

Exit status: 0 every edge within the limit; 1 a miss (each named by edge,
stage and analysis); 2 an input (Liberty, netlist, spec entry) or a tool
missing, or a run that gave no figure. build/correlation/<corner>.json holds
the figures (or the error).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cards, config, stategraph, tools
from . import ViewError, libtables
from .render import render, write_whole

DONE = "QC_CORRELATION_DONE"
# The transient's window: this times OpenSTA's greatest arrival at the last
# stage, after the ramp (an edge that has not settled by then fails by name).
WINDOW_FACTOR = 4.0
# Maximum time step: window / this. At tt_025C_0v50 (python -m
# quorumcells.views.correlation --corner tt_025C_0v50, the Liberty of commit
# 9b15220) 4000 and 16000 steps gave ngspice arrivals within 0.011 ns
# (0.015 %) of each other.
STEPS_PER_WINDOW = 4000
BAND = 0.10                  # a node is settled within 10 % of its rail
SPICEINIT = """* written by quorumcells.views.correlation
set ngbehavior=hsa
set num_threads=1
"""
_FATAL = re.compile(r"(error|timestep too small|could not find a valid modelname|"
                    r"singular matrix|gmin stepping failed|source stepping failed|"
                    r"aborted|no convergence|iteration limit reached|unknown subckt|"
                    r"unknown model|undefined|fatal|cannot|can't)", re.IGNORECASE)
_BAD_STA = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
POWER_NETS = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
EDGES = ("rise", "fall")
ANALYSES = ("max", "min")


class CorrelationError(ViewError):
    """The correlation could not be run or read: an input, a tool or a figure missing."""


# ------------------------------------------------------------------ the chain

@dataclass(frozen=True)
class Stage:
    index: int                   # 1-based; 0 is the driver
    cell: str
    pin: str                     # the input the chain drives
    out: str                     # the output that drives the next stage
    kind: str                    # the family's kind
    inputs: tuple[str, ...]
    arcs: dict                   # input edge ('rise'/'fall') -> stategraph.Arc

    @property
    def inst(self) -> str:
        return "d" if self.index == 0 else f"s{self.index}"

    def out_edge(self, in_edge: str) -> str:
        a = self.arcs[in_edge]
        k = 0                      # the only output
        return "rise" if a.dst[1][k] else "fall"

    def side_levels(self, in_edge: str) -> dict[str, int]:
        a = self.arcs[in_edge]
        return {p: a.src[0][k] for k, p in enumerate(self.inputs) if p != self.pin}

    def start_level(self, in_edge: str) -> int:
        return self.arcs[in_edge].src[1][0]


def _stage(index: int, item: str) -> Stage:
    cell, _, pin = str(item).partition(".")
    try:
        fam = cards.family_of(cell)
    except config.ConfigError as e:
        raise CorrelationError(f"correlation chain stage {index} {item!r}: {e}") from e
    if len(fam.outputs) != 1:
        raise CorrelationError(f"correlation chain stage {index} {item!r}: {len(fam.outputs)} outputs, one handled")
    if not pin:
        if len(fam.inputs) != 1:
            raise CorrelationError(f"correlation chain stage {index} {item!r}: name the input pin "
                                   f"(cell.PIN) of a cell with inputs {fam.inputs}")
        pin = fam.inputs[0]
    if pin not in fam.inputs:
        raise CorrelationError(f"correlation chain stage {index} {item!r}: no input {pin} "
                               f"(inputs {fam.inputs})")
    tas = [ta for ta in stategraph.timing_arcs(fam) if ta.related_pin == pin and ta.pin == fam.outputs[0]]
    if len(tas) != 1:
        raise CorrelationError(f"correlation chain stage {index} {item!r}: {len(tas)} timing arcs "
                               f"{pin} -> {fam.outputs[0]}")
    arcs = {}
    for a in (tas[0].rise, tas[0].fall):
        arcs["rise" if a.rise else "fall"] = a
    if set(arcs) != set(EDGES):
        raise CorrelationError(f"correlation chain stage {index} {item!r}: the output does not "
                               f"follow both edges of {pin}")
    return Stage(index, cell, pin, fam.outputs[0], fam.kind, tuple(fam.inputs), arcs)


def settings() -> dict:
    """The spec's `correlation` entry, checked."""
    c = config.spec().get("correlation")
    try:
        chain = [_stage(k, it) for k, it in enumerate(c["chain"], 1)]
        drv = c["driver"]
        load = c["output_load"]
        if drv.get("ramp") != "smallest_index":
            raise CorrelationError(f"correlation.driver.ramp {drv.get('ramp')!r}: smallest_index handled")
        driver = _stage(0, drv["cell"])
        out = {"chain": chain, "driver": driver, "load_cell": load["cell"], "load_pin": load["pin"],
               "load_count": int(load["count"]), "max_error": float(c["max_error"])}
    except (TypeError, KeyError, ValueError) as e:
        raise CorrelationError(f"spec correlation entry incomplete: {type(e).__name__}: {e}") from e
    if not chain:
        raise CorrelationError("spec correlation.chain is empty")
    if not (0 < out["max_error"] < 1) or out["load_count"] < 1:
        raise CorrelationError(f"spec correlation: max_error {out['max_error']}, load count {out['load_count']}")
    return out


def edges_along(st: dict, drv_edge: str) -> list[str]:
    """The input edge of the driver, then of each stage, then the last stage's output edge."""
    e = [drv_edge, st["driver"].out_edge(drv_edge)]
    for s in st["chain"]:
        e.append(s.out_edge(e[-1]))
    return e


# ------------------------------------------------------------------ inputs

def liberty_path(corner: str) -> Path:
    """The corner's Liberty as this build wrote it (build/lib/, not the committed lib/)."""
    return config.views_dir() / f"{config.template()['site']['name']}__{corner}.lib"


def netlist_path(pex_root: Path, cell: str) -> Path:
    return Path(pex_root) / cell / "pex" / f"{config.full_name(cell)}.pex.spice"


def subckt_ports(path: Path, name: str) -> list[str]:
    """Ports of `.subckt name` in a netlist ('+' continuation lines joined)."""
    if not path.is_file():
        raise CorrelationError(f"extracted netlist missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    found = []
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            found.append(ports)
    if len(found) != 1:
        raise CorrelationError(f"{path}: {len(found)} '.subckt {name}' lines, expected one")
    return found[0]


def _corner(corner: str) -> dict:
    try:
        c = config.corner(corner)
    except config.ConfigError as e:
        raise CorrelationError(str(e)) from e
    if "liberty" not in c["use"]:
        raise CorrelationError(f"corner {corner} is not a Liberty corner of the spec")
    return c


# ------------------------------------------------------------------ OpenSTA

def sta_netlist(st: dict) -> str:
    pre = config.full_name
    ports = ["in"] + [f"{s.inst}_{p}" for s in st["chain"] for p in s.inputs if p != s.pin] + ["out"]
    lines = [f"// timing correlation chain (quorumcells.views.correlation)",
             f"module qc_corr ({', '.join(ports)});",
             f"  input {', '.join(ports[:-1])};", "  output out;"]
    n = len(st["chain"])
    nets = ["in"] + [f"n{k}" for k in range(1, n)] + ["out"]
    if n > 1:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    for k, s in enumerate(st["chain"]):
        conns = [f".{s.pin}({nets[k]})", f".{s.out}({nets[k + 1]})"]
        conns += [f".{p}({s.inst}_{p})" for p in s.inputs if p != s.pin]
        lines.append(f"  {pre(s.cell)} {s.inst} ({', '.join(conns)});")
    for j in range(1, st["load_count"] + 1):
        lines.append(f"  {pre(st['load_cell'])} l{j} (.{st['load_pin']}(out));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def zero_load_delay(lib: libtables.Library, st: dict, port_edge: str, slew: float) -> float:
    """The driving cell's delay to a port edge at input transition `slew` and zero load."""
    d = st["driver"]
    t = lib.table(config.full_name(d.cell), d.pin, d.out, f"cell_{port_edge}")
    return libtables.bilinear(t, slew, 0.0, f"{lib.path}: driver {d.cell} cell_{port_edge}", extrapolate=True)


def sta_script(lib_path: Path, st: dict, slew: float, in_delay: dict) -> tuple[str, list]:
    d = st["driver"]
    s = [f"read_liberty {lib_path}", "read_verilog chain.v", "link_design qc_corr",
         "create_clock -name vclk -period 1e9",
         f"set_driving_cell -lib_cell {config.full_name(d.cell)} -from_pin {d.pin} -pin {d.out} "
         f"-input_transition_rise {slew!r} -input_transition_fall {slew!r} [get_ports in]",
         f"set_input_delay -clock vclk -rise {in_delay['rise']!r} [get_ports in]",
         f"set_input_delay -clock vclk -fall {in_delay['fall']!r} [get_ports in]",
         "set_output_delay 0 -clock vclk [get_ports out]",
         "set_load 0 [get_ports out]"]
    order = []
    for drv_edge in EDGES:
        port_edge = d.out_edge(drv_edge)
        e = edges_along(st, drv_edge)
        for k, stg in enumerate(st["chain"]):
            for p, v in stg.side_levels(e[k + 1]).items():
                s.append(f"set_case_analysis {v} [get_ports {stg.inst}_{p}]")
        for pd in ANALYSES:
            s.append(f"report_checks -path_delay {pd} -{port_edge}_from [get_ports in] "
                     f"-to [get_ports out] -fields {{slew cap}} -digits 9")
            order.append((drv_edge, pd))
    s.append(f"puts {DONE}")
    return "\n".join(s) + "\n", order


def parse_paths(text: str) -> list[dict]:
    """Each reported path: its type and {pin: (edge, cap or None, time)}."""
    paths, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("Startpoint:"):
            cur = {"start": ln.split()[1], "type": None, "pins": {}}
            paths.append(cur)
        elif cur is None:
            continue
        elif ln.startswith("Endpoint:"):
            cur["end"] = ln.split()[1]
        elif ln.startswith("Path Type:"):
            cur["type"] = ln.split()[2]
        elif "data arrival time" in ln:
            cur["done"] = True
        elif not cur.get("done"):
            t = ln.split()
            if len(t) >= 5 and t[-3] in ("^", "v") and t[-1].startswith("(") and t[-1].endswith(")"):
                try:
                    nums = [float(x) for x in t[:-3]]
                except ValueError:
                    continue
                if len(nums) in (3, 4):
                    cur["pins"][t[-2]] = ("rise" if t[-3] == "^" else "fall",
                                          nums[0] if len(nums) == 4 else None, nums[-1])
    return paths


def run_sta(lib: libtables.Library, st: dict, slew: float, work: Path) -> dict:
    """OpenSTA arrivals: (drv_edge, analysis) -> {'in': t, 1: t, 2: t, ...} from the driver input."""
    d = st["driver"]
    in_delay = {e: zero_load_delay(lib, st, e, slew) for e in EDGES}
    work.mkdir(parents=True, exist_ok=True)
    (work / "chain.v").write_text(sta_netlist(st))
    script, order = sta_script(lib.path.resolve(), st, slew, in_delay)
    (work / "correlation.tcl").write_text(script)
    exe = tools.which("sta")
    try:    # bounded by OpenSTA's bound (quorumcells.tools.BOUNDS): a failure by name
        cp = tools.run([exe, "-no_init", "-no_splash", "-exit", "correlation.tcl"], cwd=work,
                       log=work / "sta.log", tool="sta")
    except tools.ToolTimeout as e:
        raise CorrelationError(f"OpenSTA on {lib.path}: {e}") from e
    text = cp.stdout + "\n" + cp.stderr
    bad = [ln.strip() for ln in text.splitlines() if _BAD_STA.search(ln)]
    if bad or DONE not in text or cp.returncode != 0:
        raise CorrelationError(f"OpenSTA on {lib.path}: rc {cp.returncode}; "
                               f"{bad[:3] or text[-300:]} (log {work / 'sta.log'})")
    paths = parse_paths(text)
    if len(paths) != len(order):
        raise CorrelationError(f"OpenSTA reported {len(paths)} paths, {len(order)} asked (log {work / 'sta.log'})")
    out = {"in_delay": in_delay}
    for (drv_edge, pd), p in zip(order, paths):
        e = edges_along(st, drv_edge)
        where = f"OpenSTA path from the driver input {drv_edge} ({pd})"
        if p["type"] != pd or p["start"] != "in" or p.get("end") != "out":
            raise CorrelationError(f"{where}: reported {p['type']} {p['start']} -> {p.get('end')}")
        arr = {}
        pins = [("in", e[1])] + [(f"{s.inst}/{s.out}", e[k + 2]) for k, s in enumerate(st["chain"])]
        for key, (pin, want) in zip(["in"] + [s.index for s in st["chain"]], pins):
            if pin not in p["pins"]:
                raise CorrelationError(f"{where}: no line for {pin} (log {work / 'sta.log'})")
            edge, cap, t = p["pins"][pin]
            if edge != want:
                raise CorrelationError(f"{where}: {pin} {edge}, the chain makes it {want}")
            arr[key] = t
        # the convention of set_driving_cell: arrival at the port = the driving
        # cell's full table delay at the port load OpenSTA used
        edge, cap, t = p["pins"]["in"]
        tab = lib.table(config.full_name(d.cell), d.pin, d.out, f"cell_{edge}")
        full = libtables.bilinear(tab, slew, cap, f"{lib.path}: driver cell_{edge}", extrapolate=True)
        if abs(t - full) > 1e-4 * abs(full) + 1e-6:
            raise CorrelationError(f"{where}: arrival at the port {t:.6g}, the driving cell's table "
                                   f"delay at slew {slew:g} and load {cap:g} is {full:.6g}: OpenSTA's "
                                   f"driving-cell convention is not the one assumed")
        out[(drv_edge, pd)] = arr
    return out


# ------------------------------------------------------------------ ngspice

def spice_lines(st: dict, drv_edge: str, ports: dict, vdd: float, t0: float, ramp: float) -> tuple[list, dict]:
    """Instance lines of one copy of the chain, and node -> expected (start, end) level."""
    tag = drv_edge[0]
    pre = config.full_name
    e = edges_along(st, drv_edge)
    lo, hi = (0.0, vdd) if drv_edge == "rise" else (vdd, 0.0)
    lines = [f"V{tag}_src {tag}_src 0 PWL(0 {lo!r} {t0!r} {lo!r} {t0 + ramp!r} {hi!r})"]
    expect = {f"{tag}_src": drv_edge}
    n = len(st["chain"])
    nets = [f"{tag}_in"] + [f"{tag}_n{k}" for k in range(1, n)] + [f"{tag}_out"]

    def inst(name, cell, conn):
        p = ports[cell]
        miss = [q for q in p if q not in conn]
        if miss or len(p) != len(conn):
            raise CorrelationError(f"{pre(cell)}: netlist ports {p}, the chain connects {sorted(conn)}")
        return f"X{tag}_{name} {' '.join(conn[q] for q in p)} {pre(cell)}"

    d = st["driver"]
    lines.append(inst("d", d.cell, {d.pin: f"{tag}_src", d.out: nets[0], **POWER_NETS}))
    expect[nets[0]] = e[1]
    for k, s in enumerate(st["chain"]):
        conn = {s.pin: nets[k], s.out: nets[k + 1], **POWER_NETS}
        for p, v in s.side_levels(e[k + 1]).items():
            lines.append(f"V{tag}_{s.inst}_{p} {tag}_{s.inst}_{p} 0 {v * vdd!r}")
            conn[p] = f"{tag}_{s.inst}_{p}"
        lines.append(inst(s.inst, s.cell, conn))
        expect[nets[k + 1]] = e[k + 2]
        if s.kind != "combinational":
            lines.append(f".ic v({nets[k + 1]})={s.start_level(e[k + 1]) * vdd!r}")
    for j in range(1, st["load_count"] + 1):
        lines.append(_load_inst(tag, j, st, nets[-1], ports))
    return lines, expect


def _load_inst(tag: str, j: int, st: dict, net: str, ports: dict) -> str:
    """A load cell: its load pin on the chain's output, its other signal pins on their own nets."""
    cell = st["load_cell"]
    conn = {}
    for q in ports[cell]:
        if q in POWER_NETS:
            conn[q] = POWER_NETS[q]
        elif q == st["load_pin"]:
            conn[q] = net
        else:
            conn[q] = f"{tag}_l{j}_{q}"
    if st["load_pin"] not in conn:
        raise CorrelationError(f"{config.full_name(cell)}: no pin {st['load_pin']} in its netlist")
    return f"X{tag}_l{j} {' '.join(conn[q] for q in ports[cell])} {config.full_name(cell)}"


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, str]]:
    """Every crossing of `level`, linearly interpolated, with its direction."""
    s = v - level
    out = []
    for i in np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]:
        f = s[i] / (s[i] - s[i + 1])
        out.append((float(t[i] + f * (t[i + 1] - t[i])), "rise" if s[i + 1] > s[i] else "fall"))
    return out


def measure(data: dict, node: str, edge: str, vdd: float) -> float:
    """The 50 % crossing time of `node`, which must start and end in its bands and cross once."""
    t, v = data["time"], data[node]
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if abs(v[0] - start) > BAND * vdd:
        raise CorrelationError(f"ngspice: node {node} starts at {v[0]:.4g} V, not within "
                               f"{BAND:.0%} of {start:g} V")
    if abs(v[-1] - end) > BAND * vdd:
        raise CorrelationError(f"ngspice: node {node} ends at {v[-1]:.4g} V, not within {BAND:.0%} "
                               f"of {end:g} V: the {edge} edge did not settle in the window")
    c = crossings(t, v, 0.5 * vdd)
    if len(c) != 1 or c[0][1] != edge:
        raise CorrelationError(f"ngspice: node {node} crosses 50 % {len(c)} times "
                               f"({[d for _, d in c]}), one {edge} expected")
    return c[0][0]


def run_spice(st: dict, corner: dict, slew_s: float, tstop_hint_s: float, netlists: dict,
              work: Path) -> dict:
    """ngspice arrivals from the driver input's 50 % point, in seconds:
    drv_edge -> {'in': t, 1: t, ...}."""
    vdd = float(corner["vdd_v"])
    ramp = slew_s / 0.8                      # the 10-90 % time is 0.8 of the full ramp
    t0 = ramp
    # the deck prints 6 digits: the run is judged against the value it was given
    tstop = float(f"{t0 + ramp + WINDOW_FACTOR * tstop_hint_s:.6g}")
    tmax = float(f"{tstop / STEPS_PER_WINDOW:.6g}")
    ports = {c: subckt_ports(p, config.full_name(c)) for c, p in netlists.items()}
    dirs, expect = [], {}
    for drv_edge in EDGES:
        lines, ex = spice_lines(st, drv_edge, ports, vdd, t0, ramp)
        dirs.append({"edge": drv_edge, "lines": lines})
        expect.update(ex)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    data_file = work / "chain.dat"
    if data_file.exists():
        data_file.unlink()
    nodes = list(expect)
    deck = render("correlation.sp.j2", title=f"timing correlation chain, corner {corner['name']}",
                  corner=corner["name"], section=corner["section"], temp_c=corner["temp_c"], vdd=vdd,
                  chain=" -> ".join(f"{s.cell}.{s.pin}" for s in st["chain"]),
                  driver=st["driver"].cell, slew_s=f"{slew_s:.6g}", ramp_s=f"{ramp:.6g}", t0=f"{t0:.6g}",
                  load_count=st["load_count"], load_cell=st["load_cell"], load_pin=st["load_pin"],
                  models=config.models_lib(), netlists=[str(Path(p).resolve()) for p in netlists.values()],
                  dirs=dirs, tstep=f"{tmax:.6g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}",
                  data=data_file.name, vectors=" ".join(f"v({n})" for n in nodes))
    (work / "correlation.sp").write_text(deck)
    exe = tools.which("ngspice")
    try:    # bounded by ngspice's bound (quorumcells.tools.BOUNDS): a failure by name
        cp = tools.run([exe, "-b", "correlation.sp"], cwd=work, log=work / "ngspice.log",
                       env={"OMP_NUM_THREADS": "1"}, tool="ngspice")
    except tools.ToolTimeout as e:
        raise CorrelationError(f"ngspice on {work / 'correlation.sp'}: {e}") from e
    text = (cp.stdout + "\n" + cp.stderr).replace(str(work.resolve()), "<run>")
    bad = [ln.strip() for ln in text.splitlines() if _FATAL.search(ln)]
    if bad or DONE not in text or cp.returncode != 0:
        raise CorrelationError(f"ngspice on {work / 'correlation.sp'}: rc {cp.returncode}; "
                               f"{bad[:3] or text[-300:]} (log {work / 'ngspice.log'})")
    if not data_file.is_file():
        raise CorrelationError(f"ngspice wrote no {data_file}")
    try:
        head = data_file.read_text().splitlines()[0].split()
        arr = np.loadtxt(data_file, skiprows=1, ndmin=2)
    except (ValueError, IndexError, OSError) as e:
        raise CorrelationError(f"{data_file}: not read: {e}") from e
    want_cols = ["time"] + [f"v({n})" for n in nodes]
    if head != want_cols or arr.shape[1] != len(want_cols) or arr.shape[0] < 100:
        raise CorrelationError(f"{data_file}: columns {head[:4]}..., {arr.shape[0]} rows; "
                               f"expected {want_cols[:4]}...")
    if abs(arr[-1, 0] - tstop) > 1e-6 * tstop:
        raise CorrelationError(f"ngspice stopped at {arr[-1, 0]:.6g} s, not {tstop:.6g} s")
    data = {"time": arr[:, 0]}
    data.update({n: arr[:, k + 1] for k, n in enumerate(nodes)})
    out = {"window_s": tstop, "tmax_s": tmax, "ramp_s": ramp}
    n = len(st["chain"])
    for drv_edge in EDGES:
        tag = drv_edge[0]
        nets = [f"{tag}_in"] + [f"{tag}_n{k}" for k in range(1, n)] + [f"{tag}_out"]
        t_src = measure(data, f"{tag}_src", drv_edge, vdd)
        arr_d = {"in": measure(data, nets[0], expect[nets[0]], vdd) - t_src}
        for k, s in enumerate(st["chain"]):
            arr_d[s.index] = measure(data, nets[k + 1], expect[nets[k + 1]], vdd) - t_src
        out[drv_edge] = arr_d
    return out


# ------------------------------------------------------------------ the judge

def judge(result: dict, max_error: float | None = None) -> list[str]:
    """The misses of a correlation result: every (driver edge, stage,
    analysis) must be present with finite figures, SPICE > 0, and
    |STA - SPICE| / SPICE <= max_error (default: the result's own)."""
    lim = float(result["max_error"] if max_error is None else max_error)
    unit = result.get("time_unit", "ns")
    misses = []
    got = {}
    for r in result.get("edges", []):
        got[(r["input_edge"], r["stage"])] = r
    for ie in EDGES:
        for k, cell in enumerate(result["chain"], 1):
            r = got.get((ie, k))
            where = f"input {ie}, stage {k} ({cell})"
            if r is None:
                misses.append(f"{where}: no figures")
                continue
            where = f"input {ie}, stage {k} ({r['cell']} {r['pin']} {r['out_edge']})"
            spice = r.get("spice")
            for pd in ANALYSES:
                sta = r.get(f"sta_{pd}")
                if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (spice, sta)) \
                        or not spice > 0:
                    misses.append(f"{where}, {pd} analysis: figures missing or not finite "
                                  f"(STA {sta!r}, SPICE {spice!r})")
                    continue
                err = (sta - spice) / spice
                if not abs(err) <= lim:
                    misses.append(f"{where}, {pd} analysis: STA {sta:.4f} {unit}, SPICE {spice:.4f} "
                                  f"{unit}, error {err * 100:+.2f} % (limit {lim * 100:g} %)")
    extra = set(got) - {(ie, k) for ie in EDGES for k in range(1, len(result["chain"]) + 1)}
    if extra:
        misses.append(f"figures of edges outside the chain: {sorted(extra)}")
    return misses


# ------------------------------------------------------------------ the run

def correlate(corner: str, lib_path: Path | None = None, pex_root: Path | None = None,
              work: Path | None = None) -> dict:
    """Run OpenSTA and ngspice on the chain at `corner`; return the result
    (figures in the Liberty's time unit, its misses and verdict)."""
    c = _corner(corner)
    st = settings()
    lib_path = Path(lib_path) if lib_path else liberty_path(corner)
    if not lib_path.is_file():
        raise CorrelationError(f"Liberty missing: {lib_path}")
    lib = libtables.read(lib_path)
    if lib.voltage is None or lib.temperature is None \
            or abs(lib.voltage - float(c["vdd_v"])) > 1e-9 or abs(lib.temperature - float(c["temp_c"])) > 1e-9:
        raise CorrelationError(f"{lib_path}: nom_voltage {lib.voltage}, nom_temperature "
                               f"{lib.temperature}; corner {corner} is {c['vdd_v']} V, {c['temp_c']} C")
    pex_root = Path(pex_root) if pex_root else config.build_dir() / "cells"
    cells = [st["driver"].cell] + [s.cell for s in st["chain"]] + [st["load_cell"]]
    netlists = {}
    for cell in cells:
        p = netlist_path(pex_root, cell)
        if not p.is_file():
            raise CorrelationError(f"extracted netlist missing: {p}")
        netlists[cell] = p
    work = Path(work) if work else config.build_dir() / "correlation" / corner
    slew = lib.smallest_index_1()
    sta = run_sta(lib, st, slew, work / "sta")
    unit = lib.time_unit_s
    last = st["chain"][-1].index
    hint = max(sta[(e, "max")][last] for e in EDGES) * unit
    spice = run_spice(st, c, slew * unit, hint, netlists, work / "spice")
    edges = []
    for ie in EDGES:
        e = edges_along(st, ie)
        for k, s in enumerate(st["chain"]):
            sp = spice[ie][s.index] / unit
            rec = {"input_edge": ie, "stage": s.index, "cell": s.cell, "pin": f"{s.inst}/{s.out}",
                   "in_pin": s.pin, "out_edge": e[k + 2],
                   "side_inputs": s.side_levels(e[k + 1]), "spice": sp}
            for pd in ANALYSES:
                rec[f"sta_{pd}"] = sta[(ie, pd)][s.index]
                rec[f"error_{pd}"] = (rec[f"sta_{pd}"] - sp) / sp
            edges.append(rec)
    result = {
        "corner": corner, "section": c["section"], "temp_c": c["temp_c"], "vdd_v": c["vdd_v"],
        "liberty": str(lib_path.resolve()), "netlists": {k: str(v.resolve()) for k, v in netlists.items()},
        "time_unit": {1e-9: "ns", 1e-12: "ps"}.get(unit, f"{unit:g} s"),
        "chain": [s.cell for s in st["chain"]],
        "chain_spec": [f"{s.cell}.{s.pin}" for s in st["chain"]],
        "driver": {"cell": st["driver"].cell, "input_transition": slew,
                   "zero_load_delay": sta["in_delay"],
                   "arrival_at_chain_input": {ie: {"spice": spice[ie]["in"] / unit,
                                                   **{f"sta_{pd}": sta[(ie, pd)]["in"] for pd in ANALYSES}}
                                              for ie in EDGES},
                   "judged": False},
        "output_load": {"cell": st["load_cell"], "pin": st["load_pin"], "count": st["load_count"]},
        "spice_run": {"window_s": spice["window_s"], "tmax_s": spice["tmax_s"], "ramp_s": spice["ramp_s"],
                      "deck": str((work / "spice" / "correlation.sp").resolve())},
        "sta_run": {"script": str((work / "sta" / "correlation.tcl").resolve())},
        "max_error": st["max_error"],
        "edges": edges,
    }
    result["misses"] = judge(result)
    result["verdict"] = "pass" if not result["misses"] else "fail"
    return result


def default_out(corner: str) -> Path:
    return config.build_dir() / "correlation" / f"{corner}.json"


def report_lines(result: dict) -> list[str]:
    u = result["time_unit"]
    out = [f"timing correlation {result['corner']}: {result['liberty']}",
           f"  driver {result['driver']['cell']} input transition {result['driver']['input_transition']:g} {u}; "
           f"limit {result['max_error'] * 100:g} %",
           f"  {'input':5} {'stage':24} {'SPICE':>11} {'STA max':>11} {'err':>7} {'STA min':>11} {'err':>7}"]
    for r in result["edges"]:
        out.append(f"  {r['input_edge']:5} {str(r['stage']) + ' ' + r['cell'] + ' ' + r['out_edge']:24} "
                   f"{r['spice']:11.4f} {r['sta_max']:11.4f} {r['error_max'] * 100:+6.2f}% "
                   f"{r['sta_min']:11.4f} {r['error_min'] * 100:+6.2f}%")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.views.correlation", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--lib", default=None, help="the Liberty (default build/lib/qc12t__<corner>.lib)")
    ap.add_argument("--pex-root", default=None, help="folder of <cell>/pex/ (default build/cells)")
    ap.add_argument("--out", default=None, help="the JSON (default build/correlation/<corner>.json)")
    a = ap.parse_args(argv)
    out = Path(a.out) if a.out else default_out(a.corner)
    try:
        res = correlate(a.corner, a.lib, a.pex_root, out.parent / a.corner)
    except (CorrelationError, ViewError, config.ConfigError, tools.ToolMissing) as e:
        write_whole(out, json.dumps({"corner": a.corner, "verdict": "error", "error": str(e)}, indent=1) + "\n")
        print(f"timing correlation {a.corner}: FAIL: {e}", file=sys.stderr)
        return 2
    write_whole(out, json.dumps(res, indent=1) + "\n")
    for ln in report_lines(res):
        print(ln)
    for m in res["misses"]:
        print(f"  MISS {m}")
    print(f"timing correlation {a.corner}: {'pass' if not res['misses'] else 'FAIL'} "
          f"({len(res['misses'])} miss(es) of {2 * len(res['edges'])}); wrote {out}")
    return 0 if not res["misses"] else 1


if __name__ == "__main__":
    sys.exit(main())
