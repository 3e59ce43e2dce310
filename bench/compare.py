"""Compare the Liberty's entries and the datasheet's figures with the bench's.

Tolerances (relative to the bench's value), and why
---------------------------------------------------
Both sides run ngspice 45 on the same extracted netlist with the same models;
once each side's numerics have converged, what separates them is method, and
above all the state the cell starts from. The bench starts every edge from
the operating point of its static state and integrates energies until the
cell rests again; a characteriser that walks the state graph starts each edge
wherever the walk left the cell's floating inner nodes (in the C-element the
series nodes between stacked devices float in half of its states and settle
by leakage over microseconds to milliseconds). What was run to size each
tolerance (tt, 25 C, 0.50 V, on the extracted netlists qc12t__inv_1.pex.spice,
sha256 2ae5c370..., and qc12t__c2_vanberkel_1.pex.spice, sha256 321363f2...):
- numerics: the timing and cap decks of each cell at its point, run at
  reltol 1e-4 against 1e-5 and 1e-6, with the maximum step cut 4 to 8
  times, the window doubled, trap in place of gear: delays and transitions
  moved by under 0.4 %, energies by under 1.2 %, capacitances by under
  0.3 % (the decks now run at reltol 1e-5);
- start state: the four timing edges of c2_vanberkel_1 reached by a walk of
  single-input steps (B+ A+ B- A- A+ B+ A- B-) with holds of 1 us and 20 us,
  against the operating-point start: delays moved by up to 1.9 %,
  transitions under 0.1 %, the input capacitance of A in one state (rising
  from A=B=Q=0) by 4 %, in the others about 1 %;
- energies: every edge of the C-element's state graph in a 16-step walk with
  holds of 1 us, 30 us and 2 ms, each edge's energy taken against a twin
  resting in its final state, against the bench's rest-to-rest values: the
  output edges moved by up to 12 %, the pins' means over the edges that move
  no output by up to 17 %, the mean of the four output edges' energies by up
  to 0.087 fJ, which is 4.4 % of the datasheet's energy per transition
  (1.97 fJ, most of it the FO4 load's C*V^2);
- leakage: an operating point at gmin 1e-18 S on both sides; nothing moved.
Each tolerance is 1.5 times the largest of these, rounded up; leakage keeps
a floor of 2 % for the solver, area 0.1 % for the printed digits:
  timing (cell_rise, cell_fall, transitions; datasheet delay)   3 %
  capacitance (pin capacitance, rise/fall, ranges)              6 %
  internal energy (internal_power tables and pin scalars)      26 %
  leakage (per state, cell_leakage_power, datasheet)            2 %
  datasheet energy per transition                               7 %
  area (the datasheet prints 3 decimals; the Liberty 7 digits) 0.1 %
Every one is far inside a factor of 2 (100 %). A rise/fall swap or a least
value in a greatest slot is seen where the two values differ by more than
the tolerance; the gate requires each rise/fall pair of the timing tables at
the chosen point to differ by at least SEPARATION_FACTOR tolerances
(|rise - fall| / min(|rise|, |fall|)): with both sides off by up to the
tolerance in the worst directions, 2 tolerances still show the swap. The
other pairs' separations are printed, not gated.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

TOL = {"timing": 0.03, "capacitance": 0.06, "energy": 0.26, "leakage": 0.02,
       "ds_energy": 0.07, "area": 0.001}
SEPARATION_FACTOR = 2.0
# display units
UNIT = {"s": (1e-9, "ns"), "F": (1e-15, "fF"), "J": (1e-15, "fJ"), "W": (1e-12, "pW"),
        "um2": (1.0, "um^2")}


@dataclass
class Row:
    cell: str
    what: str
    lib: float | None
    bench: float | None
    unit: str
    tol: float | None
    ok: bool
    note: str = ""

    def rel(self) -> float | None:
        if self.lib is None or self.bench is None or self.bench == 0:
            return None
        return (self.lib - self.bench) / abs(self.bench)


@dataclass
class Result:
    rows: list[Row] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    separations: list[tuple] = field(default_factory=list)

    def miss(self, cell: str, text: str) -> None:
        self.misses.append(f"{cell}: {text}" if cell else text)

    def value(self, cell: str, what: str, lib, bench, unit: str, kind: str) -> Row:
        tol = TOL[kind]
        if lib is None or bench is None:
            r = Row(cell, what, lib, bench, unit, tol, False,
                    "missing in the Liberty" if lib is None else "not measured")
        elif not (math.isfinite(lib) and math.isfinite(bench)):
            r = Row(cell, what, lib, bench, unit, tol, False, "not finite")
        elif bench == 0:
            r = Row(cell, what, lib, bench, unit, tol, False, "bench value 0: no relative test")
        else:
            r = Row(cell, what, lib, bench, unit, tol, abs(lib - bench) <= tol * abs(bench))
        self.rows.append(r)
        if not r.ok:
            rel = r.rel()
            self.miss(cell, f"{what}: {fmt(lib, unit)} against the bench's {fmt(bench, unit)}"
                      + (f" ({rel * 100:+.1f} %, tolerance {tol * 100:g} %)" if rel is not None
                         else f" ({r.note})"))
        return r

    def same(self, cell: str, what: str, lib, bench) -> None:
        ok = lib == bench
        self.rows.append(Row(cell, what, None, None, "", None, ok, f"{lib} / {bench}"))
        if not ok:
            self.miss(cell, f"{what}: the Liberty has {lib!r}, the bench saw {bench!r}")

    def separation(self, cell: str, what: str, a: float, b: float, kind: str,
                   gated: bool) -> None:
        lo = min(abs(a), abs(b))
        sep = math.inf if lo == 0 and a != b else (0.0 if a == b else abs(a - b) / lo)
        need = SEPARATION_FACTOR * TOL[kind]
        self.separations.append((cell, what, sep, TOL[kind], gated))
        if gated and not sep >= need:
            self.miss(cell, f"{what}: rise and fall differ by {sep * 100:.1f} % at the chosen "
                            f"point, less than {SEPARATION_FACTOR:g} x the {TOL[kind] * 100:g} % "
                            f"tolerance: a swap would not be seen (choose another point)")

    @property
    def passed(self) -> bool:
        return not self.misses


def fmt(v, unit: str) -> str:
    if v is None:
        return "-"
    if unit in UNIT:
        s, name = UNIT[unit]
        return f"{v / s:.5g} {name}"
    return f"{v:.5g}"


def report(res: Result, header: list[str]) -> str:
    out = list(header)
    cur = None
    for r in res.rows:
        if r.cell != cur:
            cur = r.cell
            out.append("")
            out.append(f"[{cur}]")
            out.append(f"  {'entry':52s} {'Liberty':>14s} {'bench':>14s} {'diff':>8s} {'tol':>6s}")
        if r.tol is None:
            out.append(f"  {r.what:52s} {r.note:>37s} {'':6s} {'ok' if r.ok else 'MISS'}")
            continue
        rel = r.rel()
        out.append(f"  {r.what:52s} {fmt(r.lib, r.unit):>14s} {fmt(r.bench, r.unit):>14s} "
                   f"{'' if rel is None else f'{rel * 100:+.2f}%':>8s} {r.tol * 100:5.1f}% "
                   f"{'ok' if r.ok else 'MISS'}" + (f"  ({r.note})" if r.note else ""))
    if res.separations:
        out.append("")
        out.append("rise/fall and least/greatest separations at the chosen points "
                   "(|a - b| / min(a, b), in tolerances; gated pairs need "
                   f">= {SEPARATION_FACTOR:g}):")
        for cell, what, sep, tol, gated in res.separations:
            out.append(f"  {cell:16s} {what:48s} {sep * 100:7.2f} %  = {sep / tol:6.2f} x tol"
                       f"{'  (gated)' if gated else ''}")
    if res.notes:
        out.append("")
        out += [f"note: {n}" for n in res.notes]
    out.append("")
    if res.passed:
        out.append(f"RESULT: PASS ({sum(1 for r in res.rows)} entries compared, 0 misses)")
    else:
        out.append(f"RESULT: FAIL ({len(res.misses)} misses)")
        out += [f"  MISS {m}" for m in res.misses]
    return "\n".join(out) + "\n"


# --------------------------------------------------------------- when strings
_TOK = re.compile(r"\s*(!|&|\||\(|\)|[A-Za-z_][A-Za-z0-9_]*|\S)")


def when_eval(expr: str, env: dict[str, int]) -> int:
    """Evaluate a Liberty `when` string (!, &, |, parentheses, pin names;
    juxtaposition and * are not used by this library and are rejected)."""
    toks = [t for t in _TOK.findall(expr) if t.strip()]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = peek()
        pos += 1
        return t

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = disj()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            return v
        if t is None or t not in env:
            raise ValueError(f"unknown name {t!r} in {expr!r}")
        return int(env[t])

    def conj():
        v = atom()
        while peek() == "&":
            take()
            v = v & atom()
        return v

    def disj():
        v = conj()
        while peek() == "|":
            take()
            v = v | conj()
        return v

    v = disj()
    if pos != len(toks):
        raise ValueError(f"unexpected {toks[pos]!r} in {expr!r}")
    return v
