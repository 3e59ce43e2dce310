"""Bounds (quorumcells library specification, §8 "Bounds"; §12, every gate,
tool_hangs): a tool that never returns makes its gate fail at the tool's
bound, the failure naming the tool and the bound, and leaves no process
behind.

The hung tool is a stand-in written into the test's tmp folder (a deliberate
test bug): a shell script that records its own process id and that of a
`sleep` child, then waits for ever. It is named by the tool's variable
(MAGIC, NETGEN, KLAYOUT, NGSPICE, STA, YOSYS, OPENROAD, IVERILOG, VVP); the
bound is shrunk to a few seconds with the setting QC_BOUND_<TOOL>_S
(quorumcells.tools). Each test asserts that the stand-in was reached (its
process ids were recorded), that the verdict or message names the tool and
its bound, and that neither process is alive afterwards.
"""
from __future__ import annotations

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "signoff"))

import signoff_layouts as LY    # noqa: E402
from quorumcells import cards, config, tools  # noqa: E402
from quorumcells.cards import family_of  # noqa: E402
from quorumcells.signoff import common, drc, gds2mag, lvs, pex  # noqa: E402
from quorumcells.views import correlation as CORR  # noqa: E402
from quorumcells.views import readback  # noqa: E402

REPO = HERE.parent
BOUND_S = 2                    # the shrunk bound of the hung tool, seconds
WITHIN_S = 90                  # a gate's whole run with its hung tool (other tools run first)
CELL = "tst_inv"
TOP = config.full_name(CELL)
INV = HERE / "cases" / "char" / "qc12t__inv_1.spice"
EDGE = HERE / "cases" / "char" / "edge_tt_025C_0v50.json"
CORNER = config.spec()["vmin"]["target_corner"]
REAL_BUILD = config.build_dir()        # read before any test points QC_BUILD elsewhere
SITE = config.template()["site"]["name"]
LIB = config.views_dir() / f"{SITE}__{CORNER}.lib"
LEF = config.views_dir() / f"{SITE}.lef"
V = config.views_dir() / f"{SITE}.v"
KIT_INV = "sky130_fd_sc_hd__inv_1"


# ------------------------------------------------------------------ the stand-in

class Hung:
    """Stand-ins for tools that never return, in one tmp folder."""

    def __init__(self, root: Path, monkeypatch):
        self.root = root / "hung"
        self.root.mkdir(exist_ok=True)
        self.mp = monkeypatch
        self.pidfiles: list[Path] = []

    def tool(self, var: str, bound_key: str | None = None, bound: float = BOUND_S) -> Path:
        """Name a hung stand-in by the variable `var` and shrink the bound of
        its tool (QC_BOUND_<KEY>_S; the key is the tool's, lower-case var by
        default)."""
        name = var.lower()
        pids = self.root / f"{name}.pids"
        f = self.root / name
        f.write_text("#!/bin/sh\n"
                     f"# deliberate test bug: a {name} that never returns\n"
                     f"echo $$ >> '{pids}'\n"
                     "sleep 100000 &\n"
                     f"echo $! >> '{pids}'\n"
                     "wait\n")
        f.chmod(0o755)
        self.pidfiles.append(pids)
        self.mp.setenv(var, str(f))
        self.mp.setenv(f"QC_BOUND_{(bound_key or name).upper()}_S", f"{bound:g}")
        return f

    def pids(self) -> list[int]:
        out = []
        for p in self.pidfiles:
            if p.is_file():
                out += [int(x) for x in p.read_text().split()]
        return out

    @staticmethod
    def alive(pid: int) -> bool:
        try:
            stat = Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            return False
        return stat.rsplit(")", 1)[1].split()[0] != "Z"      # a zombie is gone

    def assert_reached_and_gone(self) -> None:
        pids = self.pids()
        assert pids, "the hung stand-in was never started: the gate failed before its tool"
        deadline = time.monotonic() + 5
        while any(self.alive(p) for p in pids) and time.monotonic() < deadline:
            time.sleep(0.05)
        left = [p for p in pids if self.alive(p)]
        assert not left, f"processes left behind: {left}"

    def cleanup(self) -> None:
        for p in self.pids():
            if self.alive(p):
                try:
                    os.kill(p, signal.SIGKILL)
                except OSError:
                    pass


class _Watchdog(Exception):
    pass


