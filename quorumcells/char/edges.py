"""The input edge shape of the Liberty tables at one corner.

    python -m quorumcells.char.edges --corner tt_025C_0v50 [--driver P] [--out F]

Quorumcells library specification, §4: the tables' input edges are shaped
as the library's own cells make them, and index_1 is that edge's 10-90 %
time. The project's definition of the shape:

1. The source: the library's inv_1 (its extracted netlist) in a chain of
   three stages; stage 1's input an ideal ramp of 10 ps (10-90 %); every
   stage output loaded by four inv_1 A inputs (stages 1 and 2: the next
   stage and three inv_1 that drive nothing; stage 3: four), all at the
   corner's supply. Stage 3's rising edge gives the rise shape, its falling
   edge the fall shape (one input pulse, each edge given time to settle).
2. Normalisation: u, the fraction of the swing done: u = (v - Vlo)/(Vhi -
   Vlo) rising, u = (Vhi - v)/(Vhi - Vlo) falling, Vlo and Vhi stage 3's
   levels at the chain's two operating points (input low: Vhi; input high:
   Vlo). u = v/Vdd and 1 - v/Vdd would be nearly the same where the levels
   are near the rails (tt_025C_0v50: Vlo 11 uV, Vhi
   0.35 uV below 0.5 V; the taus differ by at most 0.0019, at level 1 of
   the fall), but at ff_125C_0v50 stage 3's low level is 1.355 mV (0.27 %
   of the supply), 1 - v/Vdd never reaches 0.999 and that form has no
   level 1 (runs of `python -m quorumcells.char.edges --corner K`,
   2026-12-17).
   t(L) is the last crossing of level L by u in that edge (linear
   interpolation between samples; the crossing in the direction the edge
   moves u, upwards), level 0 taken at u = 0.001 and level 1 at u = 0.999.
   tau(L) = (t(L) - t(0.5)) / (t(0.9) - t(0.1)).
3. An edge of 10-90 % time S from t0: the PWL through
   (t0 + S*(tau(L) - tau(0)), L*Vdd) rising, (..., (1-L)*Vdd) falling.

Writes build/cells/inv_1/edge/<corner>.json: the levels, the rise and fall
taus (rounded to 6 significant digits, the digits the Liberty header
prints, so that the characteriser, the Liberty and a reader of it use the
same numbers), stage 3's levels and measured 10-90 % times, and the run
record. The
session's deck and log stay in <out without .json>.run/.
A waveform that is missing, not finite, with time running backwards, or an
edge that does not reach a level raises EdgeError naming the edge and the
level; nothing is extrapolated.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quorumcells import config, tools

from . import common
from . import decks
from . import measure as M
from .ngspice import Session, SimError, processes_started, transients_run

LEVELS = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98,
          0.99, 1.0)
# u at which levels 0 and 1 are taken (the edge's start and end)
U_START, U_END = 0.001, 0.999
STAGES = 3
FANOUT = 4
SOURCE_10_90_S = 1e-11
# First window per edge, doubled until both edges settle (at most
# MAX_DOUBLINGS times): an edge has settled when u ends within SETTLE_FRAC
# of 1 and its last crossing of U_END lies in the first half of its window.
EDGE_TW0_S = 1e-8
MAX_DOUBLINGS = 20
SETTLE_FRAC = 1e-3
# the chain's operating points must rest within this fraction of the supply
# from the rails
STATE_FRAC = 0.01
# largest step of the transient, per window, and at most the faster edge's
# 10-90 % time over STEPS_PER_EDGE: at ss_n40C_0v50 a step of window/400
# (410 ns against edges of 11-13 us) put tau at level 1 0.01 off a step of
# a 200th of the edge, which moved it by 0.0003 between 200 and 800 steps
# (the independent bench's shape deck, /work/runs/h3, 2026-12-17)
STEPS_PER_WINDOW = 400
STEPS_PER_EDGE = 200
DIGITS = 6


class EdgeError(ValueError):
    """A waveform or an edge file that does not give the shape."""


@dataclass(frozen=True)
class Edge:
    """The shape at one corner: taus per level, rising and falling."""
    corner: str
    vdd_v: float
    levels: tuple[float, ...]
    rise_tau: tuple[float, ...]
    fall_tau: tuple[float, ...]
    t10_90: tuple[float, float] = (0.0, 0.0)    # stage 3's rise, fall 10-90 % times
    path: str = ""
    run: dict | None = None

    def tau(self, rising: bool) -> tuple[float, ...]:
        return self.rise_tau if rising else self.fall_tau

    def span(self, rising: bool) -> float:
        """tau(1) - tau(0): the whole edge per unit of its 10-90 % time."""
        t = self.tau(rising)
        return t[-1] - t[0]

    def as_json(self) -> dict:
        return {"levels": list(self.levels), "rise_tau": list(self.rise_tau),
                "fall_tau": list(self.fall_tau), "rise_10_90_s": self.t10_90[0],
                "fall_10_90_s": self.t10_90[1], "path": self.path, "run": self.run or {}}


def default_path(corner: str) -> Path:
    return common.cell_dir(decks.DRIVER) / "edge" / f"{corner}.json"


def fmt(x: float) -> str:
    """A number as the Liberty header prints it."""
    return f"{x:.{DIGITS}g}"


# -- the normalisation (pure) ---------------------------------------------------

def _check_wave(t, v, what: str) -> tuple[np.ndarray, np.ndarray]:
    if t is None or v is None:
        raise EdgeError(f"{what}: waveform missing")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise EdgeError(f"{what}: time and voltage of different or too short lengths "
                        f"({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EdgeError(f"{what}: waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise EdgeError(f"{what}: time runs backwards")
    return t, v


def swing_done(v, v_lo: float, v_hi: float, rising: bool):
    """u: the fraction of the swing from one level to the other done."""
    return (v - v_lo) / (v_hi - v_lo) if rising else (v_hi - v) / (v_hi - v_lo)


def crossing_times(t, v, v_lo: float, v_hi: float, rising: bool, t0: float, t1: float,
                   what: str) -> list[float]:
    """t(L) for every level of LEVELS in [t0, t1] (see the module's text);
    v_lo, v_hi: the levels the edge swings between."""
    t, v = _check_wave(t, v, what)
    if not (math.isfinite(v_lo) and math.isfinite(v_hi) and v_hi > v_lo):
        raise EdgeError(f"{what}: levels {v_lo!r} V to {v_hi!r} V make no swing")
    u = swing_done(v, v_lo, v_hi, rising)
    out = []
    for lv in LEVELS:
        x = U_START if lv == 0.0 else U_END if lv == 1.0 else lv
        tc = M.last_crossing(t, u, x, True, t0, t1)
        if tc is None:
            raise EdgeError(f"{what}: u never crosses {x:g} (level {lv:g}) in "
                            f"[{t0:.4g}, {t1:.4g}] s")
        out.append(tc)
    for (la, ta), (lb, tb) in zip(zip(LEVELS, out), zip(LEVELS[1:], out[1:])):
        if not tb > ta:
            raise EdgeError(f"{what}: level {lb:g} reached at {tb:.6g} s, not after level "
                            f"{la:g} ({ta:.6g} s)")
    return out


def taus(times: list[float], what: str) -> list[float]:
    """tau(L) = (t(L) - t(0.5)) / (t(0.9) - t(0.1))."""
    if len(times) != len(LEVELS):
        raise EdgeError(f"{what}: {len(times)} crossing times for {len(LEVELS)} levels")
    k10, k50, k90 = LEVELS.index(0.1), LEVELS.index(0.5), LEVELS.index(0.9)
    span = times[k90] - times[k10]
    if not span > 0:
        raise EdgeError(f"{what}: 10-90 % time {span!r} not positive")
    return [(x - times[k50]) / span for x in times]


def shape(t, v, v_lo: float, v_hi: float, rising: bool, t0: float, t1: float,
          what: str) -> list[float]:
    return taus(crossing_times(t, v, v_lo, v_hi, rising, t0, t1, what), what)


def rounded(tau: list[float]) -> tuple[float, ...]:
    return tuple(float(fmt(x)) for x in tau)


def pwl(edge: Edge, rising: bool, slew: float, t0: float, v_from: float,
        v_to: float) -> list[tuple[float, float]]:
    """The input edge of 10-90 % time `slew` from t0: (time, voltage) points
    from v_from to v_to (rising when v_to > v_from: the rise shape)."""
    tau = edge.tau(rising)
    return [(t0 + slew * (x - tau[0]), v_from + lv * (v_to - v_from))
            for lv, x in zip(edge.levels, tau)]


# -- the edge file ---------------------------------------------------------------

def check_shape(levels, rise, fall, what: str) -> tuple[tuple, tuple, tuple]:
    """Levels, rise and fall taus as the definition needs them, or EdgeError
    naming the field."""
    if not isinstance(levels, (list, tuple)) or [float(x) for x in levels] != list(LEVELS):
        raise EdgeError(f"{what}: levels {levels!r} are not the definition's {list(LEVELS)}")
    out = []
    for name, tau in (("rise_tau", rise), ("fall_tau", fall)):
        if not isinstance(tau, (list, tuple)) or len(tau) != len(LEVELS):
            raise EdgeError(f"{what}: {name}: {len(LEVELS)} numbers expected, got {tau!r:.80}")
        try:
            vals = [float(x) for x in tau]
        except (TypeError, ValueError):
            raise EdgeError(f"{what}: {name}: not numbers: {tau!r:.80}") from None
        if not all(math.isfinite(x) for x in vals) or any(isinstance(x, bool) for x in tau):
            raise EdgeError(f"{what}: {name}: a value is not a finite number")
        for a, b in zip(vals, vals[1:]):
            if not b > a:
                raise EdgeError(f"{what}: {name}: not strictly increasing ({a} then {b})")
        k10, k50, k90 = LEVELS.index(0.1), LEVELS.index(0.5), LEVELS.index(0.9)
        if abs(vals[k50]) > 1e-6 or abs(vals[k90] - vals[k10] - 1.0) > 1e-5:
            raise EdgeError(f"{what}: {name}: tau(0.5) = {vals[k50]}, tau(0.9) - tau(0.1) = "
                            f"{vals[k90] - vals[k10]}; the definition makes them 0 and 1")
        out.append(tuple(vals))
    return tuple(float(x) for x in levels), out[0], out[1]


def load(path: Path, corner: str) -> Edge:
    """The edge file of `corner`; EdgeError names the file and the field."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"edge shape missing: {path} (python -m quorumcells.char.edges "
                        f"--corner {corner})")
    try:
        d = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise EdgeError(f"edge shape {path}: not JSON: {e}") from e
    if not isinstance(d, dict):
        raise EdgeError(f"edge shape {path}: not a mapping")
    for k in ("corner", "vdd_v", "levels", "rise_tau", "fall_tau", "rise_10_90_s",
              "fall_10_90_s", "run"):
        if k not in d:
            raise EdgeError(f"edge shape {path}: field {k!r} missing")
    if d["corner"] != corner:
        raise EdgeError(f"edge shape {path}: corner {d['corner']!r}, not {corner!r}")
    want = float(config.corner(corner)["vdd_v"])
    try:
        vdd = float(d["vdd_v"])
    except (TypeError, ValueError):
        raise EdgeError(f"edge shape {path}: vdd_v {d['vdd_v']!r} not a number") from None
    if vdd != want:
        raise EdgeError(f"edge shape {path}: vdd_v {vdd}, the corner's is {want}")
    levels, rise, fall = check_shape(d["levels"], d["rise_tau"], d["fall_tau"],
                                     f"edge shape {path}")
    t10_90 = []
    for k in ("rise_10_90_s", "fall_10_90_s"):
        x = d[k]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) \
                or not x > 0:
            raise EdgeError(f"edge shape {path}: {k} {x!r} not a positive number")
        t10_90.append(float(x))
    if not isinstance(d["run"], dict):
        raise EdgeError(f"edge shape {path}: run {d['run']!r} is not a run record")
    return Edge(corner=corner, vdd_v=vdd, levels=levels, rise_tau=rise, fall_tau=fall,
                t10_90=(t10_90[0], t10_90[1]), path=str(path.resolve()), run=d["run"])


