"""One ngspice process per cell and corner, driven over a pipe.

`ngspice -p` reads commands on its standard input; each command is followed
by `echo <marker>` and the answer is read up to that marker line (stderr is
merged into stdout, so an error message arrives in order, before the
marker). The deck, with the kit's model library, is sourced once; later
runs change parameters with `alterparam` + `reset`, which does not reload
the models (toolchain notes, ngspice section).

Every answer is scanned for ngspice's error messages; any of them, a missing
model bin, a "timestep too small", an analysis that writes no data, or an
ngspice that dies raises SimError naming the cell, the corner and the arc
being measured. Nothing is turned into a zero.

Bound (quorumcells library specification, §8 "Bounds"): each command must
answer within the bound of one ngspice command (quorumcells.tools.BOUNDS
"ngspice_command", setting QC_BOUND_NGSPICE_COMMAND_S); a reader thread
passes ngspice's lines to the waiting command, which stops waiting at the
bound, kills ngspice's process group and raises SessionTimeout (a SimError)
naming ngspice and the bound. Closing a session waits at most that bound
too. The log records each command's time ("# 1.23 s").
"""
from __future__ import annotations

import itertools
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

from quorumcells import tools

from .rawfile import read_raw

# Transient and operating-point options (toolchain notes, ngspice section):
# gmin 1e-15 S in transients, 1e-18 S for leakage operating points; abstol
# and chgtol as measured to avoid "timestep too small" on long windows.
# reltol 1e-5: at ngspice's default 1e-3 the time step let inv_1's
# fall_transition come out 5 % high (48.3 ns against 46.0 ns, which holds
# from 1e-4 to 1e-6), as the independent bench found.
# itl1 (the operating point's iteration limit, ngspice's default 100) of
# the characteriser's benches: at ss_n40C_0v50 the operating point of a
# transient of c2_vanberkel_1's copies (.ic on the outputs, gmin 1e-15 S)
# failed at 1000 (Newton iteration, then gmin and source stepping), took
# gmin stepping at 2000 and converged directly at 5000 and 20000, each time
# to the .ic levels (runs of 2026-12-17 on the deck of
# /work/runs/h1/r1/c2_vanberkel_1/ss_n40C_0v50). An iteration limit, not a
# tolerance: an operating point that converges in fewer is the same.
ITL1 = 5000
GMIN_TRAN = 1e-15
GMIN_LEAK = 1e-18
ABSTOL = 1e-14
CHGTOL = 1e-18
RELTOL = 1e-5

# .spiceinit of every run folder: the kit's own ngspice settings (its
# libs.tech/ngspice/spinit: BSIM nf/W compatibility, no model check) and one
# thread per run.
SPICEINIT = """* written by quorumcells.char.ngspice
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines of ngspice output that mean the run cannot be trusted.
_FATAL = re.compile(
    r"(error|timestep too small|could not find a valid modelname|"
    r"no such command|unknown (subckt|model|parameter)|"
    r"singular matrix|gmin stepping failed|source stepping failed|"
    r"simulation\(s\) aborted|aborted|not found|no convergence|"
    r"iteration limit reached|cannot|can't|undefined|"
    r"could not|unrecognized|not a valid|fatal|failed)",
    re.IGNORECASE)
# Lines that match the pattern above but are not errors: the prompt's echo of
# a command, the echo of `source <deck>`, the note of a written raw file.
_BENIGN = re.compile(r"^\s*(ngspice \d+ ->|source \S+$|binary raw file)", re.IGNORECASE)



def echoed(ln: str, command: str) -> bool:
    """ngspice's echo of the command it was sent: without a terminal (an
    empty environment, as in CI) a long command comes back cut from the
    left, as '<' and the command's tail; such an echo is not a message."""
    s = ln.strip()
    return len(s) > 1 and s.startswith("<") and command.strip().endswith(s[1:])


_STEPPING_DONE = re.compile(r"^Note: (True gmin|Dynamic gmin|Source) stepping completed",
                            re.IGNORECASE | re.MULTILINE)
_STEPPING_FAILED = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|spice3 gmin) stepping "
                              r"failed\s*$", re.IGNORECASE)
_PTRAN = "Transient op started"

_COUNTER = itertools.count(1)
_started = 0
_transients = 0


def processes_started() -> int:
    """ngspice processes started by this Python process so far."""
    return _started


def transients_run() -> int:
    """Transient analyses run by this Python process so far."""
    return _transients


def _num(x) -> str:
    """A number as ngspice reads it (a numpy float too), to full precision."""
    return repr(float(x))


def alter_line(element: str, value: float) -> str:
    return f"alter {element.lower()} = {_num(value)}"


class SimError(RuntimeError):
    """A simulation or measurement that did not give a result."""

    def __init__(self, cell: str, corner: str, arc: str, what: str):
        self.cell, self.corner, self.arc, self.what = cell, corner, arc, what
        super().__init__(f"{cell} @ {corner}, arc {arc}: {what}")


