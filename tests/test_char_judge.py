"""The Vmin verdict and searches (quorumcells.char.judge) on synthetic
waveforms: the Vmin faults of the quorumcells library specification, §12,
and the least/greatest values the searches report. No simulator runs here.

One step of the verdict's voltage is DV = 1 uV: the verdict compares sample
values with the band's edges, so a value one DV beyond an edge is the
smallest change it can see in a sampled waveform written in double
precision. One step of time is one sample (DT) where the waveform jumps
from sample to sample; where it crosses a band's edge or 50 % on a
straight line between two samples, the verdict finds the crossing on that
line, and one step of time is TSTEP = 1 ns (1e-6 of settle_s, 1e-4 of a
sample spacing), well above the double-precision resolution of times near
1 ms (about 2e-19 s).
"""
import re

import numpy as np
import pytest

from quorumcells import config
from quorumcells.char import decks
from quorumcells.char import judge as J
from quorumcells.char import vmin as V
from quorumcells.stategraph import covering_walk, function_of

VP = config.spec()["vmin"]
SETTLE = float(VP["settle_s"])
HOLD = float(VP["hold_s"])
LO = float(VP["band"]["low_max_frac"])
HI = float(VP["band"]["high_min_frac"])
STEP_V = float(VP["step_v"])
ALLOWED = int(VP["bisection_agreement_steps"])
VDD = 0.5
DV = 1e-6
DT = HOLD / 100            # sample spacing of the synthetic waveforms
TW = SETTLE + HOLD
TSTEP = 1e-9               # one step of an interpolated crossing's time


def settling(final: float, start: float, tau: float = SETTLE / 20):
    """One step from t=0 to TW: an output moving from `start` to `final`."""
    t = np.arange(0.0, TW + DT / 2, DT)
    v = final + (start - final) * np.exp(-t / tau)
    return t, v


ARC = "A rise, AY 01->10"


def verdict(t, v, level):
    step = J.Step(ARC, 0.0, TW, {"Y": level})
    return J.judge_step(t, {"Y": v}, VDD, step, SETTLE, HOLD, LO, HI)


def band_text(level):
    """How the verdict names a band: its side, its fraction and its edge."""
    frac = HI if level else LO
    return (f"{'high' if level else 'low'} band ({'at least' if level else 'at most'} "
            f"{frac * 100:g} % of {VDD:.4g} V, {frac * VDD:.7g} V)")


def assert_names(v, text, *more):
    """The failing verdict names the arc, the output and the planted fault."""
    assert not v.ok and v.name == ARC and v.output == "Y", v
    for x in (text,) + more:
        assert x in v.why, (x, v.why)


# -- §12 Vmin faults: the band -------------------------------------------------

@pytest.mark.fault("vmin", "settle_low_plus_step")
def test_settles_at_low_edge_plus_one_step_fails():
    t, v = settling(LO * VDD + DV, VDD)
    assert_names(verdict(t, v, 0), f"Y not in its {band_text(0)} at the end of the hold: "
                 f"{LO * VDD + DV:.7g} V")


@pytest.mark.fault("vmin", "settle_high_minus_step")
def test_settles_at_high_edge_minus_one_step_fails():
    t, v = settling(HI * VDD - DV, 0.0)
    assert_names(verdict(t, v, 1), f"Y not in its {band_text(1)} at the end of the hold: "
                 f"{HI * VDD - DV:.7g} V")


@pytest.mark.fault("vmin", "settle_low_minus_step_passes")
def test_settles_at_low_edge_minus_one_step_passes():
    t, v = settling(LO * VDD - DV, VDD)
    assert verdict(t, v, 0).ok


def test_settles_at_high_edge_plus_one_step_passes():
    t, v = settling(HI * VDD + DV, 0.0)
    assert verdict(t, v, 1).ok


def test_band_edges_themselves_are_in_band():
    t = np.arange(0.0, TW + DT / 2, DT)
    assert verdict(t, np.where(t < SETTLE / 2, VDD, LO * VDD), 0).ok
    assert verdict(t, np.where(t < SETTLE / 2, 0.0, HI * VDD), 1).ok


def test_wrong_level_fails():
    t, v = settling(0.0, VDD)
    assert_names(verdict(t, v, 1), f"Y not in its {band_text(1)} at the end of the hold")


# -- §12 Vmin faults: the hold -------------------------------------------------