# -- the run ------------------------------------------------------------------------

def unsettled(t, v, v_lo: float, v_hi: float, rising: bool, t0: float,
              t1: float) -> str | None:
    """Why the edge in [t0, t1] has not settled, or None."""
    u = swing_done(v, v_lo, v_hi, rising)
    u_end = float(np.interp(t1, t, u))
    if abs(u_end - 1.0) > SETTLE_FRAC:
        return f"u ends at {u_end:.6g}, not within {SETTLE_FRAC:g} of 1"
    tc = M.last_crossing(t, u, U_END, True, t0, t1)
    if tc is None:
        return f"u never crosses {U_END:g}"
    if tc > t0 + 0.5 * (t1 - t0):
        return f"u crosses {U_END:g} in the window's second half"
    return None


def static_levels(s: Session, vdd: float) -> tuple[float, float]:
    """Stage 3's levels at the chain's two operating points (input low,
    input high): (Vlo, Vhi). The input source's PWL is altered for the
    second; the next alterparam + reset restores it."""
    node = f"v(e_s{STAGES})"
    s.arc = "edge chain, operating point with the input low"
    v_hi = float(s.op([node], name="edge_op")[node][0])
    s.arc = "edge chain, operating point with the input high"
    s.alter_pwl("ve_in", [(0.0, vdd), (1.0, vdd)])
    v_lo = float(s.op([node], name="edge_op")[node][0])
    for v, want in ((v_lo, 0.0), (v_hi, vdd)):
        if abs(v - want) > STATE_FRAC * vdd:
            raise s.fail(f"stage {STAGES} rests at {v:.4g} V, not within {STATE_FRAC:g} of "
                         f"the supply from {want:g} V")
    return v_lo, v_hi


