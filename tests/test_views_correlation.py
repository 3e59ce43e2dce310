"""The timing correlation of quorumcells library specification, §4
(`correlation` in the spec's numbers): OpenSTA with a corner's Liberty
against ngspice on the chain of extracted netlists.

One real run (OpenSTA and ngspice, the committed Liberty of tt_025C_0v50 and
the extracted netlists of the build folder) gives the figures whose form is
checked here. The build's verdict at each Liberty corner (`make`, `python -m
quorumcells.views.correlation --corner K`, build/correlation/<corner>.json)
is judged by test_the_build_correlates_at_each_liberty_corner: a corner
that misses is a listed miss (tests/listed_misses.yaml, with its reason)
and a row of the list of unmet figures.
The judge is tested on figures set just past and just inside the limit.
Every fault below is a deliberate test bug planted in a copy of an input in
the test's tmp folder or in this process.
"""
import copy
import json
import math
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from quorumcells import config, tools
from quorumcells.views import correlation as C
from quorumcells.views import libtables

REPO = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_0v50"
LIB = config.views_dir() / f"qc12t__{CORNER}.lib"   # this build's views
LIMIT = config.spec()["correlation"]["max_error"]


def pex_root():
    return config.build_dir() / "cells"


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """One real correlation run at tt_025C_0v50."""
    work = tmp_path_factory.mktemp("corr")
    return C.correlate(CORNER, LIB, pex_root(), work), work


# ------------------------------------------------------------------ the chain

def test_chain_edges_and_side_inputs():
    st = C.settings()
    assert [s.cell for s in st["chain"]] == ["inv_1", "c2_vanberkel_1", "inv_1", "inv_1"]
    assert st["chain"][1].pin == "A" and st["load_count"] == 4 and st["driver"].cell == "inv_1"
    # driver input, chain input, stage outputs 1..4
    assert C.edges_along(st, "rise") == ["rise", "fall", "rise", "rise", "fall", "rise"]
    assert C.edges_along(st, "fall") == ["fall", "rise", "fall", "fall", "rise", "fall"]
    c2 = st["chain"][1]
    # the C-element's B at the level its A moves to, Q starting at the other
    assert c2.side_levels("rise") == {"B": 1} and c2.start_level("rise") == 0
    assert c2.side_levels("fall") == {"B": 0} and c2.start_level("fall") == 1
    net = C.sta_netlist(st)
    assert "qc12t__c2_vanberkel_1 s2 (.A(n1), .Q(n2), .B(s2_B));" in net
    assert net.count("qc12t__inv_1 l") == 4


# ------------------------------------------------------------------ the real run

def test_real_run_figures(real):
    res, work = real
    assert res["corner"] == CORNER and res["max_error"] == LIMIT
    assert len(res["edges"]) == 8
    slew = libtables.read(LIB).smallest_index_1()
    assert res["driver"]["input_transition"] == slew
    for ie in C.EDGES:
        rows = sorted((r for r in res["edges"] if r["input_edge"] == ie), key=lambda r: r["stage"])
        assert [r["stage"] for r in rows] == [1, 2, 3, 4]
        prev = res["driver"]["arrival_at_chain_input"][ie]["spice"]
        assert prev > 0
        for r in rows:
            for k in ("spice", "sta_max", "sta_min"):
                assert math.isfinite(r[k]) and r[k] > 0
            assert r["spice"] > prev                       # arrivals grow along the chain
            assert r["sta_max"] >= r["sta_min"]
            assert math.isclose(r["error_max"], (r["sta_max"] - r["spice"]) / r["spice"])
            prev = r["spice"]
    assert res["misses"] == C.judge(res)
    assert res["verdict"] == ("pass" if not res["misses"] else "fail")
    deck = (work / "spice" / "correlation.sp").read_text()
    assert ".lib " in deck and " tt\n" in deck and ".temp 25" in deck and "Vsup vpwr 0 0.5" in deck
    assert (work / "spice" / ".spiceinit").read_text().count("set ngbehavior=hsa") == 1
    tcl = (work / "sta" / "correlation.tcl").read_text()
    assert f"-input_transition_rise {slew!r} -input_transition_fall {slew!r}" in tcl
    assert "set_case_analysis 1 [get_ports s2_B]" in tcl and "set_case_analysis 0 [get_ports s2_B]" in tcl


