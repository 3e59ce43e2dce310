"""Vmin of a static cell (quorumcells library specification, §5.1).

    python -m quorumcells.char.vmin <cell> [--corner C] [--netlist P] [--driver P] [--out D]
    python -m quorumcells.char.vmin --kit <kit_cell> [--corner C]

Bench: the extracted netlist of the cell; each input driven through the
library's inv_1 from an ideal source; each output loaded by four inv_1
inputs (FO4). The walk uses every arc of the cell's state graph; each step
is the driver's allowance (vmin.settle_s) + vmin.settle_s + vmin.hold_s
long: the settle time runs from the cell's input pin crossing 50 % of the
supply (judge.py gives the verdict), and the driver may take up to its
allowance to get it there before the step is undecided (which fails it).

Stepped: from vmin.start_v down by vmin.step_v, in one ngspice session;
Vmin is the last supply at which every arc passed before the first
failure (§5.1 item 4). The scan goes on past the first failure down to
judge.SCAN_FLOOR_V (0.10 V, issue 7 item 2), recording pass or fail and
the failing arc at each supply, and the result lists the supply windows:
the maximal intervals of the scan in which every arc passes (judge.scan,
judge.bands). Where nothing
has failed by 0.10 V it goes on down to the first failure (or one step
above 0 V); a first supply that fails ends it (Vmin undecided). At most
start_v / step_v supplies (180). Bisection: in a separate session, on the
same grid, between the stepped scan's first failing supply (which must
fail there too) and vmin.start_v (which must pass): the bracket in which
the scan saw one edge, so that a cell with more than one window is
bisected on the edge the rule names. The two must agree within
vmin.bisection_agreement_steps steps; a disagreement or a search that
cannot decide exits non-zero. Writes <cell run folder>/vmin/vmin.json
(vmin.<corner>.json for a corner other than vmin.target_corner); the
sessions' decks, logs and waveforms stay in vmin/<corner>/stepped/ and
vmin/<corner>/bisection/.
"""
from __future__ import annotations

import argparse
import ast
import math
import sys
import time
from pathlib import Path

from quorumcells import config, tools

from .. import stategraph as C
from . import common
from . import decks
from . import judge as J
from .ngspice import Session, SimError, processes_started

# The Vmin sessions' numerics. The verdict asks whether an output enters a 10 %
# band within 1 ms of its input pin's crossing, every crossing interpolated
# on straight lines between samples; it does not ask for a delay to 0.5 %.
# The sessions run at ngspice's own defaults, trapezoidal integration and
# reltol 1e-3 (the deck's .option line sets gear and reltol 1e-5 for the
# characteriser's tables; a `reset` reloads that line, so these are set
# after it), with a largest time step of hold_s / SAMPLES_PER_HOLD. That
# step bounds the spacing of the samples the crossings are interpolated
# between: on c2_vanberkel_1 at ss_n40C_0v50, 0.37 V, the slowest settle
# time came out 1.04491 ms at gear, reltol 1e-5 and 50 us; 1.04133 ms at
# trap, 1e-3, 50 us; 1.04776 ms at 100 us; 1.07687 ms at 200 us (a straight
# line across a slow tail lies late). /work/runs/h2/exp/margin.py, uncommitted
# tree of 2026-12-17. docs/benchmark.md gives the times and the Vmin of inv_1
# and c2_vanberkel_1 at the three Vmin corners under both numerics.
SAMPLES_PER_HOLD = 10
VMIN_OPTIONS = "reltol=1e-3 method=trap"


def driver_allowance_s(vp: dict) -> float:
    """How long each step allows the inv_1 driver to bring the cell's input
    pin across 50 % before the cell's own settle time starts: as long as
    the cell's settle time (vmin.settle_s). A driver slower than that makes
    the step undecided, which fails it by name."""
    return float(vp["settle_s"])


def step_time(vp: dict) -> float:
    """The walk's time unit: driver allowance + settle + hold."""
    return driver_allowance_s(vp) + float(vp["settle_s"]) + float(vp["hold_s"])


def vmin_params() -> dict:
    return config.spec()["vmin"]


def walk_steps(dut: decks.Dut, walk: list[C.Arc], tw: float) -> list[J.Step]:
    """The judged windows: the initial state, then each arc of the walk."""
    f = dut.func
    ins, outs = C.initial_state(f)
    order = "".join(f.inputs + f.outputs)
    steps = [J.Step(f"initial state {order} {''.join(map(str, ins + outs))}", 0.0, tw,
                    dict(zip(f.outputs, outs)))]
    for n, a in enumerate(walk):
        k = f.inputs.index(a.pin)
        steps.append(J.Step(a.name(f), (n + 1) * tw, (n + 2) * tw, dict(zip(f.outputs, a.dst[1])),
                            pin=a.pin, pin_level=int(a.dst[0][k])))
    return steps


