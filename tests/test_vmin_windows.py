"""The stepped Vmin scan past its first failure and its supply windows
(issue 7 item 2; quorumcells library specification, §5.1 items 4 and 5,
§5.2): quorumcells.char.judge (scan, bands, windows), quorumcells.char.vmin
(run, with the simulator replaced by a synthetic verdict per supply) and
the list of unmet figures (quorumcells.unmet). No simulator runs here.

One step of the scan is vmin.step_v (0.01 V): the smallest change of a
supply the scan can see, so a window's edge one step off is the fault the
tests plant. The synthetic cells: MIDDLE fails from 0.58 to 1.04 V and
passes above and below (the weak-feedback C-element of issue 7 at tt
25 C), others as named.
"""
import json

import pytest

from quorumcells import cards, config, unmet
from quorumcells.char import decks
from quorumcells.char import judge as J
from quorumcells.char import vmin as V
from quorumcells.stategraph import covering_walk, function_of

VM = config.spec()["vmin"]
STEP_V = float(VM["step_v"])
START_K = int(round(float(VM["start_v"]) / STEP_V))        # 180: 1.80 V
FLOOR_K = int(round(J.SCAN_FLOOR_V / STEP_V))              # 10: 0.10 V
TARGET_V = float(VM["target_v"])
ARC_HI = "A rise, ABQ 001->101"
ARC_LO = "B fall, ABQ 111->101"


def cell(fail_ks, arc=lambda k: ARC_HI):
    """A synthetic cell: fails(k) names the failing arc at grid points in
    fail_ks (a set or a predicate), None elsewhere; it records the grid
    points run, in order."""
    ran = []

    def fails(k):
        ran.append(k)
        bad = fail_ks(k) if callable(fail_ks) else k in fail_ks
        return arc(k) if bad else None
    return fails, ran


def middle(k):
    return 58 <= k <= 104


def g(k):
    return J.supply(k, STEP_V)


# -- the scan goes on past the first failure --------------------------------------

def test_scan_continues_past_a_single_failing_supply_down_to_the_floor():
    """Fails at 0.50 V only: the scan runs on to 0.10 V; Vmin by the rule
    stays 0.51 V (the last supply before the first failure); the failure
    is named with its supply and arc."""
    fails, ran = cell({50})
    pts = J.scan(START_K, FLOOR_K, STEP_V, fails)
    assert ran == list(range(START_K, FLOOR_K - 1, -1))
    assert pts[-1] == (0.1, None) and len(pts) == START_K - FLOOR_K + 1
    assert J.stepped_vmin(pts) == (0.51, 0.5, ARC_HI)
    assert J.windows(pts, STEP_V) == [(0.1, 0.49), (0.51, 1.8)]
    (band,) = J.failing_windows(pts, STEP_V)
    assert J.failing_text(band) == f"fails at 0.50 V (0.50 V: {ARC_HI})"


def test_scan_stops_at_the_floor_once_something_failed():
    """One step below the floor (0.09 V) is not run once a failure was
    seen; the floor itself is."""
    fails, ran = cell(lambda k: k <= 20)
    J.scan(START_K, FLOOR_K, STEP_V, fails)
    assert ran[-1] == FLOOR_K and FLOOR_K - 1 not in ran
    assert g(ran[-1]) == J.SCAN_FLOOR_V == 0.10


def test_scan_without_a_failure_by_the_floor_goes_on_to_the_first_failure():
    """The rule needs a failure to decide (§5.1 item 4): below 0.10 V the
    scan runs on until the first failure and stops there."""
    fails, ran = cell(lambda k: k <= 5)
    pts = J.scan(START_K, FLOOR_K, STEP_V, fails)
    assert ran[-1] == 5 and len(ran) == START_K - 5 + 1
    assert J.stepped_vmin(pts) == (0.06, 0.05, ARC_HI)
    assert J.windows(pts, STEP_V) == [(0.06, 1.8)]


