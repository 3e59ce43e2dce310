"""The input edge shape at a corner, derived by the bench itself, and its
comparison with the Liberty header's edge lines.

The project's shared definition (quorumcells library specification, §4:
input edges shaped as the library's own cells make them): the library's
inv_1 in a chain of three FO4 stages, stage 1 fed an ideal ramp of 10-90 %
time 10 ps; stage 3's falling and rising edges give the fall and rise
shapes. u is the fraction of the swing done; t(L) the time of the last
crossing of level L by u in that edge (in the direction the edge moves u),
interpolated linearly between time points, level 0 taken at u = 0.001 and
level 1 at u = 0.999; tau(L) = (t(L) - t(0.5)) / (t(0.9) - t(0.1)).
The shared definition writes u = v/Vdd rising and 1 - v/Vdd falling; the
bench (as the characteriser) takes u between stage 3's own levels at the
chain's two operating points, u = (v - Vlo)/(Vhi - Vlo) rising and
(Vhi - v)/(Vhi - Vlo) falling: at ff_125C_0v50 stage 3's low level is
1.355 mV (0.27 % of the supply), 1 - v/Vdd never reaches 0.999 and the
shared form has no level 1 there; at the other Liberty corners both forms
gave taus within 0.005 of each other (the bench's shape decks in both forms,
tt_025C_0v50, ss_n40C_0v50, tt_025C_1v80).
An input edge of 10-90 % time S starting at t0 is the PWL through
(t0 + S * (tau(L) - tau(0)), L * Vdd) rising, ((1 - L) * Vdd) falling.

The Liberty states the shape in its leading comment in the lines
    * edge_levels: <17 numbers>
    * edge_rise_tau: <17 numbers>
    * edge_fall_tau: <17 numbers>
Each of the Liberty's tau values is compared with the bench's within
TAU_TOL (below: what was run to size it); a line missing, repeated or
unparsed, other levels, or a value past the tolerance is a miss naming the
edge and the level.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import deck as D
from . import spice
from .families import Family
from .spice import BenchError

LEVELS = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98,
          0.99, 1.0)
U_LO, U_HI = 0.001, 0.999          # where levels 0 and 1 are taken
STATE_FRAC = 0.01                  # stage 3's levels lie this close to the rails
SOURCE_SLEW_S = 10e-12             # stage 1's ideal ramp, 10-90 %
# The deck's time steps and windows, in units of stage 3's slower 10-90 %
# time (found by the first transient): the second transient's pulse is
# PULSE_UNITS of it long (stage 3's output ends within 0.01 % of the supply
# of its rail by then at each Liberty corner, ff_125C_0v50 aside, see the
# report) and its maximum step 1/STEPS_PER_EDGE of it. Sized by runs of the
# shape deck at tt_025C_0v50, ss_n40C_0v50, tt_025C_1v80 with the maximum
# step halved and doubled, reltol 1e-6 for 1e-5, and PULSE_UNITS 60: every
# tau moved by at most 0.0008 (at level 1; 0.0003 elsewhere).
PULSE_UNITS = 30
STEPS_PER_EDGE = 200
# The first transient: window and maximum step, far longer than stage 3's
# edges at any Liberty corner (its slowest, ss_n40C_0v50: 10-90 % times of
# 11 and 13 us).
FIRST_WINDOW_S = 2e-4
FIRST_TMAX_S = 1e-6
# Tolerance on each tau (in units of the 10-90 % time), absolute:
# - the bench's own taus moved by at most 0.0008 (at level 1; 0.0003
#   elsewhere) with its time steps halved or doubled, reltol 1e-6 for 1e-5,
#   or the pulse doubled (tt_025C_0v50, ss_n40C_0v50, tt_025C_1v80);
# - what a shape error of that size does: every tau but those of levels 0.1,
#   0.5 and 0.9 moved by 0.01 away from 0.5 (the edge stretched) moved
#   inv_1's cell_rise at tt_025C_0v50 and (200 ns, 1 fF) (index_1 near
#   1.6 tc, where the edge's shape weighs much) by 1.4 %, cell_fall by 0.7 %,
#   fall_transition by 0.8 %: half the timing tolerance; c2_vanberkel_1 at
#   (5 ns, 1 fF) moved by under 0.07 % for 0.02;
# - what it must catch: rise and fall shapes exchanged differ by 0.1 or more
#   at level 0.95 (0.117 at 0.5 V tt and ss, 0.106 at 1.8 V), a linear ramp
#   by 0.08 or more at level 0, another corner's shape by 0.067 (fall, level
#   0.98, tt_025C_0v50 against ss_n40C_0v50).
TAU_TOL = 0.01


@dataclass(frozen=True)
class Shape:
    corner: str
    vdd: float
    rise: tuple[float, ...]        # tau per level
    fall: tuple[float, ...]
    t1090_rise: float              # stage 3's 10-90 % times (s)
    t1090_fall: float

    @property
    def time_unit(self) -> float:
        """The corner's time unit for windows and steps: the mean of stage
        3's 10-90 % times (an inv_1 edge into FO4)."""
        return 0.5 * (self.t1090_rise + self.t1090_fall)

    def taus(self, rise: bool) -> tuple[float, ...]:
        return self.rise if rise else self.fall

    def span(self, rise: bool) -> float:
        """tau(1) - tau(0): the whole edge in units of its 10-90 % time."""
        t = self.taus(rise)
        return t[-1] - t[0]

    def pwl(self, rise: bool, slew: float, t0: float) -> list[tuple[float, float]]:
        """The input edge of 10-90 % time `slew` from t0 (definition item 3)."""
        t = self.taus(rise)
        return [(t0 + slew * (x - t[0]), (L if rise else 1.0 - L) * self.vdd)
                for L, x in zip(LEVELS, t)]

    def source_pwl(self, rise: bool, src: tuple[float, float], t0: float
                   ) -> list[tuple[float, float]]:
        """A datasheet driver's source edge from t0: this shape at the 10-90 %
        time src[0] rising, src[1] falling."""
        return self.pwl(rise, src[0] if rise else src[1], t0)