@pytest.fixture
def hung(tmp_path, monkeypatch):
    """Stand-ins, with a watchdog: a test whose guard does not work is stopped
    after 240 s rather than hanging the run, and its stand-ins are killed."""
    h = Hung(tmp_path, monkeypatch)

    def ring(signum, frame):
        raise _Watchdog("the gate did not stop its hung tool within 240 s")
    old = signal.signal(signal.SIGALRM, ring)
    signal.alarm(240)
    try:
        yield h
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, old)
        h.cleanup()


def named(text: str, tool: str, bound: float = BOUND_S) -> bool:
    return f"{tool} run stopped at its bound of {bound:g} s" in text


def run_cli(module: str, args: list[str], build: Path | None = None) -> tuple[subprocess.CompletedProcess, float]:
    e = dict(os.environ, PYTHONPATH=str(REPO))
    if build is not None:
        e["QC_BUILD"] = str(build)
    t0 = time.monotonic()
    cp = subprocess.run([sys.executable, "-m", module, *args], cwd=REPO, env=e,
                        capture_output=True, text=True, timeout=240)
    return cp, time.monotonic() - t0


# ------------------------------------------------------------------ sign-off gates

@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path))
    return tmp_path


def signoff_verdict(path: Path, tool: str) -> dict:
    v = json.loads(path.read_text())
    assert v["pass"] is False
    assert named(v["error"], tool), v["error"]
    assert v["error"].startswith("ToolTimeout: ") and "crash" not in v["error"]
    assert v["bound"] == {"tool": tool, "seconds": BOUND_S}
    return v


@pytest.mark.fault("gds2mag", "tool_hangs")
def test_gds2mag_magic_hangs(build, hung):
    LY.write_cell(build, CELL, "inv")
    hung.tool("MAGIC")
    t0 = time.monotonic()
    assert gds2mag.main([CELL]) == 1
    assert time.monotonic() - t0 < WITHIN_S
    signoff_verdict(build / "cells" / CELL / "gds2mag" / "gds2mag.json", "magic")
    hung.assert_reached_and_gone()


@pytest.mark.fault("drc", "tool_hangs")
@pytest.mark.parametrize("var", ["MAGIC", "KLAYOUT"])
def test_drc_tool_hangs(build, hung, var):
    LY.write_cell(build, "tap_1", "tap")
    LY.write_cell(build, CELL, "inv")
    hung.tool(var)
    t0 = time.monotonic()
    assert drc.main([CELL]) == 1
    assert time.monotonic() - t0 < WITHIN_S
    signoff_verdict(build / "cells" / CELL / "drc" / "drc.json", var.lower())
    hung.assert_reached_and_gone()


@pytest.mark.fault("library_drc", "tool_hangs")
@pytest.mark.parametrize("var", ["MAGIC", "KLAYOUT"])
def test_library_drc_tool_hangs(build, hung, var):
    # every cell of the registry, each a sign-off test layout under its name
    # (the tap cell a tap, the others an inverter): inputs of the test's own
    for c in cards.cells():
        LY.write_cell(build, c, "tap" if family_of(c).kind == "tap" else "inv")
    hung.tool(var)
    t0 = time.monotonic()
    assert drc.main(["--library"]) == 1
    assert time.monotonic() - t0 < WITHIN_S
    signoff_verdict(build / "library" / "drc" / "drc.json", var.lower())
    hung.assert_reached_and_gone()


@pytest.mark.fault("lvs", "tool_hangs")
@pytest.mark.parametrize("var", ["MAGIC", "NETGEN"])
def test_lvs_tool_hangs(build, hung, var):
    LY.write_cell(build, CELL, "inv")
    gds2mag.convert(CELL)                      # the real Magic, before the stand-in
    hung.tool(var)
    t0 = time.monotonic()
    assert lvs.main([CELL]) == 1
    assert time.monotonic() - t0 < WITHIN_S
    signoff_verdict(build / "cells" / CELL / "lvs" / "lvs.json", var.lower())
    hung.assert_reached_and_gone()


@pytest.mark.fault("pex", "tool_hangs")
@pytest.mark.parametrize("var", ["MAGIC", "NGSPICE"])
def test_pex_tool_hangs(build, hung, var):
    LY.write_cell(build, CELL, "inv")
    gds2mag.convert(CELL)
    hung.tool(var)
    t0 = time.monotonic()
    assert pex.main([CELL]) == 1
    assert time.monotonic() - t0 < WITHIN_S
    signoff_verdict(build / "cells" / CELL / "pex" / "pex.json", var.lower())
    hung.assert_reached_and_gone()