@pytest.mark.fault("vmin", "hold_leaves_band_one_sample")
def test_hold_leaving_band_for_one_sample_fails():
    t, v = settling(0.0, VDD)
    assert verdict(t, v, 0).ok                      # the same waveform, unplanted
    k = int(np.searchsorted(t, SETTLE + HOLD / 2))  # one sample inside the hold
    v = v.copy()
    v[k] = LO * VDD + DV
    bad = verdict(t, v, 0)
    assert_names(bad, f"Y leaves its {band_text(0)} during the hold: {LO * VDD + DV:.7g} V "
                 f"at the sample {t[k]:.6g} s after the window's start")
    # the same sample one step inside the band passes
    v[k] = LO * VDD - DV
    assert verdict(t, v, 0).ok


def test_hold_leaving_band_at_its_last_sample_fails():
    t, v = settling(0.0, VDD)
    v = v.copy()
    v[-1] = LO * VDD + DV
    assert_names(verdict(t, v, 0), f"Y not in its {band_text(0)} at the end of the hold: "
                 f"{LO * VDD + DV:.7g} V")


def test_reaching_band_one_sample_after_settle_fails_one_before_passes():
    t = np.arange(0.0, TW + DT / 2, DT)
    k = int(round(SETTLE / DT))                      # t[k] == SETTLE
    late = np.where(np.arange(len(t)) >= k + 1, 0.0, VDD)
    on_time = np.where(np.arange(len(t)) >= k, 0.0, VDD)
    early = np.where(np.arange(len(t)) >= k - 1, 0.0, VDD)
    assert_names(verdict(t, late, 0), f"Y settles into its {band_text(0)} only ",
                 f"past the settle time {SETTLE:g} s")
    assert verdict(t, on_time, 0).ok
    assert verdict(t, early, 0).ok


def test_glitch_inside_settle_time_passes():
    t, v = settling(0.0, VDD)
    v = v.copy()
    v[int(np.searchsorted(t, SETTLE / 2))] = VDD     # leaves the band, returns in time
    assert verdict(t, v, 0).ok


def test_window_shorter_than_settle_plus_hold_is_undecided():
    t, v = settling(0.0, VDD)
    step = J.Step("x", 0.0, TW - DT, {"Y": 0})
    with pytest.raises(J.Undecided, match=r"^x: window .* s is shorter than settle \+ hold"):
        J.judge_step(t, {"Y": v}, VDD, step, SETTLE, HOLD, LO, HI)


def test_window_without_samples_is_undecided():
    step = J.Step("x", 0.0, TW, {"Y": 0})
    t = np.array([0.0, 2 * TW])
    with pytest.raises(J.Undecided, match=r"^x: 1 samples in its window$"):
        J.judge_step(t, {"Y": np.zeros(2)}, VDD, step, SETTLE, HOLD, LO, HI)


# -- the first failing arc ------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_first_failure_is_first_in_walk_order(order):
    a = J.Verdict("A rise", False, "Q", "a")
    b = J.Verdict("B rise", False, "Q", "b")
    ok = J.Verdict("A fall", True, None, "")
    vs = [ok, a, b] if order == 0 else [ok, b, a]
    assert J.first_failure(vs).name == ("A rise" if order == 0 else "B rise")
    assert J.first_failure([ok, ok]) is None


def test_judge_walk_names_the_failing_step():
    t = np.arange(0.0, 3 * TW + DT / 2, DT)
    y = np.where(t <= TW, VDD, 0.0)                  # fell at the first edge
    steps = [J.Step("initial", 0.0, TW, {"Y": 1}), J.Step("A rise", TW, 2 * TW, {"Y": 0}),
             J.Step("A fall", 2 * TW, 3 * TW, {"Y": 1})]
    vs = J.judge_walk(t, {"Y": y}, VDD, steps, SETTLE, HOLD, LO, HI)
    assert [v.ok for v in vs] == [True, True, False]
    assert J.first_failure(vs).name == "A fall"


# -- stepped Vmin: the last passing supply ---------------------------------------

def test_stepped_vmin_is_last_passing_supply():
    pts = [(0.32, None), (0.31, None), (0.30, "B rise")]
    assert J.stepped_vmin(pts) == (0.31, 0.30, "B rise")


def test_stepped_vmin_is_not_the_least_passing_supply():
    # a pass below the first failure does not count: Vmin is the last
    # passing supply before the first failing one, not the least passing
    pts = [(0.32, None), (0.31, "A fall"), (0.30, None)]
    assert J.stepped_vmin(pts)[0] == 0.32


