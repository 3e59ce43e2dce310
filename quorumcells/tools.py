"""External tools: found on PATH or named by an environment variable.

A missing tool is an error (ToolMissing), never passed over: every gate that calls
one fails when it cannot run. Tests point a variable (MAGIC, NETGEN,
KLAYOUT, NGSPICE, ...) at a path that does not exist to plant that fault.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

_ENV = {"magic": "MAGIC", "netgen": "NETGEN", "klayout": "KLAYOUT",
        "ngspice": "NGSPICE", "openroad": "OPENROAD", "sta": "STA",
        "yosys": "YOSYS", "iverilog": "IVERILOG", "vvp": "VVP"}


class ToolMissing(RuntimeError):
    pass


class ToolFailed(RuntimeError):
    pass


def which(tool: str) -> str:
    var = _ENV.get(tool, tool.upper())
    name = os.environ.get(var, tool)
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"tool not found: {tool} (looked for {name!r}; set {var})")
    return path


def run(cmd: list[str], cwd: Path | str | None = None, log: Path | None = None,
        env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool; keep its output in `log`. The exit code is not a verdict:
    callers parse the tool's report. Runs are bounded by their own counts
    (steps, iterations), never by a wall-clock limit."""
    e = dict(os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    if env:
        e.update(env)
    cp = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=e)
    if log is not None:
        Path(log).write_text(f"$ {' '.join(map(str, cmd))}\n--- stdout\n{cp.stdout}\n--- stderr\n{cp.stderr}\n")
    return cp
