"""The independent bench's Vmin check (quorumcells library specification,
§5.1, §5.2): the datasheet's Vmin and supply windows of every cell, and the
Vmin of the kit's rows, against the study's rule simulated by a deck and a
judge of the bench's own.

    python -m bench.vmin --corner <Vmin corner> [--datasheet docs/datasheet.md]
        [--report build/bench/vmin.<corner>.txt] [--run-dir D] [--jobs 1]

What the datasheet claims, read from it (bench/dsread.py): per cell whose
card asks for Vmin and per Vmin corner, its Vmin (the table "Vmin by corner",
the figure rows' Vmin column and the supply windows' table, which must say
the same) and its supply windows; per kit row at the corner, its Vmin. Each
claim is a verdict at a supply: Vmin passes and one step (vmin.step_v)
below fails; a window's lower and upper ends pass, and one step past each
end fails unless that end is an end of the scan. The supplies of one cell
(or kit cell and environment) run in one deck (bench/decks/vmin.sp.j2): per
supply and per single-input edge of the family's state graph, an instance
started in the edge's static state, each input driven through the
environment's inverter, four of its inputs on each output. A supply passes
when every edge passes (judge_edge); a claim the simulation contradicts is
a miss naming the cell, the corner, the supply and the failing edge.

The rule as judged here (§5.1 item 2, the spec's numbers under `vmin`):
the settle time runs from the moment the cell's moving input pin crosses
50 % of the supply; each output must lie in its band (at most
low_max_frac, or at least high_min_frac, of the supply) from settle_s
after that moment until hold_s later, the band's ends interpolated linearly
between samples, samples at most 1 % of settle_s apart. An edge whose pin
never crosses 50 %, or whose hold would end after the transient, fails.
Nothing of the characteriser or the Vmin gate is used (quorumcells.char,
families, stategraph, cards); quorumcells.config and quorumcells.tools only.

Exit status 0 only when every claim was simulated and agrees; 1 otherwise.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):                      # python bench/vmin.py
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "bench"

import numpy as np  # noqa: E402

from quorumcells import config, tools  # noqa: E402

from . import deck, dsread, kitcells, spice  # noqa: E402
from .cells import checked_netlist, read_card  # noqa: E402
from .families import Edge, Family, family  # noqa: E402
from .spice import BenchError, spice_num  # noqa: E402

INV = "inv_1"                 # the library's inverter: drivers and loads at equal load
PIN_FRAC = 0.5                # §5.1 item 2: the settle time runs from the pin at 50 %
EDGE_S = 1e-9                 # the ideal source's linear edge, 0-100 %
T0_S = 1e-6                   # the edges start here, after the operating point
STEP_FRAC = 0.01              # greatest time step: 1 % of settle_s (§5.1 item 2)
# the driver may take as long as the cell's settle time to bring the pin
# across 50 %; the transient then runs settle + hold beyond that
DRIVER_ALLOWANCE_UNITS = 1.0
# numerics: gmin 1e-15 S in transients (toolchain notes: the default 1e-12 S
# adds about 0.5 pA per junction at 0.5 V, more than the leakage that sets a
# held level near Vmin); abstol and chgtol as the bench's other decks
NUMERICS = {"gmin": 1e-15, "abstol": 1e-14, "chgtol": 1e-18, "reltol": 1e-4}
VOLT_DIGITS = 6               # supplies are compared rounded to 1 uV


# -------------------------------------------------------------------- judge
@dataclass(frozen=True)
class EdgeVerdict:
    edge: str                 # the bench's edge name, e.g. ar_y1
    text: str                 # in words, e.g. "A rise, A Y 0 1 -> 1 0"
    ok: bool
    why: str = ""
    output: str | None = None  # the output at fault (None: the pin, or none)


def _cross(t0, v0, t1, v1, level):
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def pin_crossing(t: np.ndarray, v: np.ndarray, vdd: float, rise: bool, t_from: float
                 ) -> float | None:
    """The first time at or after t_from that v passes PIN_FRAC of the supply
    going up (rise) or down, interpolated between the samples either side."""
    lv = PIN_FRAC * vdd
    idx = np.nonzero(t >= t_from)[0]
    if len(idx) < 2:
        return None
    i0 = int(idx[0])
    past = (v >= lv) if rise else (v <= lv)
    if past[i0]:
        return None                       # already on the new side: no edge seen
    after = np.nonzero(past[i0:])[0]
    if not len(after):
        return None
    i = i0 + int(after[0])
    return float(_cross(t[i - 1], v[i - 1], t[i], v[i], lv))


def in_band(v, vdd: float, level: int, lo_frac: float, hi_frac: float):
    return v >= hi_frac * vdd if level else v <= lo_frac * vdd


def judge_edge(t: np.ndarray, pin_v: np.ndarray, outs: dict, vdd: float, t_from: float,
               rise: bool, settle_s: float, hold_s: float, lo_frac: float, hi_frac: float,
               edge: str = "", text: str = "") -> EdgeVerdict:
    """outs: output -> (samples at t, its level after the edge, 0 or 1).
    Passes when every output lies in its band from settle_s after the pin's
    50 % crossing until hold_s later (both ends interpolated, every sample
    between them)."""
    tp = pin_crossing(t, pin_v, vdd, rise, t_from)
    if tp is None:
        return EdgeVerdict(edge, text, False, f"the input pin does not {'rise' if rise else 'fall'}"
                           f" through {PIN_FRAC:.0%} of {vdd:g} V in the transient")
    ts, th = tp + settle_s, tp + settle_s + hold_s
    if th > float(t[-1]) * (1 + 1e-12):
        return EdgeVerdict(edge, text, False,
                           f"the input pin crosses {PIN_FRAC:.0%} only {tp - t_from:.4g} s after "
                           f"the source's edge: its hold would end at {th:.6g} s, after the "
                           f"transient ({float(t[-1]):.6g} s)")
    inner = (t > ts) & (t < th)
    for o, (v, level) in outs.items():
        frac = hi_frac if level else lo_frac
        band = (f"{'high' if level else 'low'} band ({'at least' if level else 'at most'} "
                f"{frac * 100:g} % of {vdd:g} V, {frac * vdd:.6g} V)")
        vs = float(np.interp(ts, t, v))
        if not in_band(vs, vdd, level, lo_frac, hi_frac):
            return EdgeVerdict(edge, text, False,
                               f"{o} at {vs:.6g} V {settle_s:g} s after the pin's crossing, "
                               f"not in its {band}", o)
        bad = np.nonzero(~in_band(v[inner], vdd, level, lo_frac, hi_frac))[0]
        if len(bad):
            j = int(bad[0])
            tj, vj = float(t[inner][j]), float(v[inner][j])
            return EdgeVerdict(edge, text, False,
                               f"{o} leaves its {band} during the hold: {vj:.6g} V "
                               f"{tj - tp:.6g} s after the pin's crossing", o)
        ve = float(np.interp(th, t, v))
        if not in_band(ve, vdd, level, lo_frac, hi_frac):
            return EdgeVerdict(edge, text, False,
                               f"{o} at {ve:.6g} V at the end of the hold "
                               f"({settle_s + hold_s:g} s after the pin's crossing), not in its "
                               f"{band}", o)
    return EdgeVerdict(edge, text, True)


def edge_text(fam: Family, e: Edge) -> str:
    """An edge in words: "A rise, A B Q 0 1 1 -> 1 1 1"."""
    pins = " ".join(fam.pins)
    return (f"{e.pin} {'rise' if e.rise else 'fall'}, {pins} "
            f"{' '.join(str(e.before[p]) for p in fam.pins)} -> "
            f"{' '.join(str(e.after[p]) for p in fam.pins)}")


# ---------------------------------------------------------------- the deck
@dataclass
class Dut:
    """What one deck simulates: a cell (or a kit cell in one environment)
    and its drivers' and loads' inverter."""
    label: str                # the name in verdicts, e.g. inv_1, "sky130_fd_sc_hd__inv_1, at equal load"
    fam: Family
    full: str                 # the subcircuit the deck instances (ports: the family's)
    inv_full: str             # the inverter of drivers and loads (ports: family inv's)
    netlists: list = field(default_factory=list)    # files to .include
    wrappers: list = field(default_factory=list)    # subcircuits written into the deck


def sup_name(v: float) -> str:
    return f"{int(round(v * 1e6))}u"


def context(d: Dut, corner: dict, models: str, supplies: list[float], vp: dict) -> dict:
    fam = d.fam
    settle, hold = float(vp["settle_s"]), float(vp["hold_s"])
    tstop = T0_S + EDGE_S + DRIVER_ALLOWANCE_UNITS * settle + settle + hold
    sups = [{"name": sup_name(v), "v": spice_num(v)} for v in supplies]
    edges = []
    for v in supplies:
        s = sup_name(v)
        for e in fam.edges():
            name = f"{e.name}_{s}"
            nodes = {p: f"{p.lower()}_{name}" for p in fam.pins}
            nodes.update(VPWR=f"sup_{s}", VPB=f"sup_{s}", VGND="0", VNB="0")
            drivers = []
            for p in fam.inputs:
                lv0 = v if e.before[p] == 0 else 0.0       # the driver inverts
                if p == e.pin:
                    lv1 = v - lv0
                    src = (f"PWL(0 {spice_num(lv0)} {spice_num(T0_S)} {spice_num(lv0)} "
                           f"{spice_num(T0_S + EDGE_S)} {spice_num(lv1)})")
                else:
                    src = spice_num(lv0)
                drivers.append((p, src))
            edges.append({"name": name, "sup": f"sup_{s}", "v": spice_num(v), "pin": e.pin,
                          "rise": e.rise, "nodes": nodes, "drivers": drivers,
                          "outs": [(o, e.before[o]) for o in fam.outputs],
                          "before_text": " ".join(f"{p}={e.before[p]}" for p in fam.pins),
                          "after_text": " ".join(f"{o}={e.after[o]}" for o in fam.outputs)})
    vectors = [n for e in edges for n in [e["nodes"][e["pin"]]]
               + [e["nodes"][o] for o, _ in e["outs"]]]
    return {"cell": d.label, "full": d.full, "family": fam.name, "corner": corner,
            "models": models, "netlists": [str(n) for n in d.netlists],
            "wrappers": list(d.wrappers),
            "ports": list(fam.ports), "inv_full": d.inv_full,
            "inv_ports": list(family("inv").ports), "supplies": sups, "edges": edges,
            "fanout": int(vp["load"]["fanout"]), "t0": spice_num(T0_S),
            "edge_s": spice_num(EDGE_S), "tstop": spice_num(tstop),
            "tstep": spice_num(EDGE_S / 10), "tmax": spice_num(STEP_FRAC * settle),
            "vectors": vectors, **{k: spice_num(x) for k, x in NUMERICS.items()}}


def read_wrdata(path: Path, names: list[str], where: str) -> tuple[np.ndarray, dict]:
    """ngspice's wrdata file (one time column, a header of vector names):
    time and each named node's samples."""
    if not path.is_file():
        raise BenchError(f"{where}: no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{where}: empty waveform file {path}")
    head = lines[0].split()
    want = ["time"] + [f"v({n})" for n in names]
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise BenchError(f"{where}: {path} header {head[:4]}... is not the vectors asked "
                         f"({len(want)} columns)")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise BenchError(f"{where}: {path}: a line not of numbers: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(want) or data.shape[0] < 2:
        raise BenchError(f"{where}: {path}: {data.shape} samples, expected rows of "
                         f"{len(want)} numbers")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise BenchError(f"{where}: {path}: a value not finite, or time not increasing")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}