def source_words(src: tuple[float, float], stated: bool = True) -> str:
    """The datasheet drivers' source edges in words (the decks' comments and
    the reports' headers)."""
    return (f"the corner's edge shape (bench/shape.py) at 10-90 % {src[0]:.4g} s rising, "
            f"{src[1]:.4g} s falling" + (" (the datasheet's stated source edges)" if stated
                                         else " (no source edges stated: a stand-in, the "
                                              "datasheet's delay and energy not compared)"))


def taus_from_times(times: list[float], where: str) -> tuple[float, ...]:
    if len(times) != len(LEVELS):
        raise BenchError(f"{where}: {len(times)} level times, expected {len(LEVELS)}")
    for k in range(1, len(times)):
        if not times[k] > times[k - 1]:
            raise BenchError(f"{where}: level {LEVELS[k]:g} crossed at {times[k]:.6g} s, not "
                             f"after level {LEVELS[k - 1]:g} ({times[k - 1]:.6g} s)")
    i10, i50, i90 = LEVELS.index(0.1), LEVELS.index(0.5), LEVELS.index(0.9)
    s = times[i90] - times[i10]
    return tuple((t - times[i50]) / s for t in times)


def context(corner: dict, models: str, netlist: str, inv: Family, inv_full: str,
            vdd: float) -> dict:
    ramp = SOURCE_SLEW_S / 0.8           # 10-90 % of a linear ramp is 0.8 of it
    return {"corner": corner, "models": models, "netlist": netlist, "inv_full": inv_full,
            "inv_ports": list(inv.ports), "vdd": float(vdd),
            "src_slew": spice.spice_num(SOURCE_SLEW_S), "src_ramp": spice.spice_num(ramp),
            "t1": spice.spice_num(ramp), "tstop1": spice.spice_num(FIRST_WINDOW_S),
            "tp1": spice.spice_num(FIRST_WINDOW_S / 2),
            "tmax1": spice.spice_num(FIRST_TMAX_S), "pulse_units": PULSE_UNITS,
            "steps_per_edge": STEPS_PER_EDGE,
            "levels": [(i, U_LO if L == 0 else U_HI if L == 1 else L)
                       for i, L in enumerate(LEVELS)],
            "u_lo": U_LO, "u_hi": U_HI}


