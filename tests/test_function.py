"""The function gate (quorumcells library specification, §8 "Function"; §12
rows "cells" and "every gate"): quorumcells.char.function.

- The library's cells pass: inv_1 and c2_vanberkel_1 at each of the spec's
  functional_corners (their extracted netlists and the built Verilog view),
  and tap_1's stated DC test on an extraction of its built GDS (made in a
  tmp folder).
- The verdict's comparison, on small synthetic inputs: an output one step
  (0.1 uV, the smallest the verdict shows) past a band's edge fails and one
  step inside passes; a held output that leaves its band for one sample
  fails; a model/SPICE disagreement on one step of several fails naming
  that step alone.
- Faults planted in copies (in tmp_path), each a deliberate test bug: the
  patches tests/cases/patches/vanberkel_feedback_cut.patch (the function
  test's hold fails, naming the hold step) and inner_node_cut.patch (LVS
  fails, naming the net) applied to copies of c2_vanberkel_1's stick file
  and built to layout, extraction and (for the second) LVS in a tmp build
  folder; the tap cell's GDS copied with its n-tap contact removed (the DC
  test names VPB) or with a transistor added (the DC test names the
  device).
- The gate's own failures: its input missing or garbled, its tool missing,
  its tool hanging past its bound; each exits 2 naming what is wrong.

The cells' inputs come from the main build (build/cells/<cell>/pex/, the
built Verilog view): a missing one fails these tests, it is never skipped.
"""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

import gdstk
import numpy as np
import pytest

from quorumcells import config, stick, tools
from quorumcells import stategraph as C
from quorumcells.char import common
from quorumcells.char import function as F
from quorumcells.signoff import gds2mag, lvs, pex
from quorumcells.signoff.common import CheckFailed

HERE = Path(__file__).resolve().parent
PATCHES = HERE / "cases" / "patches"
REAL_BUILD = config.build_dir()        # read before any test points QC_BUILD elsewhere
CORNERS = config.spec()["functional_corners"]
C2 = "c2_vanberkel_1"
BOUND_S = 2                            # the shrunk bound of a hung ngspice, seconds
TAP = "tap_1"


def real(cell: str, *parts: str) -> Path:
    return REAL_BUILD / "cells" / cell / Path(*parts)


def real_pex(cell: str) -> Path:
    return real(cell, "pex", f"{config.full_name(cell)}.pex.spice")


VERILOG = F.default_verilog()          # the built view, the gate's default (read before QC_BUILD moves)


def verilog_view() -> Path:
    return VERILOG


def need(*paths: Path) -> None:
    missing = [str(p) for p in paths if not Path(p).is_file()]
    assert not missing, f"the main build's inputs are missing (run make): {missing}"


def verdict(out: Path, name: str) -> dict:
    p = out / name
    assert p.is_file(), f"no verdict {p}"
    return json.loads(p.read_text())


def run(out: Path, *args: str) -> int:
    return F.main([*args, "--out", str(out)])


def inputs(cell: str) -> list[str]:
    return ["--netlist", str(real_pex(cell)), "--driver", str(real_pex("inv_1")),
            "--verilog", str(verilog_view())]


# ------------------------------------------------------------ the real cells

@pytest.mark.parametrize("cell", ["inv_1", C2])
@pytest.mark.parametrize("corner", CORNERS)
def test_library_cell_passes(tmp_path, cell, corner):
    need(real_pex(cell), real_pex("inv_1"), verilog_view())
    assert run(tmp_path, cell, "--corner", corner, *inputs(cell)) == 0
    v = verdict(tmp_path, f"function.{corner}.json")
    assert v["pass"] is True and v["status"] == "pass" and not v["failures"]
    f = common.library_dut(cell, corner, real_pex(cell)).func
    assert len(v["steps"]) == len(C.covering_walk(f)) + 1
    for r in v["steps"]:
        for pin, o in r["outputs"].items():
            assert o["spice"] == int(o["model"]) == r["expect"][pin]
    if cell == C2:
        # the steps where A and B differ hold Q, each for the stated hold
        held = [r for r in v["steps"] if r["held"] and r["index"] > 0]
        assert held and all(r["inputs"]["A"] != r["inputs"]["B"] for r in held)
        assert v["hold"]["steps"] == [r["index"] for r in held] and not v["hold"]["failed_steps"]
        assert v["hold"]["hold_s"] >= config.spec()["vmin"]["hold_s"]


