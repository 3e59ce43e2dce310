"""The function gate (quorumcells library specification, §8 "Function").

    python -m quorumcells.char.function <cell> --corner K [--netlist P] [--driver P]
        [--verilog P] [--out D]
    python -m quorumcells.char.function <cell> --dc [--corner K] [--netlist P] [--out D]

Which test a cell gets is said by its card (cells/<cell>/cell.yaml,
quorumcells.cards): `functional: true` the function test, `dc_test: true` the
stated test of a cell without logic; --dc asks for the stated test whatever
the card says.

Function test, at a corner of `functional_corners`: ngspice on the cell's
extracted netlist with parasitic capacitance (build/cells/<cell>/pex/) on the
walk bench of §5.1 (quorumcells.char.decks: each input driven through the
library's inv_1 from an ideal source, each output loaded by four inv_1
inputs) at the corner's supply drives every arc of the cell's state graph
(quorumcells.stategraph.covering_walk of the family's next-state function).
Each step lasts the §5.1 step, STEP = the driver's allowance + vmin.settle_s
+ vmin.hold_s (3 ms with the spec's numbers), long enough to settle. The
output is read at the end of each step (the moment the next input edge
starts) and must be in its band (`vmin.band`: low at most 10 % of the
supply, high at least 90 %) and equal the value the library's Verilog model
gives at the end of the same step of the same sequence in Icarus Verilog
(iverilog -gspecify with the delays of the `verilog_delays` role whose
corner this is, typ otherwise; vvp), and the family's next-state function.
Hold test: a step whose output the state holds (its inputs alone do not set
it: for a C-element, the steps where the inputs disagree) must keep that
output in its band at every sample from the step's input edge to the step's
end, the stated hold time HOLD = STEP (3 ms, three times the §5.1 hold
`vmin.hold_s` of 1 ms, which it contains); the samples lie at most
vmin.hold_s / 10 apart.

Stated test of the tap cell: in its extraction with parasitic capacitance
(pex: ports the layout joins stay in the port list, joined by a resistor),
no device, VPWR joined to VPB, VGND joined to VNB, and VPWR not joined to
VGND; then an ngspice operating point at the corner's supply with VPWR at
the supply, VGND at 0 V, VPB tied to 0 V and VNB to the supply each through
1 GOhm: VPB must sit at the supply and VNB at 0 V (within DC_TOL_FRAC of the
supply).

Verdicts: build/cells/<cell>/function/function.<K>.json (function test),
build/cells/<cell>/function/dctest.json (stated test); decks, logs and
waveforms in build/cells/<cell>/function/<K>/ and .../dctest/. Exit status
0: pass; 1: the test ran and the cell failed (the verdict names cell,
corner, step, inputs, pin, the SPICE value in V and the model's value); 2:
the test cannot run (a netlist, the Verilog, a tool, a setting missing or
unreadable, a simulation that gives no result), naming what.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quorumcells import cards, config, tools

from .. import stategraph as C
from ..signoff import netlist as SN
from ..signoff.common import SignoffError
from . import common, decks
from . import netlist as CN
from . import vmin as V
from .ngspice import Session, SimError, processes_started

SAMPLES_PER_HOLD = V.SAMPLES_PER_HOLD      # the largest time step: vmin.hold_s / 10
DC_TOL_FRAC = 1e-3                        # a joined body pin within 0.1 % of its rail
# The verdict's volts are rounded to 10**-VOLT_DIGITS V (0.1 uV), and judged
# as rounded: the smallest step the verdict can see is 0.1 uV.
VOLT_DIGITS = 7
DC_PULL_OHM = 1e9                         # the pull of VPB and VNB away from their rails
VERILOG_BAD = re.compile(r"\b(error|warning|sorry)\b", re.IGNORECASE)
DONE = "QC_FUNCTION_DONE"
# the kinds of netlist elements that are not devices (parasitics and joins)
NOT_DEVICE = ("C", "R")


class CannotRun(RuntimeError):
    """The test cannot run: an input, a tool or a setting is missing or unreadable."""


_TIMEOUTS: tuple = tuple(x for x in (getattr(tools, "ToolTimeout", None),) if x)


# ------------------------------------------------------------ the numbers

@dataclass(frozen=True)
class Numbers:
    vdd: float
    low_max_frac: float
    high_min_frac: float
    step_s: float            # STEP
    hold_s: float            # HOLD (= STEP)
    max_step_s: float        # the transient's largest time step


def numbers(corner: dict) -> Numbers:
    vp = config.spec()["vmin"]
    band = vp["band"]
    tw = V.step_time(vp)
    return Numbers(vdd=float(corner["vdd_v"]), low_max_frac=float(band["low_max_frac"]),
                   high_min_frac=float(band["high_min_frac"]), step_s=tw, hold_s=tw,
                   max_step_s=float(vp["hold_s"]) / SAMPLES_PER_HOLD)


def functional_corners() -> list[str]:
    ks = config.spec().get("functional_corners")
    if not isinstance(ks, list) or not ks:
        raise CannotRun(f"spec functional_corners: a list of corners, not {ks!r}")
    return [str(k) for k in ks]


def model_role(corner: str) -> str:
    """The `verilog_delays` role (min, typ, max) whose corner this is; typ
    for a corner that is none of them."""
    vd = config.spec().get("verilog_delays") or {}
    for role in ("min", "typ", "max"):
        if vd.get(role) == corner:
            return role
    return "typ"


# --------------------------------------------------------------- the steps

@dataclass(frozen=True)
class Step:
    index: int               # 0: the initial state; k: the k-th arc of the walk
    name: str
    inputs: dict             # input -> 0/1 during the step
    expect: dict             # output -> 0/1 by the family's next-state function
    held: tuple              # outputs the state holds (the inputs alone do not set them)
    t_edge: float            # the step's ideal input edge starts (0 for the initial state)
    t_end: float             # the next edge starts: the output is read here


def held_outputs(f: C.Function, ins: tuple, outs: tuple) -> tuple[str, ...]:
    """Outputs whose value in state (ins, outs) is held by the state: the
    state with that output flipped is stable too."""
    stable = set(C.stable_states(f))
    held = []
    for k, o in enumerate(f.outputs):
        flipped = tuple(1 - v if j == k else v for j, v in enumerate(outs))
        if (tuple(ins), flipped) in stable:
            held.append(o)
    return tuple(held)


def steps_of(f: C.Function, walk: list[C.Arc], tw: float) -> list[Step]:
    """The initial state and each arc of the walk, with the walk bench's
    times (decks.walk_pwl: step k's edge at k * tw)."""
    ins, outs = C.initial_state(f)
    order = "".join(f.inputs + f.outputs)
    out = [Step(0, f"initial state {order} {''.join(map(str, ins + outs))}",
                dict(zip(f.inputs, ins)), dict(zip(f.outputs, outs)),
                held_outputs(f, ins, outs), 0.0, tw)]
    for n, a in enumerate(walk, 1):
        out.append(Step(n, a.name(f), dict(zip(f.inputs, a.dst[0])),
                        dict(zip(f.outputs, a.dst[1])), held_outputs(f, a.dst[0], a.dst[1]),
                        n * tw, (n + 1) * tw))
    return out


def inputs_text(step: Step) -> str:
    return " ".join(f"{p}={v}" for p, v in step.inputs.items())


# ------------------------------------------------------------- the verdict

def level(v: float, vdd: float, low_max_frac: float, high_min_frac: float) -> int | None:
    """0 in the low band (at most low_max_frac of the supply), 1 in the high
    band (at least high_min_frac), None in neither."""
    if v <= low_max_frac * vdd:
        return 0
    if v >= high_min_frac * vdd:
        return 1
    return None


def band_text(lvl: int, vdd: float, low_max_frac: float, high_min_frac: float) -> str:
    frac = high_min_frac if lvl else low_max_frac
    return (f"{'high' if lvl else 'low'} band ({'at least' if lvl else 'at most'} "
            f"{frac * 100:g} % of {vdd:.4g} V, {frac * vdd:.6g} V)")


def judge_end(cell: str, corner: str, step: Step, pin: str, spice_v: float, model: str,
              n: Numbers) -> str | None:
    """The end-of-step reading of one output: None when the SPICE value is in
    a band and that band's value is the model's and the family's; else the
    failure, naming cell, corner, step, inputs, pin, SPICE value and model."""
    want = step.expect[pin]
    got = level(spice_v, n.vdd, n.low_max_frac, n.high_min_frac)
    head = (f"{cell} @ {corner}: step {step.index} ({step.name}; inputs {inputs_text(step)}): "
            f"pin {pin}: SPICE {spice_v:.7g} V")
    if got is None:
        return (f"{head} at the end of the step, in neither band (low at most "
                f"{n.low_max_frac * n.vdd:.6g} V, high at least {n.high_min_frac * n.vdd:.6g} V); "
                f"model {model}")
    if model not in ("0", "1"):
        return f"{head} ({got}); model {model}: the model gives no logic value"
    if got != int(model):
        return f"{head} ({got}) against model {model}"
    if int(model) != want:
        return (f"{head} ({got}), model {model}; the family's next-state function gives {want}")
    return None


def judge_hold(cell: str, corner: str, step: Step, pin: str, t: np.ndarray, v: np.ndarray,
               n: Numbers) -> tuple[str | None, dict]:
    """A held output: every sample from the step's input edge to its end in
    the band of its held value. Returns (failure or None, record)."""
    want = step.expect[pin]
    sel = (t >= step.t_edge) & (t <= step.t_end)
    ts, vs = t[sel], np.round(v[sel], VOLT_DIGITS)
    if len(ts) < 2:
        raise CannotRun(f"{cell} @ {corner}: step {step.index}: {len(ts)} samples in its hold")
    gap = float(np.max(np.diff(ts)))
    if gap > n.max_step_s * (1 + 1e-6):
        raise CannotRun(f"{cell} @ {corner}: step {step.index}: samples {gap:g} s apart in "
                        f"its hold, more than {n.max_step_s:g} s")
    ok = (vs >= n.high_min_frac * n.vdd) if want else (vs <= n.low_max_frac * n.vdd)
    worst = float(vs.min() if want else vs.max())
    rec = {"held": want, "from_s": step.t_edge, "to_s": step.t_end, "samples": int(len(ts)),
           "worst_v": round(worst, 7)}
    bad = np.nonzero(~ok)[0]
    if not len(bad):
        return None, rec
    i = int(bad[0])
    rec["left_band_at_s"] = float(ts[i])
    return (f"{cell} @ {corner}: step {step.index} ({step.name}; inputs {inputs_text(step)}): "
            f"hold: pin {pin} held at {want} leaves its "
            f"{band_text(want, n.vdd, n.low_max_frac, n.high_min_frac)}: SPICE {vs[i]:.7g} V "
            f"{ts[i] - step.t_edge:.6g} s after the step's input edge (hold {n.hold_s:g} s; "
            f"worst {worst:.7g} V); model {want}"), rec


def judge(cell: str, corner: str, steps: list[Step], t: np.ndarray, waves: dict,
          model: dict, n: Numbers) -> tuple[list[dict], list[str]]:
    """Every step's record and the failures, in walk order. waves: output ->
    samples at t; model: step index -> {output: '0'/'1'/'x'/'z'}."""
    recs, fails = [], []
    for st in steps:
        if st.index not in model:
            raise CannotRun(f"{cell} @ {corner}: the model printed no value for step {st.index}")
        r = {"index": st.index, "name": st.name, "inputs": dict(st.inputs),
             "expect": dict(st.expect), "held": list(st.held), "outputs": {}, "ok": True}
        for pin in st.expect:
            if pin not in model[st.index]:
                raise CannotRun(f"{cell} @ {corner}: the model printed no {pin} for step "
                                f"{st.index}")
            v_end = round(float(np.interp(st.t_end, t, waves[pin])), VOLT_DIGITS)
            lv = level(v_end, n.vdd, n.low_max_frac, n.high_min_frac)
            o = {"spice_v": v_end, "spice": lv, "model": model[st.index][pin]}
            whys = []
            if pin in st.held and st.index > 0:
                hw, o["hold"] = judge_hold(cell, corner, st, pin, t, waves[pin], n)
                o["hold"]["ok"] = hw is None
                whys.append(hw)
            whys.append(judge_end(cell, corner, st, pin, v_end, model[st.index][pin], n))
            whys = [w for w in whys if w]
            if whys:
                r["ok"] = False
                o["why"] = whys
                fails += whys
            r["outputs"][pin] = o
        recs.append(r)
    return recs, fails


# --------------------------------------------------------------- the model

def default_verilog() -> Path:
    """The library's Verilog view as the build writes it."""
    return config.views_dir() / f"{config.template()['site']['name']}.v"


def testbench(cell: str, f: C.Function, steps: list[Step], tw_s: float) -> str:
    """Icarus testbench: the step sequence, each step tw_s long; prints each
    output at the end of each step, before the next input change."""
    tw_ns = tw_s * 1e9
    if abs(tw_ns - round(tw_ns)) > 1e-6 * tw_ns or round(tw_ns) < 1:
        raise CannotRun(f"step {tw_s!r} s is not a whole number of ns")
    tw_ns = int(round(tw_ns))
    name = config.full_name(cell)
    lines = ["`timescale 1ns / 1ps", "module qc_function_tb;"]
    lines += [f"  reg {p};" for p in f.inputs]
    lines += [f"  wire {p};" for p in f.outputs]
    conns = ", ".join(f".{p}({p})" for p in f.inputs + f.outputs)
    lines.append(f"  {name} dut ({conns});")
    lines.append("  initial begin")
    for st in steps:
        lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in st.inputs.items()))
        lines.append(f"    #{tw_ns};")
        fmt = " ".join(f"{o}=%b" for o in f.outputs)
        lines.append(f'    $display("QC_STEP {st.index} {fmt}", {", ".join(f.outputs)});')
    lines += [f'    $display("{DONE}");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def _tool_run(tool: str, args: list[str], workdir: Path, log: str):
    try:
        exe = tools.which(tool)
    except tools.ToolMissing as e:
        raise CannotRun(str(e)) from e
    try:
        cp = tools.run([exe] + args, cwd=workdir, log=workdir / log)
    except _TIMEOUTS as e:
        raise CannotRun(f"{tool}: {e}") from e
    except OSError as e:
        raise CannotRun(f"{tool} did not run: {e}") from e
    return cp, cp.stdout + "\n" + cp.stderr


def run_model(cell: str, f: C.Function, steps: list[Step], tw_s: float, verilog: Path,
              corner: str, workdir: Path) -> tuple[dict, dict]:
    """The model's outputs at the end of each step: {step index: {output:
    value}}, and the run's record. Any error or warning line, a missing
    step or a missing end marker: CannotRun."""
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise CannotRun(f"Verilog model missing: {verilog}")
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb.v"
    tb.write_text(testbench(cell, f, steps, tw_s))
    role = model_role(corner)
    t_flag = {"min": "-Tmin", "typ": "-Ttyp", "max": "-Tmax"}[role]
    vvp_file = workdir / "tb.vvp"
    if vvp_file.exists():
        vvp_file.unlink()
    cp, text = _tool_run("iverilog", ["-gspecify", t_flag, "-o", vvp_file.name, "-s",
                                      "qc_function_tb", str(verilog), tb.name], workdir,
                         "iverilog.log")
    bad = [ln.strip() for ln in text.splitlines() if VERILOG_BAD.search(ln)]
    if bad or cp.returncode != 0 or not vvp_file.is_file():
        raise CannotRun(f"iverilog on {verilog}: exit {cp.returncode}; "
                        f"{' | '.join(bad[:3]) or text.strip()[-300:]}")
    cp, text = _tool_run("vvp", ["-n", vvp_file.name], workdir, "vvp.log")
    bad = [ln.strip() for ln in text.splitlines() if VERILOG_BAD.search(ln)]
    if bad or cp.returncode != 0 or DONE not in text:
        raise CannotRun(f"vvp: exit {cp.returncode}; {' | '.join(bad[:3]) or text.strip()[-300:]}")
    got: dict[int, dict] = {}
    for ln in text.splitlines():
        if not ln.startswith("QC_STEP "):
            continue
        w = ln.split()
        try:
            k = int(w[1])
            vals = dict(x.split("=", 1) for x in w[2:])
        except (IndexError, ValueError):
            raise CannotRun(f"vvp: unparsed line {ln!r}") from None
        if k in got or set(vals) != set(f.outputs):
            raise CannotRun(f"vvp: step {k} printed twice or with outputs {sorted(vals)}")
        got[k] = {o: v.lower() for o, v in vals.items()}
    if sorted(got) != [s.index for s in steps]:
        raise CannotRun(f"vvp printed steps {sorted(got)}, {len(steps)} asked")
    return got, {"verilog": str(verilog), "delays": f"{role} ({t_flag}, -gspecify)",
                 "testbench": str(tb)}


# --------------------------------------------------------------- the SPICE

def run_spice(dut: decks.Dut, driver, corner: dict, walk: list[C.Arc], n: Numbers,
              run_dir: Path) -> dict:
    """The walk bench at the corner's supply, one ngspice session (one thread)."""
    deck = decks.render(run_dir, dut, driver, corner, ["walk"], walk, 0.0)
    with Session(run_dir, dut.cell, corner["name"], log_name="ngspice.log") as s:
        s.source(deck)
        bench = V.WalkBench(s, dut, walk)
        data = bench.run(n.vdd, n.step_s, n.max_step_s, arc=f"function walk at {n.vdd:g} V",
                         name="function")
    return data


def function_test(cell: str, corner_name: str, netlist: Path | None, driver_path: Path | None,
                  verilog: Path | None, out: Path) -> dict:
    """Run the function test; return its verdict (pass or fail). CannotRun
    or SimError when it cannot run."""
    if corner_name not in functional_corners():
        raise CannotRun(f"{corner_name} is not one of the spec's functional_corners "
                        f"({', '.join(functional_corners())})")
    try:
        corner = config.corner(corner_name)
    except config.ConfigError as e:
        raise CannotRun(str(e)) from e
    for tool in ("ngspice", "iverilog", "vvp"):
        try:
            tools.which(tool)
        except tools.ToolMissing as e:
            raise CannotRun(str(e)) from e
    n = numbers(corner)
    dut = common.library_dut(cell, corner_name, netlist)
    driver = common.driver_subckt(cell, corner_name, driver_path)
    f = dut.func
    if not f.inputs or not f.outputs:
        raise CannotRun(f"{cell}: family {f.name} has no logic to test (a stated test: --dc)")
    walk = C.covering_walk(f)
    steps = steps_of(f, walk, n.step_s)
    run_dir = out / corner_name
    t0 = time.time()
    model, mrec = run_model(cell, f, steps, n.step_s, Path(verilog or default_verilog()),
                            corner_name, run_dir / "verilog")
    t1 = time.time()
    n0 = processes_started()
    data = run_spice(dut, driver, corner, walk, n, run_dir)
    t2 = time.time()
    waves = {o: data[f"v(w_{o})"] for o in f.outputs}
    recs, fails = judge(cell, corner_name, steps, data["time"], waves, model, n)
    held = [r["index"] for r in recs if r["held"] and r["index"] > 0]
    held_failed = [r["index"] for r in recs
                   if any(not o.get("hold", {}).get("ok", True) for o in r["outputs"].values())]
    v = {"cell": cell, "corner": corner_name, "test": "function",
         "vdd_v": n.vdd, "netlist": str(dut.sub.path), "driver": str(driver.path),
         "model": mrec,
         "bench": {"walk": "stategraph.covering_walk", "driver": "inv_1",
                   "load": f"FO{config.spec()['vmin']['load']['fanout']} inv_1",
                   "section": corner["section"], "temp_c": corner["temp_c"],
                   "step_s": n.step_s, "read": "each output at the end of its step",
                   "max_step_s": n.max_step_s, "options": V.VMIN_OPTIONS},
         "band": {"low_max_v": n.low_max_frac * n.vdd, "high_min_v": n.high_min_frac * n.vdd},
         "hold": {"hold_s": n.hold_s, "steps": held, "failed_steps": held_failed,
                  "rule": "a held output in its band at every sample from the step's input "
                          "edge to its end"},
         "steps": recs, "failures": fails, "pass": not fails,
         "run": common.run_record({"ngspice_sessions": processes_started() - n0,
                                   "model_s": round(t1 - t0, 2), "spice_s": round(t2 - t1, 2)})}
    v["summary"] = (fails[0] + (f" (and {len(fails) - 1} more)" if len(fails) > 1 else "")
                    if fails else
                    f"{len(steps)} steps ({len(held)} held) equal the model at {n.vdd:g} V, "
                    f"each output in its band")
    common.check_finite(v, "verdict", cell, corner_name)
    return v


# ------------------------------------------------------ the stated DC test

def dc_structure(sc: SN.Subckt, cell: str) -> tuple[list[str], list[list[str]], list[str]]:
    """(failures, nets joined by the netlist's resistors, devices) of an
    extracted cell without logic."""
    naming = config.spec()["naming"]
    pw, gnd = naming["power_pins"]
    pb, nb = naming["body_pins"]
    fails = []
    for p in (pw, gnd, pb, nb):
        if p not in sc.ports:
            fails.append(f"{cell}: port {p} missing from the extraction (ports: "
                         f"{' '.join(sc.ports)})")
    devices = [e for e in sc.elements if e[:1].upper() not in NOT_DEVICE]
    for e in devices:
        fails.append(f"{cell}: device {e.split()[0]} found: {e if len(e) <= 120 else e[:117] + '...'}")
    pairs = []
    for e in sc.elements:
        w = e.split()
        if w[0][:1].upper() == "R":
            if len(w) < 4:
                raise CannotRun(f"unreadable resistor line {e!r}")
            pairs.append((w[1], w[2]))
    groups = SN.join_nets(sc.ports, pairs)
    net_of = {n: i for i, g in enumerate(groups) for n in g}
    nets = sorted(sorted(g) for g in groups)
    for a, b in ((pb, pw), (nb, gnd)):
        if a in sc.ports and b in sc.ports and net_of[a] != net_of[b]:
            fails.append(f"{cell}: {a} not joined to {b} in the extraction")
    if pw in sc.ports and gnd in sc.ports and net_of[pw] == net_of[gnd]:
        fails.append(f"{cell}: {pw} joined to {gnd} in the extraction (a short)")
    return fails, nets, devices


def dc_test(cell: str, corner_name: str, netlist: Path | None, out: Path) -> dict:
    try:
        corner = config.corner(corner_name)
    except config.ConfigError as e:
        raise CannotRun(str(e)) from e
    try:
        tools.which("ngspice")
    except tools.ToolMissing as e:
        raise CannotRun(str(e)) from e
    path = Path(netlist) if netlist else common.pex_netlist(cell)
    top = config.full_name(cell)
    if not path.is_file():
        raise CannotRun(f"extracted netlist missing: {path}")
    try:
        sc = SN.read_subckt(path, top)
    except SignoffError as e:
        raise CannotRun(f"extracted netlist unreadable: {e}") from e
    for e in sc.elements:
        w = e.split()
        if w[0][:1].upper() in NOT_DEVICE:
            if len(w) < 4:
                raise CannotRun(f"{path}: unreadable element line {e!r}")
            try:
                CN.spice_value(w[3])
            except ValueError:
                raise CannotRun(f"{path}: unreadable value in {e!r}") from None
    fails, nets, devices = dc_structure(sc, cell)
    vdd = float(corner["vdd_v"])
    naming = config.spec()["naming"]
    pw, gnd = naming["power_pins"]
    pb, nb = naming["body_pins"]
    op: dict = {}
    run_dir = out / "dctest"
    if devices or any("missing from the extraction" in x for x in fails):
        op = {"run": False, "why": "not run: the extraction already fails the test "
                                   "(a device, or a port missing)"}
    else:
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / "dc.cir"
        deck.write_text("\n".join([
            f"* {top}: stated DC test (quorumcells.char.function), {corner_name}",
            f".temp {corner['temp_c']}",
            f".include {path.resolve()}",
            f"Vqc_pwr qc_{pw.lower()} 0 {vdd!r}",
            f"Vqc_gnd qc_{gnd.lower()} 0 0",
            f"Vqc_hi qc_hi 0 {vdd!r}",
            f"Rqc_pb qc_{pb.lower()} 0 {DC_PULL_OHM:g}",
            f"Rqc_nb qc_{nb.lower()} qc_hi {DC_PULL_OHM:g}",
            f"Xqc_dut {' '.join('qc_' + p.lower() for p in sc.ports)} {top}",
            ".end", ""]))
        vec = [f"v(qc_{p.lower()})" for p in (pw, gnd, pb, nb)]
        with Session(run_dir, cell, corner_name, log_name="ngspice.log") as s:
            s.arc = "(stated DC test)"
            s.source(deck)
            data = s.op(vec, name="dc")
        volts = {p: float(np.asarray(data[x]).reshape(-1)[0]) for p, x in zip((pw, gnd, pb, nb), vec)}
        op = {"run": True, "volts": {k: round(x, 9) for k, x in volts.items()},
              "pulls": f"{pb} to 0 V and {nb} to {vdd:g} V through {DC_PULL_OHM:g} ohm"}
        tol = DC_TOL_FRAC * vdd
        if abs(volts[pb] - vdd) > tol:
            fails.append(f"{cell}: {pb} not joined to {pw}: v({pb}) = {volts[pb]:.6g} V with "
                         f"{pw} at {vdd:g} V ({pb} pulled to 0 V through {DC_PULL_OHM:g} ohm)")
        if abs(volts[nb]) > tol:
            fails.append(f"{cell}: {nb} not joined to {gnd}: v({nb}) = {volts[nb]:.6g} V with "
                         f"{gnd} at 0 V ({nb} pulled to {vdd:g} V through {DC_PULL_OHM:g} ohm)")
    v = {"cell": cell, "corner": corner_name, "test": "dc", "vdd_v": vdd,
         "netlist": str(path.resolve()), "ports": sc.ports, "devices": devices, "nets": nets,
         "op": op, "failures": fails, "pass": not fails,
         "rule": f"no device; {pw} joined to {pb} and {gnd} to {nb}; {pw} not joined to {gnd}"}
    v["summary"] = ("; ".join(fails) if fails else
                    f"no device; {pb} at {pw} and {nb} at {gnd} in the extraction and at DC")
    return v


# --------------------------------------------------------------------- CLI

def _write(path: Path, v: dict) -> None:
    common.write_json(path, v)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.function", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--corner", default=None,
                    help="a corner of functional_corners (default: the first of them)")
    ap.add_argument("--dc", action="store_true", help="the stated test of a cell without logic")
    ap.add_argument("--netlist", type=Path, help="the cell's netlist (default: its pex netlist)")
    ap.add_argument("--driver", type=Path, help="inv_1 netlist (default: the extracted one)")
    ap.add_argument("--verilog", type=Path, help="the Verilog model (default: the built view)")
    ap.add_argument("--out", type=Path, help="output folder (default: the cell's function/)")
    a = ap.parse_args(argv)
    cell = a.cell
    out = Path(a.out) if a.out else common.cell_dir(cell) / "function"
    t0 = time.time()
    dc = a.dc
    try:
        corner = a.corner or functional_corners()[0]
    except CannotRun as e:
        print(f"function: CANNOT RUN: {e}", file=sys.stderr)
        return 2
    try:
        card = cards.read(cell)
        if not dc and not card.functional:
            if not card.dc_test:
                raise CannotRun(f"{cell}: its card asks for neither test (functional: false, "
                                f"dc_test: false)")
            dc = True
    except (config.ConfigError, CannotRun) as e:
        vpath = out / ("dctest.json" if dc else f"function.{corner}.json")
        _write(vpath, {"cell": cell, "corner": corner, "pass": False, "status": "cannot run",
                       "error": str(e), "run": common.run_record()})
        print(f"function {cell}: CANNOT RUN: {e} -> {vpath}", file=sys.stderr)
        return 2
    vpath = out / ("dctest.json" if dc else f"function.{corner}.json")
    try:
        if dc:
            v = dc_test(cell, corner, a.netlist, out)
        else:
            v = function_test(cell, corner, a.netlist, a.driver, a.verilog, out)
    except Exception as e:       # a crash cannot run the test either: never a pass, never a 1
        known = isinstance(e, (CannotRun, SimError, config.ConfigError))
        err = f"{'' if known else 'crash: '}{type(e).__name__}: {e}"
        _write(vpath, {"cell": cell, "corner": corner, "test": "dc" if dc else "function",
                       "pass": False, "status": "cannot run", "error": err,
                       **({} if known else {"traceback": traceback.format_exc(limit=6)}),
                       "run": common.run_record()})
        print(f"function {cell} @ {corner}: CANNOT RUN: {err} -> {vpath}", file=sys.stderr)
        return 2
    v["status"] = "pass" if v["pass"] else "fail"
    v.setdefault("run", common.run_record())
    v["run"]["seconds"] = round(time.time() - t0, 2)
    _write(vpath, v)
    what = "stated DC test" if dc else "function"
    print(f"{what} {cell} @ {corner}: {'PASS' if v['pass'] else 'FAIL'}: {v['summary']} -> {vpath}")
    return 0 if v["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
