"""Shared pieces of the sign-off steps: the error type, tool runs, verdicts.

A step raises SignoffError (or tools.ToolMissing, config.ConfigError) when its
check fails or cannot run; the CLI wrapper (`cli`) turns any of them into a
verdict with "pass": false and a non-zero exit code. Nothing here runs at
import time.
"""
from __future__ import annotations

import datetime as _dt
import json
import os
import re
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from quorumcells import config, runinfo, tools

HERE = Path(__file__).resolve().parent
TCL_DIR = HERE / "tcl"

# markers the kept Tcl scripts print; a run without QC_DONE did not finish
DONE = "QC_DONE"
TCL_ERROR = "QC_TCL_ERROR"


class SignoffError(RuntimeError):
    """A sign-off check failed, or could not run to its end."""


class CheckFailed(SignoffError):
    """The check ran to its end and found faults; carries the full verdict."""

    def __init__(self, verdict: dict):
        verdict["pass"] = False
        super().__init__(verdict.get("summary") or "check failed")
        self.verdict = verdict


# ------------------------------------------------------------------ runs

@dataclass
class ToolRun:
    cmd: list[str]
    cwd: Path
    returncode: int
    stdout: str
    stderr: str
    seconds: float
    log: Path

    @property
    def text(self) -> str:
        return self.stdout + "\n" + self.stderr


def run_tool(cmd: list[str], cwd: Path, log: Path, env: dict | None = None,
             timeout: float | None = None) -> ToolRun:
    """Run a tool to its end with stdin closed (an interactive tool that hits
    an error then sees end-of-file and leaves instead of waiting). The exit
    code is kept but is no verdict. The run is bounded by its tool's bound
    (quorumcells.tools.BOUNDS; `timeout` in seconds overrides it): at the
    bound its process group is killed and tools.ToolTimeout is raised, naming
    the tool and the bound (the log keeps the output so far)."""
    e = dict(os.environ)
    e["OMP_NUM_THREADS"] = "1"
    if env:
        e.update(env)
    log = Path(log)
    try:
        cp, dt = tools.run_bounded([str(c) for c in cmd], cwd=cwd, env=e,
                                   stdin=subprocess.DEVNULL, timeout=timeout, log=log)
    except OSError as exc:  # not executable, vanished between which() and here
        raise tools.ToolMissing(f"cannot run {cmd[0]}: {exc}") from exc
    log.write_text(f"$ cd {cwd} && {' '.join(map(str, cmd))}\n"
                   f"# exit code {cp.returncode}, {dt:.2f} s\n"
                   f"--- stdout\n{cp.stdout}\n--- stderr\n{cp.stderr}\n")
    return ToolRun([str(c) for c in cmd], Path(cwd), cp.returncode, cp.stdout,
                   cp.stderr, dt, log)


def tcl_quote(value) -> str:
    """A Tcl word in braces (paths and names here hold no braces; refuse them)."""
    s = str(value)
    if any(ch in s for ch in "{}\\\n"):
        raise SignoffError(f"value not usable in a Tcl script: {s!r}")
    return "{" + s + "}"


def run_magic(script: str, params: dict, rundir: Path, tag: str) -> ToolRun:
    """Run the kept Magic script tcl/<script>.tcl in batch mode.

    The parameters go into the Tcl array `qc`; the script runs inside a catch,
    so a Tcl error is reported as QC_TCL_ERROR; the run counts as finished only
    when the script printed QC_DONE. Raises SignoffError otherwise."""
    magic = tools.which("magic")
    rc = config.magicrc()
    src = TCL_DIR / f"{script}.tcl"
    if not src.is_file():
        raise SignoffError(f"missing Magic script {src}")
    lines = [f"# {tag}: written by quorumcells.signoff; sources {src.name}"]
    for k, v in params.items():
        if isinstance(v, (list, tuple)):
            v = " ".join(tcl_quote(x) for x in v)
            lines.append(f"set qc({k}) [list {v}]")
        else:
            lines.append(f"set qc({k}) {tcl_quote(v)}")
    lines += [
        f"if {{[catch {{source {tcl_quote(src)}}} qc_msg]}} {{",
        f"    puts \"{TCL_ERROR}: $qc_msg\"",
        "}",
        "quit -noprompt",
        "",
    ]
    run_tcl = rundir / f"{tag}.run.tcl"
    run_tcl.write_text("\n".join(lines))
    r = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(run_tcl)],
                 rundir, rundir / f"{tag}.magic.log")
    m = re.search(rf"^{TCL_ERROR}: (.*)$", r.stdout, re.M)
    if m:
        raise SignoffError(f"Magic ({script}.tcl) stopped: {m.group(1).strip()} (log {r.log})")
    if not re.search(rf"^{DONE}\s*$", r.stdout, re.M):
        raise SignoffError(f"Magic ({script}.tcl) did not finish (no {DONE}; exit code "
                           f"{r.returncode}; log {r.log})")
    return r


# --------------------------------------------------------------- files

