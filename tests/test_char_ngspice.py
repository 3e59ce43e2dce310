"""The benches' failures: every one names the cell, the corner and the arc,
exits non-zero and writes no result. Few of these start the real ngspice
(each costs a model load of a few seconds); the rest stop before it, or use
a stand-in ngspice written into the test's tmp folder.

Planted bugs live in copies of tests/cases/char/qc12t__inv_1.spice in
tmp folders; each planting function says so in its first lines.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from quorumcells import config
from quorumcells.char import ngspice as S
from quorumcells.char import vmin as V

REPO = Path(__file__).resolve().parents[1]
FIX = Path(__file__).parent / "cases" / "char"
INV = FIX / "qc12t__inv_1.spice"
EDGE = FIX / "edge_tt_025C_0v50.json"      # made by tests/cases/char/make_edge_fixture.py
CORNER = config.spec()["vmin"]["target_corner"]


def run_cli(module, args, tmp_path, env=None):
    e = dict(os.environ, PYTHONPATH=str(REPO), QC_BUILD=str(tmp_path / "build"))
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=REPO, env=e,
                          capture_output=True, text=True)


def pins(tmp_path):
    p = tmp_path / "pins.json"
    p.write_text('{"width_um": 1.38, "height_um": 4.08}')
    return p


def vmin_args(netlist, out):
    return ["inv_1", "--netlist", str(netlist), "--driver", str(INV), "--out", str(out)]


def char_args(netlist, out, tmp_path, edge=EDGE):
    return ["inv_1", "--corner", CORNER, "--netlist", str(netlist), "--driver", str(INV),
            "--pins", str(pins(tmp_path)), "--edge", str(edge), "--out", str(out)]


def assert_named_failure(cp, arc):
    assert cp.returncode != 0
    assert f"inv_1 @ {CORNER}, arc " in cp.stderr, cp.stderr
    assert arc in cp.stderr, cp.stderr


# -- plantings (deliberate test bugs, each in a copy) ---------------------------------

def cut_pullup(dst: Path) -> Path:
    """Deliberate test bug: a copy of the inv_1 netlist whose pull-up drain
    is moved off the output Y onto a net of its own, so Y cannot rise."""
    dst.write_text(INV.read_text().replace("xmp Y A VPWR", "xmp Y_cut A VPWR"))
    assert "xmp Y_cut" in dst.read_text()
    return dst


def below_bin(dst: Path) -> Path:
    """Deliberate test bug: a copy of the inv_1 netlist whose nfet is 0.30 um
    wide, below the kit's smallest nfet_01v8_lvt bin (0.42 um)."""
    dst.write_text(INV.read_text().replace("nfet_01v8_lvt w=0.42", "nfet_01v8_lvt w=0.30"))
    assert "w=0.30" in dst.read_text()
    return dst


GARBLED = "<<< garbled >>>"


def garble(dst: Path) -> Path:
    """Deliberate test bug: a copy of the inv_1 netlist with its .ENDS line
    replaced by text that is no netlist line."""
    dst.write_text(INV.read_text().replace(".ENDS", GARBLED))
    return dst


def assert_garbled_line_named(cp, path: Path):
    """The verdict names the file, the line number and the line's text."""
    n = path.read_text().splitlines().index(GARBLED) + 1
    assert f"{path}:{n}: not a netlist line: '{GARBLED}'" in cp.stderr, cp.stderr


# -- no ngspice started ----------------------------------------------------------------

@pytest.mark.fault("vmin", "tool_missing")
def test_vmin_without_ngspice_fails(tmp_path):
    out = tmp_path / "v"
    cp = run_cli("quorumcells.char.vmin", vmin_args(INV, out), tmp_path,
                 {"NGSPICE": "/nonexistent/ngspice"})
    assert_named_failure(cp, "(session start)")
    assert "tool not found: ngspice" in cp.stderr
    assert not (out / "vmin.json").exists()


@pytest.mark.fault("char", "tool_missing")
def test_characterise_without_ngspice_fails(tmp_path):
    out = tmp_path / "c"
    cp = run_cli("quorumcells.char.characterise", char_args(INV, out, tmp_path), tmp_path,
                 {"NGSPICE": "/nonexistent/ngspice"})
    assert_named_failure(cp, "(session start)")
    assert "tool not found: ngspice" in cp.stderr
    assert not (out / f"{CORNER}.json").exists()


