"""The independent bench's Vmin check (bench/vmin.py; quorumcells library
specification, §5.1, §5.2): its judge on synthetic waveforms (each limit
just past and just inside, on each side), the claims it reads from the
datasheet, the build's own run at every Vmin corner, case c-2 (the verdicts
of tests/fixtures/c-2-vmin-verdicts/verdicts.yaml, measured outside the
project), and the faults that must fail it: a Vmin one step off either way
in a copy of the datasheet, a kit row's Vmin one step low, the Vmin gate's
judge reading the band wrong (a patch to a copy of quorumcells/char/vmin.py,
tests/cases/patches/vmin_low_band_wide.patch), its inputs missing or
garbled, ngspice missing or hanging.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from bench import dsread, spice
from bench import vmin as BV
from bench.families import family
from quorumcells import cards, config

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
PY = sys.executable
FIXTURE = HERE / "fixtures" / "c-2-vmin-verdicts" / "verdicts.yaml"
PATCH = HERE / "cases" / "patches" / "vmin_low_band_wide.patch"
DATASHEET = config.DOCS_DIR / "datasheet.md"
VP = config.spec()["vmin"]
TARGET = VP["target_corner"]
VCORNERS = [TARGET] + list(VP["listed_corners"])
STEP = float(VP["step_v"])
SETTLE, HOLD = float(VP["settle_s"]), float(VP["hold_s"])
LO, HI = float(VP["band"]["low_max_frac"]), float(VP["band"]["high_min_frac"])
REAL_BUILD = config.build_dir()


# ------------------------------------------------------------ the judge alone
VDD = 0.5
DT = 1e-5                      # the bench's greatest step: 1 % of settle_s
T_FROM = 1e-6
TP = 2e-4                      # the pin's 50 % crossing in the synthetic waves
EPS_V = 1e-6                   # a step past a band's edge the verdict can see (1 uV)
EPS_T = 1e-7                   # a step past the settle time (a hundredth of a sample)


def waves(out_fn, t_end=T_FROM + 3 * SETTLE + HOLD, tp=TP, rise=True):
    """Time samples DT apart (and the pin's crossing between two of them),
    the pin a straight line through 50 % at tp, the output out_fn(t)."""
    t = np.arange(0.0, t_end, DT)
    t = np.union1d(t, [t_end])
    if rise:
        pin = np.clip((t - tp) / 1e-4 * VDD / 2 + VDD / 2, 0, VDD)
    else:
        pin = np.clip((tp - t) / 1e-4 * VDD / 2 + VDD / 2, 0, VDD)
    return t, pin, np.array([out_fn(x) for x in t])


def judge(out_fn, level, **kw):
    t, pin, out = waves(out_fn, **{k: v for k, v in kw.items() if k in ("t_end", "tp", "rise")})
    return BV.judge_edge(t, pin, {"Y": (out, level)}, VDD, T_FROM, kw.get("rise", True),
                         SETTLE, HOLD, LO, HI, "e", "e")


@pytest.mark.fault("vmin", "settle_low_plus_step")
def test_judge_low_level_one_step_above_band_fails():
    v = judge(lambda t: LO * VDD + EPS_V, 0)
    assert not v.ok and v.output == "Y" and "low band" in v.why, v


@pytest.mark.fault("vmin", "settle_low_minus_step_passes")
def test_judge_low_level_one_step_inside_passes():
    assert judge(lambda t: LO * VDD - EPS_V, 0).ok


@pytest.mark.fault("vmin", "settle_high_minus_step")
def test_judge_high_level_one_step_below_band_fails():
    v = judge(lambda t: HI * VDD - EPS_V, 1)
    assert not v.ok and "high band" in v.why, v


def test_judge_high_level_one_step_inside_passes():
    assert judge(lambda t: HI * VDD + EPS_V, 1).ok


@pytest.mark.fault("vmin", "settle_from_pin_one_step_past")
@pytest.mark.parametrize("rise", [True, False])
def test_judge_settle_one_step_past_fails(rise):
    """The output enters its low band EPS_T after settle_s from the pin's
    crossing (a crossing between samples, interpolated): fail; the same
    EPS_T inside: pass. Both pin directions."""
    enter = TP + SETTLE + EPS_T
    # a straight line through the band's edge at `enter`, 1 V/s (a slow tail)
    v = judge(lambda t: LO * VDD + (enter - t) * 1.0 if t < enter + 0.01 else 0.0, 0, rise=rise)
    assert not v.ok and "after the pin's crossing" in v.why, v


@pytest.mark.fault("vmin", "settle_from_pin_one_step_inside_passes")
@pytest.mark.parametrize("rise", [True, False])
def test_judge_settle_one_step_inside_passes(rise):
    enter = TP + SETTLE - EPS_T
    v = judge(lambda t: max(0.0, LO * VDD + (enter - t) * 1.0), 0, rise=rise)
    assert v.ok, v


@pytest.mark.fault("vmin", "interpolated_crossing_one_step_past")
def test_judge_pin_crossing_between_samples_is_interpolated():
    """The pin crosses 50 % half-way between two samples: the settle time
    runs from there, not from either sample (a verdict that took the later
    sample would pass this output, one that took the earlier would fail
    the twin below)."""
    tp = TP + DT / 2
    late = tp + SETTLE + EPS_T
    v = judge(lambda t: LO * VDD + (late - t) * 1.0 if t < late + 0.01 else 0.0, 0, tp=tp)
    assert not v.ok, v


@pytest.mark.fault("vmin", "interpolated_crossing_one_step_inside_passes")
def test_judge_pin_crossing_between_samples_inside_passes():
    tp = TP + DT / 2
    early = tp + SETTLE - EPS_T
    assert judge(lambda t: max(0.0, LO * VDD + (early - t) * 1.0), 0, tp=tp).ok


@pytest.mark.fault("vmin", "hold_leaves_band_one_sample")
def test_judge_hold_leaving_band_for_one_sample_fails():
    t_bad = TP + SETTLE + HOLD / 2
    k = round(t_bad / DT)

    def out(t):
        return LO * VDD + EPS_V if abs(t - k * DT) < DT / 4 else 0.0
    v = judge(out, 0)
    assert not v.ok and "leaves" in v.why, v


@pytest.mark.fault("vmin", "pin_crossing_not_found")
def test_judge_pin_never_crossing_fails():
    t = np.arange(0.0, 3.1e-3, DT)
    pin = np.full_like(t, 0.2 * VDD)
    v = BV.judge_edge(t, pin, {"Y": (np.zeros_like(t), 0)}, VDD, T_FROM, True, SETTLE, HOLD,
                      LO, HI)
    assert not v.ok and "does not rise" in v.why, v


def test_judge_hold_past_the_transient_fails():
    v = judge(lambda t: 0.0, 0, t_end=TP + SETTLE + HOLD - 1e-6)
    assert not v.ok and "after the transient" in v.why, v


def test_judge_two_outputs_one_out_of_band_names_it():
    """Two outputs, one of them out of band by one step; in both orders the
    verdict names that one."""
    t, pin, good = waves(lambda t: 0.0)
    bad = np.full_like(good, LO * VDD + EPS_V)
    for outs in ({"P": (good, 0), "Q": (bad, 0)}, {"Q": (bad, 0), "P": (good, 0)}):
        v = BV.judge_edge(t, pin, outs, VDD, T_FROM, True, SETTLE, HOLD, LO, HI)
        assert not v.ok and v.output == "Q", v


# ------------------------------------------------------------------ claims
def test_claims_from_vmin_and_windows():
    w = {"scanned": (0.10, 1.80), "pass": [(0.21, 1.80)], "fail": [(0.10, 0.20)]}
    got = [(c.supply, c.passes) for c in BV.claims_from(0.21, w, VP)]
    assert got == [(0.2, False), (0.21, True), (1.8, True)]
    # two windows: each end not at the scan's ends gets a failing neighbour
    w2 = {"scanned": (0.10, 1.80), "pass": [(0.12, 0.30), (0.45, 1.80)],
          "fail": [(0.10, 0.11), (0.31, 0.44)]}
    got = [(c.supply, c.passes) for c in BV.claims_from(0.45, w2, VP)]
    assert got == [(0.11, False), (0.12, True), (0.3, True), (0.31, False), (0.44, False),
                   (0.45, True), (1.8, True)]


def test_claims_that_contradict_each_other_fail():
    w = {"scanned": (0.10, 1.80), "pass": [(0.20, 1.80)], "fail": []}
    with pytest.raises(spice.BenchError, match="both pass and fail at 0.20 V"):
        BV.claims_from(0.21, w, VP)


def _verdicts(passing: dict[float, bool]) -> dict:
    out = {}
    for v, ok in passing.items():
        out[round(v, 6)] = [BV.EdgeVerdict("ar_y1", "A rise", ok, "" if ok else "Y high", "Y"),
                            BV.EdgeVerdict("af_y0", "A fall", True)]
    return out


@pytest.mark.parametrize("order", ["as_claimed", "reversed"])
def test_check_claims_both_ways(order):
    """A claimed pass that fails and a claimed fail that passes are each a
    miss naming the supply; in either order of the claims."""
    claims = [BV.Claim(0.16, False, "one step below Vmin 0.17 V"),
              BV.Claim(0.17, True, "Vmin 0.17 V")]
    if order == "reversed":
        claims = claims[::-1]
    _, ok = BV.check_claims("inv_1", TARGET, claims, _verdicts({0.16: False, 0.17: True}))
    assert ok == []
    _, bad = BV.check_claims("inv_1", TARGET, claims, _verdicts({0.16: True, 0.17: True}))
    assert len(bad) == 1 and "fails at 0.16 V" in bad[0] and "passes every edge" in bad[0]
    _, bad = BV.check_claims("inv_1", TARGET, claims, _verdicts({0.16: False, 0.17: False}))
    assert len(bad) == 1 and "passes at 0.17 V" in bad[0] and "A rise" in bad[0], bad
    _, bad = BV.check_claims("inv_1", TARGET, claims, _verdicts({0.17: True}))
    assert len(bad) == 1 and "0.16 V was not simulated" in bad[0]


# ------------------------------------------------------- the datasheet's claims
def test_real_datasheet_claims_read():
    claims = dsread.parse_vmin(DATASHEET, VCORNERS, float(VP["start_v"]))
    for cell in (card.cell for card in cards.cards() if card.vmin):
        for k in VCORNERS:
            assert (cell, k) in claims["vmin"] and (cell, k) in claims["windows"]
    kits = yaml.safe_load((REPO / "compare" / "kit_cells.yaml").read_text())
    assert {k[0] for k in claims["kit"]} == {
        f"{kc}, {env}" for kc in kits
        for env in ("at equal load", "in the kit's own environment")}


def _edit(text: str, old: str, new: str, count: int = 1) -> str:
    assert text.count(old) == count, (old, text.count(old))
    return text.replace(old, new)


def _line_of(text: str, start: str) -> str:
    lines = [ln for ln in text.splitlines() if ln.startswith(start)]
    assert len(lines) == 1, (start, lines)
    return lines[0]


def with_vmin(text: str, cell: str, corner: str, v: float) -> str:
    """A copy of the datasheet's text in which `cell`'s Vmin at `corner` is
    v in every place it stands (its figure row, where the corner has a
    table; the Vmin by corner table; the supply windows' row, whose windows
    move with it)."""
    vv = f"{v:.2f}"
    text = _set_column(text, f"| {cell} | ", len(VCORNERS) + 3, 1 + VCORNERS.index(corner), vv)
    for k, value in ((2, vv), (4, f"{vv}-1.80 V"), (5, f"0.10-{v - STEP:.2f} V")):
        text = _set_column(text, f"| {cell} | {corner} | ", 8, k, value)
    if any(ln.startswith(f"| {cell} | {corner} | ") and ln.count("|") == 9
           for ln in text.splitlines()):
        text = _set_column(text, f"| {cell} | {corner} | ", 9, 3, vv)
    return text


def _set_column(text: str, start: str, pipes: int, k: int, value: str) -> str:
    """The one row starting with `start` of the table whose rows have `pipes`
    bars (9: the figure tables, 8: the supply windows), its column k set."""
    rows = [ln for ln in text.splitlines() if ln.startswith(start) and ln.count("|") == pipes]
    assert len(rows) == 1, (start, rows)
    cols = rows[0].split(" | ")
    cols[k] = value
    return _edit(text, rows[0], " | ".join(cols))


def with_kit_vmin(text: str, label: str, v: float) -> str:
    row = _line_of(text, f"| {label} | ")
    r = row.split(" | ")
    r[3] = f"{v:.2f}"
    return _edit(text, row, " | ".join(r))


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble, expect", [
    ("by_corner_header", "expected one (Vmin by corner)"),
    ("windows_header", "expected one (supply windows)"),
    ("two_vmins", "but"),
    ("window_not_vmin", "is not the lower end of a passing window"),
    ("window_text", "not a supply range"),
])
def test_garbled_datasheet_fails_by_name(tmp_path, garble, expect):
    text = DATASHEET.read_text()
    if garble == "by_corner_header":
        text = _edit(text, "| cell | tt_025C_0v50 (V) |", "| cell | tt_025C_0v50 |")
    elif garble == "windows_header":
        text = _edit(text, "| every arc passes |", "| every arc pass |")
    elif garble == "two_vmins":
        text = _set_column(text, "| inv_1 | tt_025C_0v50 | ", 9, 3, "0.18")  # the figure row
    elif garble == "window_not_vmin":
        text = _set_column(text, "| inv_1 | tt_025C_0v50 | ", 8, 4, "0.18-1.80 V")
    elif garble == "window_text":
        text = _set_column(text, "| inv_1 | tt_025C_0v50 | ", 8, 4, "0.17 to 1.80 V")
    p = tmp_path / "datasheet.md"
    p.write_text(text)
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", only=set())
    assert not ok and expect in rep, rep


@pytest.mark.fault("bench", "input_missing")
def test_missing_datasheet_fails_by_name(tmp_path):
    p = tmp_path / "none.md"
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", only=set())
    assert not ok and f"datasheet missing: {p}" in rep


def test_corner_not_a_vmin_corner_fails():
    with pytest.raises(spice.BenchError, match="not a Vmin corner"):
        BV.evaluate("tt_025C_1v80", DATASHEET, only=set())


@pytest.mark.fault("bench", "input_missing")
def test_vmin_of_a_cell_missing_from_the_datasheet_fails(tmp_path):
    text = DATASHEET.read_text()
    # inv_1 taken out of every Vmin table (its figure rows say "not measured")
    out = []
    for ln in text.splitlines():
        if ln.startswith("| inv_1 | ") and (ln.count("|") in (len(VCORNERS) + 3, 8)):
            continue
        if ln.startswith("| inv_1 | tt_025C_0v50 | ") or ln.startswith("| inv_1 | ss_n40C_0v50 | "):
            r = ln.split(" | ")
            r[3] = "not measured"
            ln = " | ".join(r)
        out.append(ln)
    p = tmp_path / "datasheet.md"
    p.write_text("\n".join(out) + "\n")
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", only=set())
    assert not ok and "inv_1 @ tt_025C_0v50: its card asks for Vmin; the datasheet gives none" in rep


# ------------------------------------------------------- the build's own runs
@pytest.mark.parametrize("corner", VCORNERS)
def test_real_vmin_passed_in_this_build(corner):
    """The build ran `python -m bench.vmin --corner K` at each Vmin corner
    (the Makefile's rule, which fails the build on a non-zero exit): its
    report is there and says PASS with claims checked for every cell whose
    card asks for Vmin, and at the kit rows' corner for every kit row."""
    rep = REAL_BUILD / "bench" / f"vmin.{corner}.txt"
    assert rep.is_file(), f"{rep} missing: the build's Vmin bench did not run at {corner}"
    text = rep.read_text()
    m = re.search(r"^RESULT: PASS \((\d+) claims at (\d+) cells and rows agree\) at (\S+)$",
                  text, re.M)
    assert m and m[3] == corner, text[-400:]
    for cell in (c.cell for c in cards.cards() if c.vmin):
        assert f"[{cell}]" in text
    if corner == TARGET:
        assert "[sky130_fd_sc_hd__maj3_1, in the kit's own environment]" in text


# ------------------------------------------------------------- simulations
@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    """spice.run, remembering the output of each distinct deck (the decks
    write their waveforms beside them: each distinct deck has one folder,
    and its waveform file is copied to the folder the gate asked for)."""
    cache = {}
    root = tmp_path_factory.mktemp("vmin_runs")

    def run(text, run_dir, where):
        key = re.sub(r"^\.include\s+\S+", ".include", text, flags=re.M)
        if key not in cache:
            d = root / f"d{len(cache)}"
            cache[key] = (spice.run(text, d, where), d)
        out, d = cache[key]
        run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(d / "vmin.dat", run_dir / "vmin.dat")
        return out
    return run


def _edge_of(fam, arc: str):
    """The bench's edge named by a row of case c-2: "A rise (Y 1 -> 0)" or
    "A fall, ABQ 111 -> 011 (...)"."""
    m = re.match(r"^(\w+) (rise|fall)(?:, (\w+) ([01]+) -> ([01]+))?", arc)
    assert m, arc
    pin, rise = m[1], m[2] == "rise"
    hits = [e for e in fam.edges() if e.pin == pin and e.rise == rise]
    if m[3]:
        names = list(m[3])
        hits = [e for e in hits
                if all(e.before[p] == int(b) for p, b in zip(names, m[4]))
                and all(e.after[p] == int(a) for p, a in zip(names, m[5]))]
    assert len(hits) == 1, (arc, [e.name for e in hits])
    return hits[0]


def _c2_rows():
    data = yaml.safe_load(FIXTURE.read_text())
    rows = data["rows"]
    assert rows, FIXTURE
    groups: dict = {}
    for r in rows:
        groups.setdefault((r["cell"], r["corner"]), []).append(r)
    return groups


C2_GROUPS = _c2_rows()


@pytest.mark.parametrize("key", sorted(C2_GROUPS), ids=lambda k: f"{k[0]}-{k[1]}")
def test_case_c2_verdicts(key, runner, tmp_path):
    """Case c-2: at each supply of the case's rows the bench's verdict is the
    row's (pass, or fail with the row's arc among the failing edges)."""
    cell, corner = key
    rows = C2_GROUPS[key]
    dut = BV.library_dut(cell)
    got = BV.simulate(dut, config.corner(corner), [float(r["supply_v"]) for r in rows],
                      tmp_path, VP, runner)
    for r in rows:
        vs = got[round(float(r["supply_v"]), 6)]
        bad = [v for v in vs if not v.ok]
        if r["verdict"] == "pass":
            assert not bad, (r, [(v.text, v.why) for v in bad])
        else:
            assert r["verdict"] == "fail", r
            e = _edge_of(dut.fam, r["arc"])
            assert e.name in {v.edge for v in bad}, (r, [(v.text, v.why) for v in bad])


def _rows_contradict(claims: dict, groups: dict) -> list[str]:
    """The datasheet's Vmin against case c-2's rows: a row failing at the
    datasheet's Vmin, or passing one step below it, contradicts it."""
    out = []
    for (cell, corner), rows in groups.items():
        v = claims["vmin"].get((cell, corner))
        if v is None:
            out.append(f"{cell} @ {corner}: no Vmin in the datasheet")
            continue
        for r in rows:
            s = float(r["supply_v"])
            if abs(s - v) < 1e-9 and r["verdict"] == "fail":
                out.append(f"{cell} @ {corner}: Vmin {v:.2f} V, case c-2 fails there: {r['why']}")
            if abs(s - (v - STEP)) < 1e-9 and r["verdict"] == "pass":
                out.append(f"{cell} @ {corner}: Vmin {v:.2f} V, case c-2 passes {s:.2f} V")
    return out


def test_case_c2_against_the_datasheet():
    claims = dsread.parse_vmin(DATASHEET, VCORNERS, float(VP["start_v"]))
    assert _rows_contradict(claims, C2_GROUPS) == []


def test_case_c2_catches_a_vmin_one_step_low(tmp_path):
    text = with_vmin(DATASHEET.read_text(), "inv_1", TARGET, 0.16)
    p = tmp_path / "d.md"
    p.write_text(text)
    bad = _rows_contradict(dsread.parse_vmin(p, VCORNERS, float(VP["start_v"])), C2_GROUPS)
    assert len(bad) == 1 and "inv_1 @ tt_025C_0v50: Vmin 0.16 V" in bad[0], bad


@pytest.mark.fault("bench", "vmin_one_step_low")
def test_datasheet_vmin_one_step_low_fails(runner, tmp_path):
    p = tmp_path / "d.md"
    p.write_text(with_vmin(DATASHEET.read_text(), "inv_1", "ss_125C_0v50", 0.31))
    ok, rep = BV.evaluate("ss_125C_0v50", p, tmp_path / "runs", runner=runner, only={"inv_1"})
    assert not ok, rep
    assert ("MISS inv_1 @ ss_125C_0v50: the datasheet's Vmin 0.31 V says every arc passes at "
            "0.31 V; the bench fails A rise") in rep, rep


@pytest.mark.fault("bench", "vmin_one_step_high")
def test_datasheet_vmin_one_step_high_fails(runner, tmp_path):
    p = tmp_path / "d.md"
    p.write_text(with_vmin(DATASHEET.read_text(), "c2_vanberkel_1", "ss_n40C_0v50", 0.39))
    ok, rep = BV.evaluate("ss_n40C_0v50", p, tmp_path / "runs", runner=runner,
                          only={"c2_vanberkel_1"})
    assert not ok, rep
    assert ("MISS c2_vanberkel_1 @ ss_n40C_0v50: the datasheet's one step below Vmin 0.39 V "
            "says some arc fails at 0.38 V; the bench passes every edge") in rep, rep


@pytest.mark.fault("bench", "kit_vmin_one_step_low")
def test_kit_row_vmin_one_step_low_fails(runner, tmp_path):
    label = "sky130_fd_sc_hd__inv_1, at equal load"
    p = tmp_path / "d.md"
    p.write_text(with_kit_vmin(DATASHEET.read_text(), label, 0.27))
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", runner=runner, only={label})
    assert not ok, rep
    assert f"MISS {label} @ {TARGET}: the datasheet's Vmin 0.27 V says every arc passes" in rep


@pytest.mark.fault("bench", "input_missing")
def test_kit_row_missing_fails(tmp_path):
    label = "sky130_fd_sc_hd__maj3_1, in the kit's own environment"
    text = DATASHEET.read_text()
    p = tmp_path / "d.md"
    p.write_text(_edit(text, _line_of(text, f"| {label} | ") + "\n", ""))
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", only=set())
    assert not ok and ("kit cell sky130_fd_sc_hd__maj3_1 (in the kit's own environment): "
                       "no row in the datasheet") in rep, rep


@pytest.mark.fault("bench", "input_missing")
def test_netlist_missing_fails_by_name(tmp_path, monkeypatch):
    b = tmp_path / "build"
    (b / "cells" / "inv_1" / "pex").mkdir(parents=True)
    monkeypatch.setenv("QC_BUILD", str(b))
    ok, rep = BV.evaluate(TARGET, DATASHEET, tmp_path / "runs", only={"inv_1"})
    assert not ok and f"netlist missing: {b}/cells/inv_1/pex/qc12t__inv_1.pex.spice" in rep, rep


@pytest.mark.fault("bench", "input_garbled")
def test_waveform_garbled_fails_by_name(tmp_path):
    p = tmp_path / "vmin.dat"
    p.write_text(" time v(a) v(y)\n 0 0 0\n 1e-6 0.1 nan\n")
    with pytest.raises(spice.BenchError, match="not finite"):
        BV.read_wrdata(p, ["a", "y"], "w")
    p.write_text(" time v(a)\n 0 0\n 1e-6 0.1\n")
    with pytest.raises(spice.BenchError, match="not the vectors asked"):
        BV.read_wrdata(p, ["a", "y"], "w")


@pytest.mark.fault("bench", "tool_missing")
def test_ngspice_missing_fails_by_name(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "no-ngspice"))
    monkeypatch.setenv("PATH", str(tmp_path))
    ok, rep = BV.evaluate(TARGET, DATASHEET, tmp_path / "runs", only={"inv_1"})
    assert not ok and "MISS inv_1 @ tt_025C_0v50:" in rep and "ngspice" in rep, rep


@pytest.mark.fault("bench", "tool_hangs")
def test_ngspice_hanging_fails_at_its_bound(tmp_path, monkeypatch):
    f = tmp_path / "ngspice"
    pids = tmp_path / "pids"
    f.write_text("#!/bin/sh\n# deliberate test bug: an ngspice that never returns\n"
                 f"echo $$ >> '{pids}'\nsleep 100000 &\necho $! >> '{pids}'\nwait\n")
    f.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(f))
    monkeypatch.setenv("QC_BOUND_NGSPICE_S", "2")
    ok, rep = BV.evaluate(TARGET, DATASHEET, tmp_path / "runs", only={"inv_1"})
    assert not ok and "ngspice" in rep and "bound" in rep, rep
    assert pids.is_file()
    for pid in (int(x) for x in pids.read_text().split()):
        try:
            stat = Path(f"/proc/{pid}/stat").read_text()
            assert stat.rsplit(")", 1)[1].split()[0] == "Z", f"process {pid} left behind"
        except OSError:
            pass