def simulate(d: Dut, corner: dict, supplies: list[float], run_dir: Path, vp: dict,
             runner=spice.run) -> dict[float, list[EdgeVerdict]]:
    """Run the deck; every edge's verdict at every supply."""
    models = str(config.models_lib())
    ctx = context(d, corner, models, supplies, vp)
    text = deck.render(d.fam.name, "vmin", ctx)
    where = f"{d.label} Vmin deck at {corner['name']}"
    spice.check_deck(text, where, d.fam.ports, d.inv_full, family("inv").ports, corner, None)
    dat = run_dir / "vmin.dat"
    if dat.exists():
        dat.unlink()
    runner(text, run_dir, where)
    t, waves = read_wrdata(dat, ctx["vectors"], where)
    band = vp["band"]
    out: dict[float, list[EdgeVerdict]] = {}
    for v in supplies:
        s = sup_name(v)
        vs = []
        for e in d.fam.edges():
            name = f"{e.name}_{s}"
            pin = f"{e.pin.lower()}_{name}"
            outs = {o: (waves[f"{o.lower()}_{name}"], e.after[o]) for o in d.fam.outputs}
            vs.append(judge_edge(t, waves[pin], outs, v, T0_S, e.rise, float(vp["settle_s"]),
                                 float(vp["hold_s"]), float(band["low_max_frac"]),
                                 float(band["high_min_frac"]), e.name, edge_text(d.fam, e)))
        out[round(v, VOLT_DIGITS)] = vs
    return out


