"""cdl gate: the CDL writer (quorumcells/cdl.py, run by the Makefile's recipe
`$(HDLPY) quorumcells/cdl.py <cell> <out.cdl>` under the Hdl21 venv's python)
and its failure modes (quorumcells library specification, §12, every gate):
its input, the cell's Hdl21 module, missing or garbled, and its tool, the
Hdl21 venv's python, missing. Each must-fail case checks that the writer's
verdict (exit code and its `cdl: ` line on stderr) names the fault, and that
no CDL is written.

The writer runs as make runs the recipe: through bash with the Makefile's
SHELL and .SHELLFLAGS (/bin/bash -eu -o pipefail -c), HDLPY as mk/paths.mk
sets it, on copies of a cell's module in a tmp folder (--cells).
"""
from __future__ import annotations

import shlex
from pathlib import Path

import pytest

from quorumcells import config, tools
from quorumcells.signoff.common import ToolRun, run_tool

REPO = config.REPO
WRITER = REPO / "quorumcells" / "cdl.py"
CELL = "inv_1"
TOP = config.full_name(CELL)


def hdlpy(tmp_path: Path) -> str:
    """HDLPY as make sets it (mk/paths.mk), relative to the repository."""
    mk = tmp_path / "print.mk"
    mk.write_text("qc_print:\n\t@echo $(HDLPY)\n")
    cp = tools.run(["make", "-s", "--no-print-directory", "-f", "mk/paths.mk", "-f", str(mk),
                    "qc_print"], cwd=REPO, log=tmp_path / "make.log")
    assert cp.returncode == 0, cp.stderr
    return cp.stdout.strip()


def write_cdl(tmp_path: Path, cells: Path, python: str, cell: str = CELL) -> tuple[ToolRun, Path]:
    """The Makefile's recipe on a module under `cells`; returns the run and
    the CDL path it was to write."""
    out = tmp_path / "out" / f"{config.full_name(cell)}.cdl"
    recipe = " ".join(shlex.quote(str(x)) for x in
                      (python, "quorumcells/cdl.py", cell, out, "--cells", cells))
    r = run_tool(["/bin/bash", "-eu", "-o", "pipefail", "-c", recipe], REPO,
                 tmp_path / "cdl.log")
    return r, out


@pytest.fixture
def cells(tmp_path) -> Path:
    """A copy of inv_1's Hdl21 module in a tmp cells folder."""
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    (d / f"{CELL}.py").write_text((config.CELLS_DIR / CELL / f"{CELL}.py").read_text())
    return tmp_path / "cells"


def fails(r: ToolRun, out: Path) -> str:
    """A failed run: non-zero exit, no CDL (and no half-written one), one
    `cdl: ` line on stderr; returns that line."""
    assert r.returncode != 0
    assert not out.exists() and not out.with_suffix(".cdl.tmp").exists()
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert lines, "no message on stderr"
    return lines[-1]


def test_writes_the_cdl(tmp_path, cells):
    """The twin of the failure cases: the module as it stands gives the CDL."""
    r, out = write_cdl(tmp_path, cells, hdlpy(tmp_path))
    assert r.returncode == 0, r.stderr
    text = out.read_text().splitlines()
    assert text[0].startswith(f"* {TOP}: CDL written by quorumcells/cdl.py")
    assert text[1] == f".SUBCKT {TOP} A Y VPWR VGND VPB VNB"
    assert "xmn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 m=1" in text
    assert "xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1" in text
    assert text[-1] == ".ENDS"


@pytest.mark.fault("cdl", "input_missing")
def test_input_missing(tmp_path, cells):
    src = cells / CELL / f"{CELL}.py"
    src.unlink()
    r, out = write_cdl(tmp_path, cells, hdlpy(tmp_path))
    assert fails(r, out) == f"cdl: no Hdl21 module {src}"