class SessionTimeout(SimError):
    """An ngspice command that did not answer within its bound."""

    def __init__(self, cell: str, corner: str, arc: str, what: str, bound: float):
        self.tool, self.bound = "ngspice", bound
        super().__init__(cell, corner, arc, what)


_EOF = None     # the reader thread's last item: ngspice closed its output


class Session:
    """One ngspice process. Use as a context manager.

    run_dir: the run folder (its .spiceinit is written there; ngspice's cwd).
    cell, corner: named in every error.
    """

    def __init__(self, run_dir: Path, cell: str, corner: str, log_name: str = "ngspice.log"):
        self.run_dir = Path(run_dir)
        self.cell, self.corner = cell, corner
        self.arc = "(session start)"
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.log_path = self.run_dir / log_name
        self._log = None
        self._proc = None
        self._n = 0
        self._binary = False

    # -- process ------------------------------------------------------------
    def __enter__(self) -> "Session":
        global _started
        try:
            exe = tools.which("ngspice")
        except tools.ToolMissing as e:
            raise SimError(self.cell, self.corner, self.arc, str(e)) from e
        try:
            self._bound = tools.bound("ngspice_command")
        except ValueError as e:
            raise SimError(self.cell, self.corner, self.arc, str(e)) from e
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self._log = open(self.log_path, "w")
        try:
            # a process group of its own, so that a hung ngspice is killed
            # with any child it started
            self._proc = subprocess.Popen(
                [exe, "-p"], cwd=self.run_dir, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                bufsize=1, env=env, errors="replace", start_new_session=True)
        except OSError as e:
            self._log.close()
            self._log = None
            raise SimError(self.cell, self.corner, self.arc, f"ngspice did not start: {e}") from e
        _started += 1
        self._lines: queue.Queue = queue.Queue()
        self._eof_seen = False
        self._reader = threading.Thread(target=self._read, args=(self._proc.stdout, self._lines),
                                        name=f"ngspice-{self.cell}-{self.corner}", daemon=True)
        self._reader.start()
        return self

    @staticmethod
    def _read(stream, q: queue.Queue) -> None:
        try:
            for ln in stream:
                q.put(ln)
        except (OSError, ValueError):
            pass
        finally:
            q.put(_EOF)

    def __exit__(self, *exc) -> None:
        self.close()

    def _kill(self) -> None:
        p = self._proc
        if p is not None:
            tools.kill_group(p)
            p.wait()

    def close(self) -> None:
        """Quit ngspice; one that has not left within the bound of one command
        is killed with its process group."""
        p, self._proc = self._proc, None
        if p is not None:
            try:
                if p.poll() is None:
                    p.stdin.write("quit\n")
                    p.stdin.flush()
                    p.stdin.close()
            except (BrokenPipeError, OSError, ValueError):
                pass
            deadline = time.monotonic() + self._bound
            rest = []
            while not getattr(self, "_eof_seen", False):
                try:
                    ln = self._lines.get(timeout=max(0.0, deadline - time.monotonic()))
                except queue.Empty:
                    rest.append(f"# ngspice had not quit within its bound of {self._bound:g} s: "
                                f"killed\n")
                    tools.kill_group(p)
                    break
                if ln is _EOF:
                    break
                rest.append(ln)
            try:
                p.wait(timeout=max(1.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                tools.kill_group(p)
                p.wait()
            tools.kill_group(p)         # any child left in its group
            if self._log:
                self._log.write("".join(rest))
        if self._log:
            self._log.close()
            self._log = None

    # -- commands -----------------------------------------------------------
    def fail(self, what: str) -> SimError:
        return SimError(self.cell, self.corner, self.arc, what)

    def cmd(self, line: str) -> str:
        """Send one command; return its answer. Raise on any error line, and
        SessionTimeout when no answer came within the bound of one command."""
        if self._proc is None:
            raise self.fail("ngspice session not open")
        self._n += 1
        marker = f"@@qc_done_{next(_COUNTER)}@@"
        self._log.write(f"### {line}\n")
        t0 = time.monotonic()
        deadline = t0 + self._bound
        try:
            self._proc.stdin.write(f"{line}\necho {marker}\n")
            self._proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise self.fail(f"ngspice died before {line!r}: {e}") from e
        out = []
        while True:
            try:
                ln = self._lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self._log.write("".join(out))
                self._log.write(f"# stopped at the bound of {self._bound:g} s\n")
                self._log.flush()
                self._kill()
                self._proc = None
                short = line if len(line) <= 120 else line[:117] + "..."
                raise SessionTimeout(
                    self.cell, self.corner, self.arc,
                    f"ngspice run stopped at its bound of {self._bound:g} s for one command "
                    f"({short!r}); killed; see {self.log_path}", self._bound) from None
            if ln is _EOF:
                self._eof_seen = True       # close() then waits for no more output
                self._log.write("".join(out))
                raise self.fail(f"ngspice ended while running {line!r}; see {self.log_path}")
            if ln.strip() == marker:
                break
            out.append(ln)
        text = "".join(out)
        self._log.write(text)
        self._log.write(f"# {time.monotonic() - t0:.2f} s\n")
        self._log.flush()
        # paths (the run folder's name may hold any word) are not messages
        lines = text.replace(str(self.run_dir.resolve()), "<run>")
        lines = lines.replace(str(self.run_dir), "<run>").splitlines()
        bad = []
        # an operating point that ngspice's gmin stepping or source stepping
        # reached after an earlier method gave up: the later method's Newton
        # iteration converged at the set gmin, so the earlier warning is no
        # error. Its last resort, the transient op, is not taken: at
        # ss_n40C_0v50 it "finished successfully" on a point 3000 times the
        # leakage of the converged one.
        later = _STEPPING_DONE.search(text)
        for k, ln in enumerate(lines):
            if later and _STEPPING_FAILED.search(ln) and _PTRAN not in text:
                continue
            if echoed(ln, line):
                continue
            if _FATAL.search(ln) and not _BENIGN.search(ln):
                # ngspice often puts the reason on the next line
                nxt = lines[k + 1].strip() if k + 1 < len(lines) else ""
                msg = ln.strip() + (f" {nxt}" if nxt and not _FATAL.search(nxt) else "")
                bad.append(msg if len(msg) <= 160 else msg[:157] + "...")
        if bad:
            raise self.fail(f"ngspice: {' | '.join(bad[:3])} (after {line!r}; see {self.log_path})")
        return text

    def source(self, deck: Path) -> None:
        self.arc = "(load deck)"
        text = self.cmd(f"source {Path(deck).resolve()}")
        if "Circuit:" not in text:
            raise self.fail(f"deck {deck} did not load; see {self.log_path}")

    def alterparam(self, **params: float) -> None:
        for k, v in params.items():
            self.cmd(f"alterparam {k.lower()}={_num(v)}")
        self.cmd("reset")

    def alter(self, element: str, value: float) -> None:
        """A new value for an element (a capacitor's capacitance); no reset."""
        self.cmd(alter_line(element, value))

    def alter_pwl(self, source: str, points: list[tuple[float, float]]) -> None:
        """New (time, value) points for a PWL source; no reset."""
        self.cmd(self.pwl_line(source, points))

    def pwl_line(self, source: str, points: list[tuple[float, float]]) -> str:
        """The alter command of a PWL source. Times must increase; the value
        after the last point holds."""
        for (a, _), (b, _) in zip(points, points[1:]):
            if not b > a:
                raise self.fail(f"PWL of {source}: time {b!r} does not follow {a!r}")
        pts = " ".join(f"{_num(t)} {_num(v)}" for t, v in points)
        return f"alter @{source.lower()}[pwl] = [ {pts} ]"

    def batch(self, lines: list[str]) -> None:
        """Several commands in one exchange (alters: no output expected)."""
        if lines:
            self.cmd("\n".join(lines))

    def option(self, **opts: float) -> None:
        self.cmd("option " + " ".join(f"{k}={v if isinstance(v, int) else _num(v)}"
                                      for k, v in opts.items()))

    def tran(self, tstep: float, tstop: float, tmax: float, vectors: list[str],
             name: str = "tran") -> dict:
        """Run a transient; return {vector: numpy array} incl. 'time'."""
        global _transients
        _transients += 1
        text = self.cmd(f"tran {_num(tstep)} {_num(tstop)} 0 {_num(tmax)}")
        if "No. of Data Rows" not in text:
            raise self.fail(f"transient wrote no data; see {self.log_path}")
        data = self._write(vectors, name)
        t = data["time"]
        if len(t) < 2 or abs(t[-1] - tstop) > 1e-6 * tstop:
            raise self.fail(f"transient stopped at {t[-1] if len(t) else 0:g} s, not {tstop:g} s")
        return data

    def op(self, vectors: list[str], name: str = "op") -> dict:
        text = self.cmd("op")
        if "No. of Data Rows" not in text:
            raise self.fail(f"operating point wrote no data; see {self.log_path}")
        return self._write(vectors, name)

    def _write(self, vectors: list[str], name: str) -> dict:
        raw = self.run_dir / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        if not self._binary:
            self.cmd("set filetype=binary")      # a shell variable: kept across resets
            self._binary = True
        self.cmd(f"write {raw} {' '.join(vectors)}")
        try:
            data = read_raw(raw)
        except (OSError, ValueError) as e:
            raise self.fail(f"raw file {raw} unreadable: {e}") from e
        out = {}
        for v in vectors:
            # an instance current @x[i] is named i(@x[i]) in the raw file
            for key in (v.lower(), f"i({v.lower()})"):
                if key in data:
                    out[v] = data[key]
                    break
            else:
                raise self.fail(f"vector {v} missing from {raw}")
        return out
