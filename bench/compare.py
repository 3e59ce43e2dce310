"""Compare the Liberty's entries and the datasheet's figures with the bench's.

Tolerances (relative to the bench's value), and why
---------------------------------------------------
Both sides run ngspice 45 on the same extracted netlist with the same models,
the same input edge shape and the same definitions (a pin's capacitance is
the charge it takes to its delay-threshold crossing, at the tables' middle
point; energies are rest to rest); once each side's numerics have converged,
what separates them is method: the window an energy is integrated over, the
start state, the shape's digits. What was run to size each tolerance:
- numerics of this bench (its cell deck for c2_vanberkel_1 at the tables'
  middle point of each Liberty corner, reltol 1e-6 for 1e-5 and a greatest
  step of 1/400 of the window tw): capacitances moved by under 0.021 %,
  timing under 0.074 % (at ss_n40C_0v50 reltol 1e-6 did not converge at the
  operating point); the local truncation error's steps against a greatest
  step of 1/25 of the input ramp: timing under 0.06 % (tt_025C_0v50); the
  edge shape's own numerics moved its taus by at most 0.0008 (bench/shape.py);
- the shape: the characteriser's edge shapes against the bench's taus within
  0.0026 at levels 0 to 0.99 at every Liberty corner, within 0.011 at level 1
  (ss_n40C_0v50); a shape error of 0.01 at every level moved inv_1's delays
  by 1.4 % at most (bench/shape.py), so these move them by some 0.35 %;
- the characteriser's shaped-edge Liberty files, every Liberty corner, inv_1
  and c2_vanberkel_1 at their cards' points (its run folder of 2026-12-17,
  and with the capacitance to the delay threshold the lead's run folder
  `idx` of the same day): timing within 0.29 % (ss_n40C_0v50), capacitance
  within 0.16 % (ss_n40C_0v50), internal energy within 15.4 % (a pin's mean
  over the edges that move no output, -0.32 fJ, ss_n40C_0v50; the arcs'
  tables 8.2 %), leakage within 0.41 % (ss_n40C_0v50, some 1e-4 pW);
- earlier, against a characteriser that walked the state graph (its
  ramp-driven tt_025C_0v50 Liberty, commit 0637aee's build; the bench's
  earlier decks): delays up to 1.9 %, capacitances (then the whole charge
  of the edge) up to 4 %, energies up to 17 %;
- leakage: an operating point per static state at gmin 1e-18 S on both
  sides; nothing moved.
Capacitance is 1.5 times the largest difference with the current
characteriser, rounded up; timing and energies keep the room of the earlier
sizing, about 1.5 times the walk's differences (the cells of §10 have not
been compared yet); leakage keeps a floor of 2 % for the solver, area 0.1 %
for the printed digits:
  timing (cell_rise, cell_fall, transitions; datasheet delay)   3 %
  capacitance (pin capacitance, rise/fall, ranges)              0.3 %
  internal energy (internal_power tables and pin scalars)      26 %
  leakage (per state, cell_leakage_power, datasheet)            2 %
  datasheet energy per transition                               7 %
  area (the datasheet prints 3 decimals; the Liberty 7 digits) 0.1 %
  limits (max_transition, max_capacitance: the tables' greatest
  index, written with the index's own digits)                   0.0001 %
Every one is far inside a factor of 2 (100 %). Timing is held to 3 % at every
entry, tighter than the quorumcells library specification's §8 (one arc
within 5 % or 2 ps); at tt_025C_1v80 the smallest entries measured (inv_1 at
(120 ps, 1 fF)) are some 33 ps, where 3 % is 1 ps.
A rise/fall swap or a least value in a greatest slot is seen where the two
values differ by more than the tolerance; the gate requires each rise/fall
pair of the timing tables at the chosen point to differ by at least
SEPARATION_FACTOR tolerances (|rise - fall| / min(|rise|, |fall|)): with
both sides off by up to the tolerance in the worst directions, 2 tolerances
still show the swap. The other pairs' separations are printed, not gated:
the capacitance ranges to the delay threshold are narrow (c2_vanberkel_1 at
ss_n40C_0v50: pin B's rise range spans 0.59 %, about 2 tolerances; the
others 0.9 to 3.9 % at tt_025C_0v50 and ss_n40C_0v50).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

TOL = {"timing": 0.03, "capacitance": 0.003, "energy": 0.26, "leakage": 0.02,
       "ds_energy": 0.07, "area": 0.001, "limit": 1e-6}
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
    figures: dict = field(default_factory=dict)     # cell -> the bench's datasheet figures

    def miss(self, cell: str, text: str) -> None:
        self.misses.append(f"{cell}: {text}" if cell else text)

    def value(self, cell: str, what: str, lib, bench, unit: str, kind: str,
              partners: tuple = ()) -> Row:
        """One entry against the bench's value, within TOL[kind]. partners:
        (name, the bench's value of that entry, what it means when the
        Liberty's value equals that one) for the entries this one is most
        likely to be confused with (its rise/fall twin, its range's other
        slot); a miss names the one it equals and a factor of 2 or 1/2."""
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
                         else f" ({r.note})") + diagnosis(lib, bench, unit, tol, partners))
        return r

    def tau(self, cell: str, what: str, lib, bench, tol: float) -> Row:
        """An edge shape's tau (in units of its 10-90 % time): an absolute
        tolerance."""
        ok = (lib is not None and bench is not None and math.isfinite(lib)
              and math.isfinite(bench) and abs(lib - bench) <= tol)
        r = Row(cell, what, lib, bench, "tau", tol, ok, "absolute")
        self.rows.append(r)
        if not ok:
            self.miss(cell, f"{what}: the Liberty header has {lib:.6g}, the bench {bench:.6g} "
                            f"(difference {lib - bench:+.4g}, tolerance {tol:g})")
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


def _near(a, b, tol: float) -> bool:
    return (a is not None and b is not None and math.isfinite(a) and math.isfinite(b)
            and b != 0 and abs(a - b) <= tol * abs(b))


def diagnosis(lib, bench, unit: str, tol: float, partners: tuple = ()) -> str:
    """What a missing entry looks like: the partner entry of the bench it
    equals within the tolerance (a swap, a least for a greatest), or twice
    or half the bench's own value. Empty when it is none of these."""
    out = []
    for name, value, meaning in partners:
        if _near(lib, value, tol):
            out.append(f"it equals the bench's {name} ({fmt(value, unit)}) within the "
                       f"tolerance: {meaning}")
    if _near(lib, None if bench is None else 2 * bench, tol):
        out.append("it is 2 times the bench's value: a factor of 2")
    elif _near(lib, None if bench is None else bench / 2, tol):
        out.append("it is 1/2 of the bench's value: a factor of 1/2")
    return "".join(f"; {x}" for x in out)


def describe() -> str:
    return ", ".join(f"{k} {v * 100:g} %" for k, v in TOL.items())


def fmt(v, unit: str) -> str:
    if v is None:
        return "-"
    if unit in UNIT:
        s, name = UNIT[unit]
        return f"{v / s:.5g} {name}"
    return f"{v:.5g}"


def report(res: Result, header: list[str], where: str = "") -> str:
    """The report's text; `where` (the corner and the Liberty file) is
    repeated on its RESULT line."""
    at = f" at {where}" if where else ""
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
        if r.unit == "tau":
            d = None if r.lib is None or r.bench is None else r.lib - r.bench
            out.append(f"  {r.what:52s} {fmt(r.lib, ''):>14s} {fmt(r.bench, ''):>14s} "
                       f"{'' if d is None else f'{d:+.4f}':>8s} {r.tol:6.3f} "
                       f"{'ok' if r.ok else 'MISS'}")
            continue
        rel = r.rel()
        out.append(f"  {r.what:52s} {fmt(r.lib, r.unit):>14s} {fmt(r.bench, r.unit):>14s} "
                   f"{'' if rel is None else f'{rel * 100:+.2f}%':>8s} "
                   f"{f'{r.tol * 100:5.1f}%' if r.tol >= 1e-3 else f'{r.tol * 100:.0e}%'} "
                   f"{'ok' if r.ok else 'MISS'}" + (f"  ({r.note})" if r.note else ""))
    if res.separations:
        out.append("")
        out.append("rise/fall and least/greatest separations at the chosen points "
                   "(|a - b| / min(a, b), in tolerances; gated pairs need "
                   f">= {SEPARATION_FACTOR:g}):")
        for cell, what, sep, tol, gated in res.separations:
            out.append(f"  {cell:16s} {what:48s} {sep * 100:7.2f} %  = {sep / tol:6.2f} x tol"
                       f"{'  (gated)' if gated else ''}")
    if res.figures:
        out.append("")
        out.append("the bench's datasheet figures (delay and energy per transition over the "
                   "arcs' edges, inv_1 drivers, FO4 inv_1 load; leakage over the static states):")
        out.append(f"  {'cell':16s} {'area (um^2)':>12s} {'delay (ns)':>12s} {'energy (fJ)':>12s} "
                   f"{'leakage (pW)':>13s}")
        for c, f in sorted(res.figures.items()):
            def g(k, s):
                return "-" if f.get(k) is None else f"{f[k] / s:.4g}"
            out.append(f"  {c:16s} {g('area_um2', 1.0):>12s} {g('delay_s', 1e-9):>12s} "
                       f"{g('energy_j', 1e-15):>12s} {g('leakage_w', 1e-12):>13s}")
        out.append("  (4 significant digits)")
    if res.notes:
        out.append("")
        out += [f"note: {n}" for n in res.notes]
    out.append("")
    if res.passed:
        out.append(f"RESULT: PASS ({sum(1 for r in res.rows)} entries compared, 0 misses)"
                   f"{at}")
    else:
        out.append(f"RESULT: FAIL ({len(res.misses)} misses){at}")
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