def test_stepped_scan_in_the_wrong_order_is_undecided():
    with pytest.raises(J.Undecided, match=r"supply points not descending: 0.3 then 0.31"):
        J.stepped_vmin([(0.30, None), (0.31, None), (0.32, "x")])


def test_stepped_scan_failing_at_start_or_never_is_undecided():
    with pytest.raises(J.Undecided, match=r"the first supply point 1.8 V already fails "
                                          r"\(A rise\)"):
        J.stepped_vmin([(1.8, "A rise"), (1.79, None)])
    with pytest.raises(J.Undecided, match=r"no failing supply down to 0.01 V"):
        J.stepped_vmin([(0.02, None), (0.01, None)])
    with pytest.raises(J.Undecided, match=r"no supply point was run"):
        J.stepped_vmin([])


# -- bisection --------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [2, 37, 179])
def test_bisection_finds_lowest_passing_grid_point(threshold):
    runs = []

    def passes(k):
        runs.append(k)
        return k >= threshold
    vk, lk, n = J.bisect(1, 180, passes, 12)
    assert (vk, lk) == (threshold, threshold - 1)
    assert n == len(runs)


def test_bisection_without_bracket_is_undecided():
    with pytest.raises(J.Undecided, match=r"the lower end \(grid 1\) passes"):
        J.bisect(1, 180, lambda k: True, 12)          # lower end passes
    with pytest.raises(J.Undecided, match=r"the upper end \(grid 180\) fails"):
        J.bisect(1, 180, lambda k: False, 12)         # upper end fails
    with pytest.raises(J.Undecided, match=r"bisection not closed after 4 runs"):
        J.bisect(1, 180, lambda k: k >= 90, 4)        # not closed within its count


# -- stepped against bisection: the gate ------------------------------------------

@pytest.mark.fault("vmin", "bisection_one_step_passes")
@pytest.mark.parametrize("sign", [1, -1])
def test_one_step_apart_agrees(sign):
    b = 0.21 + sign * ALLOWED * STEP_V
    apart, agree = J.agreement(0.21, b, STEP_V, ALLOWED)
    assert apart == ALLOWED and agree
    assert J.agreement_verdict(0.21, b, STEP_V, ALLOWED) == (
        f"stepped Vmin 0.21 V and bisection Vmin {b:.2f} V are {ALLOWED} step(s) of "
        f"{STEP_V:g} V apart (allowed {ALLOWED}): agree")


@pytest.mark.fault("vmin", "bisection_two_steps_fails")
@pytest.mark.parametrize("sign", [1, -1])
def test_two_steps_apart_fails(sign):
    b = 0.21 + sign * (ALLOWED + 1) * STEP_V
    apart, agree = J.agreement(0.21, b, STEP_V, ALLOWED)
    assert apart == ALLOWED + 1 and not agree
    assert J.agreement_verdict(0.21, b, STEP_V, ALLOWED) == (
        f"stepped Vmin 0.21 V and bisection Vmin {b:.2f} V are {ALLOWED + 1} step(s) of "
        f"{STEP_V:g} V apart (allowed {ALLOWED}): disagree")


def test_supply_grid_is_exact():
    assert J.supply(180, STEP_V) == 1.8
    assert J.supply(17, STEP_V) == 0.17


# -- §5.1 item 2: the settle time runs from the input pin's 50 % crossing --------
#
# A step of the walk: the ideal source's edge at T_EDGE; the inv_1 driver
# brings the cell's input pin A through 50 % of the supply D = 200 us later
# (a straight ramp over 2 D, sampled every DT, so the crossing lies exactly
# at T_EDGE + D); the window is the walk's time unit (driver allowance +
# settle + hold). D is of the order measured at ss_n40C_0v50 near 0.37 V: the
# driver's 50 % delay reached 167 us (/work/runs/h2/exp/walktime.py,
# c2_vanberkel_1 at 0.37 V).

T_EDGE = 1e-3
D = 2e-4
WIN = SETTLE + SETTLE + HOLD          # as vmin.step_time: allowance + settle + hold
T_PIN = T_EDGE + D


def grid(t0=0.0, t1=None, offset=0.0):
    t1 = T_EDGE + WIN if t1 is None else t1
    return np.arange(t0 + offset, t1 + DT / 2, DT)