def test_cards_choose_the_test(tmp_path):
    """tap_1's card asks for the stated DC test: without --dc the gate runs
    it (and reads the tap's extraction); inv_1's asks for the function test."""
    out = tmp_path / "o"
    assert run(out, TAP, "--netlist", str(tmp_path / "none.spice")) == 2
    v = verdict(out, "dctest.json")
    assert v["test"] == "dc" and "none.spice" in v["error"]


# ------------------------------------------------------ the verdict, unit

N = F.Numbers(vdd=0.5, low_max_frac=0.10, high_min_frac=0.90, step_s=1.0, hold_s=1.0,
              max_step_s=0.1)
ONE = 10.0 ** -F.VOLT_DIGITS          # the smallest step the verdict shows


def _step(index=1, expect=1, held=()):
    return F.Step(index, f"step {index}", {"A": 0, "B": 1}, {"Q": expect}, held,
                  float(index), float(index + 1))


@pytest.mark.parametrize("lvl,edge", [(0, 0.05), (1, 0.45)])
def test_band_edge_just_past_fails_just_inside_passes(lvl, edge):
    st = _step(expect=lvl)
    past = edge + ONE if lvl == 0 else edge - ONE
    inside = edge - ONE if lvl == 0 else edge + ONE
    why = F.judge_end("c", "k", st, "Q", round(past, F.VOLT_DIGITS), str(lvl), N)
    assert why and "in neither band" in why and "step 1" in why and "pin Q" in why
    assert f"{round(past, F.VOLT_DIGITS):.7g} V" in why
    assert F.judge_end("c", "k", st, "Q", round(inside, F.VOLT_DIGITS), str(lvl), N) is None
    assert F.judge_end("c", "k", st, "Q", edge, str(lvl), N) is None        # the edge is in


def test_hold_leaving_its_band_for_one_sample_fails():
    st = _step(index=1, expect=1, held=("Q",))
    t = np.linspace(0.0, 3.0, 31)
    v = np.full_like(t, 0.5)
    assert F.judge_hold("c", "k", st, "Q", t, v, N)[0] is None
    v[15] = 0.45
    assert F.judge_hold("c", "k", st, "Q", t, v, N)[0] is None
    v[15] = 0.45 - ONE
    why, rec = F.judge_hold("c", "k", st, "Q", t, v, N)
    assert why and "step 1" in why and "hold" in why and "pin Q" in why
    assert "0.4499999 V" in why and rec["left_band_at_s"] == pytest.approx(1.5)


def test_held_low_leaving_its_band_for_one_sample_fails():
    st = _step(index=2, expect=0, held=("Q",))
    t = np.linspace(2.0, 3.0, 11)
    v = np.zeros_like(t)
    v[4] = 0.05
    assert F.judge_hold("c", "k", st, "Q", t, v, N)[0] is None
    v[4] = 0.05 + ONE
    why, rec = F.judge_hold("c", "k", st, "Q", t, v, N)
    assert why and "step 2" in why and "pin Q held at 0" in why and "0.0500001 V" in why


@pytest.mark.parametrize("want,samples,worst", [
    (1, (0.5, 0.47, 0.49), 0.47), (1, (0.49, 0.47, 0.5), 0.47),
    (0, (0.0, 0.03, 0.01), 0.03), (0, (0.01, 0.03, 0.0), 0.03)])
