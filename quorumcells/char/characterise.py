"""Characterisation of a cell at one corner: Liberty tables and datasheet.

    python -m quorumcells.char.characterise <cell> --corner tt_025C_0v50
        [--netlist P] [--driver P] [--pins P] [--edge F] [--out P]

One or two ngspice sessions per cell and corner (the datasheet bench in a
session of its own when it is large, DS_OWN_SESSION_ABOVE), each on a deck
of decks/bench.cir.j2 with the cell's extracted netlist:
- the arcs bench: K copies of the cell (K: the graph arcs of the cell's
  timing arcs, one per output edge), each with its own supply, a PWL source
  per input and an ideal capacitor per output. Every measured edge has its
  own copy, started in its static source state from the operating point
  (.ic holding the outputs at their levels in that state, a held output
  among them; side inputs at their DC levels, so they have settled without
  limit before the edge); the copies of one table point run side by side in
  one transient, their edges at the same time. Input edges have the
  library's own shape (quorumcells.char.edges: an inv_1 FO4 edge at the
  corner, from build/cells/inv_1/edge/<corner>.json); index_1 is their
  10-90 % time. At each of the 7x7 (input transition, load) points: delay at
  the yaml's delay threshold, transition between its slew thresholds,
  internal energy per output edge. At the table's middle point every arc of
  the state graph (stategraph.arcs) has a copy, K at a time: input
  capacitance per arc and the energy of the input edges that move no
  output. Leakage: each static state on one powered copy, at gmin 1e-18 S.
- the datasheet bench (§5.1: inv_1 drivers fed edges of the library's
  shape, a quarter of the corner's inv_1 FO4 edge, FO4 inv_1 load): one
  copy, set to each output-switching arc of the state graph in turn, started
  in the arc's source state from the operating point; the datasheet's delay
  and energy per transition are the means over those arcs.
Each transient's window is long enough to settle: every output ends within
SETTLE_FRAC of the supply from its level in the arc's final state (the
operating point of that state at the transients' gmin: the rail itself
where the cell reaches it, and at ff_125C_0v50, where leakage holds a low
output about 1.2 mV above 0 V, the level it rests at), and the output and
input edges end in the window's first half; a window is predicted from the
points already run and doubled, at most MAX_DOUBLINGS times, when it falls
short.
Writes <out>/<corner>.json (the shared characterisation format, with
`edge`, `table_window_s`, the leakage's `levels_v` and `held`, the
datasheet's `source_10_90_s` and the run's `transients` and `ngspice_cpu_s`
added) and keeps the sessions' decks, logs and waveforms in <out>/<corner>/
and (a datasheet bench of its own) <out>/<corner>/ds/.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from quorumcells import config, tools

from .. import stategraph as C
from . import common
from . import decks
from . import edges as E
from . import measure as M
from .ngspice import (GMIN_LEAK, GMIN_TRAN, Session, SimError, alter_line, processes_started,
                      transients_run)

# Table indices per Liberty corner (quorumcells library specification, §4,
# §6). index_2 (output load): 1 fF, below the least input capacitance met at
# every Liberty corner (inv_1's A: 1.78 fF at tt_025C_0v50, 1.67 fF at
# ss_n40C_0v50, 2.06 fF at ff_125C_0v50, 2.27 fF at tt_025C_1v80), to 64 fF
# (some 30 inv_1 inputs, or a long route), doubling; the datasheet's FO4
# inv_1 load lies inside.
# index_1 (input transition, the 10-90 % time of the library's edge shape):
# chosen per corner so that every output transition of the tables (the
# rise_transition and fall_transition entries of inv_1 and c2_vanberkel_1
# over the 7x7 points) lies inside [first, last] with room of 10 % or more at
# each end. The extremes are inv_1's Y at the least input transition and
# 1 fF, and at the greatest and 64 fF. Runs that gave the choice:
# `python -m quorumcells.char.characterise <cell> --corner K --edge <edge
# file> --out /work/runs/h1/r2/<cell>` (tree of commit 9b15220 with this
# characteriser uncommitted, 2026-12-17):
#   corner        indices tried     transitions met
#   tt_025C_0v50  20 ns .. 1.5 us   28.4 ns .. 1.231 us
#   ss_n40C_0v50  2 us .. 150 us    2.81 us .. 131 us
#   ff_125C_0v50  0.8 ns .. 60 ns   0.613 ns .. 50.9 ns (0.514 ns with 0.4 ns first)
#   tt_025C_1v80  20 ps .. 1.5 ns   20.0 ps .. 1.068 ns (19.0 ps with 10 ps first)
# The first index then lies about a quarter below those first choices: the
# timing correlation (§4) drives its chain from an inv_1 fed an ideal ramp
# of the smallest index, which OpenSTA takes as an edge of the library's
# shape; with the smallest index a fifth to a tenth of that driver's delay
# the two edges give the driver the same delay within 1 to 7 %, against 6 to
# 19 % with the first choices (`python -m quorumcells.views.correlation
# --corner K --lib ...` on Liberty files of both choices, uncommitted tree of
# 2026-12-17, /work/runs/lead/capfix and /work/runs/lead/idx).
_LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 1.6e-14, 3.2e-14, 6.4e-14]
INDEX_1_S = {
    "tt_025C_0v50": [5e-9, 4e-8, 8e-8, 1.7e-7, 3.5e-7, 7e-7, 1.5e-6],
    "ss_n40C_0v50": [5e-7, 4e-6, 8e-6, 1.7e-5, 3.5e-5, 7e-5, 1.5e-4],
    "ff_125C_0v50": [1e-10, 9e-10, 2e-9, 4.5e-9, 1e-8, 2.5e-8, 6e-8],
    "tt_025C_1v80": [2.5e-12, 2.5e-11, 5e-11, 1.2e-10, 2.7e-10, 6e-10, 1.4e-9],
}
INDEX_2_F = {k: _LOADS for k in INDEX_1_S}
# A window is settled when every output ends within this fraction of the
# supply from its level in the final state; an unsettled run doubles its
# window, at most MAX_DOUBLINGS times, then fails. The leakage's operating
# points must rest within STATE_FRAC of the supply from the rails.
SETTLE_FRAC = 1e-3
STATE_FRAC = 0.01
MAX_DOUBLINGS = 12
# The leakage's operating point at gmin 1e-18 S: at ss_n40C_0v50 it did not
# converge for c2_vanberkel_1 with four copies of the cell powered (Newton
# iteration, gmin and source stepping all failed, at 100 and 1000 iterations
# a step; ngspice's last resort, its transient op, "finished successfully"
# at 1.6 pA against the converged 0.53 fA), but it did with one copy powered
# and the others at 0 V: 0.528 fA in state A=B=Q=0, the same as a lone
# c2_vanberkel_1 and as a straight line through the currents at gmin 3e-16
# and 1e-16 S taken to 0 (0.52 fA). gmin stepping flipped the outputs a
# C-element holds, so those are held at their rails in that operating point
# (runs of 2026-12-17 on the deck of /work/runs/h1/r1/c2_vanberkel_1/
# ss_n40C_0v50).
# A window is WINDOW_FACTOR times the time the point's edges need (from the
# edge's start until every output has settled and every edge has ended),
# predicted from the points already run; the edge starts T0_FRAC of the
# window after the operating point; the transient's largest step is the
# window over STEPS_PER_WINDOW.
WINDOW_FACTOR = 3.0
T0_FRAC = 0.02
STEPS_PER_WINDOW = 40
# The datasheet bench's sources (before the inv_1 drivers) make edges of the
# library's shape whose 10-90 % time is DS_SOURCE_FRAC of the corner's inv_1
# FO4 edge of that direction (the edge file's): fast against the driver's
# own response. Runs of c2_vanberkel_1 (/work/runs/h1/exp4.py, 2026-12-17):
# linear ramps of 10, 29 and 35 ps stopped ngspice with "timestep too small"
# at the ramp's end at tt_025C_1v80; the library's shape at a tenth and at a
# quarter of the FO4 edge ran, with datasheet delays 0.007 % (tt_025C_1v80)
# and 0.02 % (tt_025C_0v50) and energies 0.07 % and 0.04 % apart; at the
# whole FO4 edge the delays came out 1.3-1.9 % longer.
DS_SOURCE_FRAC = 0.25
# The datasheet bench has a session of its own when it holds more than
# DS_OWN_SESSION_ABOVE transistors; else it stands beside the arcs bench in
# one deck. Beside it, its copy is computed at every time step of every
# table point, some 0.27 s per transistor over the 49 points at
# tt_025C_0v50; a session of its own costs a model load (4.7-7 s). Runs of
# 2026-12-17 (/work/runs/h1/ab.py and the timing runs, a shared machine):
# c2_vanberkel_1 (24 transistors) at tt_025C_0v50, one session against two,
# after each other twice: 42.1 s and 39.7 s against 32.8 s and 34.8 s;
# inv_1 (12): 9.8 s in one session, 14.9-17.0 s in two.
DS_OWN_SESSION_ABOVE = 18
# First guess of the time a point needs, in units of the corner's inv_1 FO4
# edge (the edge file's larger 10-90 % time), beyond its own input edge.
FIRST_NEED_EDGES = 10.0


def indices(corner: str) -> tuple[list[float], list[float]]:
    if corner not in INDEX_1_S:
        raise KeyError(f"no table indices chosen for corner {corner} (chosen for "
                       f"{', '.join(INDEX_1_S)})")
    return INDEX_1_S[corner], INDEX_2_F[corner]


def graph_arcs_of_tables(f: C.Function) -> list[C.Arc]:
    """The graph arcs the timing tables measure (each timing arc's rising
    and falling output edge), each once, in timing-arc order."""
    out: list[C.Arc] = []
    for ta in C.timing_arcs(f):
        for a in (ta.rise, ta.fall):
            if a not in out:
                out.append(a)
    return out


def state_name(f: C.Function, st: C.State) -> str:
    return "".join(f.inputs + f.outputs) + " " + "".join(map(str, st[0] + st[1]))


class Characteriser:
    def __init__(self, s: Session, dut: decks.Dut, corner: dict, k: int, edge: E.Edge,
                 ds: bool = True):
        """k: copies on the arcs bench in the session's deck (0: none); ds:
        the deck holds the datasheet bench."""
        self.s, self.dut, self.corner, self.k, self.edge = s, dut, corner, k, edge
        self.ds = ds
        self.f = dut.func
        self.vdd = float(corner["vdd_v"])
        lib = config.spec()["liberty"]
        lo, hi = lib["slew_threshold_frac"]
        self.thr = (float(lib["delay_threshold_frac"]), float(lo), float(hi))
        self.slew_span = float(hi) - float(lo)
        benches = [f"t{j}" for j in range(k)] + (["d"] if ds else [])
        self.ic = {decks.ic_param(p, o): 0.0 for p in benches
                   for o in self.f.outputs}      # the deck's .ic/.nodeset parameters now
        # the time scale of the first guesses: the corner's inv_1 FO4 edge
        self.edge_10_90 = edge.t10_90
        self.level: dict[C.State, dict[str, float]] = {}   # output levels per static state
        self.want: dict = {}                  # element -> value wanted in the circuit
        self.cur: dict = self.defaults()      # element -> value now in the circuit
        self.rest: list[C.State] = []

    def fail(self, arc: str, what: str) -> SimError:
        return SimError(self.dut.cell, self.corner["name"], arc, what)

    # -- setting the benches up ------------------------------------------------
    def _lvl(self, x: int) -> float:
        return self.vdd if x else 0.0

    def defaults(self) -> dict:
        """Every altered element's value as the deck sets it (after a reset)."""
        f, vdd = self.f, self.vdd
        d = {"vd_sup": vdd, "vd_drv": vdd} if self.ds else {}
        for pin in f.inputs if self.ds else []:
            d[f"vd_{pin}"] = self.static(0.0)
        for k in range(self.k):
            d[f"vt{k}_sup"] = vdd
            for pin in f.inputs:
                d[f"vt{k}_{pin}"] = self.static(0.0)
            for o in f.outputs:
                d[f"ct{k}_{o}"] = 1e-15
                d[f"rt{k}_{o}h"] = decks.R_OPEN
                d[f"vt{k}_{o}h"] = 0.0
        return d

    def configure(self, states: dict[str, C.State], values: dict) -> None:
        """Set benches up: states: bench prefix (t0.., d) -> the state its
        outputs start in (the deck's .ic/.nodeset parameters); values:
        element -> value (a PWL source: its points; a DC source, capacitor
        or resistor: its value). What is not named keeps what was set
        before. A change of state is an alterparam + reset, which puts every
        element back to the deck's value: they are altered again."""
        ic = {}
        for p, st in states.items():
            for o, q in zip(self.f.outputs, st[1]):
                # the output's level in the state (the leakage's operating
                # point at the transients' gmin), its rail before that is known
                lv = self.level.get(st)
                ic[decks.ic_param(p, o)] = lv[o] / self.vdd if lv else float(q)
        self.want.update(values)
        change = {k: v for k, v in ic.items() if self.ic.get(k) != v}
        if change:
            self.s.alterparam(**change)
            self.ic.update(change)
            self.cur = self.defaults()
        lines = []
        for el, v in self.want.items():
            if self.cur.get(el) != v:
                lines.append(self.s.pwl_line(el, v) if isinstance(v, list)
                             else alter_line(el, v))
                self.cur[el] = v
        self.s.batch(lines)

    def static(self, v: float) -> list[tuple[float, float]]:
        return [(0.0, v), (1.0, v)]

    def arc_sources(self, src_name: str, a: C.Arc | None, st: C.State,
                    edge_pts=None) -> dict[str, list]:
        """PWL per input source of one copy: `edge_pts(v_from, v_to)` on the
        switching input of arc `a` (None: every input static in state st)."""
        out = {}
        for k, pin in enumerate(self.f.inputs):
            v0 = self._lvl(st[0][k])
            if a is not None and pin == a.pin:
                out[f"{src_name}_{pin}"] = edge_pts(v0, self._lvl(a.dst[0][k]))
            else:
                out[f"{src_name}_{pin}"] = self.static(v0)
        return out

    def ds_sources(self, a: C.Arc | None, st: C.State, t0: float = 0.0) -> dict[str, list]:
        """PWL of the datasheet bench's sources: the drivers invert, so their
        sources carry the opposite levels; the switching input's source an
        edge of the library's shape from t0, its 10-90 % time the corner's
        inv_1 FO4 edge of that direction (the edge file's)."""
        out = {}
        for k, pin in enumerate(self.f.inputs):
            v0 = self._lvl(1 - st[0][k])
            if a is not None and pin == a.pin:
                v1 = self._lvl(1 - a.dst[0][k])
                up = v1 > v0
                s10_90 = DS_SOURCE_FRAC * self.edge.t10_90[0 if up else 1]
                out[f"vd_{pin}"] = [(0.0, v0)] + E.pwl(self.edge, up, s10_90, t0, v0, v1)
            else:
                out[f"vd_{pin}"] = self.static(v0)
        return out

    def rest_all(self) -> None:
        """Every copy resting in the cell's initial state."""
        st = C.initial_state(self.f)
        self.rest = [st] * self.k
        pwl = self.ds_sources(None, st) if self.ds else {}
        for k in range(self.k):
            pwl.update(self.arc_sources(f"vt{k}", None, st))
        self.configure({**{f"t{k}": st for k in range(self.k)},
                        **({"d": st} if self.ds else {})}, pwl)

    # -- leakage ------------------------------------------------------------
    def held(self, st: C.State) -> list[str]:
        """The outputs the state holds: flipped, they give a stable state too."""
        f = self.f
        out = []
        for j, o in enumerate(f.outputs):
            flip = tuple(1 - q if i == j else q for i, q in enumerate(st[1]))
            if tuple(f.next(st[0], flip)) == flip:
                out.append(o)
        return out

    def leakage(self) -> list[dict]:
        """Every static state of the cell. Its output levels (the settle
        checks' reference) and the state itself from an operating point at
        the transients' gmin, K states at a time on the arcs bench's copies;
        its leakage from an operating point at gmin GMIN_LEAK with one copy
        powered, every other copy and the datasheet bench at 0 V, and the
        outputs the state holds held at their rails: the power of the
        supply and of the holds (a hold at the high rail gives what the
        cell's keeper would take from the supply)."""
        f = self.f
        states = C.stable_states(f)
        levels: dict[C.State, dict] = {}
        vec_lv = [f"v(t{k}_{o})" for k in range(self.k) for o in f.outputs]
        for b in range(0, len(states), self.k):
            batch = states[b:b + self.k]
            st_of, pwl = {}, {}
            for k in range(self.k):
                st = batch[k] if k < len(batch) else self.rest[k]
                st_of[f"t{k}"] = st
                pwl.update(self.arc_sources(f"vt{k}", None, st))
            self.rest = [st_of[f"t{k}"] for k in range(self.k)]
            self.configure(st_of, pwl)
            self.s.arc = "operating point " + ", ".join(state_name(f, st) for st in batch)
            d = self.s.op(vec_lv, name="levels")
            for k, st in enumerate(batch):
                levels[st] = {o: float(d[f"v(t{k}_{o})"][0]) for o in f.outputs}
        self.level.update(levels)
        # leakage: copy 0 alone, its operating point set to each state (.nodeset),
        # states grouped by their outputs (a change of those is a reset)
        off = ({"vd_sup": 0.0, "vd_drv": 0.0, **{f"vd_{p}": self.static(0.0) for p in f.inputs}}
               if self.ds else {})
        for k in range(1, self.k):
            off[f"vt{k}_sup"] = 0.0
            off.update({f"vt{k}_{p}": self.static(0.0) for p in f.inputs})
        saved = {el: self.want.get(el, self.cur[el]) for el in off}
        self.configure({}, off)
        out = []
        vec = ([f"v(t0_{o})" for o in f.outputs] + ["i(vt0_sup)"]
               + [f"i(vt0_{o}h)" for o in f.outputs])
        for st in sorted(states, key=lambda x: x[1]):
            state = dict(zip(f.inputs + f.outputs, st[0] + st[1]))
            when = "&".join(p if v else f"!{p}" for p, v in state.items())
            held = self.held(st)
            hold = {}
            for j, o in enumerate(f.outputs):
                hold[f"vt0_{o}h"] = self._lvl(st[1][j])
                hold[f"rt0_{o}h"] = decks.R_HOLD if o in held else decks.R_OPEN
            self.configure({"t0": st}, {**self.arc_sources("vt0", None, st), **hold})
            self.s.option(gmin=GMIN_LEAK)         # after the reset a change of state is
            self.s.arc = f"leakage {when}"
            d = self.s.op(vec, name="leak")
            for o, q in zip(f.outputs, st[1]):
                for what, got in (("operating point", levels[st][o]),
                                  ("leakage", float(d[f"v(t0_{o})"][0]))):
                    if not M.settled(got, q, self.vdd, STATE_FRAC):
                        raise self.fail(f"{what} {when}", f"{o} = {got:.4g} V, not the "
                                                          f"state's {q}")
            # the power the sources give the cell: its supply's, and a hold's
            # that stands in for the keeper (a held-high output's leakage to
            # ground, which the supply would give through the keeper)
            power = self.vdd * -float(d["i(vt0_sup)"][0])
            for j, o in enumerate(f.outputs):
                if o in held:
                    power += self._lvl(st[1][j]) * -float(d[f"i(vt0_{o}h)"][0])
            if not power > 0:
                raise self.fail(f"leakage {when}", f"power {power:.3g} W is not positive")
            out.append({"when": when, "state": state, "power_w": power,
                        "levels_v": levels[st], "held": held})
        self.s.option(gmin=GMIN_TRAN)
        order = {st: n for n, st in enumerate(states)}
        out.sort(key=lambda e: order[(tuple(e["state"][p] for p in f.inputs),
                                      tuple(e["state"][o] for o in f.outputs))])
        self.configure({"t0": self.rest[0]},
                       {**saved, **{f"rt0_{o}h": decks.R_OPEN for o in f.outputs},
                        **self.arc_sources("vt0", None, self.rest[0])})
        return out

    # -- one transient of copies side by side -------------------------------------
    def run_arcs(self, arcs: list[C.Arc], slew: float, cl: float, tw: float) -> dict:
        """The arcs, one per copy (the rest rest in their states), input
        edges of 10-90 % time `slew` from t0 = T0_FRAC*tw, loads cl."""
        f = self.f
        t0 = T0_FRAC * tw
        st_of, pwl = {}, {}
        for k in range(self.k):
            a = arcs[k] if k < len(arcs) else None
            st = a.src if a is not None else self.rest[k]
            st_of[f"t{k}"] = st
            pwl.update(self.arc_sources(
                f"vt{k}", a, st,
                lambda v0, v1: [(0.0, v0)] + E.pwl(self.edge, v1 > v0, slew, t0, v0, v1)))
            for o in f.outputs:
                pwl[f"ct{k}_{o}"] = cl
        self.configure(st_of, pwl)
        self.rest = [st_of[f"t{k}"] for k in range(self.k)]
        vec = ["time"]
        for k in range(len(arcs)):
            vec += ([f"v(t{k}_{p})" for p in f.inputs + f.outputs]
                    + [f"i(vt{k}_{p})" for p in f.inputs] + [f"i(vt{k}_sup)"]
                    + [f"@ct{k}_{o}[i]" for o in f.outputs])
        return self.s.tran(slew / 10, t0 + tw, tw / STEPS_PER_WINDOW, vec, name="arcs")

    def need(self, d: dict, prefix: str, arcs: list[C.Arc], t0: float, t1: float,
             in_end: float) -> tuple[float, list[tuple[str, str]]]:
        """The time after t0 the copies needed (every output within
        SETTLE_FRAC of its final level, every edge ended) and (arc, why) of
        each copy that has not settled in [t0, t1]."""
        t = d["time"]
        need = in_end - t0
        bad = []
        band = SETTLE_FRAC * self.vdd
        for k, a in enumerate(arcs):
            p = prefix if prefix == "d" else f"{prefix}{k}"
            name = a.name(self.f)
            if in_end > t0 + 0.5 * (t1 - t0):
                bad.append((name, "the input edge ends in the window's second half"))
            for j, o in enumerate(self.f.outputs):
                v = d[f"v({p}_{o})"]
                final = self.level[a.dst][o]
                sel = np.nonzero(t >= t0)[0]
                off = sel[np.abs(v[sel] - final) > band]
                t_in = t0 if len(off) == 0 else (t[off[-1] + 1] if off[-1] + 1 < len(t)
                                                  else np.inf)
                need = max(need, t_in - t0)
                v_end = float(np.interp(t1, t, v))
                if abs(v_end - final) > band:
                    bad.append((name, f"{o} ends at {v_end:.4g} V, not within {SETTLE_FRAC:g} "
                                      f"of the supply from its level {final:.4g} V in the "
                                      f"final state"))
                    continue
                up = bool(a.dst[1][j])
                if a.src[1][j] != a.dst[1][j]:
                    e = M.edge_times(t, v, self.vdd, up, t0, t1, self.thr)
                    if e is None:
                        bad.append((name, f"{o} has no {'rising' if up else 'falling'} edge "
                                          f"through the thresholds"))
                        continue
                    need = max(need, max(e["lo"], e["hi"]) - t0)
                    if max(e["lo"], e["hi"]) > t0 + 0.5 * (t1 - t0):
                        bad.append((name, f"{o}'s edge ends in the window's second half"))
        return need, bad

    def settled_run(self, run, check, tw: float, what: str):
        """run(tw) -> data; check(data, tw) -> (need, bad). Doubles tw until
        nothing is bad; returns (data, tw, need)."""
        for _ in range(MAX_DOUBLINGS + 1):
            d = run(tw)
            need, bad = check(d, tw)
            if not bad:
                return d, tw, need
            tw *= 2
        arc, why = bad[0]
        raise self.fail(f"{arc} ({what})", f"{why}, with a window of {tw / 2:.3g} s after "
                                           f"{MAX_DOUBLINGS} doublings")

    def measure_arcs(self, d: dict, arcs: list[C.Arc], t0: float, t1: float, cl: float,
                     what: str) -> list[dict]:
        """Per copy: input edge, output edges (delay, transition, internal
        energy), input charge. Internal energy: the copy's supply energy
        beyond its static draw, less what it put into the ideal load on a
        rising output."""
        t = d["time"]
        vdd = self.vdd
        res = []
        for k, a in enumerate(arcs):
            name = a.name(self.f)
            vin = d[f"v(t{k}_{a.pin})"]
            ein = M.edge_times(t, vin, vdd, a.rise, t0, t1, self.thr)
            if ein is None:
                raise self.fail(f"{name} ({what})", f"input {a.pin} edge not found")
            i_sup = -d[f"i(vt{k}_sup)"]
            r = {"arc": a, "name": name, "e_dyn": M.dynamic_energy(t, i_sup, vdd, t0, t1),
                 "out": {}}
            cap = M.input_capacitance(t, -d[f"i(vt{k}_{a.pin})"], vdd, a.rise, t0, ein["d"],
                                      t1, self.thr[0])
            if not cap > 0:
                raise self.fail(f"{name} ({what})", f"input charge gives capacitance "
                                                    f"{cap:.3g} F")
            r["cap"] = cap
            for out, up in a.switched(self.f):
                vo = d[f"v(t{k}_{out})"]
                eo = M.edge_times(t, vo, vdd, up, t0, t1, self.thr)
                if eo is None:
                    raise self.fail(f"{a.pin}->{out} {'rise' if up else 'fall'}, {name} ({what})",
                                    f"output {out} edge not found")
                # a rising output: the supply's energy less vdd times the
                # charge into the ideal load (the two integrals over the same
                # samples, so that their errors cancel); a falling output takes
                # nothing from the supply for its load
                load = vdd * M.integral(t, d[f"@ct{k}_{out}[i]"], t0, t1) if up else 0.0
                r["out"][out] = {"rise": up, "delay": eo["d"] - ein["d"],
                                 "transition": M.transition(eo, up), "energy": r["e_dyn"] - load}
            res.append(r)
        return res

    def point(self, arcs: list[C.Arc], slew: float, cl: float, tw: float, what: str):
        """One table point: (measurements, window, time needed)."""
        span = max(self.edge.span(a.rise) for a in arcs)

        def run(w):
            self.s.arc = f"{what}, window {w:.3g} s"
            return self.run_arcs(arcs, slew, cl, w)

        def check(d, w):
            t0 = T0_FRAC * w
            return self.need(d, "t", arcs, t0, t0 + w, t0 + slew * span)
        d, tw, need = self.settled_run(run, check, tw, what)
        t0 = T0_FRAC * tw
        return self.measure_arcs(d, arcs, t0, t0 + tw, cl, what), tw, need

    # -- the tables ------------------------------------------------------------------
    def tables(self, idx1: list[float], idx2: list[float]):
        f = self.f
        try:
            tarcs = C.timing_arcs(f)
        except C.UnknownCell as e:
            raise self.fail("(timing arcs)", str(e)) from e
        garcs = graph_arcs_of_tables(f)
        ref = max(self.edge_10_90)
        grid, need, windows = {}, {}, [[0.0] * len(idx2) for _ in idx1]
        for i, slew in enumerate(idx1):
            for j, cl in enumerate(idx2):
                # the time this point needs: at most the neighbour's times the
                # ratio of slews or of loads (delay, transition and settling
                # grow no faster than either); the first point from the FO4 edge
                bounds = []
                if (i - 1, j) in need:
                    bounds.append(need[i - 1, j] * slew / idx1[i - 1])
                if (i, j - 1) in need:
                    bounds.append(need[i, j - 1] * cl / idx2[j - 1])
                guess = (min(bounds) if bounds else
                         slew * max(self.edge.span(True), self.edge.span(False))
                         + FIRST_NEED_EDGES * ref)
                what = f"table slew {slew:.3g} s load {cl:.3g} F"
                grid[i, j], windows[i][j], need[i, j] = self.point(
                    garcs, slew, cl, WINDOW_FACTOR * guess, what)
        arcs = []
        for ta in tarcs:
            entry = {"pin": ta.pin, "related_pin": ta.related_pin, "timing_sense": ta.sense,
                     "timing_type": "combinational",
                     "when_rise": ta.when(f, ta.rise), "when_fall": ta.when(f, ta.fall)}
            for edge, garc in (("rise", ta.rise), ("fall", ta.fall)):
                tab = {"cell": [], "transition": [], "energy": []}
                for i in range(len(idx1)):
                    row = {"cell": [], "transition": [], "energy": []}
                    for j in range(len(idx2)):
                        hits = [r["out"][ta.pin] for r in grid[i, j] if r["arc"] == garc]
                        if len(hits) != 1:
                            raise self.fail(f"{ta.related_pin}->{ta.pin} {edge}",
                                            f"{len(hits)} measurements of the arc")
                        row["cell"].append(hits[0]["delay"])
                        row["transition"].append(hits[0]["transition"])
                        row["energy"].append(hits[0]["energy"])
                    for k in tab:
                        tab[k].append(row[k])
                entry[f"cell_{edge}_s"] = tab["cell"]
                entry[f"{edge}_transition_s"] = tab["transition"]
                entry[f"{edge}_energy_j"] = tab["energy"]
            arcs.append(entry)
        # the middle point: every arc of the state graph, K copies at a time
        mi, mj = len(idx1) // 2, len(idx2) // 2
        mid = list(grid[mi, mj])
        rest = [a for a in C.arcs(f) if a not in garcs]
        for b in range(0, len(rest), self.k):
            batch = rest[b:b + self.k]
            got, _, _ = self.point(batch, idx1[mi], idx2[mj], windows[mi][mj],
                                   f"middle point slew {idx1[mi]:.3g} s load "
                                   f"{idx2[mj]:.3g} F")
            mid += got
        try:
            inputs = input_figures(f, mid)
        except ValueError as e:
            raise self.fail("input capacitance", str(e)) from e
        return arcs, inputs, windows

    # -- the datasheet bench --------------------------------------------------------
    def datasheet(self) -> dict:
        """Delay and energy per transition of every output-switching arc on
        the §5.1 bench, one arc at a time on the bench's copy."""
        f = self.f
        # grouped by the outputs they start from: a change of those is a reset
        sw = sorted((a for a in C.arcs(f) if a.switched(f)), key=lambda a: a.src[1])
        if not sw:
            raise self.fail("datasheet", "no arc of the state graph moves an output")
        steps, tw_max = [], 0.0
        # the arcs bench rests (its copies keep their states)
        self.configure({}, {f"vt{k}_{p}": self.static(pts[0][1])
                            for k in range(self.k) for p in f.inputs
                            for pts in [self.want[f"vt{k}_{p}"]]})
        need_prev = FIRST_NEED_EDGES * max(self.edge_10_90)
        for a in sw:
            name = a.name(f)

            def run(w, a=a):
                t0 = T0_FRAC * w
                self.s.arc = f"datasheet {name}, window {w:.3g} s"
                self.configure({"d": a.src}, self.ds_sources(a, a.src, t0))
                vec = ["time"] + [f"v(d_{p})" for p in f.inputs + f.outputs] + ["i(vd_sup)"]
                return self.s.tran(DS_SOURCE_FRAC * min(self.edge.t10_90) / 10, t0 + w, w / STEPS_PER_WINDOW,
                                   vec, name="datasheet")

            def check(d, w, a=a):
                t0 = T0_FRAC * w
                up = not a.rise           # the source's direction (the driver inverts)
                src_end = t0 + DS_SOURCE_FRAC * self.edge.t10_90[0 if up else 1] * self.edge.span(up)
                need, bad = self.need(d, "d", [a], t0, t0 + w, src_end)
                e = M.edge_times(d["time"], d[f"v(d_{a.pin})"], self.vdd, a.rise, t0,
                                 t0 + w, self.thr)
                if e is None:
                    bad.append((name, f"the cell's input {a.pin} has no edge through the "
                                      f"thresholds"))
                else:
                    end = max(e["lo"], e["hi"])
                    need = max(need, end - t0)
                    if end > t0 + 0.5 * w:
                        bad.append((name, f"the cell's input {a.pin} edge ends in the "
                                          f"window's second half"))
                return need, bad
            d, tw, need_prev = self.settled_run(run, check, WINDOW_FACTOR * need_prev,
                                                f"datasheet {name}")
            tw_max = max(tw_max, tw)
            t0 = T0_FRAC * tw
            t1 = t0 + tw
            t = d["time"]
            ein = M.edge_times(t, d[f"v(d_{a.pin})"], self.vdd, a.rise, t0, t1, self.thr)
            e_dyn = M.dynamic_energy(t, -d["i(vd_sup)"], self.vdd, t0, t1)
            r = {"arc": a, "name": name, "e_dyn": e_dyn, "out": {}}
            for out, up in a.switched(f):
                eo = M.edge_times(t, d[f"v(d_{out})"], self.vdd, up, t0, t1, self.thr)
                r["out"][out] = {"rise": up, "delay": eo["d"] - ein["d"],
                                 "transition": M.transition(eo, up), "energy": e_dyn}
            steps.append(r)
        try:
            fig = datasheet_figures(steps)
        except ValueError as e:
            raise self.fail("datasheet", str(e)) from e
        return {**fig, "window_s": tw_max,
                "source_10_90_s": [DS_SOURCE_FRAC * x for x in self.edge.t10_90]}


