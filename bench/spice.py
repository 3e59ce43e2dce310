"""Run a written deck in one ngspice session and read its results; the checks
of a deck's ports and corner lines.

A deck (written by bench/deck.py from a template) says in its header which
cell or kind it is (`* bench: ...`) and the port order its instance lines
assume (`* ports: ...`, and `* ports <subckt>: ...` for another
subcircuit); the runner checks that order against the `.subckt` line of each
netlist, and the deck's corner lines (`.lib ... <section>`, `.temp`) and
threshold parameters against the quorumcells library specification's
numbers.

Results are the `name = value` lines ngspice prints for each `.meas` and for
each `print` of the .control block. A name the caller expects that is
missing, printed twice, or not a finite number is an error (BenchError),
never a zero.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

from quorumcells import tools

# .spiceinit of every run folder: the compatibility mode the characteriser and
# the extraction's check set too (the kit's own ngspice settings: BSIM nf/W
# compatibility, no model check), and one thread per run.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", re.M)
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(RuntimeError):
    """Something the bench could not measure, read or parse: a gate failure."""


def deck_ports(text: str, subckt: str | None = None) -> list[str]:
    """The port order a deck's instance lines assume (its '* ports' line)."""
    pat = r"^\* ports:(.*)$" if subckt is None else rf"^\* ports {re.escape(subckt)}:(.*)$"
    m = re.findall(pat, text, re.M)
    if len(m) != 1:
        raise BenchError(f"deck has {len(m)} '* ports{'' if subckt is None else ' ' + subckt}:' "
                         f"lines, expected one")
    return m[0].split()


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Ports of `.subckt <name>` in a netlist, in the order of its line
    (continuation lines '+' joined)."""
    if not netlist.is_file():
        raise BenchError(f"netlist missing: {netlist}")
    try:
        text = netlist.read_text()
    except UnicodeDecodeError as e:
        raise BenchError(f"netlist not text: {netlist}: {e}") from e
    lines = text.splitlines()
    found = []
    for i, ln in enumerate(lines):
        words = ln.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            found.append([p for p in ports if "=" not in p])
    if len(found) != 1:
        raise BenchError(f"{netlist}: {len(found)} '.subckt {name}' lines, expected one")
    if not any(ln.split()[:1] and ln.split()[0].lower() == ".ends" for ln in lines):
        raise BenchError(f"{netlist}: no .ends line")
    return found[0]


def check_corner_lines(text: str, where: str, section: str, temp_c: float,
                       thresholds: tuple[float, float, float]) -> None:
    """The deck's model section, temperature and threshold parameters against
    the corner and the spec's Liberty thresholds (delay, slew low, slew high)."""
    libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I)
    if len(libs) != 1 or not libs[0][0].endswith("/libs.tech/combined/sky130.lib.spice"):
        raise BenchError(f"{where}: expected one '.lib .../libs.tech/combined/sky130.lib.spice "
                         f"<section>' line, found {libs}")
    if libs[0][1] != section:
        raise BenchError(f"{where}: model section {libs[0][1]!r}, the corner's is {section!r}")
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    if len(temps) != 1 or not _NUM.match(temps[0]) or float(temps[0]) != float(temp_c):
        raise BenchError(f"{where}: .temp {temps}, the corner's is {temp_c}")
    m = re.search(r"^\.param\s+dth=(\S+)\s+slo=(\S+)\s+shi=(\S+)\s*$", text, re.M)
    if m:
        got = tuple(float(x) for x in m.groups())
        if got != tuple(float(x) for x in thresholds):
            raise BenchError(f"{where}: thresholds dth, slo, shi = {got}, the spec's are "
                             f"{thresholds}")
    elif re.search(r"\bdth\b|\bslo\b|\bshi\b", text):
        raise BenchError(f"{where}: threshold parameters not on one '.param dth= slo= shi=' line")


