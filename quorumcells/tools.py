"""External tools: found on PATH or named by an environment variable, and run
within a bound.

A missing tool is an error (ToolMissing), never passed over: every gate that calls
one fails when it cannot run. Tests point a variable (MAGIC, NETGEN,
KLAYOUT, NGSPICE, ...) at a path that does not exist to plant that fault.

Bounds (quorumcells library specification, §8 "Bounds"): every tool run has a
wall-clock bound, BOUNDS below, far above the tool's usual time. A run that
reaches it is stopped (its whole process group is killed) and raises
ToolTimeout, which names the tool and the bound; every gate reports it as a
failure, never as a pass. Two settings shrink or widen the bounds, as a
timeout option would (the tests use them to make a hung tool fail in seconds):

    QC_BOUND_<TOOL>_S   the bound of one tool in seconds, e.g. QC_BOUND_MAGIC_S=3
                        (<TOOL> is the key of BOUNDS in capitals:
                        QC_BOUND_NGSPICE_COMMAND_S for one command of an
                        interactive ngspice session)
    QC_BOUND_SCALE      a factor on every bound (applied after the above)
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

_ENV = {"magic": "MAGIC", "netgen": "NETGEN", "klayout": "KLAYOUT",
        "ngspice": "NGSPICE", "openroad": "OPENROAD", "sta": "STA",
        "yosys": "YOSYS", "iverilog": "IVERILOG", "vvp": "VVP"}

# The bound of each tool's run, in seconds: 20 times the longest run of the
# tool seen, rounded up to a whole 100 s, and never under 300 s (most runs
# take seconds or less, and the library DRC and the read-backs grow with the
# cell count: 3 cells when measured, 30 in phase 2).
# The longest runs were read on 2026-12-17 from the logs of `make all`
# (/work/runs/make_all_1.log, rc=0) under build/: the "# exit code N, T s"
# line of each sign-off, read-back and correlation log and the "--- exit N,
# T s" line of each bench log; one command of an interactive ngspice from the
# "# T s" lines of the session logs of `python -m quorumcells.char.vmin
# c2_vanberkel_1 --corner tt_025C_0v50` and `python -m
# quorumcells.char.characterise c2_vanberkel_1 --corner ss_n40C_0v50` (the
# slowest Vmin and a slow-corner characterisation of the make log), run into
# a tmp folder the same day; git timed around quorumcells.runinfo.commit().
#
# | tool            | longest run seen                                         | longest | bound  |
# |-----------------|----------------------------------------------------------|---------|--------|
# | magic           | library DRC (build/library/drc/magic.magic.log)          |  2.41 s |  300 s |
# | netgen          | LVS of inv_1 (build/cells/*/lvs/netgen.log)              |  0.15 s |  300 s |
# | klayout         | sky130A_mr.drc on inv_1's contexts (cells/inv_1/drc)     |  8.65 s |  300 s |
# | ngspice         | ngspice -b, bench deck of c2_vanberkel_1 at ff_125C_0v50 | 48.62 s | 1000 s |
# |                 | (pex check 9.44 s, correlation chain 13.97 s)            |         |        |
# | ngspice_command | one command of ngspice -p: sourcing the Vmin deck of     |  9.77 s |  300 s |
# |                 | c2_vanberkel_1 (a transient: 1.17 s at most)             |         |        |
# | sta             | OpenSTA read-back, lib_cells (correlation: 0.12 s)       |  0.21 s |  300 s |
# | yosys           | read_liberty -lib                                        |  0.14 s |  300 s |
# | openroad        | read_lef                                                 |  1.26 s |  300 s |
# | iverilog        | compile of lib/qc12t.v and its test bench                |  0.04 s |  300 s |
# | vvp             | simulation of every cell's covering walk                 |  0.01 s |  300 s |
# | git             | rev-parse HEAD and status (both)                         | 0.009 s |  300 s |
#
# A caller whose run is known to take longer (a tool not measured here) passes
# its own `timeout=` with the measurement that sets it.
#
# Runs bounded by a count as well as by time: the Vmin scan (its supply steps,
# at most start_v/step_v, and its bisection's iterations, ceil(log2(steps)) + 3:
# quorumcells.char.vmin), ngspice's operating-point iteration limit (itl1,
# quorumcells.char.ngspice.ITL1) and the characterisation's table points and
# window doublings, at most MAX_DOUBLINGS (quorumcells.char.characterise).
BOUNDS: dict[str, float] = {
    "magic": 300.0,
    "netgen": 300.0,
    "klayout": 300.0,
    "ngspice": 1000.0,
    "ngspice_command": 300.0,
    "sta": 300.0,
    "yosys": 300.0,
    "openroad": 300.0,
    "iverilog": 300.0,
    "vvp": 300.0,
    "git": 300.0,
}
# a tool not in BOUNDS (none today: every run of the project names its tool)
DEFAULT_BOUND = 300.0

# the path which() found -> the tool's name, so that run() knows whose bound
# applies to a tool named by a variable (MAGIC=/some/where/else)
_FOUND: dict[str, str] = {}


class ToolMissing(RuntimeError):
    pass


class ToolFailed(RuntimeError):
    pass


class ToolTimeout(RuntimeError):
    """A tool run reached its bound and was stopped: a failure of its gate."""

    def __init__(self, tool: str, bound: float, cmd, log: Path | None = None):
        self.tool, self.bound, self.log = tool, bound, log
        self.cmd = " ".join(map(str, cmd)) if isinstance(cmd, (list, tuple)) else str(cmd)
        c = self.cmd if len(self.cmd) <= 200 else self.cmd[:197] + "..."
        where = f" (log {log})" if log else ""
        super().__init__(f"{tool} run stopped at its bound of {bound:g} s: {c}{where}")


def which(tool: str) -> str:
    var = _ENV.get(tool, tool.upper())
    name = os.environ.get(var, tool)
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"tool not found: {tool} (looked for {name!r}; set {var})")
    _FOUND[path] = tool
    return path


def tool_of(exe) -> str:
    """The tool a command's first word runs: the name which() found it for,
    else its file name."""
    return _FOUND.get(str(exe)) or Path(str(exe)).name


def bound(tool: str) -> float:
    """The bound of a tool's run in seconds, with the settings QC_BOUND_<TOOL>_S
    and QC_BOUND_SCALE applied. A setting that is not a positive number is an
    error (ValueError), never ignored."""
    key = tool.lower()
    var = f"QC_BOUND_{key.upper()}_S"
    b = BOUNDS.get(key, DEFAULT_BOUND)
    for name, kind in ((var, "seconds"), ("QC_BOUND_SCALE", "factor")):
        raw = os.environ.get(name)
        if raw is None or raw == "":
            continue
        try:
            x = float(raw)
        except ValueError:
            raise ValueError(f"{name}={raw!r}: not a number of {kind}") from None
        if not x > 0 or x != x or x == float("inf"):
            raise ValueError(f"{name}={raw!r}: not a positive finite number of {kind}")
        b = x if kind == "seconds" else b * x
    return b


def kill_group(proc: subprocess.Popen) -> None:
    """Kill a process started with start_new_session=True and every process of
    its group (a tool's own children too); nothing when none is left."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    if proc.returncode is None:
        try:
            proc.kill()
        except (ProcessLookupError, OSError):
            pass


def run_bounded(cmd: list[str], cwd=None, env: dict | None = None, stdin=None,
                tool: str | None = None, timeout: float | None = None,
                log: Path | None = None) -> tuple[subprocess.CompletedProcess, float]:
    """Run `cmd` in a process group of its own, its output captured, within
    `timeout` seconds (default: the bound of its tool). Returns the completed
    process and its wall time. At the bound the process group is killed and
    ToolTimeout is raised; the output so far is written to `log` first, when
    given, under a line saying so. OSError (not executable) passes up."""
    cmd = [str(c) for c in cmd]
    tool = tool or tool_of(cmd[0])
    limit = bound(tool) if timeout is None else float(timeout)
    t0 = time.monotonic()
    p = subprocess.Popen(cmd, cwd=None if cwd is None else str(cwd), env=env, stdin=stdin,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         errors="replace", start_new_session=True)
    try:
        out, err = p.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        kill_group(p)
        try:
            out, err = p.communicate(timeout=10)
        except subprocess.TimeoutExpired:       # a child that left the group holds a pipe
            out, err = "", ""
        dt = time.monotonic() - t0
        exc = ToolTimeout(tool, limit, cmd, log)
        if log is not None:
            Path(log).write_text(f"$ {' '.join(cmd)}\n# {exc} (after {dt:.2f} s)\n"
                                 f"--- stdout\n{out or ''}\n--- stderr\n{err or ''}\n")
        raise exc from None
    except BaseException:                       # KeyboardInterrupt and the like
        kill_group(p)
        p.wait()
        raise
    dt = time.monotonic() - t0
    # a child the tool left running in its group is not left behind (pids are
    # handed out in turn, so the group's number names no other process here)
    kill_group(p)
    return subprocess.CompletedProcess(cmd, p.returncode, out, err), dt


def run(cmd: list[str], cwd: Path | str | None = None, log: Path | None = None,
        env: dict | None = None, timeout: float | None = None,
        tool: str | None = None) -> subprocess.CompletedProcess:
    """Run a tool; keep its output in `log`. The exit code is not a verdict:
    callers parse the tool's report. The run is bounded by the bound of its
    tool (see BOUNDS; `timeout` in seconds overrides it) and raises ToolTimeout
    when it reaches it. Standard input is closed (end-of-file)."""
    e = dict(os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    if env:
        e.update(env)
    cp, dt = run_bounded(cmd, cwd=cwd, env=e, stdin=subprocess.DEVNULL, tool=tool,
                         timeout=timeout, log=log)
    if log is not None:
        Path(log).write_text(f"$ {' '.join(map(str, cmd))}\n# exit code {cp.returncode}, "
                             f"{dt:.2f} s\n--- stdout\n{cp.stdout}\n--- stderr\n{cp.stderr}\n")
    return cp