def datasheet_figures(steps: list[dict]) -> dict:
    """Delay and energy per transition: the means over every output edge of
    the output-switching arcs (not their extremes)."""
    sw = [o for r in steps for o in r["out"].values()]
    if not sw:
        raise ValueError("no arc moves an output")
    return {"delay_s": M.mean([o["delay"] for o in sw]),
            "energy_j": M.mean([o["energy"] for o in sw]), "arcs": len(sw)}


def input_figures(f: C.Function, steps: list[dict]) -> dict:
    """Per input: capacitance (mean of rise and fall), rise/fall capacitance
    (mean over the states measured) and their [least, greatest] over those
    states; the energy of the input's edges that move no output (mean;
    None when every edge of that direction moves an output)."""
    out = {}
    for pin in f.inputs:
        per = {True: {}, False: {}}
        quiet = {True: [], False: []}
        for r in steps:
            a = r["arc"]
            if a.pin != pin:
                continue
            per[a.rise].setdefault(r["name"], []).append(r["cap"])
            if not r["out"]:
                quiet[a.rise].append(r["e_dyn"])
        if not per[True] or not per[False]:
            raise ValueError(f"input {pin}: no rising or no falling edge measured")
        caps = {k: [M.mean(v) for v in per[k].values()] for k in per}
        rc, fc = M.mean(caps[True]), M.mean(caps[False])
        out[pin] = {"capacitance_f": (rc + fc) / 2,
                    "rise_capacitance_f": rc, "fall_capacitance_f": fc,
                    "rise_capacitance_range_f": M.value_range(caps[True]),
                    "fall_capacitance_range_f": M.value_range(caps[False]),
                    "rise_energy_j": M.mean(quiet[True]) if quiet[True] else None,
                    "fall_energy_j": M.mean(quiet[False]) if quiet[False] else None}
    return out