@pytest.mark.fault("vmin", "input_missing")
def test_vmin_without_netlist_fails(tmp_path):
    cp = run_cli("quorumcells.char.vmin", vmin_args(tmp_path / "none.spice", tmp_path / "v"),
                 tmp_path)
    assert_named_failure(cp, "(netlist)")
    assert f"netlist missing: {tmp_path / 'none.spice'}" in cp.stderr


def test_vmin_default_netlist_missing_fails(tmp_path):
    """Without --netlist the extracted netlist under the build folder is
    read; an empty build folder has none."""
    cp = run_cli("quorumcells.char.vmin", ["inv_1"], tmp_path)
    assert_named_failure(cp, "(netlist)")
    assert "qc12t__inv_1.pex.spice" in cp.stderr


@pytest.mark.fault("char", "input_missing")
def test_characterise_without_netlist_fails(tmp_path):
    cp = run_cli("quorumcells.char.characterise",
                 char_args(tmp_path / "none.spice", tmp_path / "c", tmp_path), tmp_path)
    assert_named_failure(cp, "(netlist)")
    assert f"netlist missing: {tmp_path / 'none.spice'}" in cp.stderr


@pytest.mark.fault("vmin", "input_garbled")
def test_vmin_garbled_netlist_fails(tmp_path):
    cp = run_cli("quorumcells.char.vmin",
                 vmin_args(garble(tmp_path / "g.spice"), tmp_path / "v"), tmp_path)
    assert_named_failure(cp, "(netlist)")
    assert_garbled_line_named(cp, tmp_path / "g.spice")


@pytest.mark.fault("char", "input_garbled")
def test_characterise_garbled_netlist_fails(tmp_path):
    cp = run_cli("quorumcells.char.characterise",
                 char_args(garble(tmp_path / "g.spice"), tmp_path / "c", tmp_path), tmp_path)
    assert_named_failure(cp, "(netlist)")
    assert_garbled_line_named(cp, tmp_path / "g.spice")


@pytest.mark.parametrize("how,text", [("missing", "edge shape missing"),
                                      ("garbled", "not JSON"),
                                      ("levels", "levels")])
def test_characterise_without_its_edge_shape_fails(tmp_path, how, text):
    """The input edge shape is the characteriser's input: missing, cut short
    or with other levels (deliberate test bugs in copies), it fails by name
    before any ngspice starts."""
    edge = tmp_path / "edge.json"
    if how == "garbled":
        edge.write_text(EDGE.read_text()[:300])
    elif how == "levels":
        edge.write_text(EDGE.read_text().replace("0.95,", "0.96,", 1))
    n0 = S.processes_started()
    cp = run_cli("quorumcells.char.characterise", char_args(INV, tmp_path / "c", tmp_path, edge),
                 tmp_path)
    assert_named_failure(cp, "(edge shape)")
    assert text in cp.stderr
    assert "ngspice" not in cp.stderr.split("(edge shape)")[0]
    assert S.processes_started() == n0


def test_characterise_unknown_corner_fails(tmp_path):
    args = char_args(INV, tmp_path / "c", tmp_path)
    args[args.index(CORNER)] = "nokit_corner"
    cp = run_cli("quorumcells.char.characterise", args, tmp_path)
    assert cp.returncode != 0 and "nokit_corner" in cp.stderr


def test_vmin_exits_nonzero_when_searches_disagree(tmp_path, monkeypatch, capsys):
    """The agreement gate at the command line: a stepped result two steps
    from the bisection's exits non-zero, one step away exits 0."""
    step = float(config.spec()["vmin"]["step_v"])

    def fake_run(apart):
        def run(dut, driver, corner, out, note):
            agree = apart <= int(config.spec()["vmin"]["bisection_agreement_steps"])
            return ({"stepped": {"vmin_v": 0.21, "first_fail_v": 0.2, "failed_arc": "x"},
                     "bisection": {"vmin_v": 0.21 + apart * step, "iterations": 9},
                     "steps_apart": apart, "agree": agree, "target_v": 0.5,
                     "meets_target": True, "run": {"ngspice_sessions": 2}}, agree)
        return run
    allowed = int(config.spec()["vmin"]["bisection_agreement_steps"])
    monkeypatch.setattr(V, "run", fake_run(allowed + 1))
    assert V.main(vmin_args(INV, tmp_path / "v")) == 1
    err = capsys.readouterr().err
    assert (f"vmin: FAILED: inv_1 @ {CORNER}: stepped Vmin 0.21 V and bisection Vmin "
            f"{0.21 + (allowed + 1) * step:.2f} V are {allowed + 1} step(s) of {step:g} V apart "
            f"(allowed {allowed}): disagree") in err, err
    monkeypatch.setattr(V, "run", fake_run(allowed))
    assert V.main(vmin_args(INV, tmp_path / "v")) == 0
    assert "FAILED" not in capsys.readouterr().err