def ramp(t, t_cross, frac, v0, v1, dur):
    """A straight ramp from v0 to v1 lasting dur, placed so that it passes
    frac * VDD at t_cross; flat before and after."""
    t_start = t_cross - (frac * VDD - v0) / (v1 - v0) * dur
    x = np.clip((t - t_start) / dur, 0.0, 1.0)
    return v0 + (v1 - v0) * x


def pin_wave(t, level=1, t_cross=T_PIN, dur=2 * D):
    return (ramp(t, t_cross, 0.5, 0.0, VDD, dur) if level
            else ramp(t, t_cross, 0.5, VDD, 0.0, dur))


def out_falling(t, t_band):
    """Y falling from VDD to 0 in a 100 us ramp that enters its low band
    (LO * VDD) at exactly t_band."""
    return ramp(t, t_band, LO, VDD, 0.0, 1e-4)


def pin_step(pin="A", level=1, t_end=None):
    return J.Step("A rise, AY 01->10", T_EDGE, T_EDGE + WIN if t_end is None else t_end,
                  {"Y": 0}, pin=pin, pin_level=level)


def judge_pin(t, a, y, step=None):
    return J.judge_step(t, {"A": a, "Y": y}, VDD, step or pin_step(), SETTLE, HOLD, LO, HI)


def judge_from_ideal_edge(t, y):
    """The rule before §5.1 item 2 was reworded: settle from the ideal edge."""
    st = J.Step("A rise, AY 01->10", T_EDGE, T_EDGE + WIN, {"Y": 0})
    return J.judge_step(t, {"Y": y}, VDD, st, SETTLE, HOLD, LO, HI)


def test_pin_crossing_is_where_the_synthetic_pin_crosses():
    t = grid()
    assert J.pin_crossing(t, pin_wave(t), VDD, 1) == pytest.approx(T_PIN, abs=1e-15)
    assert J.pin_crossing(t, pin_wave(t, 0), VDD, 0) == pytest.approx(T_PIN, abs=1e-15)


@pytest.mark.fault("vmin", "settle_from_pin_one_step_past")
@pytest.mark.parametrize("level", [1, 0])
def test_output_one_step_past_settle_after_pin_fails(level):
    t = grid()
    v = judge_pin(t, pin_wave(t, level), out_falling(t, T_PIN + SETTLE + TSTEP),
                  pin_step(level=level))
    assert not v.ok and not v.undecided and v.output == "Y"
    assert "after the input pin's crossing" in v.why


@pytest.mark.fault("vmin", "settle_from_pin_one_step_inside_passes")
@pytest.mark.parametrize("level", [1, 0])
def test_output_one_step_inside_settle_after_pin_passes(level):
    t = grid()
    y = out_falling(t, T_PIN + SETTLE - TSTEP)
    assert judge_pin(t, pin_wave(t, level), y, pin_step(level=level)).ok
    # the same waveform judged from the ideal source's edge, D earlier, fails
    assert not judge_from_ideal_edge(t, y).ok


def test_settle_runs_from_the_pins_50_percent_not_its_band():
    """A pin with a slow tail: through 50 % at T_PIN, into its 90 % band
    only 400 us later. The output counts from T_PIN."""
    t = grid()
    a = np.where(t <= T_PIN, pin_wave(t), VDD / 2 + (t - T_PIN) * (0.4 * VDD / 4e-4))
    a = np.minimum(a, VDD)
    assert J.pin_crossing(t, a, VDD, 1) == pytest.approx(T_PIN, abs=1e-15)
    assert not judge_pin(t, a, out_falling(t, T_PIN + SETTLE + TSTEP)).ok
    assert judge_pin(t, a, out_falling(t, T_PIN + SETTLE - TSTEP)).ok


@pytest.mark.parametrize("order", [0, 1])
def test_settle_runs_from_the_pins_first_crossing(order):
    """A pin that crosses 50 %, falls back and crosses again 100 us later:
    the settle time starts at the first crossing. order 1 judges the
    waveform whose second crossing is the one 100 us earlier, i.e. the
    first crossing moved: the verdict follows the earlier one either way."""
    t = grid()
    t1, t2 = (T_PIN, T_PIN + 1e-4) if order == 0 else (T_PIN - 1e-4, T_PIN)
    a = pin_wave(t, t_cross=t1, dur=DT * 4)
    back = (t > t1 + 3 * DT) & (t < t2 - 3 * DT)
    a = np.where(back, 0.0, a)
    a = np.where(t >= t2 - 3 * DT, pin_wave(t, t_cross=t2, dur=DT * 4), a)
    assert J.pin_crossing(t, a, VDD, 1) == pytest.approx(t1, abs=1e-15)
    assert not judge_pin(t, a, out_falling(t, t1 + SETTLE + TSTEP)).ok
    assert judge_pin(t, a, out_falling(t, t1 + SETTLE - TSTEP)).ok