@pytest.mark.fault("cdl", "input_garbled")
@pytest.mark.parametrize("what", ["cut-in-half", "no-cell", "other-name", "unknown-model"])
def test_input_garbled(tmp_path, cells, what):
    src = cells / CELL / f"{CELL}.py"
    text = src.read_text()
    tail = ""
    # deliberate test bugs in copies of the module
    if what == "cut-in-half":
        lines = text.splitlines()
        cut = next(i for i, ln in enumerate(lines) if "P.NMOS_1p8V_LOW(" in ln)
        src.write_text("\n".join(lines[:cut] + [lines[cut][: lines[cut].index("(") + 1]]) + "\n")
        # the line number and, at the end, the line itself
        want = f"cdl: cannot load {src}: SyntaxError at line {cut + 1}: "
        tail = f": {lines[cut][: lines[cut].index('(') + 1].strip()!r}"
    elif what == "no-cell":
        src.write_text(text.replace(f"CELL = {TOP}", f"NOT_CELL = {TOP}"))
        want = f"cdl: {src} has no CELL"
    elif what == "other-name":
        src.write_text(text.replace(f"class {TOP}:", "class qc12t__other_1:")
                       .replace(f"CELL = {TOP}", "CELL = qc12t__other_1"))
        want = f"cdl: module of {CELL} is not named {TOP}"
    else:
        src.write_text(text.replace("P.NMOS_1p8V_LOW(", "P.NMOS_NOKIT("))
        want = f"cdl: cannot load {src}: AttributeError: "
    r, out = write_cdl(tmp_path, cells, hdlpy(tmp_path))
    got = fails(r, out)
    assert got.startswith(want), got
    if what == "cut-in-half":
        assert got.endswith(tail), got
    elif what == "unknown-model":
        assert "NMOS_NOKIT" in got, got


@pytest.mark.fault("cdl", "tool_missing")
def test_tool_missing(tmp_path, cells):
    """HDLPY absent: the recipe's shell names it, as make would show it."""
    gone = tmp_path / "no" / "hdl" / "bin" / "python"
    r, out = write_cdl(tmp_path, cells, str(gone))
    assert r.returncode == 127
    assert fails(r, out).endswith(f"{gone}: No such file or directory")


@pytest.mark.fault("cdl", "tool_missing")
def test_hdl21_missing(tmp_path, cells):
    """A python without the Hdl21 venv's packages (the sign-off venv's): the
    writer names hdl21 and the interpreter."""
    py = REPO / ".venv" / "py" / "bin" / "python"
    r, out = write_cdl(tmp_path, cells, str(py))
    got = fails(r, out)
    assert got.startswith(f"cdl: cannot import hdl21 under {py}: "), got


@pytest.mark.fault("cdl", "tool_hangs")
def test_a_hung_writer_fails_at_its_bound(tmp_path):
    """The Makefile's own cdl rule with HDLPY a stand-in that never returns
    (a deliberate test bug: the script below sleeps instead of writing the
    CDL), and the bound CDL_BOUND_S shrunk to 2 s: make fails, the message
    names the tool and the bound, no CDL stamp is written and no process is
    left behind."""
    import os
    import time

    fake = tmp_path / "hung-python"
    pidf = tmp_path / "pid"
    fake.write_text(f"#!/bin/sh\n# deliberate test bug: a writer that never returns\n"
                    f"echo $$ > {pidf}\nexec sleep 100000\n")
    fake.chmod(0o755)
    b = tmp_path / "cells"
    stamp = b / CELL / "cdl.done"
    t0 = time.monotonic()
    r = run_tool(["make", "-s", "--no-print-directory", f"B={b}", f"HDLPY={fake}",
                  "CDL_BOUND_S=2", str(stamp)], REPO, tmp_path / "make.log")
    dt = time.monotonic() - t0
    assert r.returncode != 0
    assert f"cdl: {fake} run stopped at its bound of 2 s" in r.stderr, r.stderr
    assert pidf.is_file(), "the stand-in never ran"
    assert not stamp.exists()
    assert dt < 60, f"make took {dt:.0f} s"
    pid = int(pidf.read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)