def test_the_worst_held_value_is_the_one_nearest_the_band_edge(want, samples, worst):
    """The record's worst value is the least sample of a held 1 and the
    greatest of a held 0, whatever their order."""
    st = _step(index=1, expect=want, held=("Q",))
    t = np.array([1.0, 1.05, 1.1])
    why, rec = F.judge_hold("c", "k", st, "Q", t, np.array(samples), N)
    assert why is None and rec["worst_v"] == pytest.approx(worst)


def test_one_disagreeing_step_of_several_fails_by_name():
    """Five steps; SPICE and the model agree on all but step 3."""
    lv = [0, 1, 1, 0, 1]
    steps = [F.Step(k, f"arc {k}", {"A": x}, {"Y": x}, (), float(k), float(k + 1))
             for k, x in enumerate(lv)]
    # each step's level from just after its edge to its end
    t = np.array([x for k in range(5) for x in (k + 0.01, k + 1.0)])
    y = np.array([0.5 * lv[k] for k in range(5) for _ in (0, 1)])
    model = {k: {"Y": str(x)} for k, x in enumerate(lv)}
    recs, fails = F.judge("c", "k", steps, t, {"Y": y}, model, N)
    assert not fails and all(r["ok"] for r in recs)
    model[3] = {"Y": "1"}
    recs, fails = F.judge("c", "k", steps, t, {"Y": y}, model, N)
    assert len(fails) == 1 and [r["index"] for r in recs if not r["ok"]] == [3]
    assert "step 3 (arc 3; inputs A=0): pin Y: SPICE 0 V (0) against model 1" in fails[0]


# ---------------------------------------------------- copies of the cells

def patched_stick(tmp_path: Path, patch: str, cell: str = C2) -> Path:
    """The cell's stick file copied to tmp_path/src/ and the patch applied there."""
    src = tmp_path / "src"
    rel = Path("cells") / cell / f"{cell}.stick"
    (src / rel).parent.mkdir(parents=True)
    shutil.copy(config.CELLS_DIR / cell / f"{cell}.stick", src / rel)
    p = PATCHES / patch
    assert p.read_text().startswith("DELIBERATE TEST BUG"), f"{p} does not say it is a test bug"
    cp = tools.run([tools.which("patch"), "-p1", "--no-backup-if-mismatch", "-d", str(src),
                    "-i", str(p)], log=tmp_path / "patch.log")
    assert cp.returncode == 0, f"{p} does not apply: {cp.stdout}{cp.stderr}"
    assert (src / rel).read_text() != (config.CELLS_DIR / cell / f"{cell}.stick").read_text()
    return src / rel


@pytest.fixture
def tmp_build(tmp_path, monkeypatch):
    b = tmp_path / "build"
    monkeypatch.setenv("QC_BUILD", str(b))
    return b


def build_copy(cell: str, stick_file: Path) -> Path:
    """Layout of the copy in the tmp build, its CDL the cell's own (from the
    main build): returns the CDL's path."""
    d = config.run_dir(cell)
    stick.build(cell, stick_file, d)
    gds2mag.convert(cell)
    cdl = d / f"{config.full_name(cell)}.cdl"
    need(real(cell, cdl.name))
    shutil.copy(real(cell, cdl.name), cdl)
    return cdl


def extract(cell: str) -> Path:
    """The copy's extraction with parasitic capacitance, by the pex step's own
    Magic extraction (quorumcells.signoff.pex._extract, the same Magic script
    and netlist order as `make pex`). The pex gate's port and operating-point
    checks are not run on a copy: the netlist is what the function gate
    reads, and each check here has its own verdict."""
    top = config.full_name(cell)
    rundir = config.run_dir(cell, "pex")
    net = rundir / f"{top}.pex.spice"
    pex._extract(config.run_dir(cell) / f"{top}.mag", top, rundir, net)
    assert net.is_file(), f"the extraction wrote no netlist {net}"
    return net