# ------------------------------------------- the Vmin gate's judge read wrong
@pytest.mark.fault("bench", "vmin_judge_band_wide")
def test_vmin_gate_with_a_wide_low_band_is_caught(tmp_path, patched_copy):
    """The issue's input: a copy of the project whose Vmin gate judges with the
    low band 0.02 wide (the deliberate test bug of
    tests/cases/patches/vmin_low_band_wide.patch). The copy's Vmin gate gives
    inv_1 0.16 V at tt_025C_0v50, its stepped scan and bisection agreeing;
    the datasheet that prints it fails the independent bench, naming inv_1,
    the corner, the supply and the arc, and contradicts case c-2."""
    work = patched_copy("quorumcells/char/vmin.py", PATCH)
    env = dict(os.environ, PYTHONPATH=str(work), QC_BUILD=str(REAL_BUILD),
               QC_SHARED=str(config.shared_dir()))
    out = tmp_path / "vmin_out"
    cp = subprocess.run([PY, "-m", "quorumcells.char.vmin", "inv_1", "--corner", TARGET,
                         "--out", str(out)], cwd=work, env=env, capture_output=True, text=True,
                        timeout=900)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert "at most 12 % of 0.16 V" in cp.stdout or "stepped 0.16 V" in cp.stdout, cp.stdout
    res = yaml.safe_load((out / "vmin.json").read_text())
    assert res["stepped"]["vmin_v"] == pytest.approx(0.16) and res["agree"], res["stepped"]
    p = tmp_path / "d.md"
    p.write_text(with_vmin(DATASHEET.read_text(), "inv_1", TARGET, res["stepped"]["vmin_v"]))
    ok, rep = BV.evaluate(TARGET, p, tmp_path / "runs", only={"inv_1"})
    assert not ok, rep
    assert ("MISS inv_1 @ tt_025C_0v50: the datasheet's Vmin 0.16 V says every arc passes at "
            "0.16 V; the bench fails A rise") in rep, rep
    bad = _rows_contradict(dsread.parse_vmin(p, VCORNERS, float(VP["start_v"])), C2_GROUPS)
    assert any("inv_1 @ tt_025C_0v50: Vmin 0.16 V" in b for b in bad), bad