# -------------------------------------------------------------- the DUTs
def library_dut(cell: str) -> Dut:
    c = read_card(cell)
    inv_full, inv_net = kitcells.library_inverter()
    net = checked_netlist(cell, c.family)
    return Dut(cell, c.family, c.full_name, inv_full, [net] + ([] if cell == INV else [inv_net]))


def kit_dut(k: kitcells.KitCell, env: str, kits: dict) -> Dut:
    """A kit cell in one environment: its wrapper, and the library's inv_1
    (at equal load) or the kit's own inverter's wrapper as drivers and load
    (kitcells.environment)."""
    nets, wraps, inv_full = kitcells.environment(kits, k.name, env)
    return Dut(f"{k.name}, {env}", k.family, k.wrapper, inv_full, nets, wraps)


# ------------------------------------------------------------ the claims
@dataclass(frozen=True)
class Claim:
    supply: float
    passes: bool
    why: str                  # which figure of the datasheet claims it


def supply_round(v: float) -> float:
    return round(v, VOLT_DIGITS)


def claims_from(vmin: float | None, windows: dict | None, vp: dict) -> list[Claim]:
    """The verdicts the datasheet claims for one cell at one corner: Vmin
    passes and a step below fails; each passing window's ends pass and one
    step past each end that is not an end of the scan fails."""
    step = float(vp["step_v"])
    out: dict[float, Claim] = {}

    def add(v: float, ok: bool, why: str):
        v = supply_round(v)
        if v <= 0:
            return
        if v in out and out[v].passes != ok:
            raise BenchError(f"the datasheet claims both pass and fail at {v:.2f} V "
                             f"({out[v].why}; {why})")
        out.setdefault(v, Claim(v, ok, why))
    if vmin is not None:
        add(vmin, True, f"Vmin {vmin:.2f} V")
        add(vmin - step, False, f"one step below Vmin {vmin:.2f} V")
    if windows is not None:
        lo_s, hi_s = windows["scanned"]
        for lo, hi in windows["pass"]:
            add(lo, True, f"lower end of the window {lo:.2f}-{hi:.2f} V")
            add(hi, True, f"upper end of the window {lo:.2f}-{hi:.2f} V")
            if lo - step >= lo_s - 1e-9:
                add(lo - step, False, f"one step below the window {lo:.2f}-{hi:.2f} V")
            if hi + step <= hi_s + 1e-9:
                add(hi + step, False, f"one step above the window {lo:.2f}-{hi:.2f} V")
    return [out[v] for v in sorted(out)]