# -- band crossings interpolated between samples ---------------------------------

@pytest.mark.fault("vmin", "interpolated_crossing_one_step_past")
def test_crossing_between_samples_just_past_settle_fails():
    t = grid(offset=DT / 2)             # samples at T_PIN + SETTLE -+ DT / 2
    k = int(np.searchsorted(t, T_PIN + SETTLE))
    assert t[k - 1] < T_PIN + SETTLE - TSTEP and t[k] > T_PIN + SETTLE + TSTEP
    v = judge_pin(t, pin_wave(t), out_falling(t, T_PIN + SETTLE + TSTEP))
    assert not v.ok and v.output == "Y"


@pytest.mark.fault("vmin", "interpolated_crossing_one_step_inside_passes")
def test_crossing_between_samples_just_inside_settle_passes():
    t = grid(offset=DT / 2)
    k = int(np.searchsorted(t, T_PIN + SETTLE))
    assert t[k - 1] < T_PIN + SETTLE - TSTEP and t[k] > T_PIN + SETTLE + TSTEP
    y = out_falling(t, T_PIN + SETTLE - TSTEP)
    assert judge_pin(t, pin_wave(t), y).ok
    # the first in-band sample lies DT / 2 past the limit: judged at the
    # next sample (the rule before), the same waveform would fail
    assert y[k - 1] > LO * VDD and y[k] <= LO * VDD


def test_pin_crossing_between_samples_is_interpolated():
    t = grid(offset=DT / 2)             # the pin crosses 50 % between samples
    assert not np.any(np.isclose(t, T_PIN, rtol=0, atol=DT / 10))
    assert not judge_pin(t, pin_wave(t), out_falling(t, T_PIN + SETTLE + TSTEP)).ok
    assert judge_pin(t, pin_wave(t), out_falling(t, T_PIN + SETTLE - TSTEP)).ok


def test_hold_end_is_interpolated():
    """The output leaves its band between the last sample and the hold's
    end (T_PIN + SETTLE + HOLD): one step before that end fails, one step
    after it passes (it is then outside the step's hold)."""
    t = grid(offset=DT / 2)
    t_hold = T_PIN + SETTLE + HOLD
    y0 = out_falling(t, T_EDGE + SETTLE / 2)

    def leaving(t_out):
        return np.maximum(y0, ramp(t, t_out, LO, 0.0, VDD, 1e-4))
    bad = judge_pin(t, pin_wave(t), leaving(t_hold - TSTEP))
    assert not bad.ok and "end of the hold" in bad.why
    assert judge_pin(t, pin_wave(t), leaving(t_hold + TSTEP)).ok


# -- an undecided pin fails by name, never passes --------------------------------

@pytest.mark.fault("vmin", "pin_crossing_not_found")
def test_pin_that_never_crosses_is_undecided_and_fails():
    t = grid()
    a = np.zeros_like(t)                 # the driver never moves the pin
    v = judge_pin(t, a, out_falling(t, T_PIN + SETTLE / 2))
    assert not v.ok and v.undecided and v.output == "A"
    assert "undecided" in v.why and "input pin A" in v.why


@pytest.mark.parametrize("level", [1, 0])
def test_pin_one_step_short_of_50_percent_is_undecided_one_step_past_decides(level):
    t = grid()
    th = 0.5 * VDD

    def pin_to(peak):                    # from the old rail towards the new, stopping at peak
        v0 = 0.0 if level else VDD
        return v0 + (peak - v0) * np.clip((t - T_EDGE) / (2 * D), 0, 1)
    y = out_falling(t, T_EDGE + 2 * D + SETTLE / 2)
    short = judge_pin(t, pin_to(th - DV if level else th + DV), y, pin_step(level=level))
    assert not short.ok and short.undecided and short.output == "A"
    assert judge_pin(t, pin_to(th + DV if level else th - DV), y, pin_step(level=level)).ok