def test_git_hangs_fails_the_run_record(build, hung, monkeypatch):
    """git (the commit in every verdict's run record) under its bound too."""
    LY.write_cell(build, CELL, "inv")
    d = hung.root / "bin"
    d.mkdir()
    hung.tool("GIT")                 # the script, reached through PATH as `git`
    shutil.copy(hung.root / "git", d / "git")
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(tools.ToolTimeout, match=r"git run stopped at its bound of 2 s"):
        common.commit()
    assert gds2mag.main([CELL]) == 1
    v = signoff_verdict(build / "cells" / CELL / "gds2mag" / "gds2mag.json", "git")
    assert v["step"] == "gds2mag"
    hung.assert_reached_and_gone()


# ------------------------------------------------------------------ benches (ngspice -p)

def assert_session_bound(cp: subprocess.CompletedProcess, seconds: float, cell: str = "inv_1"):
    assert cp.returncode != 0, cp.stdout + cp.stderr
    assert f"{cell} @ {CORNER}, arc " in cp.stderr, cp.stderr
    assert named(cp.stderr, "ngspice"), cp.stderr
    assert "Traceback" not in cp.stderr, cp.stderr
    assert seconds < WITHIN_S


def pins(tmp_path) -> Path:
    p = tmp_path / "pins.json"
    p.write_text('{"width_um": 1.38, "height_um": 4.08}')
    return p


@pytest.mark.fault("vmin", "tool_hangs")
def test_vmin_ngspice_hangs(tmp_path, hung):
    hung.tool("NGSPICE", "ngspice_command")
    out = tmp_path / "v"
    cp, dt = run_cli("quorumcells.char.vmin", ["inv_1", "--netlist", str(INV), "--driver",
                                               str(INV), "--out", str(out)], tmp_path / "build")
    assert_session_bound(cp, dt)
    assert "arc (load deck)" in cp.stderr
    assert not (out / "vmin.json").exists()
    hung.assert_reached_and_gone()


@pytest.mark.fault("edges", "tool_hangs")
def test_edges_ngspice_hangs(tmp_path, hung):
    hung.tool("NGSPICE", "ngspice_command")
    out = tmp_path / "e.json"
    cp, dt = run_cli("quorumcells.char.edges", ["--corner", CORNER, "--driver", str(INV),
                                                "--out", str(out)], tmp_path / "build")
    assert_session_bound(cp, dt)
    assert not out.exists()
    hung.assert_reached_and_gone()


@pytest.mark.fault("char", "tool_hangs")
def test_char_ngspice_hangs(tmp_path, hung):
    hung.tool("NGSPICE", "ngspice_command")
    out = tmp_path / "c"
    cp, dt = run_cli("quorumcells.char.characterise",
                     ["inv_1", "--corner", CORNER, "--netlist", str(INV), "--driver", str(INV),
                      "--pins", str(pins(tmp_path)), "--edge", str(EDGE), "--out", str(out)],
                     tmp_path / "build")
    assert_session_bound(cp, dt)
    assert not (out / f"{CORNER}.json").exists()
    hung.assert_reached_and_gone()


def test_session_command_bound(tmp_path, hung):
    """One command of a session: SessionTimeout (a SimError) naming ngspice,
    the bound, the cell, the corner and the arc; the process group killed."""
    from quorumcells.char import ngspice as S
    hung.tool("NGSPICE", "ngspice_command", 1)
    t0 = time.monotonic()
    with pytest.raises(S.SessionTimeout, match=r"inv_1 @ c, arc \(load deck\): ngspice run "
                                               r"stopped at its bound of 1 s for one command"):
        with S.Session(tmp_path / "run", "inv_1", "c") as s:
            s.source(INV)
    assert time.monotonic() - t0 < 10
    assert "stopped at the bound of 1 s" in (tmp_path / "run" / "ngspice.log").read_text()
    hung.assert_reached_and_gone()


@pytest.mark.fault("kit", "tool_hangs")
@pytest.mark.parametrize("var", ["MAGIC", "NGSPICE"])
def test_kit_tool_hangs(tmp_path, hung, var):
    args = ["--cell", KIT_INV, "--corner", CORNER, "--driver", str(INV)]
    if var == "NGSPICE":
        # the kit cell's extracted netlist as make left it, read only
        net = REAL_BUILD / "kit" / KIT_INV / f"{KIT_INV}.pex.spice"
        assert net.is_file(), f"{net} not built (make kit)"
        args += ["--netlist", str(net)]
        hung.tool(var, "ngspice_command")
    else:
        hung.tool(var)
    cp, dt = run_cli("quorumcells.char.kit", args, tmp_path / "build")
    assert cp.returncode != 0
    assert "kit: FAILED: " in cp.stderr and KIT_INV in cp.stderr, cp.stderr
    assert named(cp.stderr, var.lower()), cp.stderr
    assert "Traceback" not in cp.stderr and dt < WITHIN_S
    hung.assert_reached_and_gone()