# -- a stand-in ngspice (no models) -------------------------------------------------------

STAND_IN = r'''
import sys
mode = sys.argv[0].rsplit("_", 1)[-1].split(".")[0]
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line.startswith("source"):
        print("Circuit: * stand-in", flush=True)
    elif line.startswith("tran") and mode == "timestep":
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-21: "
              "trouble with node \"w_y\"", flush=True)
        print("tran simulation(s) aborted", flush=True)
    elif line.startswith("tran") and mode == "dies":
        sys.exit(3)
    elif line == "op" and mode in ("stepped", "ptran"):
        print("Warning: Dynamic gmin stepping failed", flush=True)
        print("Note: Starting true gmin stepping", flush=True)
        if mode == "stepped":
            print("Note: True gmin stepping completed", flush=True)
        else:
            print("Warning: True gmin stepping failed", flush=True)
            print("Note: Starting source stepping", flush=True)
            print("Warning: source stepping failed", flush=True)
            print("Note: Transient op started", flush=True)
            print("Note: Transient op finished successfully", flush=True)
        print("No. of Data Rows : 1", flush=True)
    elif line == "quit":
        break
'''


def stand_in(tmp_path, mode):
    """A test double for ngspice that speaks its pipe protocol and fails in
    the given way; it simulates nothing."""
    p = tmp_path / f"ngspice_{mode}"
    p.write_text(f"#!{sys.executable}\n" + STAND_IN)
    p.chmod(0o755)
    return p


@pytest.mark.parametrize("mode,text", [("timestep", "Timestep too small"),
                                       ("dies", "ngspice ended")])
def test_simulator_failure_names_cell_corner_arc(tmp_path, monkeypatch, mode, text):
    monkeypatch.setenv("NGSPICE", str(stand_in(tmp_path, mode)))
    deck = tmp_path / "d.cir"
    deck.write_text("* d\n.end\n")
    n0 = S.processes_started()
    with pytest.raises(S.SimError) as ei:
        with S.Session(tmp_path / "run", "inv_1", CORNER) as s:
            s.source(deck)
            s.arc = "A rise, AY 01->10"
            s.tran(1e-9, 1e-6, 1e-8, ["time", "v(w_Y)"])
    e = ei.value
    assert (e.cell, e.corner, e.arc) == ("inv_1", CORNER, "A rise, AY 01->10")
    assert text in str(e)
    assert S.processes_started() == n0 + 1
    assert (tmp_path / "run" / ".spiceinit").read_text().count("set num_threads=1") == 1


@pytest.mark.parametrize("mode,ok", [("stepped", True), ("ptran", False)])
def test_operating_point_by_gmin_stepping_stands_but_not_by_transient_op(tmp_path, monkeypatch,
                                                                          mode, ok):
    """An operating point that gmin stepping reached after the Newton
    iteration gave up is taken; one that needed ngspice's transient op (at
    ss_n40C_0v50 it gave 3000 times the converged leakage) fails, named."""
    monkeypatch.setenv("NGSPICE", str(stand_in(tmp_path, mode)))
    deck = tmp_path / "d.cir"
    deck.write_text("* d\n.end\n")
    with S.Session(tmp_path / "run", "c2_vanberkel_1", CORNER) as s:
        s.source(deck)
        s.arc = "leakage !A&B&!Q"
        if ok:
            s.cmd("op")
        else:
            with pytest.raises(S.SimError) as ei:
                s.cmd("op")
            assert ei.value.arc == "leakage !A&B&!Q"
            assert "source stepping failed" in str(ei.value)


