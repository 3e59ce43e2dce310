"""The Vmin verdict, as pure functions on sampled waveforms (quorumcells
library specification, §5.1 item 2).

An output is in its band when it is at most low_max_frac of the supply (a
0) or at least high_min_frac of it (a 1); a value beyond a rail reads as
the value of that rail. The waveforms are taken as straight lines between
their samples (as ngspice writes them), and every crossing is found on
those lines, not at the next sample.

The settle time of a step runs from the moment the cell's own input pin
(the inv_1 driver's output) crosses 50 % of the supply towards its new
level: the first such crossing after the ideal source's edge. The initial
state has no pin; its settle time runs from the start of its window. The
output must be in its band from that moment + settle_s at the latest (the
last crossing into the band, interpolated) and stay in it for hold_s more,
to that moment + settle_s + hold_s; the step's window must reach that far,
so that the whole hold is seen. From there to the next edge the output is
not judged (the window is longer than settle_s + hold_s by the time the
walk allows the driver).

A pin crossing that cannot be found (the pin never crosses 50 % in its
window, or already stands on its new side at the window's start), or a
pin so late that the window holds less than settle_s + hold_s after it, is
an undecided verdict: the step fails and its reason says "undecided" and
names the pin. It is never a pass. A window shorter than settle_s + hold_s
from the ideal edge, or with fewer than two samples, is a bench that
cannot be judged at all: Undecided is raised.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

PIN_THRESHOLD_FRAC = 0.5      # §5.1 item 2: the input pin crossing 50 % of the supply

# Issue 7 item 2: "the stepped scan for every cell continues past the first
# failure down to 0.10 V" (a cell may fail in a band of supplies and pass
# below it, e.g. a weak-feedback C-element whose lvt keeper is above
# threshold while its pull-up stack is below); the datasheet prints the
# windows in which every arc passes. scan() takes it as a grid point.
SCAN_FLOOR_V = 0.10


class Undecided(RuntimeError):
    """The verdict cannot be given (too few samples, window too short,
    search without a bracket)."""


@dataclass(frozen=True)
class Step:
    name: str                 # the arc's name
    t_edge: float             # the ideal input edge starts
    t_end: float              # the next edge starts (end of the window)
    expect: dict              # output -> 0 or 1
    pin: str | None = None    # the input that changes (None: the initial state)
    pin_level: int = 0        # the pin's new level at the cell (after the driver)


@dataclass(frozen=True)
class Verdict:
    name: str
    ok: bool
    output: str | None        # the output at fault, or the pin of an undecided step
    why: str
    undecided: bool = False
    settle_s: float | None = None   # the latest entry into the band after t_ref, when judged


def in_band(v: np.ndarray, vdd: float, level: int, low_max_frac: float,
            high_min_frac: float) -> np.ndarray:
    if level:
        return v >= high_min_frac * vdd
    return v <= low_max_frac * vdd


def crossing(t0: float, v0: float, t1: float, v1: float, level: float) -> float:
    """The time where the straight line from (t0, v0) to (t1, v1) meets
    `level` (v0 and v1 on either side of it, v0 != v1)."""
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def pin_crossing(t: np.ndarray, v: np.ndarray, vdd: float, level: int) -> float | None:
    """The first time the pin's waveform (samples t, v of one window) crosses
    PIN_THRESHOLD_FRAC of the supply towards `level`, interpolated between
    the two samples either side; None when it does not cross (it never
    reaches the new side, or already stands there at the first sample)."""
    th = PIN_THRESHOLD_FRAC * vdd
    new_side = v >= th if level else v <= th
    if len(v) == 0 or new_side[0]:
        return None
    k = np.nonzero(new_side)[0]
    if not len(k):
        return None
    i = int(k[0])
    return crossing(t[i - 1], v[i - 1], t[i], v[i], th)


def judge_step(t: np.ndarray, waves: dict, vdd: float, step: Step, settle_s: float,
               hold_s: float, low_max_frac: float, high_min_frac: float) -> Verdict:
    """waves: name -> samples at t, for every output of step.expect and the
    step's pin. The output is judged from the window's start to the end of
    its hold, t_ref + settle_s + hold_s (t_ref: the pin's crossing, or the
    window's start for the initial state), its value there interpolated."""
    span = settle_s + hold_s
    if step.t_end - step.t_edge < span * (1 - 1e-9):
        raise Undecided(f"{step.name}: window {step.t_end - step.t_edge:g} s is shorter "
                        f"than settle + hold ({span:g} s)")
    win = (t >= step.t_edge) & (t <= step.t_end)
    if int(np.count_nonzero(win)) < 2:
        raise Undecided(f"{step.name}: {int(np.count_nonzero(win))} samples in its window")
    t_ref = step.t_edge
    if step.pin is not None:
        if step.pin not in waves:
            raise Undecided(f"{step.name}: no waveform of its input pin {step.pin}")
        edge = "rise" if step.pin_level else "fall"
        tp = pin_crossing(t[win], waves[step.pin][win], vdd, step.pin_level)
        if tp is None:
            return Verdict(step.name, False, step.pin,
                           f"undecided: input pin {step.pin} does not {edge} through "
                           f"{PIN_THRESHOLD_FRAC:.0%} of {vdd:.4g} V in its window, so the "
                           f"settle time has no start", undecided=True)
        if step.t_end - tp < span * (1 - 1e-9):
            return Verdict(step.name, False, step.pin,
                           f"undecided: input pin {step.pin} crosses "
                           f"{PIN_THRESHOLD_FRAC:.0%} only {tp - step.t_edge:.4g} s after the "
                           f"ideal edge; its window leaves {step.t_end - tp:.4g} s, less than "
                           f"settle + hold ({span:g} s)", undecided=True)
        t_ref = tp
    t_hold = min(t_ref + span, step.t_end)
    sel = (t >= step.t_edge) & (t <= t_hold)
    ts = t[sel]
    tail = len(ts) == 0 or ts[-1] < t_hold
    if tail:
        ts = np.append(ts, t_hold)
    if len(ts) < 2:
        raise Undecided(f"{step.name}: {len(ts)} samples before the end of its hold")
    since = "the input pin's crossing" if step.pin is not None else "the window's start"
    latest = 0.0
    t_settle = t_ref + settle_s
    for out, level in step.expect.items():
        vs = waves[out][sel]
        if tail:
            vs = np.append(vs, np.interp(t_hold, t, waves[out]))
        frac = high_min_frac if level else low_max_frac
        edge_v = frac * vdd
        # the band by name and edge, e.g. "low band (at most 10 % of 0.5 V, 0.05 V)"
        band = (f"{'high' if level else 'low'} band ({'at least' if level else 'at most'} "
                f"{frac * 100:g} % of {vdd:.4g} V, {edge_v:.7g} V)")
        ok = in_band(vs, vdd, level, low_max_frac, high_min_frac)
        if not ok[-1]:
            return Verdict(step.name, False, out,
                           f"{out} not in its {band} at the end of the hold: {vs[-1]:.7g} V "
                           f"at {t_hold - t_ref:.6g} s after {since}")
        bad = np.nonzero(~ok)[0]
        if len(bad):
            i = int(bad[-1])
            t_reach = crossing(ts[i], vs[i], ts[i + 1], vs[i + 1], edge_v)
            if t_reach - t_ref > settle_s:
                at_settle = np.interp(t_settle, t, waves[out])
                late = np.nonzero(~ok & (ts > t_settle))[0]
                if bool(in_band(np.array([at_settle]), vdd, level, low_max_frac,
                                high_min_frac)[0]) and len(late):
                    j = int(late[0])
                    return Verdict(step.name, False, out,
                                   f"{out} leaves its {band} during the hold: {vs[j]:.7g} V "
                                   f"at the sample {ts[j] - t_ref:.6g} s after {since} (t = "
                                   f"{ts[j]:.9g} s; in band from {settle_s:g} s to "
                                   f"{span:g} s after it)", settle_s=t_reach - t_ref)
                return Verdict(step.name, False, out,
                               f"{out} settles into its {band} only {t_reach - t_ref:.6g} s "
                               f"after {since}, past the settle time {settle_s:g} s (then "
                               f"hold {hold_s:g} s)", settle_s=t_reach - t_ref)
            latest = max(latest, t_reach - t_ref)
    return Verdict(step.name, True, None, "", settle_s=latest)


def judge_walk(t: np.ndarray, waves: dict, vdd: float, steps: list[Step], settle_s: float,
               hold_s: float, low_max_frac: float, high_min_frac: float) -> list[Verdict]:
    """Every step's verdict, in walk order."""
    return [judge_step(t, waves, vdd, s, settle_s, hold_s, low_max_frac, high_min_frac)
            for s in steps]


def slowest(verdicts: list[Verdict]) -> Verdict | None:
    """The step with the greatest settle time among those judged (None: no
    step's settle time was judged)."""
    judged = [v for v in verdicts if v.settle_s is not None]
    return max(judged, key=lambda v: v.settle_s) if judged else None


def first_failure(verdicts: list[Verdict]) -> Verdict | None:
    """The first failing step in walk order (None when all pass)."""
    for v in verdicts:
        if not v.ok:
            return v
    return None


# -- the searches -----------------------------------------------------------

def supply(k: int, step_v: float) -> float:
    """Supply point k of the grid (k * step_v), rounded to 1 uV."""
    return round(k * step_v, 6)


def stepped_vmin(points: list[tuple[float, str | None]]) -> tuple[float, float, str]:
    """points: (supply, failing arc or None) in the order scanned (downwards).
    Returns (Vmin = last passing supply, first failing supply, its arc).
    A scan whose first point fails, that never fails, or that is not
    strictly descending cannot decide."""
    if not points:
        raise Undecided("no supply point was run")
    for (a, _), (b, _) in zip(points, points[1:]):
        if not b < a:
            raise Undecided(f"supply points not descending: {a} then {b}")
    if points[0][1] is not None:
        raise Undecided(f"the first supply point {points[0][0]} V already fails "
                        f"({points[0][1]})")
    for (v_prev, _), (v, arc) in zip(points, points[1:]):
        if arc is not None:
            return v_prev, v, arc
    raise Undecided(f"no failing supply down to {points[-1][0]} V")


def scan(start_k: int, floor_k: int, step_v: float, fails) -> list[tuple[float, str | None]]:
    """The stepped scan on the supply grid: grid points start_k, start_k - 1,
    ... fails(k) -> the failing arc's name at supply(k), or None when every
    arc passes. Returns (supply, failing arc or None) in the order run.

    It goes on past the first failure down to floor_k (the supply windows,
    issue 7 item 2); where nothing has failed by floor_k it goes on down to
    the first failure or to grid 1 (the rule's scan, §5.1 item 4, which needs
    a failure to decide). A first point that fails ends it there: Vmin is then
    undecided by the rule (stepped_vmin), and no window is measured. At most
    start_k runs."""
    if start_k < 1:
        raise Undecided(f"scan start at grid {start_k}, not above 0 V")
    points: list[tuple[float, str | None]] = []
    failed = False
    k = start_k
    while k >= 1 and (k >= floor_k or not failed):
        arc = fails(k)
        points.append((supply(k, step_v), arc))
        if arc is not None:
            if k == start_k:
                break
            failed = True
        k -= 1
    return points


def bands(points: list[tuple[float, str | None]], step_v: float) -> list[dict]:
    """The scan cut into maximal runs of neighbouring grid points (one step_v
    apart) that all pass or all fail, lowest supply first: each
    {"lo_v", "hi_v", "pass"} and, for a failing run, "arcs": the failing arc
    at each of its supplies, highest supply first ({"vdd_v", "arc"}). The
    points may come in any order; a gap of more than one step between two
    scanned supplies ends a run (an unscanned supply is claimed by none)."""
    pts = sorted(points, key=lambda p: p[0])
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if round((b - a) / step_v) < 1:
            raise Undecided(f"supply {a} V scanned twice, or points closer than one step "
                            f"of {step_v:g} V ({a} V and {b} V)")
    out: list[dict] = []
    prev = None
    for v, arc in pts:
        ok = arc is None
        if (out and out[-1]["pass"] == ok and prev is not None
                and round((v - prev) / step_v) == 1):
            out[-1]["hi_v"] = v
        else:
            out.append({"lo_v": v, "hi_v": v, "pass": ok, **({} if ok else {"arcs": []})})
        if not ok:
            out[-1]["arcs"].insert(0, {"vdd_v": v, "arc": arc})
        prev = v
    return out


def windows(points: list[tuple[float, str | None]], step_v: float) -> list[tuple[float, float]]:
    """The maximal supply intervals (lo, hi) in which every arc passes at every
    scanned supply, lowest first (empty: no supply passes)."""
    return [(b["lo_v"], b["hi_v"]) for b in bands(points, step_v) if b["pass"]]


def failing_windows(points: list[tuple[float, str | None]], step_v: float) -> list[dict]:
    """The maximal supply intervals in which some arc fails at every scanned
    supply, lowest first, each with its failing arcs (bands())."""
    return [b for b in bands(points, step_v) if not b["pass"]]


def window_text(wins) -> str:
    """Windows as the datasheet prints them: "0.10-0.57 V, 1.05-1.80 V" (a
    window of one supply: "0.30 V"; none: "none"). wins: (lo, hi) pairs or
    bands() entries."""
    parts = []
    for w in wins:
        lo, hi = (w["lo_v"], w["hi_v"]) if isinstance(w, dict) else w
        parts.append(f"{lo:.2f} V" if lo == hi else f"{lo:.2f}-{hi:.2f} V")
    return ", ".join(parts) if parts else "none"


def failing_text(band: dict) -> str:
    """A failing window in words, naming its supplies and the failing arc at
    its top and bottom supply, e.g. "fails at 0.58-1.04 V (1.04 V: A rise,
    ...; 0.58 V: B fall, ...)"."""
    arcs = band["arcs"]
    ends = [arcs[0]] if len(arcs) == 1 else [arcs[0], arcs[-1]]
    return (f"fails at {window_text([band])} ("
            + "; ".join(f"{a['vdd_v']:.2f} V: {a['arc']}" for a in ends) + ")")


def bisect(lo_k: int, hi_k: int, passes, max_iter: int) -> tuple[int, int, int]:
    """Bisection on the supply grid. passes(k) -> bool; lo_k must fail and
    hi_k pass (both are run). Returns (vmin_k, last failing k, iterations);
    vmin_k is the lowest passing grid point. Bounded by max_iter runs."""
    if lo_k >= hi_k:
        raise Undecided(f"bisection bracket empty: {lo_k} >= {hi_k}")
    if not passes(hi_k):
        raise Undecided(f"bisection: the upper end (grid {hi_k}) fails")
    if passes(lo_k):
        raise Undecided(f"bisection: the lower end (grid {lo_k}) passes")
    n = 2
    while hi_k - lo_k > 1:
        if n >= max_iter:
            raise Undecided(f"bisection not closed after {n} runs")
        mid = (lo_k + hi_k) // 2
        n += 1
        if passes(mid):
            hi_k = mid
        else:
            lo_k = mid
    return hi_k, lo_k, n


def agreement(stepped_v: float, bisect_v: float, step_v: float,
              allowed_steps: int) -> tuple[int, bool]:
    """(steps apart, agree) of two Vmin values on the step_v grid."""
    apart = int(round(abs(stepped_v - bisect_v) / step_v))
    return apart, apart <= allowed_steps


def agreement_verdict(stepped_v: float, bisect_v: float, step_v: float,
                      allowed_steps: int) -> str:
    """The agreement gate's verdict in words, naming both results, how many
    steps lie between them and how many are allowed."""
    apart, agree = agreement(stepped_v, bisect_v, step_v, allowed_steps)
    return (f"stepped Vmin {stepped_v:.2f} V and bisection Vmin {bisect_v:.2f} V are {apart} "
            f"step(s) of {step_v:g} V apart (allowed {allowed_steps}): "
            f"{'agree' if agree else 'disagree'}")