# ------------------------------------------------------------------ view read-backs

@pytest.mark.fault("liberty", "tool_hangs")
@pytest.mark.parametrize("var", ["STA", "YOSYS"])
def test_liberty_readback_tool_hangs(tmp_path, hung, var):
    assert LIB.is_file(), f"{LIB} not written (make views)"
    hung.tool(var)
    fn = readback.sta_liberty if var == "STA" else readback.yosys_liberty
    with pytest.raises(readback.ReadbackError) as ei:
        fn(LIB, tmp_path / "rb")
    assert named(str(ei.value), var.lower()), str(ei.value)
    hung.assert_reached_and_gone()


@pytest.mark.fault("lef", "tool_hangs")
def test_lef_readback_openroad_hangs(tmp_path, hung):
    assert LEF.is_file(), f"{LEF} not written (make views)"
    hung.tool("OPENROAD")
    with pytest.raises(readback.ReadbackError) as ei:
        readback.openroad_lef(LEF, tmp_path / "rb")
    assert named(str(ei.value), "openroad"), str(ei.value)
    hung.assert_reached_and_gone()


@pytest.mark.fault("verilog", "tool_hangs")
@pytest.mark.parametrize("var", ["IVERILOG", "VVP", "YOSYS"])
def test_verilog_readback_tool_hangs(tmp_path, hung, var):
    assert V.is_file(), f"{V} not written (make views)"
    hung.tool(var)
    fn = readback.yosys_verilog if var == "YOSYS" else readback.icarus_verilog
    with pytest.raises(readback.ReadbackError) as ei:
        fn(V, tmp_path / "rb")
    assert named(str(ei.value), var.lower()), str(ei.value)
    hung.assert_reached_and_gone()


@pytest.mark.fault("liberty", "tool_hangs")
@pytest.mark.fault("lef", "tool_hangs")
@pytest.mark.fault("verilog", "tool_hangs")
def test_readback_cli_every_tool_hangs(tmp_path, hung):
    """`python -m quorumcells.views readback` with every read-back tool hung:
    each step fails by name and the command exits 1."""
    b = tmp_path / "build"
    # the committed views, copied where a build with QC_BUILD=<b> keeps its own
    for f in (LIB, LEF, V):
        assert f.is_file(), f"{f} not there"
        (b / "lib").mkdir(parents=True, exist_ok=True)
        shutil.copy(f, b / "lib" / f.name)
    for var in ("STA", "YOSYS", "OPENROAD", "IVERILOG"):
        hung.tool(var, bound=1)
    cp, dt = run_cli("quorumcells.views", ["readback", "--corner", CORNER], b)
    assert cp.returncode == 1, cp.stdout + cp.stderr
    for step, tool in [("OpenSTA read_liberty", "sta"), ("Yosys read_liberty", "yosys"),
                       ("OpenROAD read_lef", "openroad"), ("Icarus Verilog", "iverilog"),
                       ("Yosys read_verilog", "yosys")]:
        line = next((ln for ln in cp.stdout.splitlines() if ln.startswith(step)), "")
        assert ": FAIL: " in line and named(line, tool, 1), cp.stdout
    assert ": pass" not in cp.stdout
    hung.assert_reached_and_gone()


# ------------------------------------------------------------------ bench, correlation

@pytest.mark.fault("bench", "tool_hangs")
def test_bench_ngspice_hangs(tmp_path, hung):
    assert LIB.is_file(), f"{LIB} not written (make views)"
    hung.tool("NGSPICE")
    rep = tmp_path / "report.txt"
    cp, dt = run_cli("bench", [str(LIB), "--corner", CORNER, "--report", str(rep),
                               "--run-dir", str(tmp_path / "runs"), "--jobs", "1"])
    assert cp.returncode == 1, cp.stdout + cp.stderr
    text = rep.read_text() if rep.is_file() else cp.stdout + cp.stderr
    assert named(text, "ngspice"), text
    assert dt < WITHIN_S
    hung.assert_reached_and_gone()