@pytest.mark.fault("edges", "input_missing")
def test_edges_without_driver_netlist_fails(tmp_path):
    out = tmp_path / "e.json"
    cp = run_cli("quorumcells.char.edges", ["--corner", CORNER, "--driver",
                                            str(tmp_path / "none.spice"), "--out", str(out)],
                 tmp_path)
    assert cp.returncode != 0 and f"inv_1 @ {CORNER}, arc (netlist)" in cp.stderr, cp.stderr
    assert f"netlist missing: {tmp_path / 'none.spice'}" in cp.stderr
    assert not out.exists()


@pytest.mark.fault("edges", "input_garbled")
def test_edges_garbled_driver_netlist_fails_naming_the_line(tmp_path):
    out = tmp_path / "e.json"
    bad = garble(tmp_path / "g.spice")
    cp = run_cli("quorumcells.char.edges", ["--corner", CORNER, "--driver", str(bad),
                                            "--out", str(out)], tmp_path)
    assert cp.returncode != 0 and f"inv_1 @ {CORNER}, arc (netlist)" in cp.stderr, cp.stderr
    assert_garbled_line_named(cp, bad)
    assert not out.exists()


@pytest.mark.fault("edges", "tool_missing")
def test_edges_without_ngspice_fails(tmp_path):
    out = tmp_path / "e.json"
    cp = run_cli("quorumcells.char.edges", ["--corner", CORNER, "--driver", str(INV),
                                            "--out", str(out)], tmp_path,
                 {"NGSPICE": "/nonexistent/ngspice"})
    assert cp.returncode != 0 and f"inv_1 @ {CORNER}, arc (session start)" in cp.stderr, \
        cp.stderr
    assert "tool not found: ngspice" in cp.stderr
    assert not out.exists()


def test_edges_unknown_corner_fails(tmp_path):
    cp = run_cli("quorumcells.char.edges", ["--corner", "nokit_corner", "--driver", str(INV),
                                            "--out", str(tmp_path / "e.json")], tmp_path)
    assert cp.returncode != 0 and "nokit_corner" in cp.stderr


# -- the real ngspice -----------------------------------------------------------------------

def test_cell_that_cannot_hold_a_state_fails_naming_it(tmp_path):
    """Characterisation of a copy whose output cannot rise: the static state
    with Y high is not reached at the operating point, the state is named,
    and nothing is written."""
    bad = cut_pullup(tmp_path / "cut.spice")
    out = tmp_path / "c"
    cp = run_cli("quorumcells.char.characterise", char_args(bad, out, tmp_path), tmp_path)
    assert_named_failure(cp, "operating point !A&Y")
    assert "not the state's 1" in cp.stderr
    assert not (out / f"{CORNER}.json").exists()


def test_edge_shape_run_gives_the_fixture(tmp_path):
    """The edge chain of the fixture's inv_1 at the target corner, run now,
    gives the fixture's shape (tests/cases/char/make_edge_fixture.py made
    it by the same command): levels, taus and 10-90 % times."""
    out = tmp_path / "e.json"
    cp = run_cli("quorumcells.char.edges", ["--corner", CORNER, "--driver", str(INV),
                                            "--out", str(out)], tmp_path)
    assert cp.returncode == 0, cp.stderr
    got, want = json.loads(out.read_text()), json.loads(EDGE.read_text())
    for k in ("levels", "rise_tau", "fall_tau"):
        assert got[k] == want[k], k
    for k in ("rise_10_90_s", "fall_10_90_s"):
        assert got[k] == pytest.approx(want[k], rel=1e-9), k
    assert got["run"]["ngspice_sessions"] == 1


def test_vmin_of_a_cell_failing_at_the_first_supply_is_undecided(tmp_path):
    bad = cut_pullup(tmp_path / "cut.spice")
    out = tmp_path / "v"
    cp = run_cli("quorumcells.char.vmin", vmin_args(bad, out), tmp_path)
    assert_named_failure(cp, "(stepped scan)")
    assert "initial state AY 01" in cp.stderr
    assert not (out / "vmin.json").exists()


def test_missing_model_bin_fails(tmp_path):
    bad = below_bin(tmp_path / "bin.spice")
    cp = run_cli("quorumcells.char.vmin", vmin_args(bad, tmp_path / "v"), tmp_path)
    assert_named_failure(cp, "(load deck)")
    assert "could not find a valid modelname" in cp.stderr
