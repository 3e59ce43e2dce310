"""Measurements on sampled waveforms: pure functions, no simulator.

All crossings are found by linear interpolation between samples; each
returns None when the waveform does not cross, and the caller turns a None
into an error that names the arc (nothing becomes a zero).
"""
from __future__ import annotations

import numpy as np


def last_crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
                  t0: float, t1: float) -> float | None:
    """The last time in [t0, t1] at which v crosses `level` in the given
    direction (rising: from below to at-or-above). The segment that
    straddles t0 counts (a breakpoint may sit a rounding error before t0)."""
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(sel) and sel[0] > 0:
        sel = np.concatenate(([sel[0] - 1], sel))
    if len(sel) < 2:
        return None
    ts, vs = t[sel], v[sel]
    if rising:
        idx = np.nonzero((vs[:-1] < level) & (vs[1:] >= level))[0]
    else:
        idx = np.nonzero((vs[:-1] > level) & (vs[1:] <= level))[0]
    if len(idx) == 0:
        return None
    i = idx[-1]
    v0, v1 = vs[i], vs[i + 1]
    return float(ts[i] + (level - v0) * (ts[i + 1] - ts[i]) / (v1 - v0))


def edge_times(t, v, vdd, rising, t0, t1, thresholds) -> dict | None:
    """{'d': 50 % time, 'lo': 10 % time, 'hi': 90 % time} of the edge in
    [t0, t1] (the last such edge), thresholds = (delay, slew_lo, slew_hi)."""
    d, lo, hi = thresholds
    td = last_crossing(t, v, d * vdd, rising, t0, t1)
    if td is None:
        return None
    if rising:
        t_lo = last_crossing(t, v, lo * vdd, True, t0, td)
        t_hi = last_crossing(t, v, hi * vdd, True, td, t1)
    else:
        t_hi = last_crossing(t, v, hi * vdd, False, t0, td)
        t_lo = last_crossing(t, v, lo * vdd, False, td, t1)
    if t_lo is None or t_hi is None:
        return None
    return {"d": td, "lo": t_lo, "hi": t_hi}


def transition(e: dict, rising: bool) -> float:
    return e["hi"] - e["lo"] if rising else e["lo"] - e["hi"]


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1] (ends interpolated)."""
    sel = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[sel], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[sel], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def tail_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float, frac: float = 0.1) -> float:
    """Time-weighted mean of y over the last `frac` of [t0, t1]."""
    a = t1 - frac * (t1 - t0)
    return integral(t, y, a, t1) / (t1 - a)


def dynamic_energy(t, i_supply, vdd, t0, t1) -> float:
    """Energy the supply delivers in [t0, t1] beyond its static draw, the
    static draw taken as the mean over the last tenth of the window (the
    new state's leakage). i_supply: current out of the supply's + terminal
    (ngspice's i(V) negated)."""
    return vdd * (integral(t, i_supply, t0, t1) - tail_mean(t, i_supply, t0, t1) * (t1 - t0))


def input_capacitance(t, i_in, vdd, rising, t0, t_d, t1, delay_frac) -> float:
    """An input pin's capacitance on one edge: the charge the pin takes from
    the start of its edge (t0) to its delay-threshold crossing (t_d), over
    that share of the supply, delay_frac * vdd. It is the load a driver sees
    up to its own delay threshold: the charge the pin takes later, as the
    cell's output swings back through the gate-drain overlap, reaches the
    driver after its delay has been measured, and counting it made OpenSTA's
    inv_1 delays into FO4 inv_1 loads 7 to 9 % slow against ngspice at
    tt_025C_0v50 (the timing correlation of §4). i_in: the current into the
    pin (the source's i negated); its static draw, the mean over the last
    tenth of [t0, t1], is taken off. Sign: positive for a rising edge that
    takes charge and a falling one that gives it back."""
    q = integral(t, i_in, t0, t_d) - tail_mean(t, i_in, t0, t1) * (t_d - t0)
    return (q if rising else -q) / (delay_frac * vdd)


def settled(v_end: float, level: int, vdd: float, frac: float) -> bool:
    """v_end within frac*vdd of the rail of `level`."""
    return abs(v_end - (vdd if level else 0.0)) <= frac * vdd


def mean(xs: list[float]) -> float:
    if not xs:
        raise ValueError("mean of nothing")
    return float(sum(xs) / len(xs))


def value_range(xs: list[float]) -> list[float]:
    """[least, greatest]."""
    if not xs:
        raise ValueError("range of nothing")
    return [float(min(xs)), float(max(xs))]