def check_claims(label: str, corner: str, claims: list[Claim],
                 verdicts: dict[float, list[EdgeVerdict]]) -> tuple[list[str], list[str]]:
    """(report lines, misses) of one cell at one corner."""
    lines, misses = [], []
    for c in claims:
        vs = verdicts.get(supply_round(c.supply))
        if vs is None:
            misses.append(f"{label} @ {corner}: {c.supply:.2f} V was not simulated ({c.why})")
            continue
        bad = [v for v in vs if not v.ok]
        got = not bad
        said = "passes" if got else f"fails ({len(bad)} of {len(vs)} edges; first: {bad[0].text}: {bad[0].why})"
        lines.append(f"  {c.supply:.2f} V: datasheet: {'pass' if c.passes else 'fail'} "
                     f"({c.why}); bench: {said}; {'agree' if got == c.passes else 'DISAGREE'}")
        if got != c.passes:
            if c.passes:
                misses.append(f"{label} @ {corner}: the datasheet's {c.why} says every arc "
                              f"passes at {c.supply:.2f} V; the bench fails {bad[0].text}: "
                              f"{bad[0].why}")
            else:
                misses.append(f"{label} @ {corner}: the datasheet's {c.why} says some arc "
                              f"fails at {c.supply:.2f} V; the bench passes every edge "
                              f"({len(vs)})")
    return lines, misses


