"""The Vmin verdict, as pure functions on sampled waveforms (quorumcells
library specification, §5.1).

An output is in its band when it is at most low_max_frac of the supply (a
0) or at least high_min_frac of it (a 1); a value beyond a rail reads as
the value of that rail. After an input change at t_edge the output must
reach the expected band within settle_s and then stay in it to the end of
the step's window, which is at least settle_s + hold_s long: the step
passes when the last sample out of band (if any) is followed by an in-band
sample no later than t_edge + settle_s, and the window's last sample is in
band.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class Undecided(RuntimeError):
    """The verdict cannot be given (too few samples, window too short,
    search without a bracket)."""


@dataclass(frozen=True)
class Step:
    name: str                 # the arc's name
    t_edge: float             # the ideal input edge starts
    t_end: float              # the next edge starts (end of the window)
    expect: dict              # output -> 0 or 1


@dataclass(frozen=True)
class Verdict:
    name: str
    ok: bool
    output: str | None
    why: str


def in_band(v: np.ndarray, vdd: float, level: int, low_max_frac: float,
            high_min_frac: float) -> np.ndarray:
    if level:
        return v >= high_min_frac * vdd
    return v <= low_max_frac * vdd


def judge_step(t: np.ndarray, waves: dict, vdd: float, step: Step, settle_s: float,
               hold_s: float, low_max_frac: float, high_min_frac: float) -> Verdict:
    if step.t_end - step.t_edge < settle_s + hold_s * (1 - 1e-9):
        raise Undecided(f"{step.name}: window {step.t_end - step.t_edge:g} s is shorter "
                        f"than settle + hold ({settle_s + hold_s:g} s)")
    sel = (t >= step.t_edge) & (t <= step.t_end)
    ts = t[sel]
    if len(ts) < 2:
        raise Undecided(f"{step.name}: {len(ts)} samples in its window")
    for out, level in step.expect.items():
        ok = in_band(waves[out][sel], vdd, level, low_max_frac, high_min_frac)
        if not ok[-1]:
            return Verdict(step.name, False, out,
                           f"{out} not in its {'high' if level else 'low'} band at the "
                           f"end of the hold ({waves[out][sel][-1]:.4g} V of {vdd:.4g} V)")
        bad = np.nonzero(~ok)[0]
        if len(bad):
            t_reach = ts[bad[-1] + 1]
            if t_reach - step.t_edge > settle_s:
                return Verdict(step.name, False, out,
                               f"{out} in its {'high' if level else 'low'} band only from "
                               f"{(t_reach - step.t_edge):.4g} s after the edge "
                               f"(settle {settle_s:g} s, hold to the window's end)")
    return Verdict(step.name, True, None, "")


def judge_walk(t: np.ndarray, waves: dict, vdd: float, steps: list[Step], settle_s: float,
               hold_s: float, low_max_frac: float, high_min_frac: float) -> list[Verdict]:
    """Every step's verdict, in walk order."""
    return [judge_step(t, waves, vdd, s, settle_s, hold_s, low_max_frac, high_min_frac)
            for s in steps]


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