class WalkBench:
    """The walk bench in one ngspice session (deck already sourced).

    The first run sets the time unit and the supply with alterparam + reset;
    later runs at the same time unit change only the supply, with `alter` on
    the two supply sources and on the ideal sources' PWL values (written by
    decks.walk_pwl, as in the deck, with numbers in place of the deck's
    parameters). A reset costs about 0.05 s, an alter about 0.01 s: 160
    supplies in a scan (/work/runs/h2/exp/alter.py, c2_vanberkel_1 at
    tt_025C_0v50: the same number of samples either way, values equal to
    rounding). Every run's supply nodes and ideal sources are read back and
    checked against the supply asked for."""

    def __init__(self, session: Session, dut: decks.Dut, walk: list[C.Arc]):
        self.s, self.dut, self.walk = session, dut, walk
        self.f = dut.func
        self._tw: float | None = None

    def vectors(self) -> list[str]:
        return (["time"] + [f"v(w_{p})" for p in self.f.inputs + self.f.outputs]
                + ["v(w_vpwr)", "v(w_vdrv)"] + [f"v(w_i{p})" for p in self.f.inputs]
                + ["i(vw_sup)"])

    def set_supply(self, vdd: float, tw: float) -> None:
        if self._tw != tw:
            self.s.alterparam(w_vdd=vdd, w_tw=tw)
            self._tw = tw
        else:
            self.s.cmd(f"alter vw_sup dc={vdd!r}")
            self.s.cmd(f"alter vw_drv dc={vdd!r}")
            for pin, pwl in decks.walk_pwl(self.dut, self.walk, repr(tw),
                                           repr(decks.WALK_EDGE_S), repr(vdd), inverted=True):
                values = " ".join(repr(pwl_number(x)) for x in pwl.split())
                self.s.cmd(f"alter @vw_{pin.lower()}[pwl] = [ {values} ]")
        self.s.cmd(f"option {VMIN_OPTIONS}")     # after a reset (it reloads .option)

    def check_sources(self, data: dict, vdd: float) -> None:
        """The supplies at vdd throughout, each ideal source between 0 and vdd
        and at vdd somewhere (every input starts low, its source high)."""
        tol = 1e-9 * max(vdd, 1.0)
        for v in ("v(w_vpwr)", "v(w_vdrv)"):
            if float(abs(data[v] - vdd).max()) > tol:
                raise self.s.fail(f"{v} not at the supply {vdd} V (from "
                                  f"{float(data[v].min()):.6g} to {float(data[v].max()):.6g} V)")
        for p in self.f.inputs:
            x = data[f"v(w_i{p})"]
            if float(x.min()) < -tol or abs(float(x.max()) - vdd) > tol:
                raise self.s.fail(f"ideal source of {p} from {float(x.min()):.6g} to "
                                  f"{float(x.max()):.6g} V, not 0 to {vdd} V")

    def run(self, vdd: float, tw: float, tmax: float, arc: str, name: str = "walk") -> dict:
        self.s.arc = arc
        self.set_supply(vdd, tw)
        tstop = (len(self.walk) + 1) * tw
        tstep = decks.WALK_EDGE_S
        data = self.s.tran(tstep, tstop, tmax, self.vectors(), name=name)
        self.check_sources(data, vdd)
        return data


def pwl_number(token: str) -> float:
    """A PWL entry of decks.walk_pwl written with numbers: a number, or
    {a*b} / {a*b+c} of numbers. Anything else raises ValueError."""
    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Mult)):
            a, b = ev(n.left), ev(n.right)
            return a + b if isinstance(n.op, ast.Add) else a * b
        raise ValueError(f"not a PWL number: {token!r}")
    text = token[1:-1] if token.startswith("{") and token.endswith("}") else token
    try:
        return ev(ast.parse(text, mode="eval"))
    except SyntaxError as e:
        raise ValueError(f"not a PWL number: {token!r}") from e