def require_file(path: Path, what: str) -> Path:
    p = Path(path)
    if not p.is_file():
        raise SignoffError(f"{what} missing: {p}")
    if p.stat().st_size == 0:
        raise SignoffError(f"{what} is empty: {p}")
    return p


def check_mag(path: Path) -> Path:
    """A whole Magic .mag file: first line `magic`, last line `<< end >>`.
    Magic loads a file cut short without complaint and extracts what it got."""
    p = require_file(path, ".mag")
    try:
        lines = [ln.strip() for ln in p.read_text().splitlines() if ln.strip()]
    except UnicodeDecodeError as exc:
        raise SignoffError(f"{p}: not a text file: {exc}") from exc
    if not lines or lines[0] != "magic":
        raise SignoffError(f"{p}: not a Magic .mag file")
    if lines[-1] != "<< end >>":
        raise SignoffError(f"{p}: no '<< end >>' at its end: file cut short")
    return p


def clear(paths) -> None:
    """Remove a previous run's outputs so that a stale report is never read."""
    for p in paths:
        p = Path(p)
        if p.is_file() or p.is_symlink():
            p.unlink()


def write_json(path: Path, data: dict) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    os.replace(tmp, path)
    return path


def cell_gds(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.gds"


def cell_mag(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.mag"


def cell_pins(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.pins.json"


def cell_cdl(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.cdl"


_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def read_pins(path: Path) -> dict:
    """The pins sidecar (see the shared formats): checked, never repaired."""
    p = require_file(path, "pins sidecar")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise SignoffError(f"pins sidecar not valid JSON: {p}: {exc}") from exc
    if not isinstance(data, dict):
        raise SignoffError(f"pins sidecar is not a JSON object: {p}")
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports:
        raise SignoffError(f"pins sidecar has no 'ports' list: {p}")
    for name in ports:
        if not isinstance(name, str) or not _NAME.match(name):
            raise SignoffError(f"pins sidecar: bad port name {name!r}: {p}")
    if len(set(ports)) != len(ports):
        raise SignoffError(f"pins sidecar: a port is listed twice: {ports}: {p}")
    pins = data.get("pins")
    if not isinstance(pins, dict) or set(pins) != set(ports):
        raise SignoffError(f"pins sidecar: 'pins' keys {sorted(pins or {})} differ from "
                           f"'ports' {sorted(ports)}: {p}")
    for k in ("width_um", "height_um"):
        if not isinstance(data.get(k), (int, float)) or data[k] <= 0:
            raise SignoffError(f"pins sidecar: no positive {k}: {p}")
    return data


# ---------------------------------------------------------------- CLI

def now() -> str:
    return _dt.datetime.now(_dt.timezone.utc).replace(microsecond=0).isoformat()


def commit() -> str:
    return runinfo.commit()


def run_record(argv: list[str]) -> dict:
    return {"command": " ".join([Path(sys.executable).name, "-m"] + argv),
            "commit": commit(), "date": now()}


def cli(step: str, verdict_path: Callable[[], Path], body: Callable[[], dict],
        argv: list[str]) -> int:
    """Run `body` (which returns the verdict dict and raises on failure),
    write the verdict at `verdict_path()` in every case, print one line, and
    return the exit code: 0 only for a verdict with pass == true."""
    t0 = time.monotonic()
    try:
        verdict = body()
        if verdict.get("pass") is not True:
            raise SignoffError(f"verdict without pass: {verdict}")
    except CheckFailed as exc:
        verdict = exc.verdict
    except tools.ToolTimeout as exc:    # a run stopped at its bound: named, never a pass
        verdict = {"pass": False, "error": f"ToolTimeout: {exc}", "bound": {
            "tool": exc.tool, "seconds": exc.bound}}
    except (SignoffError, tools.ToolMissing, config.ConfigError, OSError, ValueError) as exc:
        verdict = {"pass": False, "error": f"{type(exc).__name__}: {exc}"}
    except Exception as exc:  # a crash is a failure too, never a pass
        verdict = {"pass": False,
                   "error": f"crash: {type(exc).__name__}: {exc}",
                   "traceback": traceback.format_exc(limit=6)}
    verdict.setdefault("step", step)
    verdict["seconds_total"] = round(time.monotonic() - t0, 2)
    try:
        verdict["run"] = run_record(argv)
    except tools.ToolTimeout as exc:    # git (the run record) stopped at its bound
        verdict = {"pass": False, "step": step, "error": f"ToolTimeout: {exc}",
                   "bound": {"tool": exc.tool, "seconds": exc.bound}}
    ok = verdict.get("pass") is True
    try:
        out = verdict_path()
        write_json(out, verdict)
        where = f" -> {out}"
    except (OSError, config.ConfigError, SignoffError) as exc:
        ok = False
        where = f" (verdict not written: {exc})"
    msg = verdict.get("error") or verdict.get("summary") or ""
    print(f"{step}: {'PASS' if ok else 'FAIL'} {msg}{where}")
    return 0 if ok else 1