def test_scan_is_bounded_by_its_grid():
    """A cell that passes everywhere: at most start_v / step_v runs (grid
    START_K down to 1); Vmin is undecided by the rule, one window."""
    fails, ran = cell(set())
    pts = J.scan(START_K, FLOOR_K, STEP_V, fails)
    assert ran == list(range(START_K, 0, -1)) and len(ran) == START_K
    assert J.windows(pts, STEP_V) == [(0.01, 1.8)]
    assert J.failing_windows(pts, STEP_V) == []
    with pytest.raises(J.Undecided, match=r"no failing supply down to 0.01 V"):
        J.stepped_vmin(pts)


def test_cell_failing_everywhere_has_no_window_and_no_vmin():
    """The first supply fails: the scan ends there (Vmin undecided by the
    rule, named with the supply and arc); no window."""
    fails, ran = cell(lambda k: True)
    pts = J.scan(START_K, FLOOR_K, STEP_V, fails)
    assert ran == [START_K]
    assert J.windows(pts, STEP_V) == []
    assert J.window_text(J.windows(pts, STEP_V)) == "none"
    with pytest.raises(J.Undecided, match=rf"the first supply point 1.8 V already fails "
                                          rf"\({ARC_HI}\)"):
        J.stepped_vmin(pts)
    (band,) = J.failing_windows(pts, STEP_V)
    assert J.failing_text(band) == f"fails at 1.80 V (1.80 V: {ARC_HI})"


# -- the windows ---------------------------------------------------------------------

def scan_of(fail_ks, arc=lambda k: ARC_HI):
    return J.scan(START_K, FLOOR_K, STEP_V, cell(fail_ks, arc)[0])


def test_cell_failing_in_a_middle_band_has_two_windows():
    pts = scan_of(middle, lambda k: ARC_HI if k > 80 else ARC_LO)
    assert J.stepped_vmin(pts) == (1.05, 1.04, ARC_HI)
    assert J.windows(pts, STEP_V) == [(0.1, 0.57), (1.05, 1.8)]
    assert J.window_text(J.windows(pts, STEP_V)) == "0.10-0.57 V, 1.05-1.80 V"
    (band,) = J.failing_windows(pts, STEP_V)
    assert (band["lo_v"], band["hi_v"]) == (0.58, 1.04)
    # the verdict names the band's supplies and the arc failing at each end
    assert J.failing_text(band) == f"fails at 0.58-1.04 V (1.04 V: {ARC_HI}; 0.58 V: {ARC_LO})"


@pytest.mark.parametrize("lo_k,hi_k", [(57, 104), (58, 103), (58, 105), (59, 104)])
def test_band_edges_one_step_off_move_the_windows_by_one_step(lo_k, hi_k):
    """The failing band's ends one step inside or outside 0.58-1.04 V: each
    edge of the windows moves by exactly that step, on the grid."""
    pts = scan_of(lambda k: lo_k <= k <= hi_k)
    assert J.windows(pts, STEP_V) == [(0.1, g(lo_k - 1)), (g(hi_k + 1), 1.8)]
    assert J.windows(pts, STEP_V) != [(0.1, 0.57), (1.05, 1.8)]
    assert [(b["lo_v"], b["hi_v"]) for b in J.failing_windows(pts, STEP_V)] == [(g(lo_k),
                                                                                  g(hi_k))]


def test_windows_reaching_the_ends_of_the_scan_end_there():
    """Fails from 0.11 to 1.79 V: two windows of one supply each, at the
    scan's ends 0.10 and 1.80 V, printed as single supplies."""
    pts = scan_of(lambda k: 11 <= k <= 179)
    assert J.windows(pts, STEP_V) == [(0.1, 0.1), (1.8, 1.8)]
    assert J.window_text(J.windows(pts, STEP_V)) == "0.10 V, 1.80 V"
    assert J.stepped_vmin(pts) == (1.8, 1.79, ARC_HI)