def judge_supply(bench: WalkBench, vdd: float, vp: dict) -> tuple[J.Verdict | None, dict]:
    """Run the walk at one supply; return the first failing step (None: all
    pass; a step whose verdict is undecided fails, Verdict.undecided) and
    the record of the slowest settling step."""
    tw = step_time(vp)
    tmax = float(vp["hold_s"]) / SAMPLES_PER_HOLD
    data = bench.run(vdd, tw, tmax, arc=f"walk at {vdd:.3f} V")
    waves = {p: data[f"v(w_{p})"] for p in bench.f.inputs + bench.f.outputs}
    steps = walk_steps(bench.dut, bench.walk, tw)
    band = vp["band"]
    try:
        verdicts = J.judge_walk(data["time"], waves, vdd, steps, float(vp["settle_s"]),
                                float(vp["hold_s"]), float(band["low_max_frac"]),
                                float(band["high_min_frac"]))
    except J.Undecided as e:
        raise bench.s.fail(f"verdict undecided at {vdd} V: {e}") from e
    slow = J.slowest(verdicts)
    rec = ({"slowest_settle_s": float(f"{slow.settle_s:.6g}"), "slowest_arc": slow.name}
           if slow else {})
    return J.first_failure(verdicts), rec


def open_walk(run_dir: Path, dut: decks.Dut, driver, corner: dict, log_name: str):
    walk = C.covering_walk(dut.func)
    deck = decks.render(run_dir, dut, driver, corner, ["walk"], walk, 0.0)
    s = Session(run_dir, dut.cell, corner["name"], log_name=log_name)
    return s, deck, walk


def stepped(run_dir: Path, dut: decks.Dut, driver, corner: dict, vp: dict) -> dict:
    step_v = float(vp["step_v"])
    start_k = int(round(float(vp["start_v"]) / step_v))
    floor_k = int(round(J.SCAN_FLOOR_V / step_v))
    record = []
    s, deck, walk = open_walk(run_dir / "stepped", dut, driver, corner, "ngspice.log")
    with s:
        s.source(deck)
        bench = WalkBench(s, dut, walk)

        def fails(k: int) -> str | None:
            v = J.supply(k, step_v)
            bad, slow = judge_supply(bench, v, vp)
            record.append({"vdd_v": v, "pass": bad is None,
                           **({"failed_arc": bad.name, "why": bad.why,
                               "undecided": bad.undecided} if bad else {}), **slow})
            return bad.name if bad else None
        points = J.scan(start_k, floor_k, step_v, fails)
    try:
        vmin_v, fail_v, arc = J.stepped_vmin(points)
    except J.Undecided as e:
        raise SimError(dut.cell, corner["name"], "(stepped scan)", str(e)) from e
    why = next(r["why"] for r in record if not r["pass"])
    return {"vmin_v": vmin_v, "first_fail_v": fail_v, "failed_arc": arc, "why": why,
            "floor_v": J.supply(floor_k, step_v), "runs": len(points), "max_runs": start_k,
            "windows": [{"lo_v": lo, "hi_v": hi} for lo, hi in J.windows(points, step_v)],
            "failing_windows": J.failing_windows(points, step_v),
            "points": record,
            "arcs": [st.name for st in walk_steps(dut, walk, 1.0)]}


def bisection(run_dir: Path, dut: decks.Dut, driver, corner: dict, vp: dict,
              fail_v: float) -> dict:
    """Bisection between fail_v (the stepped scan's first failing supply) and
    vmin.start_v; both ends are run in this session."""
    step_v = float(vp["step_v"])
    hi_k = int(round(float(vp["start_v"]) / step_v))
    lo_k = int(round(fail_v / step_v))
    max_iter = int(math.ceil(math.log2(hi_k - lo_k))) + 3
    s, deck, walk = open_walk(run_dir / "bisection", dut, driver, corner, "ngspice.log")
    tried = []
    with s:
        s.source(deck)
        bench = WalkBench(s, dut, walk)

        def passes(k: int) -> bool:
            bad, slow = judge_supply(bench, J.supply(k, step_v), vp)
            tried.append({"vdd_v": J.supply(k, step_v), "pass": bad is None,
                          **({"failed_arc": bad.name, "why": bad.why,
                              "undecided": bad.undecided} if bad else {}), **slow})
            return bad is None
        try:
            vk, lk, n = J.bisect(lo_k, hi_k, passes, max_iter)
        except J.Undecided as e:
            raise SimError(dut.cell, corner["name"], "(bisection)", str(e)) from e
    return {"vmin_v": J.supply(vk, step_v), "iterations": n, "lo_v": J.supply(lk, step_v),
            "hi_v": J.supply(vk, step_v), "points": tried}


