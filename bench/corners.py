"""What the bench sets per Liberty corner, and how its windows and steps
scale with the corner.

The corner's model section, temperature and supply come from the
quorumcells library specification (§6, `corners`). Time scales come from the
corner itself: the time unit tc is the mean 10-90 % time of an inv_1 edge
into FO4 (stage 3 of the edge shape's chain, bench/shape.py), so every
window and step below follows the corner (tt_025C_0v50: tc = 123 ns;
ss_n40C_0v50: 12.1 us; ff_125C_0v50: 5.2 ns; tt_025C_1v80: 129 ps, from the
shape decks of bench/shape.py on qc12t__inv_1.pex.spice).

What cannot be scaled by tc is a row of REST below: the rest window, over
which an edge's energy is integrated until the cell has come to rest (its
floating inner nodes settle by leakage, not by drive), and the transient's
gmin, abstol and chgtol. A Liberty corner without a row is a miss naming it.
"""
from __future__ import annotations

from .spice import BenchError

# --- scaled by the corner's time unit tc
T0_UNITS = 1.0            # the edges start at t0 = tc
# the window tw of the timing and capacitance measures: the whole input edge,
# then TW_UNITS tc for every FO4 load (C_FO4_F) the output carries, and one
# more; the outputs must have reached their rails by then (checked)
TW_UNITS = 20.0
C_FO4_F = 7e-15           # four inv_1 A pins (1.7-1.8 fF each in the Liberty at tt_025C_0v50)
# first step of the transient per input transition, and its greatest step per
# rest window (the steps between are set by the local truncation error: the
# timing of both cells at their tt_025C_0v50 points moved by under 0.06 %
# against a run whose every step was at most 1/25 of the input ramp)
STEP_PER_SLEW = 1 / 25
TMAX_PER_REST = 1 / 200

# --- per corner: the rest window (s), and the transient's abstol and chgtol.
# Rest windows, from runs of c2_vanberkel_1's cell deck at each corner with
# every edge's energy also integrated to 14 windows in octaves below a long
# one (0.1 s at tt_025C_0v50, 1 s at ss_n40C_0v50, 1 ms at ff_125C_0v50,
# 10 us at tt_025C_1v80; table points (5 ns, 1 fF), at ss (40 ns, 1 fF), at
# 1.8 V (5 ps, 1 fF)):
# - tt_025C_0v50: every edge within 0.5 % of its 0.1 s value from 3.1 ms on
#   (B falling with A=Q=0 settles last: +4.1 % at 1.6 ms); 10 ms.
# - ss_n40C_0v50: every edge within 0.5 % of its plateau from 0.25 ms to
#   8 ms; past some 10 ms two edges (A or B falling with the other input and
#   Q high) drift by 1.75 fJ per second: the final state's twin and the
#   edge's instance rest in inner states whose leakage differs by 3.5 fA for
#   seconds. 2 ms.
# - ff_125C_0v50: every edge settled within 0.1 % by 4 us; past 60 us the
#   difference of large leakage charges adds noise of 1-3 %. 20 us.
# - tt_025C_1v80: the energies grow by about 1 % per doubling of the window
#   from 1 ns to 10 us (a floating node discharged by subthreshold current
#   moves by n*Vt*ln 2 per octave of time); no rest is reached in reach.
#   1 us: the edge itself is over by 1 ns.
# chgtol 1e-18 and abstol 1e-14 avoided "timestep too small" on long windows
# at 0.5 V (toolchain notes); at 1.8 V, 1e-18 gave "timestep too small" at
# the first shaped edges (1.29e-10 s into the run) and 1e-16 ran (with it,
# c2_vanberkel_1's cell deck at (1.5 ns, 16 fF) moved by under 0.11 % with
# reltol 1e-6 for 1e-5, and under 0.02 % with the greatest step 1/400 of tw).
# gmin of the transient: 1e-15 S (toolchain notes); at ss_n40C_0v50 the
# transient's operating point of c2_vanberkel_1's cell deck did not converge
# at 1e-15 S (gmin and source stepping failed; ngspice's fallback left the
# stored outputs mid-rail) and converged at 1e-14 S, which adds some 5 fA
# per node at 0.5 V (see the report of its effect). The leakage's operating
# points have their own deck at 1e-18 S (bench/decks/leak.sp.j2).
REST = {
    "tt_025C_0v50": {"rest_s": 1e-2, "gmin": 1e-15, "abstol": 1e-14, "chgtol": 1e-18},
    "ss_n40C_0v50": {"rest_s": 2e-3, "gmin": 1e-14, "abstol": 1e-14, "chgtol": 1e-18},
    "ff_125C_0v50": {"rest_s": 2e-5, "gmin": 1e-15, "abstol": 1e-14, "chgtol": 1e-18},
    "tt_025C_1v80": {"rest_s": 1e-6, "gmin": 1e-15, "abstol": 1e-14, "chgtol": 1e-16},
}
RELTOL = 1e-5


def settings(corner: str) -> dict:
    if corner not in REST:
        raise BenchError(f"corner {corner}: no row in bench/corners.py REST (rest window, "
                         f"abstol, chgtol): the bench has not been sized there")
    return {**REST[corner], "reltol": RELTOL}


def windows(tc: float, slew: float, load: float, edge_span: float, rest_s: float) -> dict:
    """t0, tw, tr, tstep and tmax for one table point."""
    t0 = T0_UNITS * tc
    tw = slew * edge_span + TW_UNITS * tc * (1.0 + load / C_FO4_F)
    tr = max(rest_s, 10.0 * tw)
    return {"t0": t0, "tw": tw, "tr": tr, "tstep": STEP_PER_SLEW * slew,
            "tmax": TMAX_PER_REST * tr}