@pytest.mark.parametrize("order", ["scan", "reversed"])
def test_window_edges_are_the_least_and_greatest_supply_in_both_orders(order):
    """Unequal edges (0.10 and 0.57, 1.05 and 1.80): lo is the least supply
    of a window and hi the greatest, whichever order the points come in."""
    pts = scan_of(middle)
    if order == "reversed":
        pts = pts[::-1]
    wins = J.windows(pts, STEP_V)
    assert wins == [(0.1, 0.57), (1.05, 1.8)]
    assert all(lo < hi for lo, hi in wins)
    b = J.failing_windows(pts, STEP_V)[0]
    assert (b["lo_v"], b["hi_v"]) == (0.58, 1.04)
    assert [a["vdd_v"] for a in b["arcs"]][:2] == [1.04, 1.03]     # highest supply first


def test_a_gap_in_the_scan_ends_a_window():
    """A supply not scanned belongs to no window: points at 0.30, 0.29 and
    0.27 V (0.28 V missing) make two windows."""
    pts = [(0.3, None), (0.29, None), (0.27, None)]
    assert J.windows(pts, STEP_V) == [(0.27, 0.27), (0.29, 0.3)]


def test_a_supply_scanned_twice_is_undecided():
    with pytest.raises(J.Undecided, match=r"supply 0.3 V scanned twice"):
        J.windows([(0.3, None), (0.3, ARC_HI)], STEP_V)


# -- quorumcells.char.vmin.run with a synthetic verdict per supply ----------------

class _Session:
    """Stands in for an ngspice session: run() only sources its deck."""

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def source(self, deck):
        pass


def fake_vmin(monkeypatch, fail_ks):
    """vmin.run with the walk bench replaced: the supply's verdict fails
    (naming ARC_HI) at grid points in fail_ks. Records the supplies run
    per session."""
    sessions = []

    def open_walk(run_dir, dut, driver, corner, log_name):
        sessions.append([])
        return _Session(), None, covering_walk(dut.func)

    def judge_supply(bench, vdd, vp):
        sessions[-1].append(vdd)
        k = int(round(vdd / STEP_V))
        bad = fail_ks(k)
        return (J.Verdict(ARC_HI, False, "Q", f"Q not in its band at {vdd} V") if bad
                else None), {}
    monkeypatch.setattr(V, "open_walk", open_walk)
    monkeypatch.setattr(V, "judge_supply", judge_supply)
    dut = decks.Dut(cell="c2_vanberkel_1", sub=None, func=function_of("c2_vanberkel_1"))
    return dut, sessions


@pytest.mark.parametrize("band", [(58, 104), (100, 120)])
def test_vmin_json_carries_the_scan_and_windows_and_bisection_agrees(tmp_path, monkeypatch,
                                                                     band):
    """A cell failing in a middle band and below 0.10 V: the result holds
    every supply of the scan down to 0.10 V, the windows and the failing
    windows; the bisection (its own session) lands on Vmin by the rule.
    The band 1.00-1.20 V puts the midpoint of the grid (0.90 V) in the
    lower window, where a bisection over the whole grid would find the
    lower window's edge instead."""
    lo, hi = band
    dut, sessions = fake_vmin(monkeypatch, lambda k: lo <= k <= hi or k <= 5)
    res, agree = V.run(dut, None, VM["target_corner"], tmp_path, "synthetic")
    st = res["stepped"]
    assert agree and res["steps_apart"] == 0
    assert st["vmin_v"] == res["bisection"]["vmin_v"] == g(hi + 1)
    assert (st["first_fail_v"], st["failed_arc"]) == (g(hi), ARC_HI)
    assert sessions[0] == [g(k) for k in range(START_K, FLOOR_K - 1, -1)]
    assert st["floor_v"] == 0.1 and st["runs"] == len(sessions[0]) and st["max_runs"] == START_K
    assert st["windows"] == [{"lo_v": 0.1, "hi_v": g(lo - 1)}, {"lo_v": g(hi + 1), "hi_v": 1.8}]
    (fw,) = st["failing_windows"]
    assert (fw["lo_v"], fw["hi_v"], fw["arcs"][0]) == (g(lo), g(hi), {"vdd_v": g(hi),
                                                                     "arc": ARC_HI})
    assert min(sessions[1]) == g(hi) and max(sessions[1]) == 1.8    # the bisection's bracket
    on_disk = json.loads((tmp_path / "vmin.json").read_text())
    assert on_disk["stepped"]["windows"] == st["windows"]
    assert [p["vdd_v"] for p in on_disk["stepped"]["points"] if not p["pass"]] == \
        [g(k) for k in range(hi, lo - 1, -1)]