def shape_of(t, v, v_lo, v_hi, wins: dict, corner_name: str) -> dict:
    """{'rise'|'fall': (taus, 10-90 % time)} of stage 3's two edges."""
    res = {}
    try:
        for rising, (a, b) in wins.items():
            name = "rise" if rising else "fall"
            what = f"stage {STAGES} {name} edge"
            times = crossing_times(t, v, v_lo, v_hi, rising, a, b, what)
            res[name] = (rounded(taus(times, what)),
                         times[LEVELS.index(0.9)] - times[LEVELS.index(0.1)])
        check_shape(LEVELS, res["rise"][0], res["fall"][0], "measured shape")
    except EdgeError as e:
        raise SimError(decks.DRIVER, corner_name, "(edge shape)", str(e)) from e
    return res


def run(driver, corner_name: str, out: Path) -> dict:
    """Measure the shape at a corner; write and return the edge file's data."""
    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    lib = config.spec()["liberty"]
    span = float(lib["slew_threshold_frac"][1]) - float(lib["slew_threshold_frac"][0])
    run_dir = out.parent / (out.stem + ".run")
    n0, k0, t_start = processes_started(), transients_run(), time.time()
    tw = EDGE_TW0_S
    deck = decks.render_edge(run_dir, driver, corner, STAGES, FANOUT, SOURCE_10_90_S, span,
                             tw, tw / 50)
    node = f"v(e_s{STAGES})"
    with Session(run_dir, decks.DRIVER, corner_name) as s:
        s.source(deck)
        v_lo, v_hi = static_levels(s, vdd)
        for _ in range(MAX_DOUBLINGS + 1):
            t0 = tw / 50
            s.arc = f"edge chain, window {tw:.3g} s"
            s.alterparam(e_tw=tw, e_t0=t0)
            d = s.tran(SOURCE_10_90_S / 2, t0 + 2 * tw, tw / STEPS_PER_WINDOW,
                       ["time", node], name="edge")
            t, v = d["time"], d[node]
            # the input rises at t0: stage 3 (odd) falls; at t0 + tw it rises
            wins = {False: (t0, t0 + tw), True: (t0 + tw, t0 + 2 * tw)}
            why = [f"{'rise' if r else 'fall'}: {w}" for r, (a, b) in wins.items()
                   if (w := unsettled(t, v, v_lo, v_hi, r, a, b))]
            if not why:
                break
            tw *= 2
        else:
            raise SimError(decks.DRIVER, corner_name, "(edge chain)",
                           f"stage {STAGES} not settled with a window of {tw / 2:.3g} s after "
                           f"{MAX_DOUBLINGS} doublings: {'; '.join(why)}")
        tmax = tw / STEPS_PER_WINDOW
        res = shape_of(t, v, v_lo, v_hi, wins, corner_name)
        fine = min(r[1] for r in res.values()) / STEPS_PER_EDGE
        if tmax > fine:
            # once more with the step the edges ask for (the window is kept)
            s.arc = f"edge chain, window {tw:.3g} s, largest step {fine:.3g} s"
            d = s.tran(SOURCE_10_90_S / 2, t0 + 2 * tw, fine, ["time", node], name="edge")
            tmax = fine
            res = shape_of(d["time"], d[node], v_lo, v_hi, wins, corner_name)
    data = {"corner": corner_name, "section": corner["section"], "temp_c": corner["temp_c"],
            "vdd_v": vdd, "netlist": str(driver.path),
            "chain": {"stages": STAGES, "fanout": FANOUT, "source_10_90_s": SOURCE_10_90_S,
                      "window_s": tw, "max_step_s": tmax, "low_v": v_lo, "high_v": v_hi},
            "levels": list(LEVELS), "rise_tau": list(res["rise"][0]),
            "fall_tau": list(res["fall"][0]),
            "rise_10_90_s": res["rise"][1], "fall_10_90_s": res["fall"][1],
            "run": common.run_record({"ngspice_sessions": processes_started() - n0,
                                      "transients": transients_run() - k0,
                                      "wall_s": round(time.time() - t_start, 2)})}
    common.check_finite(data, "edge", decks.DRIVER, corner_name)
    common.write_json(out, data)
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.edges", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--driver", type=Path, help="inv_1 netlist (default: the extracted one)")
    ap.add_argument("--out", type=Path, help="the edge file (default: "
                                             "build/cells/inv_1/edge/<corner>.json)")
    a = ap.parse_args(argv)
    try:
        try:
            config.corner(a.corner)
        except config.ConfigError as e:
            raise SimError(decks.DRIVER, a.corner, "(corner)", str(e)) from e
        driver = common.driver_subckt(decks.DRIVER, a.corner, a.driver)
        d = run(driver, a.corner, a.out or default_path(a.corner))
    except (SimError, config.ConfigError, tools.ToolTimeout) as e:
        print(f"edges: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"edges @ {a.corner}: stage {STAGES} rise {d['rise_10_90_s'] * 1e9:.4g} ns, fall "
          f"{d['fall_10_90_s'] * 1e9:.4g} ns (10-90 %); tau(0) rise {d['rise_tau'][0]:.4g} "
          f"fall {d['fall_tau'][0]:.4g}, tau(1) rise {d['rise_tau'][-1]:.4g} fall "
          f"{d['fall_tau'][-1]:.4g}; {d['run']['wall_s']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