# -------------------------------------------------------------- the gate
def _card_cells() -> list[str]:
    return sorted(p.name for p in config.CELLS_DIR.iterdir()
                  if p.is_dir() and (p / "cell.yaml").is_file())


def evaluate(corner_name: str, datasheet: Path | None = None, run_root: Path | None = None,
             jobs: int = 1, runner=spice.run, only: set | None = None) -> tuple[bool, str]:
    """The gate at one Vmin corner: (passed, the report's text). only: the
    cells and kit rows to simulate (default all); the others' claims are
    still read and checked for consistency, not simulated."""
    spec = config.spec()
    vp = spec["vmin"]
    corner = config.corner(corner_name)
    vcorners = [vp["target_corner"]] + list(vp["listed_corners"])
    if corner_name not in vcorners:
        raise BenchError(f"corner {corner_name} is not a Vmin corner of the spec "
                         f"({', '.join(vcorners)})")
    ds_path = Path(datasheet or config.DOCS_DIR / "datasheet.md")
    run_root = Path(run_root or config.build_dir() / "bench" / "vmin" / corner_name)
    band = vp["band"]
    head = [f"quorumcells independent bench, Vmin (bench/vmin.py): {ds_path} at {corner_name}",
            f"corner {corner_name}: section {corner['section']}, {corner['temp_c']} C",
            f"rule (§5.1): settle {vp['settle_s']} s from the input pin's {PIN_FRAC:.0%} "
            f"crossing, hold {vp['hold_s']} s, bands {band['low_max_frac']} / "
            f"{band['high_min_frac']} of the supply; step {vp['step_v']} V; FO"
            f"{vp['load']['fanout']} load, inverter drivers fed a {EDGE_S:g} s linear edge; "
            f"greatest time step {STEP_FRAC * float(vp['settle_s']):g} s; "
            + ", ".join(f"{k} {v:g}" for k, v in NUMERICS.items())]
    misses: list[str] = []
    body: list[str] = []
    try:
        claimed = dsread.parse_vmin(ds_path, vcorners, float(vp["start_v"]))
    except BenchError as e:
        return False, "\n".join(head + ["", f"RESULT: FAIL (1 miss) at {corner_name}",
                                        f"  MISS datasheet: {e}"]) + "\n"
    todo: list[tuple[str, object, list[Claim]]] = []
    # the library's cells whose card asks for Vmin
    for c in _card_cells():
        try:
            wants = read_card(c).vmin
            if wants is None:
                raise BenchError(f"{config.CELLS_DIR / c / 'cell.yaml'}: field 'vmin' missing")
        except BenchError as e:
            misses.append(f"{c}: {e}")
            continue
        if not wants:
            continue
        v = claimed["vmin"].get((c, corner_name))
        w = claimed["windows"].get((c, corner_name))
        if v is None:
            misses.append(f"{c} @ {corner_name}: its card asks for Vmin; the datasheet gives "
                          f"none")
            continue
        if w is None:
            misses.append(f"{c} @ {corner_name}: no row in the datasheet's supply windows")
        try:
            todo.append((c, ("lib", c), claims_from(v, w, vp)))
        except BenchError as e:
            misses.append(f"{c} @ {corner_name}: {e}")
    # the kit's rows at this corner
    kit_rows = {k: v for k, v in claimed["kit"].items() if k[1] == corner_name}
    kits = None
    if kit_rows:
        try:
            kits = kitcells.read_list()
        except BenchError as e:
            misses.append(f"kit rows: {e}")
    if kits is not None:
        seen = set()
        for (label, _), v in sorted(kit_rows.items()):
            m = re.fullmatch(r"(\S+), (.+)", label)
            if not m or m.group(1) not in kits or m.group(2) not in kitcells.ENVIRONMENTS:
                misses.append(f"kit row {label!r}: not '<kit cell of the list>, <"
                              f"{' | '.join(kitcells.ENVIRONMENTS)}>'")
                continue
            seen.add((m.group(1), m.group(2)))
            if v is None:
                misses.append(f"kit row {label!r} @ {corner_name}: no Vmin")
                continue
            todo.append((label, ("kit", m.group(1), m.group(2)), claims_from(v, None, vp)))
        for k in kits:
            for env in kitcells.ENVIRONMENTS:
                if (k, env) not in seen:
                    misses.append(f"kit cell {k} ({env}): no row in the datasheet at "
                                  f"{corner_name}")

    if only is not None:
        todo = [it for it in todo if it[0] in only]

    def one(item):
        label, what, claims = item
        d = run_root / re.sub(r"[^A-Za-z0-9_.-]+", "_", label)
        dut = (library_dut(what[1]) if what[0] == "lib"
               else kit_dut(kits[what[1]], what[2], kits))
        return simulate(dut, corner, [c.supply for c in claims], d, vp, runner)

    results = {}
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(one, it): it for it in todo}
        for f in cf.as_completed(futs):
            label = futs[f][0]
            try:
                results[label] = f.result()
            except tools.ToolMissing as e:
                misses.append(f"{label} @ {corner_name}: {e}")
            except BenchError as e:
                misses.append(f"{label} @ {corner_name}: {e}")
            except Exception as e:              # a crash is a miss, never a pass
                misses.append(f"{label} @ {corner_name}: crashed: {type(e).__name__}: {e}")
    n = 0
    for label, _, claims in todo:
        if label not in results:
            continue
        body += ["", f"[{label}]"]
        lines, ms = check_claims(label, corner_name, claims, results[label])
        body += lines
        misses += ms
        n += len(claims)
    out = head + body + [""]
    if misses or not todo:
        if not todo and not misses:
            misses.append(f"nothing to check at {corner_name}: no cell asks for Vmin")
        out.append(f"RESULT: FAIL ({len(misses)} misses) at {corner_name}")
        out += [f"  MISS {m}" for m in misses]
        return False, "\n".join(out) + "\n"
    out.append(f"RESULT: PASS ({n} claims at {len(todo)} cells and rows agree) at {corner_name}")
    return True, "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench.vmin", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, help="a Vmin corner of the spec")
    ap.add_argument("--datasheet", type=Path, help="default docs/datasheet.md")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    out = a.report or config.build_dir() / "bench" / f"vmin.{a.corner}.txt"
    try:
        ok, text = evaluate(a.corner, a.datasheet, a.run_dir, a.jobs)
    except (config.ConfigError, BenchError) as e:
        ok, text = False, f"quorumcells independent bench, Vmin: FAIL: {e}\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"(report: {out})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