def test_pin_already_past_50_percent_at_the_edge_is_undecided():
    t = grid()
    a = np.full_like(t, VDD)             # already at its new level when its edge begins
    v = judge_pin(t, a, out_falling(t, T_PIN + SETTLE / 2))
    assert not v.ok and v.undecided and "input pin A" in v.why


def test_pin_too_late_for_the_whole_hold_is_undecided():
    """The window must hold settle + hold after the pin's crossing: a pin
    one step later than that is undecided, one step earlier is judged."""
    t = grid()
    t_last = T_EDGE + WIN - SETTLE - HOLD           # the latest crossing with a whole hold
    late = judge_pin(t, pin_wave(t, t_cross=t_last + TSTEP), out_falling(t, t_last + 1e-4))
    assert not late.ok and late.undecided and "less than settle + hold" in late.why
    assert judge_pin(t, pin_wave(t, t_cross=t_last - TSTEP), out_falling(t, t_last + 1e-4)).ok


def test_missing_pin_waveform_is_undecided():
    t = grid()
    with pytest.raises(J.Undecided, match="input pin A"):
        J.judge_step(t, {"Y": out_falling(t, T_PIN + SETTLE / 2)}, VDD, pin_step(), SETTLE,
                     HOLD, LO, HI)


# -- the walk's steps name their pins ---------------------------------------------

def test_walk_steps_name_each_arcs_pin_and_its_new_level():
    f = function_of("c2_vanberkel_1")
    walk = covering_walk(f)
    dut = decks.Dut(cell="c2_vanberkel_1", sub=None, func=f)
    steps = V.walk_steps(dut, walk, V.step_time(VP))
    assert steps[0].pin is None
    assert len(steps) == len(walk) + 1
    for st, a in zip(steps[1:], walk):
        assert st.pin == a.pin
        assert st.pin_level == a.dst[0][f.inputs.index(a.pin)] == int(a.rise)


def test_walk_window_allows_the_driver_its_own_settle_time():
    assert V.driver_allowance_s(VP) == SETTLE
    assert V.step_time(VP) == pytest.approx(SETTLE + SETTLE + HOLD)


# -- the verdict of one supply through vmin.judge_supply ---------------------------

class _FakeSession:
    def fail(self, what):
        return RuntimeError(what)


class _FakeBench:
    """Stands in for vmin.WalkBench: returns synthetic waveforms of inv_1's
    walk (no simulator). Each arc's pin crosses 50 % D after its ideal edge;
    the output enters its band `late` after the pin's crossing + settle_s."""

    def __init__(self, late):
        self.f = function_of("inv_1")
        self.walk = covering_walk(self.f)
        self.dut = decks.Dut(cell="inv_1", sub=None, func=self.f)
        self.s = _FakeSession()
        self.late = late

    def run(self, vdd, tw, tmax, arc, name="walk"):
        steps = V.walk_steps(self.dut, self.walk, tw)
        t = np.arange(0.0, (len(self.walk) + 1) * tw + DT / 2, DT)
        a = np.full_like(t, 0.0 if C_INV_A0 == 0 else VDD)
        y = np.full_like(t, VDD if C_INV_A0 == 0 else 0.0)
        for st in steps[1:]:
            tp = st.t_edge + D
            a = np.where(t >= st.t_edge, pin_wave(t, st.pin_level, tp), a)
            band_frac = HI if st.expect["Y"] else LO
            v0, v1 = (0.0, VDD) if st.expect["Y"] else (VDD, 0.0)
            y = np.where(t >= st.t_edge,
                         ramp(t, tp + SETTLE + self.late, band_frac, v0, v1, 1e-4), y)
        return {"time": t, "v(w_A)": a, "v(w_Y)": y}


C_INV_A0 = 0     # inv_1's walk starts with A = 0, Y = 1 (stategraph.initial_state)


@pytest.mark.parametrize("late,ok", [(TSTEP, False), (-TSTEP, True)])
def test_judge_supply_times_settle_from_the_pin(late, ok):
    bad, slow = V.judge_supply(_FakeBench(late), VDD, VP)
    assert (bad is None) == ok
    if ok:
        assert slow["slowest_settle_s"] == pytest.approx(SETTLE - TSTEP, abs=1e-12)
    if not ok:
        assert bad.output == "Y" and "after the input pin's crossing" in bad.why