@pytest.mark.fault("correlation", "tool_hangs")
@pytest.mark.parametrize("var", ["STA", "NGSPICE"])
def test_correlation_tool_hangs(tmp_path, hung, var, capsys):
    assert LIB.is_file(), f"{LIB} not written (make views)"
    hung.tool(var)
    out = tmp_path / "corr" / f"{CORNER}.json"
    t0 = time.monotonic()
    assert CORR.main(["--corner", CORNER, "--lib", str(LIB), "--out", str(out)]) == 2
    assert time.monotonic() - t0 < WITHIN_S
    v = json.loads(out.read_text())
    assert v["verdict"] == "error" and named(v["error"], var.lower()), v
    assert named(capsys.readouterr().err, var.lower())
    hung.assert_reached_and_gone()


# ------------------------------------------------------------------ the bound itself

def test_run_kills_the_process_group(tmp_path, hung):
    f = hung.tool("FAKETOOL")
    t0 = time.monotonic()
    with pytest.raises(tools.ToolTimeout) as ei:
        tools.run([str(f)], cwd=tmp_path, log=tmp_path / "t.log", tool="faketool")
    assert 1.5 < time.monotonic() - t0 < 10
    e = ei.value
    assert (e.tool, e.bound) == ("faketool", 2.0)
    assert named(str(e), "faketool")
    assert "stopped at its bound" in (tmp_path / "t.log").read_text()
    hung.assert_reached_and_gone()


def test_run_tool_names_the_tool_found_by_its_variable(tmp_path, hung):
    f = hung.tool("NETGEN")
    exe = tools.which("netgen")
    assert exe == str(f)
    with pytest.raises(tools.ToolTimeout, match="netgen run stopped at its bound of 2 s"):
        common.run_tool([exe, "-batch"], tmp_path, tmp_path / "n.log")
    hung.assert_reached_and_gone()


def test_bench_spice_run_bound(tmp_path, hung):
    from bench import spice
    hung.tool("NGSPICE")
    with pytest.raises(spice.BenchError, match="shape deck: ngspice run stopped at its bound of 2 s"):
        spice.run("* deck\n.end\n", tmp_path / "r", "shape deck")
    hung.assert_reached_and_gone()


def test_bound_settings(monkeypatch):
    monkeypatch.delenv("QC_BOUND_MAGIC_S", raising=False)
    monkeypatch.delenv("QC_BOUND_SCALE", raising=False)
    assert tools.bound("magic") == tools.BOUNDS["magic"]
    monkeypatch.setenv("QC_BOUND_SCALE", "0.5")
    assert tools.bound("magic") == tools.BOUNDS["magic"] * 0.5
    monkeypatch.setenv("QC_BOUND_MAGIC_S", "4")
    assert tools.bound("magic") == 2.0
    for bad in ("0", "-1", "nan", "inf", "soon"):
        monkeypatch.setenv("QC_BOUND_MAGIC_S", bad)
        with pytest.raises(ValueError, match="QC_BOUND_MAGIC_S"):
            tools.bound("magic")


def test_every_tool_has_a_bound():
    """Each tool the project names (tools._ENV), ngspice's interactive command
    and git have their own bound, none under a minute."""
    for t in list(tools._ENV) + ["ngspice_command", "git"]:
        assert t in tools.BOUNDS, t
        assert tools.BOUNDS[t] >= 60, t


def test_a_run_inside_its_bound_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BOUND_SH_S", "20")
    cp = tools.run(["sh", "-c", "sleep 0.2; echo done"], log=tmp_path / "l.log")
    assert cp.returncode == 0 and cp.stdout.strip() == "done"
    assert "# exit code 0," in (tmp_path / "l.log").read_text()


def test_a_child_left_running_is_killed(tmp_path):
    """A tool that leaves a child running after it exits: the child is killed
    with the tool's process group."""
    pids = tmp_path / "pids"
    f = tmp_path / "leaves_a_child"
    f.write_text("#!/bin/sh\n# deliberate test bug: a tool that leaves a child behind\n"
                 f"sleep 100000 > /dev/null 2>&1 &\necho $! > '{pids}'\nexit 0\n")
    f.chmod(0o755)
    cp = tools.run([str(f)], tool="leaves_a_child", timeout=30)
    assert cp.returncode == 0
    pid = int(pids.read_text())
    deadline = time.monotonic() + 5
    while Hung.alive(pid) and time.monotonic() < deadline:
        time.sleep(0.05)
    assert not Hung.alive(pid)