def run(dut: decks.Dut, driver, corner_name: str, out_dir: Path,
        netlist_note: str) -> tuple[dict, bool]:
    """Stepped scan, then bisection, each in its own ngspice session; write
    the result; return it and whether the two agree."""
    vp = vmin_params()
    corner = config.corner(corner_name)
    t0 = time.time()
    n0 = processes_started()
    st = stepped(out_dir / corner_name, dut, driver, corner, vp)
    t1 = time.time()
    bi = bisection(out_dir / corner_name, dut, driver, corner, vp, st["first_fail_v"])
    t2 = time.time()
    apart, agree = J.agreement(st["vmin_v"], bi["vmin_v"], float(vp["step_v"]),
                               int(vp["bisection_agreement_steps"]))
    target = float(vp["target_v"])
    result = {
        "cell": dut.cell, "corner": corner_name, "netlist": netlist_note,
        "stepped": {k: st[k] for k in ("vmin_v", "first_fail_v", "failed_arc", "why",
                                       "floor_v", "runs", "max_runs", "windows",
                                       "failing_windows", "points")},
        "bisection": bi, "steps_apart": apart, "agree": agree,
        "target_v": target, "meets_target": st["vmin_v"] <= target + 1e-9,
        "arcs": st["arcs"],
        "bench": {"driver": "inv_1", "load": f"FO{vp['load']['fanout']} inv_1",
                  "settle_s": vp["settle_s"], "hold_s": vp["hold_s"],
                  "section": corner["section"], "temp_c": corner["temp_c"],
                  "step_s": step_time(vp), "driver_allowance_s": driver_allowance_s(vp),
                  "settle_from": f"input pin crossing {J.PIN_THRESHOLD_FRAC:.0%} of the supply",
                  "crossings": "interpolated between samples",
                  "max_step_s": float(vp["hold_s"]) / SAMPLES_PER_HOLD,
                  "options": VMIN_OPTIONS},
        "run": common.run_record({"ngspice_sessions": processes_started() - n0,
                                  "stepped_s": round(t1 - t0, 2),
                                  "bisection_s": round(t2 - t1, 2)}),
    }
    name = "vmin.json" if corner_name == vp["target_corner"] else f"vmin.{corner_name}.json"
    common.write_json(out_dir / name, result)
    return result, agree


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.vmin", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--kit", metavar="KIT_CELL", help="a kit cell of quorumcells.char.kit")
    ap.add_argument("--corner", default=None, help="default: vmin.target_corner")
    ap.add_argument("--netlist", type=Path, help="DUT netlist (default: the extracted one)")
    ap.add_argument("--driver", type=Path, help="inv_1 netlist (default: the extracted one)")
    ap.add_argument("--out", type=Path, help="output folder (default: the cell's vmin/)")
    a = ap.parse_args(argv)
    vp = vmin_params()
    if bool(a.cell) == bool(a.kit):
        ap.error("give a cell or --kit KIT_CELL")
    return _one(a, vp, a.corner or vp["target_corner"])


def _one(a, vp, corner) -> int:
    """One Vmin measurement (stepped and bisection) of a cell at a corner."""
    label = a.kit or a.cell
    try:
        if a.kit:
            from . import kit
            dut = kit.kit_dut(a.kit, corner, a.netlist)
            out = a.out or common.kit_dir(a.kit) / "vmin"
        else:
            dut = common.library_dut(a.cell, corner, a.netlist)
            out = a.out or common.cell_dir(a.cell) / "vmin"
        driver = common.driver_subckt(label, corner, a.driver)
        t0 = time.time()
        res, agree = run(dut, driver, corner, out, str(dut.sub.path))
    except (SimError, config.ConfigError, tools.ToolTimeout) as e:
        print(f"vmin: FAILED: {e}", file=sys.stderr)
        return 1
    st, bi = res["stepped"], res["bisection"]
    print(f"vmin {label} @ {corner}: stepped {st['vmin_v']:.2f} V (first fail "
          f"{st['first_fail_v']:.2f} V: {st['failed_arc']}: {st.get('why', '')}), "
          f"bisection {bi['vmin_v']:.2f} V "
          f"in {bi['iterations']} runs, {res['steps_apart']} step(s) apart, "
          f"target {res['target_v']:.2f} V {'met' if res['meets_target'] else 'NOT met'}; "
          f"{time.time() - t0:.1f} s, {res['run']['ngspice_sessions']} ngspice processes")
    if "windows" in st:      # a result of run() always has them (a test's stand-in may not)
        print(f"vmin {label} @ {corner}: every arc passes at "
              f"{J.window_text([(w['lo_v'], w['hi_v']) for w in st['windows']])} (scanned "
              f"{st['points'][-1]['vdd_v']:.2f}-{st['points'][0]['vdd_v']:.2f} V, "
              f"{st['runs']} supplies)"
              + "".join(f"; {J.failing_text(b)}" for b in st["failing_windows"]))
    if not agree:
        print(f"vmin: FAILED: {label} @ {corner}: "
              + J.agreement_verdict(st["vmin_v"], bi["vmin_v"], float(vp["step_v"]),
                                    int(vp["bisection_agreement_steps"])), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