def derive(corner_name: str, text: str, run_dir: Path, vdd: float, runner=None) -> Shape:
    """Run the shape deck (runner(text, run_dir, where) -> ngspice's output;
    default spice.run); the shape, or a BenchError naming the edge and the
    level that could not be measured."""
    where = f"edge shape at {corner_name}"
    stdout = (runner or spice.run)(text, run_dir, where)
    r = spice.parse_results(stdout, ["tslow", "p_tp", "vlo", "vhi", "vend_fall", "vend_rise"],
                            where)
    for k, want in (("vlo", 0.0), ("vhi", vdd)):
        if not abs(r[k] - want) <= STATE_FRAC * vdd:
            raise BenchError(f"{where}: stage 3's level {k} = {r[k]:.6g} V, not within "
                             f"{STATE_FRAC * 100:g} % of the supply of its rail")
    out = {}
    for edge, end in (("fall", r["vend_fall"]), ("rise", r["vend_rise"])):
        times = []
        for i, L in enumerate(LEVELS):
            try:
                times.append(spice.parse_results(stdout, [f"{edge}_{i}"], where)[f"{edge}_{i}"])
            except BenchError:
                u_end = ((end - r["vlo"]) if edge == "rise" else (r["vhi"] - end)) / (
                    r["vhi"] - r["vlo"])
                u = U_LO if L == 0 else U_HI if L == 1 else L
                raise BenchError(f"{where}: the {edge} edge's level {L:g} (u = {u:g}) not "
                                 f"crossed: stage 3's output ends at {end:.6g} V (u = "
                                 f"{u_end:.6g}) after {r['p_tp']:.4g} s") from None
        out[edge] = taus_from_times(times, f"{where}, {edge} edge")
        i10, i90 = LEVELS.index(0.1), LEVELS.index(0.9)
        out[f"{edge}_s"] = times[i90] - times[i10]
    return Shape(corner_name, vdd, out["rise"], out["fall"], out["rise_s"], out["fall_s"])


_LINE = re.compile(r"^\s*\*\s*(edge_levels|edge_rise_tau|edge_fall_tau):(.*)$")


def header_lines(liberty: Path) -> dict:
    """The edge lines of the Liberty's leading /* ... */ comment:
    {key: [numbers]}; a key given twice or a line not parsed is a
    BenchError, a key missing is simply absent."""
    text = Path(liberty).read_text()
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    if not m:
        raise BenchError(f"{Path(liberty).name}: no leading /* ... */ comment (the header "
                         f"that states the input edge shape)")
    got: dict = {}
    for ln in m.group(1).splitlines():
        mm = _LINE.match(ln)
        if not mm:
            if re.search(r"edge_(levels|rise_tau|fall_tau)", ln):
                raise BenchError(f"{Path(liberty).name}: header line not in the form "
                                 f"' * <key>: <numbers>': {ln.strip()!r}")
            continue
        key, rest = mm.group(1), mm.group(2).split()
        if key in got:
            raise BenchError(f"{Path(liberty).name}: header line {key} given twice")
        try:
            nums = [float(x) for x in rest]
        except ValueError:
            raise BenchError(f"{Path(liberty).name}: header line {key}: not numbers: "
                             f"{' '.join(rest)!r}") from None
        if not all(math.isfinite(x) for x in nums):
            raise BenchError(f"{Path(liberty).name}: header line {key}: not finite: "
                             f"{' '.join(rest)!r}")
        got[key] = nums
    return got


def compare(res, shape: Shape, liberty: Path) -> None:
    """The Liberty's edge lines against the bench's shape, into `res`
    (compare.Result): a row per edge and level, a miss per value past
    TAU_TOL, per line missing or of the wrong length."""
    who = "edge shape"
    try:
        lines = header_lines(liberty)
    except BenchError as e:
        res.miss(who, str(e))
        return
    lv = lines.get("edge_levels")
    if lv is None:
        res.miss(who, "Liberty header line 'edge_levels' missing")
    elif len(lv) != len(LEVELS) or any(abs(a - b) > 1e-12 for a, b in zip(lv, LEVELS)):
        res.miss(who, f"Liberty header edge_levels {lv}, the shared definition's are "
                      f"{list(LEVELS)}")
        return
    for edge in ("rise", "fall"):
        key = f"edge_{edge}_tau"
        got = lines.get(key)
        if got is None:
            res.miss(who, f"Liberty header line '{key}' missing: the {edge} edge's shape is "
                          f"not stated")
            continue
        if len(got) != len(LEVELS):
            res.miss(who, f"Liberty header {key}: {len(got)} numbers, expected {len(LEVELS)}")
            continue
        for L, a, b in zip(LEVELS, got, shape.taus(edge == "rise")):
            res.tau(who, f"{edge} edge tau at level {L:g}", a, b, TAU_TOL)