def test_real_run_driver_input_delay(real):
    """set_input_delay is the driving cell's zero-load table delay, and
    OpenSTA's arrival at the chain input is the full table delay."""
    res, _ = real
    lib = libtables.read(LIB)
    t = lib.table("qc12t__inv_1", "A", "Y", "cell_rise")
    s = res["driver"]["input_transition"]
    i2 = t.index_2
    v0, v1 = libtables.bilinear(t, s, i2[0]), libtables.bilinear(t, s, i2[1])
    want = v0 - i2[0] * (v1 - v0) / (i2[1] - i2[0])      # straight line through the first two loads, at 0
    assert math.isclose(res["driver"]["zero_load_delay"]["rise"], want, rel_tol=1e-9)


# ------------------------------------------------------------------ the judge

def synthetic(errors=None):
    """A result of the real form: every edge at SPICE 100 + 37 k, STA off by
    `errors[(input_edge, stage, analysis)]` (default 0.5 %)."""
    errors = errors or {}
    edges = []
    for ie in C.EDGES:
        for k, cell in enumerate(["inv_1", "c2_vanberkel_1", "inv_1", "inv_1"], 1):
            sp = 100.0 + 37 * k
            r = {"input_edge": ie, "stage": k, "cell": cell, "pin": f"s{k}/Y", "out_edge": "rise",
                 "spice": sp}
            for pd in C.ANALYSES:
                e = errors.get((ie, k, pd), 0.005)
                r[f"sta_{pd}"] = sp * (1 + e)
                r[f"error_{pd}"] = e
            edges.append(r)
    return {"corner": CORNER, "chain": ["inv_1", "c2_vanberkel_1", "inv_1", "inv_1"],
            "max_error": LIMIT, "time_unit": "ns", "edges": edges}


def test_judge_passes_within_the_limit():
    assert C.judge(synthetic()) == []
    assert C.judge(synthetic({(ie, k, pd): s * (LIMIT - 1e-4) for ie in C.EDGES for k in (1, 2, 3, 4)
                              for pd in C.ANALYSES for s in (1,)})) == []
    assert C.judge(synthetic({(ie, k, pd): -(LIMIT - 1e-4) for ie in C.EDGES for k in (1, 2, 3, 4)
                              for pd in C.ANALYSES})) == []