def area_from_pins(pins: Path, cell: str, corner: str) -> float:
    if not pins.is_file():
        raise SimError(cell, corner, "(area)", f"pins sidecar missing: {pins}")
    try:
        p = json.loads(pins.read_text())
        return float(p["width_um"]) * float(p["height_um"])
    except (ValueError, KeyError, TypeError) as e:
        raise SimError(cell, corner, "(area)", f"pins sidecar {pins} unreadable: {e}") from e


def load_edge(cell: str, corner: str, path: Path | None = None) -> E.Edge:
    try:
        return E.load(path or E.default_path(corner), corner)
    except E.EdgeError as e:
        raise SimError(cell, corner, "(edge shape)", str(e)) from e


def characterise(dut: decks.Dut, driver, corner_name: str, out_dir: Path, area_um2: float,
                 extra: dict | None = None, edge: E.Edge | None = None) -> dict:
    """Run the benches (one or two sessions); return the result dict (written to
    out_dir/<corner>.json). extra: fields added to the result (the kit's
    notes; tables False: datasheet and leakage only). edge: the input edge
    shape and the corner's time unit (default: the corner's edge file; the
    datasheet bench needs it too)."""
    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    n0, k0, t_start = processes_started(), transients_run(), time.time()
    cpu0 = common.children_cpu_s()
    tables = extra is None or extra.get("tables", True)
    if tables:
        try:
            idx1, idx2 = indices(corner_name)
        except KeyError as e:
            raise SimError(dut.cell, corner_name, "(table indices)", str(e)) from e
    if edge is None:
        edge = load_edge(dut.cell, corner_name)
    try:
        garcs = graph_arcs_of_tables(dut.func) if dut.func.inputs else []
    except C.UnknownCell as e:
        raise SimError(dut.cell, corner_name, "(timing arcs)", str(e)) from e
    k = max(1, len(garcs))
    run_dir = out_dir / corner_name
    fanout = int(config.spec()["vmin"]["load"]["fanout"])
    ds_devices = dut.sub.devices + driver.devices * (len(dut.func.inputs)
                                                     + fanout * len(dut.func.outputs))
    own = ds_devices > DS_OWN_SESSION_ABOVE
    deck = decks.render(run_dir, dut, driver, corner, ["arcs"] + ([] if own else ["ds"]), [],
                        vdd, instances=k)
    with Session(run_dir, dut.cell, corner_name) as s:
        s.source(deck)
        ch = Characteriser(s, dut, corner, k, edge, ds=not own)
        ch.rest_all()
        leak = ch.leakage()
        if tables:
            arcs, inputs, windows = ch.tables(idx1, idx2)
        if not own:
            ds = ch.datasheet()
    if own:
        deck = decks.render(run_dir / "ds", dut, driver, corner, ["ds"], [], vdd)
        with Session(run_dir / "ds", dut.cell, corner_name) as s:
            s.source(deck)
            chd = Characteriser(s, dut, corner, 0, edge, ds=True)
            chd.level = ch.level             # the static levels, from the arcs bench
            chd.rest_all()
            ds = chd.datasheet()
    lib = config.spec()["liberty"]
    res = {"cell": dut.cell, "name": dut.sub.name, "corner": corner_name,
           "section": corner["section"], "temp_c": corner["temp_c"], "vdd_v": vdd,
           "netlist": str(dut.sub.path),
           "thresholds": {"delay": lib["delay_threshold_frac"],
                          "slew": list(lib["slew_threshold_frac"])}}
    if tables:
        res.update({"index_1_s": idx1, "index_2_f": idx2, "inputs": inputs,
                    "outputs": {o: {"max_capacitance_f": max(idx2)} for o in dut.func.outputs},
                    "arcs": arcs, "edge": edge.as_json(), "table_window_s": windows})
    res["leakage"] = leak
    res["datasheet"] = {"delay_s": ds["delay_s"], "energy_j": ds["energy_j"],
                        "leakage_w": M.mean([x["power_w"] for x in leak]),
                        "area_um2": area_um2,
                        "bench": "inv_1 driver, FO4 inv_1 load",
                        "switching_arcs": ds["arcs"], "window_s": ds["window_s"],
                        "source_10_90_s": ds["source_10_90_s"]}
    if extra:
        res.update({k: v for k, v in extra.items() if k != "tables"})
    res["run"] = common.run_record({"ngspice_sessions": processes_started() - n0,
                                    "transients": transients_run() - k0,
                                    "wall_s": round(time.time() - t_start, 2),
                                    "ngspice_cpu_s": round(common.children_cpu_s() - cpu0, 2)})
    common.check_finite(res, "result", dut.cell, corner_name)
    common.write_json(out_dir / f"{corner_name}.json", res)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.characterise",
                                 description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", type=Path, help="DUT netlist (default: the extracted one)")
    ap.add_argument("--driver", type=Path, help="inv_1 netlist (default: the extracted one)")
    ap.add_argument("--pins", type=Path, help="pins sidecar (default: the cell's)")
    ap.add_argument("--edge", type=Path, help="edge file (default: "
                                              "build/cells/inv_1/edge/<corner>.json)")
    ap.add_argument("--out", type=Path, help="output folder (default: the cell's char/)")
    a = ap.parse_args(argv)
    try:
        try:
            config.corner(a.corner)
        except config.ConfigError as e:
            raise SimError(a.cell, a.corner, "(corner)", str(e)) from e
        dut = common.library_dut(a.cell, a.corner, a.netlist)
        driver = common.driver_subckt(a.cell, a.corner, a.driver)
        pins = a.pins or common.cell_dir(a.cell) / f"{config.full_name(a.cell)}.pins.json"
        area = area_from_pins(pins, a.cell, a.corner)
        edge = load_edge(a.cell, a.corner, a.edge)
        out = a.out or common.cell_dir(a.cell) / "char"
        res = characterise(dut, driver, a.corner, out, area, edge=edge)
    except (SimError, config.ConfigError, tools.ToolTimeout) as e:
        print(f"characterise: FAILED: {e}", file=sys.stderr)
        return 1
    ds = res["datasheet"]
    print(f"characterise {a.cell} @ {a.corner}: delay {ds['delay_s'] * 1e9:.4g} ns, "
          f"energy {ds['energy_j'] * 1e15:.4g} fJ, leakage {ds['leakage_w'] * 1e12:.4g} pW, "
          f"area {ds['area_um2']:.3f} um2; {res['run']['wall_s']} s, "
          f"{res['run']['ngspice_sessions']} ngspice process(es), "
          f"{res['run']['transients']} transients")
    return 0


if __name__ == "__main__":
    sys.exit(main())