def test_script_form_runs(tmp_path):
    cp = subprocess.run([PY, "bench/vmin.py", "--corner", TARGET, "--datasheet",
                         str(tmp_path / "none.md"), "--report", str(tmp_path / "r.txt")],
                        cwd=REPO, capture_output=True, text=True, timeout=120)
    assert cp.returncode == 1 and "datasheet missing" in cp.stdout, cp.stdout + cp.stderr


def test_bench_imports_nothing_of_the_characteriser():
    """The bench's modules import quorumcells.config and quorumcells.tools
    alone of the project (so its Vmin judge and decks are its own)."""
    pat = re.compile(r"^\s*(?:from\s+quorumcells(?:\.(\w+))?\s+import\s+([\w, ]+)|"
                     r"import\s+quorumcells\.(\w+))", re.M)
    for p in sorted((REPO / "bench").glob("*.py")):
        for m in pat.finditer(p.read_text()):
            mods = ({m[1]} if m[1] else {x.strip() for x in m[2].split(",")}) if m[2] else {m[3]}
            assert mods <= {"config", "tools"}, f"{p.name}: {m[0].strip()}"
    assert family("c2").inputs == ("A", "B")


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("edit, expect", [
    (lambda t: t.replace("vmin: true", "vmin: yes please"), "field 'vmin': true or false"),
    (lambda t: t.replace("vmin: true\n", ""), "field 'vmin' missing"),
])
def test_card_vmin_field_garbled_fails_by_name(tmp_path, monkeypatch, edit, expect):
    cells_dir = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, cells_dir)
    card = cells_dir / "inv_1" / "cell.yaml"
    card.write_text(edit(card.read_text()))
    monkeypatch.setattr(config, "CELLS_DIR", cells_dir)
    ok, rep = BV.evaluate(TARGET, DATASHEET, tmp_path / "runs", only=set())
    assert not ok and "MISS inv_1:" in rep and expect in rep, rep
