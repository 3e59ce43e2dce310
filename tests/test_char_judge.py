"""The Vmin verdict and searches (quorumcells.char.judge) on synthetic
waveforms: the Vmin faults of the quorumcells library specification, §12,
and the least/greatest values the searches report. No simulator runs here.

One step of the verdict's voltage is DV = 1 uV: the verdict compares sample
values with the band's edges, so a value one DV beyond an edge is the
smallest change it can see in a sampled waveform written in double
precision; one step of time is one sample.
"""
import numpy as np
import pytest

from quorumcells import config
from quorumcells.char import judge as J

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


def settling(final: float, start: float, tau: float = SETTLE / 20):
    """One step from t=0 to TW: an output moving from `start` to `final`."""
    t = np.arange(0.0, TW + DT / 2, DT)
    v = final + (start - final) * np.exp(-t / tau)
    return t, v


def verdict(t, v, level):
    step = J.Step("A rise, AY 01->10", 0.0, TW, {"Y": level})
    return J.judge_step(t, {"Y": v}, VDD, step, SETTLE, HOLD, LO, HI)


# -- §12 Vmin faults: the band -------------------------------------------------

@pytest.mark.fault("vmin", "settle_low_plus_step")
def test_settles_at_low_edge_plus_one_step_fails():
    t, v = settling(LO * VDD + DV, VDD)
    assert not verdict(t, v, 0).ok


@pytest.mark.fault("vmin", "settle_high_minus_step")
def test_settles_at_high_edge_minus_one_step_fails():
    t, v = settling(HI * VDD - DV, 0.0)
    assert not verdict(t, v, 1).ok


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
    assert not verdict(t, v, 1).ok


# -- §12 Vmin faults: the hold -------------------------------------------------

@pytest.mark.fault("vmin", "hold_leaves_band_one_sample")
def test_hold_leaving_band_for_one_sample_fails():
    t, v = settling(0.0, VDD)
    assert verdict(t, v, 0).ok                      # the same waveform, unplanted
    k = int(np.searchsorted(t, SETTLE + HOLD / 2))  # one sample inside the hold
    v = v.copy()
    v[k] = LO * VDD + DV
    bad = verdict(t, v, 0)
    assert not bad.ok and bad.output == "Y"


def test_hold_leaving_band_at_its_last_sample_fails():
    t, v = settling(0.0, VDD)
    v = v.copy()
    v[-1] = LO * VDD + DV
    assert not verdict(t, v, 0).ok


def test_reaching_band_one_sample_after_settle_fails_one_before_passes():
    t = np.arange(0.0, TW + DT / 2, DT)
    k = int(round(SETTLE / DT))                      # t[k] == SETTLE
    late = np.where(np.arange(len(t)) >= k + 1, 0.0, VDD)
    on_time = np.where(np.arange(len(t)) >= k, 0.0, VDD)
    early = np.where(np.arange(len(t)) >= k - 1, 0.0, VDD)
    assert not verdict(t, late, 0).ok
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
    with pytest.raises(J.Undecided):
        J.judge_step(t, {"Y": v}, VDD, step, SETTLE, HOLD, LO, HI)


def test_window_without_samples_is_undecided():
    step = J.Step("x", 0.0, TW, {"Y": 0})
    t = np.array([0.0, 2 * TW])
    with pytest.raises(J.Undecided):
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
    with pytest.raises(J.Undecided):
        J.stepped_vmin([(0.30, None), (0.31, None), (0.32, "x")])


def test_stepped_scan_failing_at_start_or_never_is_undecided():
    with pytest.raises(J.Undecided):
        J.stepped_vmin([(1.8, "A rise"), (1.79, None)])
    with pytest.raises(J.Undecided):
        J.stepped_vmin([(0.02, None), (0.01, None)])
    with pytest.raises(J.Undecided):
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
    with pytest.raises(J.Undecided):
        J.bisect(1, 180, lambda k: True, 12)          # lower end passes
    with pytest.raises(J.Undecided):
        J.bisect(1, 180, lambda k: False, 12)         # upper end fails
    with pytest.raises(J.Undecided):
        J.bisect(1, 180, lambda k: k >= 90, 4)        # not closed within its count


# -- stepped against bisection: the gate ------------------------------------------

@pytest.mark.fault("vmin", "bisection_one_step_passes")
@pytest.mark.parametrize("sign", [1, -1])
def test_one_step_apart_agrees(sign):
    apart, agree = J.agreement(0.21, 0.21 + sign * ALLOWED * STEP_V, STEP_V, ALLOWED)
    assert apart == ALLOWED and agree


@pytest.mark.fault("vmin", "bisection_two_steps_fails")
@pytest.mark.parametrize("sign", [1, -1])
def test_two_steps_apart_fails(sign):
    apart, agree = J.agreement(0.21, 0.21 + sign * (ALLOWED + 1) * STEP_V, STEP_V, ALLOWED)
    assert apart == ALLOWED + 1 and not agree


def test_supply_grid_is_exact():
    assert J.supply(180, STEP_V) == 1.8
    assert J.supply(17, STEP_V) == 0.17