@pytest.mark.parametrize("analysis", ["max", "min"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("edge, stage", [("rise", 2), ("fall", 4)])
def test_judge_one_edge_just_past(analysis, sign, edge, stage):
    """One edge's STA 1e-4 past the limit, above or below SPICE, in one
    analysis, the rest inside: exactly that edge is named; 1e-4 inside passes."""
    other = "min" if analysis == "max" else "max"
    base = {(ie, k, pd): -sign * (LIMIT - 1e-4) for ie in C.EDGES for k in (1, 2, 3, 4) for pd in C.ANALYSES}
    past = dict(base)
    past[(edge, stage, analysis)] = sign * (LIMIT + 1e-4)
    past[(edge, stage, other)] = sign * (LIMIT - 1e-4)
    misses = C.judge(synthetic(past))
    assert len(misses) == 1, misses
    m = misses[0]
    assert m.startswith(f"input {edge}, stage {stage} (") and f", {analysis} analysis:" in m
    assert f"error {sign * (LIMIT + 1e-4) * 100:+.2f} %" in m and f"(limit {LIMIT * 100:g} %)" in m
    inside = dict(base)
    inside[(edge, stage, analysis)] = sign * (LIMIT - 1e-4)
    assert C.judge(synthetic(inside)) == []


@pytest.mark.parametrize("how, msg", [
    ("drop", "input fall, stage 3 (inv_1): no figures"),
    ("nan_sta", "input fall, stage 3 (inv_1 s3/Y rise), min analysis: figures missing or not finite"),
    ("zero_spice", "input fall, stage 3 (inv_1 s3/Y rise), max analysis: figures missing or not finite"),
    ("none_spice", "input fall, stage 3 (inv_1 s3/Y rise), max analysis: figures missing or not finite"),
])
def test_judge_undecided_is_a_miss(how, msg):
    res = synthetic()
    i = next(n for n, r in enumerate(res["edges"]) if r["input_edge"] == "fall" and r["stage"] == 3)
    if how == "drop":
        del res["edges"][i]                        # deliberate test bug: one edge's figures gone
    elif how == "nan_sta":
        res["edges"][i]["sta_min"] = float("nan")  # deliberate test bug
    elif how == "zero_spice":
        res["edges"][i]["spice"] = 0.0             # deliberate test bug
    else:
        res["edges"][i]["spice"] = None            # deliberate test bug
    misses = C.judge(res)
    assert misses and any(m.startswith(msg) for m in misses), misses


def test_judge_on_the_real_figures_just_past(real):
    """The real result's edges set 1e-4 inside the limit pass; one pushed
    1e-4 past fails, named."""
    res = copy.deepcopy(real[0])
    for r in res["edges"]:
        for pd in C.ANALYSES:
            r[f"sta_{pd}"] = r["spice"] * (1 + (LIMIT - 1e-4) * (1 if pd == "max" else -1))
    assert C.judge(res) == []
    r = res["edges"][5]
    r["sta_min"] = r["spice"] * (1 - LIMIT - 1e-4)
    misses = C.judge(res)
    assert len(misses) == 1 and misses[0].startswith(f"input {r['input_edge']}, stage {r['stage']} ")
    assert ", min analysis:" in misses[0]


# ------------------------------------------------------------------ measurement

def _edge(v_end, rise=True, vdd=0.5):
    t = np.linspace(0, 1e-6, 1001)
    v = np.clip((t - 2e-7) / 4e-7, 0, 1) * v_end if rise else vdd - np.clip((t - 2e-7) / 4e-7, 0, 1) * (vdd - v_end)
    return {"time": t, "x": v}


@pytest.mark.parametrize("end, ok", [(0.4501, True), (0.4499, False)])
def test_measure_rise_end_band(end, ok):
    d = _edge(end)
    if ok:
        assert C.measure(d, "x", "rise", 0.5) == pytest.approx(2e-7 + 4e-7 * 0.25 / end, rel=1e-9)
    else:
        with pytest.raises(C.CorrelationError, match=r"node x ends at 0\.4499 V, not within 10% of 0\.5 V"):
            C.measure(d, "x", "rise", 0.5)


@pytest.mark.parametrize("end, ok", [(0.0499, True), (0.0501, False)])
def test_measure_fall_end_band(end, ok):
    d = _edge(end, rise=False)
    if ok:
        C.measure(d, "x", "fall", 0.5)
    else:
        with pytest.raises(C.CorrelationError, match=r"node x ends at 0\.0501 V"):
            C.measure(d, "x", "fall", 0.5)


def test_measure_glitch_and_wrong_direction():
    d = _edge(0.5)
    d["x"] = d["x"].copy()
    d["x"][300:320] = 0.3                         # deliberate test bug: a glitch across 50 %
    with pytest.raises(C.CorrelationError, match=r"node x crosses 50 % 3 times"):
        C.measure(d, "x", "rise", 0.5)
    with pytest.raises(C.CorrelationError, match=r"node x starts at 0 V, not within 10% of 0\.5 V"):
        C.measure(_edge(0.5), "x", "fall", 0.5)


# ------------------------------------------------------------------ missing inputs and tools

@pytest.mark.fault("correlation", "input_missing")
def test_liberty_missing(tmp_path):
    with pytest.raises(C.CorrelationError, match=r"Liberty missing: .*none\.lib"):
        C.correlate(CORNER, tmp_path / "none.lib", pex_root(), tmp_path / "w")


def test_liberty_of_another_corner(tmp_path):
    with pytest.raises(C.CorrelationError, match=r"nom_temperature 25\.0; corner ss_n40C_0v50 is 0\.5 V, -40 C"):
        C.correlate("ss_n40C_0v50", LIB, pex_root(), tmp_path / "w")


@pytest.mark.fault("correlation", "input_garbled")
def test_liberty_garbled_or_lacking_the_driver_table(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text()[:3000])        # deliberate test bug: cut short
    with pytest.raises(libtables.LibertyError) as ei:
        C.correlate(CORNER, bad, pex_root(), tmp_path / "w")
    assert str(bad) in str(ei.value), str(ei.value)
    t = LIB.read_text()
    a = t.index('cell ("qc12t__inv_1")')
    b = t.index("cell_rise (", a)
    bad.write_text(t[:b] + t[b:].replace("cell_rise (", "cell_rxse (", 1))   # deliberate test bug
    with pytest.raises(libtables.LibertyError, match=r"qc12t__inv_1 arc A -> Y has no cell_rise table"):
        C.correlate(CORNER, bad, pex_root(), tmp_path / "w")


@pytest.mark.fault("correlation", "input_missing")
@pytest.mark.fault("correlation", "input_garbled")
def test_netlist_missing_or_garbled(tmp_path):
    root = tmp_path / "cells"
    src = C.netlist_path(pex_root(), "inv_1")
    dst = C.netlist_path(root, "inv_1")
    dst.parent.mkdir(parents=True)
    shutil.copy(src, dst)
    with pytest.raises(C.CorrelationError, match=r"extracted netlist missing: .*c2_vanberkel_1/pex/"
                                                 r"qc12t__c2_vanberkel_1\.pex\.spice"):
        C.correlate(CORNER, LIB, root, tmp_path / "w")
    c2 = C.netlist_path(root, "c2_vanberkel_1")
    c2.parent.mkdir(parents=True)
    c2.write_text(C.netlist_path(pex_root(), "c2_vanberkel_1").read_text().replace(
        ".subckt qc12t__c2_vanberkel_1", ".subckt qc12t__c2_other"))   # deliberate test bug
    with pytest.raises(C.CorrelationError, match=r"0 '\.subckt qc12t__c2_vanberkel_1' lines"):
        C.correlate(CORNER, LIB, root, tmp_path / "w")


@pytest.mark.fault("correlation", "tool_missing")
@pytest.mark.parametrize("var, tool", [("STA", "sta"), ("NGSPICE", "ngspice")])
def test_tool_missing(tmp_path, monkeypatch, var, tool):
    monkeypatch.setenv(var, str(tmp_path / "no" / tool))
    with pytest.raises(tools.ToolMissing, match=f"tool not found: {tool}"):
        C.correlate(CORNER, LIB, pex_root(), tmp_path / "w")


def test_sta_that_prints_nothing(tmp_path, monkeypatch):
    fake = tmp_path / "fake_sta"
    fake.write_text("#!/bin/sh\n# deliberate test bug: an OpenSTA that reports nothing\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("STA", str(fake))
    with pytest.raises(C.CorrelationError, match=r"OpenSTA on .*qc12t__tt_025C_0v50\.lib: rc 0"):
        C.correlate(CORNER, LIB, pex_root(), tmp_path / "w")


def test_driving_cell_convention_checked(tmp_path, monkeypatch):
    # deliberate test bug: the port's input delay left at 0 (the driver's zero-load delay lost)
    monkeypatch.setattr(C, "zero_load_delay", lambda lib, st, e, s: 0.0)
    with pytest.raises(C.CorrelationError, match=r"OpenSTA's driving-cell convention is not the one assumed"):
        C.correlate(CORNER, LIB, pex_root(), tmp_path / "w")


def test_ngspice_error_fails_by_name(tmp_path):
    root = tmp_path / "cells"
    for cell in ("inv_1", "c2_vanberkel_1"):
        d = C.netlist_path(root, cell)
        d.parent.mkdir(parents=True)
        d.write_text(C.netlist_path(pex_root(), cell).read_text())
    p = C.netlist_path(root, "inv_1")
    p.write_text(p.read_text().replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet", 1))  # deliberate test bug
    with pytest.raises(C.CorrelationError, match=r"ngspice on .*correlation\.sp: rc \d+"):
        C.correlate(CORNER, LIB, root, tmp_path / "w")


def test_side_input_at_the_wrong_level_does_not_switch(tmp_path, monkeypatch):
    """The C-element's B held at the other level: its output never moves and
    the SPICE run fails naming the node."""
    orig = C.Stage.side_levels

    def wrong(self, in_edge):                     # deliberate test bug: side inputs inverted
        return {p: 1 - v for p, v in orig(self, in_edge).items()}
    monkeypatch.setattr(C.Stage, "side_levels", wrong)
    st = C.settings()
    with pytest.raises(C.CorrelationError, match=r"node r_n2 ends at .* the rise edge did not settle"):
        C.run_spice(st, config.corner(CORNER), 5e-9, 4e-7,
                    {c: C.netlist_path(pex_root(), c) for c in ("inv_1", "c2_vanberkel_1")}, tmp_path / "s")


# ------------------------------------------------------------------ the command

@pytest.mark.parametrize("errors, rc", [({}, 0), ({("fall", 2, "min"): -(LIMIT + 1e-4)}, 1)])
def test_main_verdict_and_json(tmp_path, monkeypatch, capsys, errors, rc):
    res = synthetic(errors)
    res.update({"liberty": str(LIB), "driver": {"cell": "inv_1", "input_transition": 5.0}})

    def fake(corner, lib, pex, work):
        r = dict(res)
        r["misses"] = C.judge(r)
        return r
    monkeypatch.setattr(C, "correlate", fake)
    out = tmp_path / "c.json"
    assert C.main(["--corner", CORNER, "--out", str(out)]) == rc
    text = capsys.readouterr().out
    data = json.loads(out.read_text())
    assert len(data["edges"]) == 8
    if rc:
        assert "MISS input fall, stage 2 (c2_vanberkel_1 s2/Y rise), min analysis" in text
        assert f"timing correlation {CORNER}: FAIL (1 miss(es) of 16)" in text
    else:
        assert f"timing correlation {CORNER}: pass" in text


def test_main_missing_liberty_exit_2(tmp_path, capsys):
    out = tmp_path / "c.json"
    assert C.main(["--corner", CORNER, "--lib", str(tmp_path / "none.lib"), "--out", str(out)]) == 2
    assert "Liberty missing" in capsys.readouterr().err
    data = json.loads(out.read_text())
    assert data["verdict"] == "error" and "none.lib" in data["error"]


# --------------------------------------------- the build's verdict per corner

@pytest.mark.parametrize("corner", [c["name"] for c in config.spec()["corners"]
                                    if "liberty" in c["use"]])
def test_the_build_correlates_at_each_liberty_corner(corner):
    """The build's correlation at the corner: every edge of the chain, in max
    and in min analysis, within correlation.max_error of ngspice."""
    p = config.build_dir() / "correlation" / f"{corner}.json"
    assert p.is_file(), f"the build wrote no correlation verdict {p}"
    v = json.loads(p.read_text())
    assert v.get("corner") == corner and v.get("max_error") == LIMIT
    assert v.get("verdict") == "pass", "; ".join(v.get("misses") or [str(v.get("error"))])
    edges = v["edges"]
    assert len(edges) == 2 * (len(config.spec()["correlation"]["chain"]))
    for e in edges:
        for a in ("max", "min"):
            assert abs(e[f"sta_{a}"] - e["spice"]) / e["spice"] <= LIMIT, e