@pytest.mark.fault("cells", "vanberkel_feedback_cut")
def test_vanberkel_feedback_cut_fails_the_hold(tmp_path, tmp_build):
    corner = config.spec()["vmin"]["target_corner"]
    assert corner in CORNERS
    need(real_pex("inv_1"), verilog_view())
    build_copy(C2, patched_stick(tmp_path, "vanberkel_feedback_cut.patch"))
    net = extract(C2)
    out = tmp_path / "out"
    assert run(out, C2, "--corner", corner, "--netlist", str(net), "--driver",
               str(real_pex("inv_1")), "--verilog", str(verilog_view())) == 1
    v = verdict(out, f"function.{corner}.json")
    assert v["pass"] is False and v["status"] == "fail"
    failed = v["hold"]["failed_steps"]
    assert failed and set(failed) <= set(v["hold"]["steps"])
    k = failed[0]
    st = v["steps"][k]
    assert st["held"] == ["Q"] and st["inputs"]["A"] != st["inputs"]["B"]
    holds = [f for f in v["failures"] if ": hold: " in f]
    assert holds, v["failures"]
    first = holds[0]
    assert first.startswith(f"{C2} @ {corner}: step {k} ({st['name']}; inputs A=")
    assert "pin Q held at" in first and "leaves its" in first and "SPICE" in first
    assert f"step {k}" in v["summary"] and "hold" in v["summary"]


@pytest.mark.fault("cells", "inner_node_cut")
def test_inner_node_cut_fails_lvs(tmp_path, tmp_build):
    cdl = build_copy(C2, patched_stick(tmp_path, "inner_node_cut.patch"))
    with pytest.raises(CheckFailed) as ei:
        lvs.lvs(C2, cdl)
    v = ei.value.verdict
    assert v["pass"] is False
    s = v["summary"]
    assert "Netlists do not match" in s
    assert "nd0" in s, s                 # the net the cut opened


# ------------------------------------------------------------- the tap cell

def tap_copy(tmp_path: Path, mutate=None) -> Path:
    """tap_1's GDS and pins sidecar from the main build copied into the tmp
    build (mutate: a deliberate test bug applied to the copy's top cell),
    then .mag and extraction there: returns the extracted netlist."""
    name = config.full_name(TAP)
    need(real(TAP, f"{name}.gds"), real(TAP, f"{name}.pins.json"))
    d = config.run_dir(TAP)
    for suf in (".gds", ".pins.json"):
        shutil.copy(real(TAP, name + suf), d / (name + suf))
    if mutate:
        lib = gdstk.read_gds(str(d / f"{name}.gds"))
        top = lib.top_level()
        assert len(top) == 1
        mutate(top[0])
        lib.write_gds(str(d / f"{name}.gds"))
    gds2mag.convert(TAP)
    return extract(TAP)


def test_tap_dc_test_passes(tmp_path, tmp_build):
    net = tap_copy(tmp_path)
    out = tmp_path / "out"
    assert run(out, TAP, "--netlist", str(net)) == 0
    v = verdict(out, "dctest.json")
    assert v["pass"] is True and v["devices"] == [] and v["op"]["run"] is True
    assert ["VGND", "VNB"] in v["nets"] and ["VPB", "VPWR"] in v["nets"]


def _layer(name: str) -> tuple[int, int]:
    return config.layer(name)


def _drop_ntap_contact(top: gdstk.Cell) -> None:
    """Deliberate test bug: the licon of the n-tap (the tap contact in the
    n-well, under VPWR) removed, so the n-well (VPB) reaches no rail."""
    lay = _layer("licon1")
    well = [p for p in top.polygons if (p.layer, p.datatype) == _layer("nwell")]
    assert len(well) == 1
    (wx0, wy0), (wx1, wy1) = well[0].bounding_box()
    drop = [p for p in top.polygons if (p.layer, p.datatype) == lay
            and p.bounding_box()[0][1] >= wy0 and p.bounding_box()[1][1] <= wy1]
    assert len(drop) == 1, "expected one licon in the n-well"
    top.remove(*drop)