def check_deck(text: str, where: str, ports: tuple | None, inv_full: str | None,
               inv_ports: tuple, corner: dict, thresholds: tuple | None) -> None:
    """A written deck's '* ports' lines against the family table (ports None:
    the deck instances no cell of a family), those of its inverter, and its
    corner lines and thresholds against the spec."""
    if ports is not None and tuple(deck_ports(text)) != tuple(ports):
        raise BenchError(f"{where}: '* ports:' {deck_ports(text)}, expected {list(ports)}")
    if inv_full is not None and tuple(deck_ports(text, inv_full)) != tuple(inv_ports):
        raise BenchError(f"{where}: ports of {inv_full} {deck_ports(text, inv_full)}, "
                         f"expected {list(inv_ports)}")
    check_corner_lines(text, where, corner["section"], corner["temp_c"],
                       thresholds or (0.5, 0.1, 0.9))


def spice_num(x: float) -> str:
    """A number as ngspice reads it exactly (no unit suffix)."""
    if not math.isfinite(x):
        raise BenchError(f"not a finite number: {x}")
    return repr(float(x))


def parse_results(stdout: str, names: list[str], where: str) -> dict[str, float]:
    """The value of each expected name; missing, repeated, 'failed' or
    non-finite values are errors."""
    seen: dict[str, list[str]] = {}
    for k, v in _RESULT.findall(stdout):
        seen.setdefault(k.lower(), []).append(v)
    out, bad = {}, []
    for n in names:
        vals = seen.get(n.lower(), [])
        if len(vals) != 1:
            bad.append(f"{n}: {'not printed' if not vals else f'printed {len(vals)} times'}")
            continue
        v = vals[0]
        if not _NUM.match(v):
            bad.append(f"{n}: {v!r}")
            continue
        x = float(v)
        if not math.isfinite(x):
            bad.append(f"{n}: {v!r}")
            continue
        out[n] = x
    if bad:
        raise BenchError(f"{where}: results not measured: " + "; ".join(bad[:8])
                         + (f" (+{len(bad) - 8} more)" if len(bad) > 8 else ""))
    return out


def run(deck_text: str, run_dir: Path, where: str) -> str:
    """Write the deck into its own run folder and run it in one ngspice
    session, one thread; its standard output. The exit code is not the
    verdict: a fatal message is a BenchError, and the results are read by
    the caller. A run that reaches ngspice's bound is killed and is a
    BenchError naming ngspice and the bound."""
    exe = tools.which("ngspice")            # ToolMissing when it is not there
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    log = run_dir / "ngspice.log"
    # bounded by ngspice's bound (quorumcells.tools.BOUNDS, setting
    # QC_BOUND_NGSPICE_S): a run that reaches it is killed and fails the bench
    try:
        cp, dt = tools.run_bounded([exe, "-b", deck.name], cwd=run_dir, env=env,
                                   stdin=subprocess.DEVNULL, tool="ngspice", log=log)
    except tools.ToolTimeout as e:
        raise BenchError(f"{where}: {e}") from e
    except ValueError as e:                 # a bound setting that is no number
        raise BenchError(f"{where}: {e}") from e
    except OSError as e:
        raise tools.ToolMissing(f"cannot run {exe}: {e}") from e
    log.write_text(f"$ {exe} -b {deck.name}\n--- exit {cp.returncode}, {dt:.2f} s\n"
                   f"--- stdout\n{cp.stdout}\n--- stderr\n{cp.stderr}\n")
    # "source stepping failed": the operating point did not converge and
    # ngspice's fallback (a transient from zero) may leave a stored node in
    # either state, or mid-rail
    fatal = re.search(r"^(.*(fatal error|could not find|not found|timestep too small|"
                      r"simulation\(s\) aborted|Error on line|unknown subckt|"
                      r"More than \d+ function calls|source stepping failed).*)$",
                      cp.stdout + "\n" + cp.stderr, re.M | re.I)
    if fatal:
        raise BenchError(f"{where}: ngspice: {fatal.group(1).strip()} "
                         f"(log {run_dir / 'ngspice.log'})")
    if cp.returncode != 0:
        raise BenchError(f"{where}: ngspice exit {cp.returncode} (log {run_dir / 'ngspice.log'})")
    return cp.stdout


def run_deck(deck_text: str, run_dir: Path, names: list[str], where: str) -> dict[str, float]:
    """run(), then the value of each name."""
    out = run(deck_text, run_dir, where)
    try:
        return parse_results(out, names, where)
    except BenchError as e:
        raise BenchError(f"{e} (log {run_dir / 'ngspice.log'})") from None