# -- the list of unmet figures --------------------------------------------------------

def vmin_result(fail_ks, arc=lambda k: ARC_HI):
    pts = J.scan(START_K, FLOOR_K, STEP_V, cell(fail_ks, arc)[0])
    vmin_v = J.stepped_vmin(pts)[0]
    return {"corner": VM["target_corner"], "agree": True,
            "stepped": {"vmin_v": vmin_v,
                        "points": [{"vdd_v": v, "pass": a is None,
                                    **({"failed_arc": a} if a else {})} for v, a in pts],
                        "windows": [{"lo_v": x, "hi_v": y} for x, y in J.windows(pts, STEP_V)]},
            "bisection": {"vmin_v": vmin_v}}


@pytest.fixture
def build(tmp_path, monkeypatch):
    b = tmp_path / "build"
    monkeypatch.setenv("QC_BUILD", str(b))
    return b


def window_rows(build, cellname, result, corner=None):
    corner = corner or VM["target_corner"]
    name = "vmin.json" if corner == VM["target_corner"] else f"vmin.{corner}.json"
    p = build / "cells" / cellname / "vmin" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(result))
    return [r for r in unmet.collect()
            if r["item"].startswith(f"Vmin {cellname} at {corner}: failing window")
            or r["item"].startswith(f"supply windows of {cellname}")]


CENTRAL = next(c for c in VM["central_cells"] if c in set(cards.cells()) and c != "inv_1")


def test_central_cell_failing_above_the_target_is_listed_with_the_window(build):
    rows = window_rows(build, CENTRAL, vmin_result(middle, lambda k: ARC_HI if k > 80
                                                   else ARC_LO))
    assert rows == [{"section": "§5.2",
                     "item": f"Vmin {CENTRAL} at {VM['target_corner']}: failing window "
                             f"0.58-1.04 V",
                     "reason": f"fails at 0.58-1.04 V (1.04 V: {ARC_HI}; 0.58 V: {ARC_LO}); "
                               f"every arc passes at 0.10-0.57 V, 1.05-1.80 V"}]


@pytest.mark.parametrize("top_k,listed", [(int(round(TARGET_V / STEP_V)), False),
                                          (int(round(TARGET_V / STEP_V)) + 1, True)])
def test_failing_window_just_above_the_target_is_listed_at_it_not(build, top_k, listed):
    """A failing window 0.30-0.50 V is not above 0.50 V (it is the Vmin
    row's business); 0.30-0.51 V is, one step past, and is named."""
    res = vmin_result(lambda k: 30 <= k <= top_k)
    rows = window_rows(build, CENTRAL, res, VM["listed_corners"][0])
    if listed:
        (r,) = rows
        assert r["item"].endswith(f"failing window 0.30-{g(top_k):.2f} V")
        assert f"({g(top_k):.2f} V: {ARC_HI}; 0.30 V: {ARC_HI})" in r["reason"]
    else:
        assert rows == []


def test_failures_only_below_the_target_are_not_listed(build):
    assert window_rows(build, CENTRAL, vmin_result(lambda k: k <= 20 or 30 <= k <= 40)) == []


def test_a_scan_that_stopped_at_the_first_failure_is_listed_as_not_shown(build):
    """A result of the old scan (down to its first failure only, 0.20 V) is no
    evidence of the windows: the row says the scan did not reach 0.10 V."""
    res = vmin_result(lambda k: k <= 20)
    res["stepped"]["points"] = [p for p in res["stepped"]["points"] if p["vdd_v"] >= 0.2]
    (r,) = window_rows(build, CENTRAL, res)
    assert r["item"] == f"supply windows of {CENTRAL} at {VM['target_corner']}"
    assert "no scan down to 0.10 V in this build" in r["reason"]
    assert "scan ends at 0.20 V" in r["reason"]