# -- the benchmark's projection (quorumcells.char.bench) ---------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_benchmark_projection_takes_the_longest_job_and_the_means(order):
    from quorumcells.char import bench as B
    vm = [B.Row("c", k, "vmin", 0.0, cpu, 2, 10, "", True)
          for k, cpu in (("k1", 10.0), ("k2", 30.0))]
    ch = [B.Row("c", k, "char", 0.0, cpu, 1, 5, "", True) for k, cpu in (("k1", 5.0), ("k2", 7.0))]
    ed = [B.Row("inv_1", k, "edge", 0.0, cpu, 1, 1, "", True)
          for k, cpu in (("k1", 1.0), ("k2", 3.0))]
    rows = (ed + vm + ch) if order == 0 else (ch[::-1] + vm[::-1] + ed[::-1])
    (line,) = B.projection(rows, 3, 4)
    per_cell = 20.0 * 3 + 6.0 * 4                  # the means of each step, not the max or min
    total = per_cell * B.N_CELLS + 2.0 * 4
    lo = total / B.CI_CORES
    hi = lo + 30.0 * (1 - 1 / B.CI_CORES)         # the longest job, not the shortest
    assert f"= {per_cell:.0f} s per cell" in line
    assert f"{lo / 60:.1f} to {hi / 60:.1f} min" in line


def test_benchmark_projection_refuses_a_failed_row():
    from quorumcells.char import bench as B
    edge = B.Row("inv_1", "k1", "edge", 0.0, 1.0, 1, 1, "", True)
    rows = [edge, B.Row("c", "k1", "vmin", 0.0, 10.0, 2, 10, "FAILED: x", False),
            B.Row("c", "k1", "char", 0.0, 5.0, 1, 5, "", True)]
    (line,) = B.projection(rows, 3, 4)
    assert "not projected" in line
    (line,) = B.projection(rows[1:], 3, 4)           # no edge row
    assert "not projected" in line


# -- the walk's supply changes (vmin.WalkBench) ------------------------------------

def test_pwl_numbers_of_the_walk_sources():
    assert V.pwl_number("0") == 0.0
    assert V.pwl_number("0.5") == 0.5
    assert V.pwl_number("{3*0.003}") == 3 * 0.003
    assert V.pwl_number("{3*0.003+1e-09}") == 3 * 0.003 + 1e-09
    for bad in ("{w_tw*3}", "{3-1}", "{3*", "__import__('os')"):
        with pytest.raises(ValueError, match="not a PWL number: " + re.escape(repr(bad))):
            V.pwl_number(bad)


def _sources(vdd, sup=None, src_max=None):
    t = np.linspace(0.0, 1e-3, 11)
    sup = vdd if sup is None else sup
    a = np.where(t > 5e-4, 0.0, vdd if src_max is None else src_max)
    return {"time": t, "v(w_vpwr)": np.full_like(t, sup), "v(w_vdrv)": np.full_like(t, vdd),
            "v(w_iA)": a}


@pytest.mark.parametrize("sup,src_max,what", [(0.5 + 1e-6, None, "v(w_vpwr)"),
                                              (0.5 - 1e-6, None, "v(w_vpwr)"),
                                              (None, 0.5 - 1e-6, "ideal source of A"),
                                              (None, 0.5 + 1e-6, "ideal source of A")])
def test_supply_not_taken_fails_by_name(sup, src_max, what):
    bench = _FakeBench(0.0)
    bench.check_sources = V.WalkBench.check_sources.__get__(bench)
    bench.check_sources(_sources(0.5), 0.5)           # the supply as asked: no error
    with pytest.raises(RuntimeError, match=what.replace("(", r"\(").replace(")", r"\)")):
        bench.check_sources(_sources(0.5, sup, src_max), 0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_step_is_the_greatest_settle_time(order):
    a = J.Verdict("A rise", True, None, "", settle_s=2e-4)
    b = J.Verdict("B rise", True, None, "", settle_s=7e-4)
    u = J.Verdict("initial", True, None, "", settle_s=None)
    vs = [u, a, b] if order == 0 else [b, u, a]
    assert J.slowest(vs).name == "B rise"
    assert J.slowest([u]) is None


def test_settle_time_of_a_passing_step_is_its_latest_band_entry():
    t = grid()
    v = judge_pin(t, pin_wave(t), out_falling(t, T_PIN + SETTLE / 4))
    assert v.ok and v.settle_s == pytest.approx(SETTLE / 4, abs=1e-12)