def _add_nfet(top: gdstk.Cell) -> None:
    """Deliberate test bug: an n-channel transistor (diffusion under nsdm,
    crossed by poly) drawn between the taps, in the substrate."""
    top.add(gdstk.rectangle((0.08, 1.25), (0.38, 1.85), *_layer("diff")))
    top.add(gdstk.rectangle((0.0, 1.1), (0.46, 2.0), *_layer("nsdm")))
    top.add(gdstk.rectangle((-0.05, 1.475), (0.51, 1.625), *_layer("poly")))


def test_tap_vpb_not_joined_fails_naming_vpb(tmp_path, tmp_build):
    net = tap_copy(tmp_path, _drop_ntap_contact)
    out = tmp_path / "out"
    assert run(out, TAP, "--dc", "--netlist", str(net)) == 1
    v = verdict(out, "dctest.json")
    assert v["pass"] is False and v["devices"] == []
    assert "tap_1: VPB not joined to VPWR in the extraction" in v["failures"]
    assert "VPB not joined to VPWR" in v["summary"]
    assert not any("VNB" in f for f in v["failures"]), v["failures"]


def test_tap_with_a_device_fails_naming_it(tmp_path, tmp_build):
    net = tap_copy(tmp_path, _add_nfet)
    out = tmp_path / "out"
    assert run(out, TAP, "--dc", "--netlist", str(net)) == 1
    v = verdict(out, "dctest.json")
    assert v["pass"] is False and len(v["devices"]) == 1
    dev = v["devices"][0].split()
    model = [w for w in dev if w.startswith("sky130_fd_pr__")]
    assert len(model) == 1 and "nfet" in model[0], v["devices"]
    assert f"tap_1: device {dev[0]} found" in v["summary"]


# ------------------------------------------------- the gate's own failures

@pytest.mark.fault("function", "input_missing")
@pytest.mark.parametrize("what", ["netlist", "verilog", "dc_netlist"])
def test_input_missing(tmp_path, what):
    gone = tmp_path / "gone"
    out = tmp_path / "out"
    corner = CORNERS[0]
    if what == "dc_netlist":
        assert run(out, TAP, "--dc", "--netlist", str(gone)) == 2
        v = verdict(out, "dctest.json")
        assert f"extracted netlist missing: {gone}" in v["error"]
    else:
        need(real_pex("inv_1"))
        args = {"netlist": ["--netlist", str(gone), "--driver", str(real_pex("inv_1")),
                            "--verilog", str(verilog_view())],
                "verilog": ["--netlist", str(real_pex("inv_1")), "--driver",
                            str(real_pex("inv_1")), "--verilog", str(gone)]}[what]
        assert run(out, "inv_1", "--corner", corner, *args) == 2
        v = verdict(out, f"function.{corner}.json")
        want = {"netlist": f"netlist missing: {gone}",
                "verilog": f"Verilog model missing: {gone}"}[what]
        assert want in v["error"]
    assert v["pass"] is False and v["status"] == "cannot run"


