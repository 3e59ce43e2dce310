"""Vmin of a static cell (quorumcells library specification, §5.1).

    python -m quorumcells.char.vmin <cell> [--corner C] [--netlist P] [--driver P] [--out D]
    python -m quorumcells.char.vmin --kit <kit_cell> [--corner C]

Bench: the extracted netlist of the cell; each input driven through the
library's inv_1 from an ideal source; each output loaded by four inv_1
inputs (FO4). The walk uses every arc of the cell's state graph; each step
is vmin.settle_s + vmin.hold_s long (judge.py gives the verdict).

Stepped: from vmin.start_v down by vmin.step_v, in one ngspice session,
until one arc fails; Vmin is the last passing supply. Bisection: in a
separate session, on the same grid, between one step above 0 V (which
must fail) and vmin.start_v (which must pass). The two must agree within
vmin.bisection_agreement_steps steps; a disagreement or a search that
cannot decide exits non-zero. Writes <cell run folder>/vmin/vmin.json
(vmin.<corner>.json for a corner other than vmin.target_corner); the
sessions' decks, logs and waveforms stay in vmin/<corner>/stepped/ and
vmin/<corner>/bisection/.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

from quorumcells import config

from .. import stategraph as C
from . import common
from . import decks
from . import judge as J
from .ngspice import Session, SimError, processes_started

# Each hold gets at least this many samples: the transient's largest step is
# hold_s / SAMPLES_PER_HOLD; between edges the step is otherwise free.
SAMPLES_PER_HOLD = 20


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
        steps.append(J.Step(a.name(f), (n + 1) * tw, (n + 2) * tw, dict(zip(f.outputs, a.dst[1]))))
    return steps


class WalkBench:
    """The walk bench in one ngspice session (deck already sourced)."""

    def __init__(self, session: Session, dut: decks.Dut, walk: list[C.Arc]):
        self.s, self.dut, self.walk = session, dut, walk
        self.f = dut.func

    def vectors(self) -> list[str]:
        return (["time"] + [f"v(w_{p})" for p in self.f.inputs + self.f.outputs]
                + ["i(vw_sup)"])

    def run(self, vdd: float, tw: float, tmax: float, arc: str, name: str = "walk") -> dict:
        self.s.arc = arc
        self.s.alterparam(w_vdd=vdd, w_tw=tw)
        tstop = (len(self.walk) + 1) * tw
        tstep = decks.WALK_EDGE_S
        return self.s.tran(tstep, tstop, tmax, self.vectors(), name=name)


def judge_supply(bench: WalkBench, vdd: float, vp: dict) -> J.Verdict | None:
    """Run the walk at one supply; return the first failing step (None: all pass)."""
    tw = float(vp["settle_s"]) + float(vp["hold_s"])
    tmax = float(vp["hold_s"]) / SAMPLES_PER_HOLD
    data = bench.run(vdd, tw, tmax, arc=f"walk at {vdd:.3f} V")
    waves = {o: data[f"v(w_{o})"] for o in bench.f.outputs}
    steps = walk_steps(bench.dut, bench.walk, tw)
    band = vp["band"]
    try:
        verdicts = J.judge_walk(data["time"], waves, vdd, steps, float(vp["settle_s"]),
                                float(vp["hold_s"]), float(band["low_max_frac"]),
                                float(band["high_min_frac"]))
    except J.Undecided as e:
        raise bench.s.fail(f"verdict undecided at {vdd} V: {e}") from e
    return J.first_failure(verdicts)


def open_walk(run_dir: Path, dut: decks.Dut, driver, corner: dict, log_name: str):
    walk = C.covering_walk(dut.func)
    deck = decks.render(run_dir, dut, driver, corner, ["walk"], walk, 0.0)
    s = Session(run_dir, dut.cell, corner["name"], log_name=log_name)
    return s, deck, walk


def stepped(run_dir: Path, dut: decks.Dut, driver, corner: dict, vp: dict) -> dict:
    step_v = float(vp["step_v"])
    k = int(round(float(vp["start_v"]) / step_v))
    points: list[tuple[float, str | None]] = []
    record = []
    s, deck, walk = open_walk(run_dir / "stepped", dut, driver, corner, "ngspice.log")
    with s:
        s.source(deck)
        bench = WalkBench(s, dut, walk)
        while k >= 1:
            v = J.supply(k, step_v)
            bad = judge_supply(bench, v, vp)
            points.append((v, bad.name if bad else None))
            record.append({"vdd_v": v, "pass": bad is None,
                           **({"failed_arc": bad.name, "why": bad.why} if bad else {})})
            if bad is not None:
                break
            k -= 1
    try:
        vmin_v, fail_v, arc = J.stepped_vmin(points)
    except J.Undecided as e:
        raise SimError(dut.cell, corner["name"], "(stepped scan)", str(e)) from e
    return {"vmin_v": vmin_v, "first_fail_v": fail_v, "failed_arc": arc, "points": record,
            "arcs": [st.name for st in walk_steps(dut, walk, 1.0)]}


def bisection(run_dir: Path, dut: decks.Dut, driver, corner: dict, vp: dict) -> dict:
    step_v = float(vp["step_v"])
    hi_k = int(round(float(vp["start_v"]) / step_v))
    lo_k = 1
    max_iter = int(math.ceil(math.log2(hi_k - lo_k))) + 3
    s, deck, walk = open_walk(run_dir / "bisection", dut, driver, corner, "ngspice.log")
    tried = []
    with s:
        s.source(deck)
        bench = WalkBench(s, dut, walk)

        def passes(k: int) -> bool:
            bad = judge_supply(bench, J.supply(k, step_v), vp)
            tried.append({"vdd_v": J.supply(k, step_v), "pass": bad is None,
                          **({"failed_arc": bad.name} if bad else {})})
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
    bi = bisection(out_dir / corner_name, dut, driver, corner, vp)
    t2 = time.time()
    apart, agree = J.agreement(st["vmin_v"], bi["vmin_v"], float(vp["step_v"]),
                               int(vp["bisection_agreement_steps"]))
    target = float(vp["target_v"])
    result = {
        "cell": dut.cell, "corner": corner_name, "netlist": netlist_note,
        "stepped": {k: st[k] for k in ("vmin_v", "first_fail_v", "failed_arc", "points")},
        "bisection": bi, "steps_apart": apart, "agree": agree,
        "target_v": target, "meets_target": st["vmin_v"] <= target + 1e-9,
        "arcs": st["arcs"],
        "bench": {"driver": "inv_1", "load": f"FO{vp['load']['fanout']} inv_1",
                  "settle_s": vp["settle_s"], "hold_s": vp["hold_s"],
                  "section": corner["section"], "temp_c": corner["temp_c"],
                  "max_step_s": float(vp["hold_s"]) / SAMPLES_PER_HOLD},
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
    except SimError as e:
        print(f"vmin: FAILED: {e}", file=sys.stderr)
        return 1
    st, bi = res["stepped"], res["bisection"]
    print(f"vmin {label} @ {corner}: stepped {st['vmin_v']:.2f} V (first fail "
          f"{st['first_fail_v']:.2f} V: {st['failed_arc']}), bisection {bi['vmin_v']:.2f} V "
          f"in {bi['iterations']} runs, {res['steps_apart']} step(s) apart, "
          f"target {res['target_v']:.2f} V {'met' if res['meets_target'] else 'NOT met'}; "
          f"{time.time() - t0:.1f} s, {res['run']['ngspice_sessions']} ngspice processes")
    if not agree:
        print(f"vmin: FAILED: stepped and bisection {res['steps_apart']} steps apart "
              f"(allowed {vp['bisection_agreement_steps']})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