@pytest.mark.fault("function", "input_garbled")
@pytest.mark.parametrize("what", ["netlist", "verilog", "dc_netlist"])
def test_input_garbled(tmp_path, what):
    out = tmp_path / "out"
    corner = CORNERS[0]
    need(real_pex("inv_1"))
    bad = tmp_path / "garbled"
    if what == "verilog":
        # a model whose assignment lacks its semicolon
        bad.write_text("module qc12t__inv_1 (A, Y);\n  input A;\n  output Y;\n"
                       "  assign Y = ~A\nendmodule\n")
        assert run(out, "inv_1", "--corner", corner, "--netlist", str(real_pex("inv_1")),
                   "--driver", str(real_pex("inv_1")), "--verilog", str(bad)) == 2
        v = verdict(out, f"function.{corner}.json")
        assert "iverilog on" in v["error"] and str(bad) in v["error"]
        assert "syntax error" in v["error"]
    else:
        # the netlist cut short: its .subckt has no .ends
        text = real_pex("inv_1").read_text()
        bad.write_text(text[:text.lower().index(".ends")])
        if what == "dc_netlist":
            assert run(out, TAP, "--dc", "--netlist", str(bad)) == 2
            v = verdict(out, "dctest.json")
            assert "not closed by .ends" in v["error"]
        else:
            assert run(out, "inv_1", "--corner", corner, "--netlist", str(bad), "--driver",
                       str(real_pex("inv_1")), "--verilog", str(verilog_view())) == 2
            v = verdict(out, f"function.{corner}.json")
            assert "has no .ends" in v["error"] and str(bad) in v["error"]
    assert v["pass"] is False and v["status"] == "cannot run"


@pytest.mark.fault("function", "tool_missing")
@pytest.mark.parametrize("var,tool", [("NGSPICE", "ngspice"), ("IVERILOG", "iverilog"),
                                      ("VVP", "vvp")])
def test_tool_missing(tmp_path, monkeypatch, var, tool):
    monkeypatch.setenv(var, str(tmp_path / "no" / tool))
    out = tmp_path / "out"
    corner = CORNERS[0]
    assert run(out, "inv_1", "--corner", corner, *inputs("inv_1")) == 2
    v = verdict(out, f"function.{corner}.json")
    assert f"tool not found: {tool}" in v["error"] and v["status"] == "cannot run"
    if tool == "ngspice":
        out2 = tmp_path / "out2"
        assert run(out2, TAP, "--dc", "--netlist", str(real_pex("inv_1"))) == 2
        assert "tool not found: ngspice" in verdict(out2, "dctest.json")["error"]


def test_corner_not_functional(tmp_path):
    out = tmp_path / "out"
    other = next(c["name"] for c in config.spec()["corners"] if c["name"] not in CORNERS)
    assert run(out, "inv_1", "--corner", other, *inputs("inv_1")) == 2
    assert "not one of the spec's functional_corners" in \
        verdict(out, f"function.{other}.json")["error"]


@pytest.mark.fault("function", "tool_hangs")
def test_tool_hangs(tmp_path, monkeypatch):
    """A stand-in ngspice (a deliberate test bug, written into tmp_path) that
    never answers: the gate stops it at the bound of one ngspice command,
    shrunk to BOUND_S by QC_BOUND_NGSPICE_COMMAND_S (quorumcells.tools), and
    exits 2 naming ngspice and the bound; no process is left behind."""
    need(real_pex("inv_1"), verilog_view())
    pids = tmp_path / "pids"
    hung = tmp_path / "ngspice"
    hung.write_text("#!/bin/sh\n"
                    "# deliberate test bug: an ngspice that never answers\n"
                    f"echo $$ >> '{pids}'\n"
                    "sleep 100000 &\n"
                    f"echo $! >> '{pids}'\n"
                    "wait\n")
    hung.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(hung))
    monkeypatch.setenv("QC_BOUND_NGSPICE_COMMAND_S", str(BOUND_S))
    out = tmp_path / "out"
    corner = CORNERS[0]
    assert run(out, "inv_1", "--corner", corner, *inputs("inv_1")) == 2
    v = verdict(out, f"function.{corner}.json")
    assert v["status"] == "cannot run"
    assert f"ngspice run stopped at its bound of {BOUND_S:g} s" in v["error"], v["error"]
    started = [int(x) for x in pids.read_text().split()] if pids.is_file() else []
    assert started, "the stand-in ngspice was never started"
    deadline = time.monotonic() + 5
    while time.monotonic() < deadline and any(_alive(p) for p in started):
        time.sleep(0.05)
    assert not [p for p in started if _alive(p)], "ngspice processes left behind"


def _alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"
