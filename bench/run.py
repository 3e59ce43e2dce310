"""The independent bench's comparison gate, at one Liberty corner.

    python -m bench build/lib/qc12t__<corner>.lib --corner <corner> \\
        [--datasheet docs/datasheet.md] [--report build/bench/report.<corner>.txt]
        [--run-dir build/bench/runs/<corner>] [--jobs 2]
    python bench/run.py ...                             (the same, from the repo root)

Re-measures on each cell's extracted netlist
(build/cells/<cell>/pex/qc12t__<cell>.pex.spice), at the table point its card
names for the corner (cells/<cell>/cell.yaml, field `bench`; the pins'
scalars at the tables' middle point, where the characteriser measures
them), one entry of each Liberty type (cell_rise, cell_fall, rise_transition,
fall_transition, timing_sense, internal_power rise/fall, pin capacitance rise/fall and its
ranges, the pin's internal_power, leakage_power per state,
cell_leakage_power, area) and each datasheet figure of the corner's row
(area, delay, energy, leakage; Vmin is the Vmin gate's), and compares them
within the tolerances of bench/compare.py. The two limits, each input pin's
max_transition and each output's max_capacitance, are no measured quantity:
each is compared with the greatest index of its arcs' tables as this bench
reads them (a least index in its place is named min for max), and held
against what the bench simulated: every output transition it simulated at
the corner within every max_transition, the datasheet's FO4 load (four inv_1
inputs, measured) within every max_capacitance. First it derives the corner's
input edge shape (bench/shape.py) and compares it with the Liberty header's
edge lines; every table point is driven with that shape.
The datasheet is docs/datasheet.md unless --datasheet names another file;
its row of each cell at the corner is read. Last, where the datasheet has
kit rows at the corner (bench/kitrows.py): each kit cell of
compare/kit_cells.yaml in both environments must have its row, and each
row's area (the kit's LEF), delay, energy and leakage (re-measured on the
kit's extraction) are compared within the same tolerances.

Writes the report (default build/bench/report.<corner>.txt) and prints it;
each deck runs in its own folder build/bench/runs/<corner>/<cell>/<kind>/
(deck.sp, .spiceinit, ngspice.log): per cell a `cell` deck (timing,
capacitance, energy, datasheet: one transient) and a `leak` deck (one
operating point per static state), and per corner the `shape` deck; per kit
row build/bench/runs/<corner>/kit/<row>/datasheet/ and per kit cell
kit/<kit cell>/leak/.
Exit status 0 only when every entry was measured,
read and within its tolerance; 1 on any miss, on anything not measured or not
parsed; 2 on a usage error.
Nothing of the characteriser is used (quorumcells.char, families,
stategraph, cards): this is a second, separate measurement.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import sys
from pathlib import Path

if __package__ in (None, ""):                      # python bench/run.py
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "bench"

from quorumcells import config, tools  # noqa: E402

from . import compare, corners, deck, dsread, kitrows, libread, measure, shape, spice  # noqa: E402
from .cells import Cell, checked_netlist, netlist_path, read_card  # noqa: E402
from .families import family  # noqa: E402
from .spice import BenchError  # noqa: E402

INV = "inv_1"          # the library's inverter: edge shape source, datasheet driver and load
# each rise entry's fall twin and back: a miss that equals its twin's bench
# value is named a rise/fall swap
_TWIN = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
         "rise_transition": "fall_transition", "fall_transition": "rise_transition",
         "rise_power": "fall_power", "fall_power": "rise_power",
         "rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance"}


def gds_path(cell: str) -> Path:
    return config.build_dir() / "cells" / cell / f"{config.full_name(cell)}.gds"


def file_key(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()[:16] if p.is_file() else "missing"


def run_deck(text: str, run_dir: Path, where: str) -> str:
    """One deck, one ngspice session; its output (tests pass a runner that
    remembers identical decks)."""
    return spice.run(text, run_dir, where)


def _point(cell: Cell, lc: libread.LibCell, corner: str) -> tuple[float, float, tuple]:
    """The cell's (slew, load) at its card's point; every table of the cell
    must share one index_1 and one index_2."""
    tabs = [t for e in lc.timing.values() for k, t in e.items() if isinstance(t, libread.Table)]
    tabs += [t for e in lc.power.values() for t in e.values()]
    if not tabs:
        raise BenchError("no timing or power tables")
    i1, i2 = tabs[0].index_1, tabs[0].index_2
    for t in tabs[1:]:
        if t.index_1 != i1 or t.index_2 != i2:
            raise BenchError("its tables do not share one index_1 and index_2 (the bench "
                             "measures at one point per cell)")
    i, j = cell.point(corner)
    if i >= len(i1) or j >= len(i2):
        raise BenchError(f"{cell.card}: field 'bench' at {corner}: point index_1[{i}], "
                         f"index_2[{j}] outside tables of {len(i1)} x {len(i2)}")
    return i1[i], i2[j], (i, j)


def _middle(lc: libread.LibCell) -> tuple[float, float]:
    """The tables' middle point (index_1[n // 2], index_2[m // 2]): where the
    pins' capacitances and internal_power scalars are measured."""
    t = next(iter(lc.timing.values()))["cell_rise"]
    return t.index_1[len(t.index_1) // 2], t.index_2[len(t.index_2) // 2]


def _library_checks(res: compare.Result, lib: libread.Library, corner: dict, spec: dict) -> None:
    L = spec["liberty"]
    d = 100 * float(L["delay_threshold_frac"])
    lo, hi = (100 * float(x) for x in L["slew_threshold_frac"])
    want = {"input_threshold_pct_rise": d, "input_threshold_pct_fall": d,
            "output_threshold_pct_rise": d, "output_threshold_pct_fall": d,
            "slew_lower_threshold_pct_rise": lo, "slew_lower_threshold_pct_fall": lo,
            "slew_upper_threshold_pct_rise": hi, "slew_upper_threshold_pct_fall": hi,
            "slew_derate_from_library": 1.0}
    for k, v in want.items():
        res.same("library", k, lib.thresholds[k], v)
    res.same("library", "nom_voltage (V)", lib.nom_voltage, float(corner["vdd_v"]))
    res.same("library", "nom_temperature (C)", lib.nom_temperature, float(corner["temp_c"]))


def _compare_cell(res: compare.Result, cell: Cell, lc: libread.LibCell, i: int, j: int,
                  m: dict) -> None:
    n = cell.name
    fam = cell.family
    arcs, en, pins, lk = m["arcs"], m["energy"], m["pins"], m["leak"]
    if set(lc.timing) != set(arcs):
        res.miss(n, f"timing arcs {sorted(lc.timing)} in the Liberty, {sorted(arcs)} measured")
    if set(lc.power) != set(arcs):
        res.miss(n, f"internal_power arcs {sorted(lc.power)} in the Liberty, {sorted(arcs)} "
                    f"measured")
    for key, b in sorted(arcs.items()):
        arc = f"{key[1]}->{key[0]}"
        le = lc.timing.get(key)
        res.same(n, f"{arc} timing_sense", None if le is None else le["timing_sense"],
                 b["timing_sense"])
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            o = _TWIN[k]
            res.value(n, f"{arc} {k}[{i}][{j}]", None if le is None else le[k].at(i, j), b[k],
                      "s", "timing",
                      ((f"{o}[{i}][{j}]", b[o], f"{k} and {o} swapped (rise and fall)"),))
        lp = lc.power.get(key)
        eb = en["arcs"][key]
        for k in ("rise_power", "fall_power"):
            o = _TWIN[k]
            res.value(n, f"{arc} internal_power {k}[{i}][{j}]",
                      None if lp is None else lp[k].at(i, j), eb[k], "J", "energy",
                      ((f"{o}[{i}][{j}]", eb[o], f"{k} and {o} swapped (rise and fall)"),))
        res.separation(n, f"{arc} cell_rise / cell_fall", b["cell_rise"], b["cell_fall"],
                       "timing", True)
        res.separation(n, f"{arc} rise_transition / fall_transition", b["rise_transition"],
                       b["fall_transition"], "timing", True)
        res.separation(n, f"{arc} rise_power / fall_power", eb["rise_power"],
                       eb["fall_power"], "energy", False)
    if set(lc.pins) != set(pins):
        res.miss(n, f"input pins {sorted(lc.pins)} in the Liberty, {sorted(pins)} measured")
    for p, b in sorted(pins.items()):
        lpn = lc.pins.get(p)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            tw = (((f"pin {p} {_TWIN[k]}", b[_TWIN[k]],
                    f"{k} and {_TWIN[k]} swapped (rise and fall)"),) if k in _TWIN else ())
            res.value(n, f"pin {p} {k}", None if lpn is None else lpn[k], b[k], "F",
                      "capacitance", tw)
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            for slot, name in ((0, "min"), (1, "max")):
                other = ((f"{k} max", b[k][1], "the greatest value written where the least "
                          "belongs (max for min)") if slot == 0 else
                         (f"{k} min", b[k][0], "the least value written where the greatest "
                          "belongs (min for max)"))
                res.value(n, f"pin {p} {k} {name}", None if lpn is None else lpn[k][slot],
                          b[k][slot], "F", "capacitance", (other,))
            lo_, hi_ = b[k]
            res.separation(n, f"pin {p} {k} min / max", lo_, hi_, "capacitance", False)
        res.separation(n, f"pin {p} rise / fall_capacitance", b["rise_capacitance"],
                       b["fall_capacitance"], "capacitance", False)
        # the pin's limit: the greatest input transition of the tables of the arcs it
        # starts, as this bench reads them (bench/libread.py)
        _limit_row(res, n, f"pin {p} max_transition",
                   None if lpn is None else lpn["max_transition"],
                   [t.index_1 for (_, r), e in lc.timing.items() if r == p for t in e.values()
                    if isinstance(t, libread.Table)], "index_1", "s")
        for k in ("rise_power", "fall_power"):
            lv = None if lpn is None else lpn[k]
            bv = en["pins"][p][k]
            if bv is None and lv is None:
                continue
            if bv is None:
                res.miss(n, f"pin {p} internal_power {k}: in the Liberty, but every such edge "
                            f"moves an output on the bench")
                continue
            res.value(n, f"pin {p} internal_power {k}", lv, bv, "J", "energy")
    sig = list(fam.pins)
    matched: dict[str, str] = {}
    for when, val in lc.leakage:
        try:
            hits = [s for s, (st, _) in lk["states"].items()
                    if compare.when_eval(when, {k: st[k] for k in sig})]
        except ValueError as e:
            res.miss(n, f"leakage_power when {when!r}: {e}")
            continue
        if len(hits) != 1:
            res.miss(n, f"leakage_power when {when!r} selects {len(hits)} of the static states "
                        f"{sorted(lk['states'])}")
            continue
        if hits[0] in matched:
            res.miss(n, f"leakage_power for state {hits[0]} twice ({matched[hits[0]]!r}, "
                        f"{when!r})")
            continue
        matched[hits[0]] = when
        res.value(n, f"leakage_power when {when}", val, lk["states"][hits[0]][1], "W", "leakage")
    for s in lk["states"]:
        if s not in matched:
            res.miss(n, f"no leakage_power for static state {s}")
    res.value(n, "cell_leakage_power", lc.cell_leakage_power, lk["mean_w"], "W", "leakage")
    # each output's limit: the greatest load of its arcs' tables, as this bench reads them
    for o in sorted({o for (o, _) in arcs}):
        lo_ = lc.outputs.get(o)
        _limit_row(res, n, f"pin {o} max_capacitance",
                   None if lo_ is None else lo_["max_capacitance"],
                   [t.index_2 for (oo, _), e in lc.timing.items() if oo == o for t in e.values()
                    if isinstance(t, libread.Table)], "index_2", "F")


def _limit_row(res: compare.Result, cell: str, what: str, lib, indices: list, index: str,
               unit: str) -> None:
    """A pin's limit against the greatest value of `index` over its arcs'
    tables as this bench reads them; the least one is its likeliest stand-in."""
    vals = [v for ix in indices for v in ix]
    res.value(cell, what, lib, measure.greatest(vals) if vals else None, unit, "limit",
              ((f"least {index}", measure.least(vals) if vals else None,
                f"the least {index} written where the greatest belongs (min for max)"),))


def _limits_hold(res: compare.Result, lib: libread.Library, cells: dict, measured: dict) -> None:
    """The library's own simulated edges and loads within its limits: every
    output transition this bench simulated (any cell, any arc, at its card's
    point) no greater than any input pin's max_transition, and the
    datasheet's FO4 load (four inv_1 inputs, pin A's capacitance as this
    bench measured it) no greater than any output's max_capacitance. A least
    index written for a greatest one fails here as well as in its row."""
    slow = [(b[k], f"{c} {o_r[1]}->{o_r[0]} {k}") for c, m in measured.items()
            for o_r, b in m["arcs"].items() for k in ("rise_transition", "fall_transition")]
    fo4 = (4 * measured[INV]["pins"]["A"]["capacitance"]) if INV in measured else None
    if not slow:
        res.miss("limits", "no output transition simulated at this corner: the limits "
                           "cannot be held against the library's own edges")
    if fo4 is None:
        res.miss("limits", f"{INV} not measured at this corner: the FO4 load cannot be held "
                           f"against max_capacitance")
    if slow:
        t = measure.greatest([x for x, _ in slow])
        what = next(w for x, w in slow if x == t)
    for c in sorted(cells):
        lc = lib.cells.get(cells[c].full_name)
        if lc is None or cells[c].family.area_only:
            continue
        for p, d in sorted(lc.pins.items()):
            if slow:
                ok = d["max_transition"] >= t
                res.rows.append(compare.Row(
                    c, f"pin {p} max_transition >= slowest simulated edge", d["max_transition"],
                    t, "s", None, ok, f"{compare.fmt(d['max_transition'], 's')} >= "
                                      f"{compare.fmt(t, 's')}"))
                if not ok:
                    res.miss(c, f"pin {p} max_transition {compare.fmt(d['max_transition'], 's')}"
                                f" is below the {compare.fmt(t, 's')} output transition the "
                                f"bench simulated ({what}): an edge of the library's own cells "
                                f"breaks the limit")
        for o, d in sorted(lc.outputs.items()):
            if fo4 is not None:
                ok = d["max_capacitance"] >= fo4
                res.rows.append(compare.Row(
                    c, f"pin {o} max_capacitance >= FO4 load", d["max_capacitance"], fo4, "F",
                    None, ok, f"{compare.fmt(d['max_capacitance'], 'F')} >= "
                              f"{compare.fmt(fo4, 'F')}"))
                if not ok:
                    res.miss(c, f"pin {o} max_capacitance {compare.fmt(d['max_capacitance'], 'F')}"
                                f" is below the datasheet's FO4 load, "
                                f"{compare.fmt(fo4, 'F')} (four {INV} inputs as the bench "
                                f"measured them)")


def _compare_datasheet(res: compare.Result, cell: str, fig: dict | None, m: dict,
                       area: float | None, src: str) -> None:
    if fig is None:
        return
    res.value(cell, f"datasheet area ({src})", fig["area_um2"], area, "um2", "area")
    res.value(cell, f"datasheet delay ({src})", fig["delay_s"], m["datasheet"]["delay_s"], "s",
              "timing")
    res.value(cell, f"datasheet energy ({src})", fig["energy_j"], m["datasheet"]["energy_j"],
              "J", "ds_energy")
    res.value(cell, f"datasheet leakage ({src})", fig["leakage_w"], m["leak"]["mean_w"], "W",
              "leakage")


def _datasheet_path(datasheet) -> Path:
    return Path(datasheet) if datasheet is not None else config.DOCS_DIR / "datasheet.md"


def _datasheet_figures(res: compare.Result, datasheet, corner: str,
                       cells: list[str]) -> tuple[dict, str, dict | None]:
    """{cell: its row's figures at `corner`, or None}, the source's name, and
    every row read (None when the datasheet was not read).
    datasheet: a markdown path, or None for docs/datasheet.md."""
    out: dict = {}
    if datasheet is None:
        datasheet = config.DOCS_DIR / "datasheet.md"
    try:
        rows = dsread.parse_markdown(datasheet)
    except BenchError as e:
        res.miss("datasheet", str(e))
        return {c: None for c in cells}, str(datasheet), None
    for c in cells:
        hits = [rows[k] for k in ((c, corner), (config.full_name(c), corner)) if k in rows]
        if len(hits) != 1:
            res.miss(c, f"datasheet {datasheet}: {len(hits)} rows for {c} at {corner}")
            out[c] = None
        else:
            out[c] = hits[0]
    return out, Path(datasheet).name, rows


def _card_cells() -> list[str]:
    """Every folder of cells/ with a card."""
    if not config.CELLS_DIR.is_dir():
        raise BenchError(f"no cells folder {config.CELLS_DIR}")
    return sorted(p.name for p in config.CELLS_DIR.iterdir()
                  if p.is_dir() and (p / "cell.yaml").is_file())


def evaluate(liberty: Path, datasheet=None, corner_name: str = "tt_025C_0v50",
             run_root: Path | None = None, jobs: int = 2, runner=run_deck
             ) -> tuple[compare.Result, str]:
    """The whole gate at one corner; returns the result and the report's text."""
    res = compare.Result()
    spec = config.spec()
    corner = config.corner(corner_name)
    if "liberty" not in corner.get("use", []):
        raise BenchError(f"corner {corner_name} is not a Liberty corner of the spec")
    vdd = float(corner["vdd_v"])
    L = spec["liberty"]
    thresholds = (float(L["delay_threshold_frac"]), float(L["slew_threshold_frac"][0]),
                  float(L["slew_threshold_frac"][1]))
    run_root = Path(run_root or config.build_dir() / "bench" / "runs" / corner_name)
    where = f"corner {corner_name}, {liberty}"
    header = [f"quorumcells independent bench (bench/): {liberty}",
              f"corner {corner_name}: section {corner['section']}, {corner['temp_c']} C, "
              f"{vdd} V; thresholds delay {thresholds[0]}, slew {thresholds[1]}-{thresholds[2]}",
              "tolerances: " + compare.describe()]
    try:
        sets = corners.settings(corner_name)
    except BenchError as e:
        res.miss("corner", str(e))
        return res, compare.report(res, header, where)
    header.append(f"rest window {sets['rest_s']:g} s, abstol {sets['abstol']:g}, chgtol "
                  f"{sets['chgtol']:g}, reltol {sets['reltol']:g} (bench/corners.py)")
    try:
        lib = libread.read(Path(liberty))
    except BenchError as e:
        res.miss("Liberty", str(e))
        return res, compare.report(res, header, where)
    _library_checks(res, lib, corner, spec)

    # the cells: the Liberty's, each with its card; every card with points in
    # the Liberty
    prefix = config.prefix()
    cells: dict[str, Cell] = {}
    for full in lib.cells:
        short = full[len(prefix):] if full.startswith(prefix) else None
        if short is None:
            res.miss(full, f"not named {prefix}<cell>")
            continue
        try:
            cells[short] = read_card(short)
        except BenchError as e:
            res.miss(short, str(e))
    try:
        for c in _card_cells():
            if c in cells:
                continue
            try:
                card = read_card(c)
            except BenchError as e:
                res.miss(c, str(e))
                continue
            if card.points is not None:
                res.miss(c, f"its card gives table points, but it is not in the Liberty "
                            f"{liberty}")
    except BenchError as e:
        res.miss("cells", str(e))

    # the edge shape of the corner
    models = str(config.models_lib())
    inv_fam = family("inv")
    inv_full = config.full_name(INV)
    inv_net = netlist_path(INV)
    shp = None
    try:
        checked_netlist(INV, inv_fam)
        ctx = shape.context(corner, models, str(inv_net), inv_fam, inv_full, vdd)
        text = deck.render("inv", "shape", ctx)
        spice.check_deck(text, "shape deck", None, inv_full, inv_fam.ports, corner, None)
        shp = shape.derive(corner_name, text, run_root / "shape", vdd, runner)
    except tools.ToolMissing as e:
        res.miss("edge shape", str(e))
    except BenchError as e:
        res.miss("edge shape", str(e))
    if shp is not None:
        header.append(f"edge shape at {corner_name} (inv_1 chain, stage 3): 10-90 % rise "
                      f"{shp.t1090_rise:.4g} s, fall {shp.t1090_fall:.4g} s; time unit tc "
                      f"{shp.time_unit:.4g} s")
        header.append("  rise tau: " + " ".join(f"{x:.4f}" for x in shp.rise))
        header.append("  fall tau: " + " ".join(f"{x:.4f}" for x in shp.fall))
        shape.compare(res, shp, Path(liberty))

    # the source edges the datasheet states before its drivers at this corner: the
    # bench's datasheet instances are fed them (the corner's edge shape at the
    # stated 10-90 % times); not stated, the datasheet's delay and energy are not
    # compared (a miss) and the instances are fed the shape at the corner's time
    # unit so that the deck still runs for the Liberty's entries
    ds_src, ds_sources = None, None
    try:
        ds_sources = dsread.parse_sources(_datasheet_path(datasheet))
        ds_src = ds_sources.get(("cells", corner_name))
        if ds_src is None:
            res.miss("datasheet", f"{_datasheet_path(datasheet)}: no 'Source edges before the "
                                  f"drivers at {corner_name}' statement: its delay and energy "
                                  f"at this corner cannot be re-measured")
    except BenchError as e:
        res.miss("datasheet", str(e))
    if shp is not None:
        src_s = ds_src or (shp.time_unit, shp.time_unit)
        header.append(f"datasheet drivers fed {shape.source_words(src_s, ds_src is not None)}")

    # plan: one deck per measured cell
    tasks, plans = {}, {}
    for c, cell in sorted(cells.items()):
        if cell.family.area_only:
            continue
        lc = lib.cells[cell.full_name]
        try:
            slew, load, ij = _point(cell, lc, corner_name)
            nets = [checked_netlist(c, cell.family)] + ([] if c == INV else
                                                        [checked_netlist(INV, inv_fam)])
            if shp is None:
                raise BenchError("not measured: no input edge shape at this corner")
            span = max(shp.span(True), shp.span(False))
            w = corners.windows(shp.time_unit, slew, load, span, sets["rest_s"])
            ms, ml = _middle(lc)
            wm = corners.windows(shp.time_unit, ms, ml, span, sets["rest_s"])
            w["tr"] = max(w["tr"], wm["tr"])
            w["tmax"] = max(w["tmax"], wm["tmax"])
            w["mid"] = (ms, ml, wm["tw"])
            t0 = w["t0"]
            ctx = deck.cell_context(
                c, cell.full_name, cell.family, inv_fam, inv_full, corner, models,
                [str(n) for n in nets], vdd, slew, load, thresholds, t0, w["tw"], w["tr"],
                lambda rise, s, t=t0: shp.pwl(rise, s, t),
                lambda rise, t=t0: shp.source_pwl(rise, src_s, t),
                shape.source_words(src_s, ds_src is not None), w["tstep"], w["tmax"], sets, w["mid"])
            text = deck.render(cell.family.name, "cell", ctx)
            spice.check_deck(text, f"deck of {c}", cell.family.ports, inv_full,
                             inv_fam.ports, corner, thresholds)
            ltext = deck.render(cell.family.name, "leak", deck.leak_context(
                c, cell.full_name, cell.family, corner, models, str(nets[0]), vdd))
            spice.check_deck(ltext, f"leak deck of {c}", cell.family.ports, None, (),
                             corner, None)
        except BenchError as e:
            res.miss(c, str(e))
            continue
        plans[c] = (lc, ij, slew, load, w)
        tasks[(c, "cell")] = (text, measure.names(cell.family))
        tasks[(c, "leak")] = (ltext, measure.leak_names(cell.family))
        header.append(f"{c}: point index_1[{ij[0]}] = {slew:.6g} s, index_2[{ij[1]}] = "
                      f"{load:.6g} F (pins' scalars at the middle point {w['mid'][0]:.6g} s, "
                      f"{w['mid'][1]:.6g} F); windows tw {w['tw']:.4g} s, tr {w['tr']:.4g} s; "
                      f"netlist {nets[0]}")

    def one(key, text, names):
        d = run_root / key[0] / key[1]
        where = f"{key[0]} {key[1]} deck"
        return spice.parse_results(runner(text, d, where), names,
                                   f"{where} (log {d / 'ngspice.log'})")

    results, errors = {}, {}
    if tasks:
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            futs = {ex.submit(one, key, text, names): key
                    for key, (text, names) in tasks.items()}
            for f in cf.as_completed(futs):
                key = futs[f]
                try:
                    results[key] = f.result()
                except tools.ToolMissing as e:
                    errors.setdefault(key[0], []).append(f"{key[1]} deck: {e}")
                except BenchError as e:
                    errors.setdefault(key[0], []).append(str(e))
                except Exception as e:            # a crash is a miss, never a pass
                    errors.setdefault(key[0], []).append(
                        f"{key[1]} deck crashed: {type(e).__name__}: {e}")

    figs, src, ds_rows = _datasheet_figures(res, datasheet, corner_name, sorted(plans))
    measured: dict[str, dict] = {}
    layer = tuple(spec["template"]["boundary_layer"]["gds"])
    for c in sorted(cells):
        cell = cells[c]
        lc = lib.cells[cell.full_name]
        if cell.family.area_only or c in plans:
            try:
                area = measure.gds_area_um2(gds_path(c), cell.full_name, layer)
            except BenchError as e:
                res.miss(c, str(e))
                area = None
            res.value(c, "area (Liberty)", lc.area, area, "um2", "area")
        if c not in plans:
            continue
        if c in errors:
            for e in sorted(errors[c]):
                res.miss(c, e)
            continue
        _, ij, slew, load, w = plans[c]
        try:
            m = measure.cell(cell.family, results[(c, "cell")], vdd, slew, load, w["tw"],
                             w["tr"], f"{c} cell deck", w["mid"])
            m["leak"] = measure.leakage(cell.family, results[(c, "leak")], vdd,
                                        f"{c} leak deck")
        except BenchError as e:
            res.miss(c, str(e))
            continue
        _compare_cell(res, cell, lc, ij[0], ij[1], m)
        measured[c] = m
        res.figures[c] = {"area_um2": area, "delay_s": m["datasheet"]["delay_s"],
                          "energy_j": m["datasheet"]["energy_j"], "leakage_w": m["leak"]["mean_w"]}
        if ds_src is not None:
            _compare_datasheet(res, c, figs.get(c), m, area, src)
    _limits_hold(res, lib, cells, measured)
    res.notes.append("Vmin is not judged here (the Vmin gate and `python -m bench.vmin` do)")
    # the kit's rows of the datasheet at this corner (bench/kitrows.py)
    kitrows.check(res, header, ds_rows, src, corner_name, shp, sets, thresholds, run_root,
                  runner, jobs, None if ds_sources is None else ds_sources.get(("kit", corner_name)))
    return res, compare.report(res, header, where)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("liberty", type=Path)
    ap.add_argument("--corner", required=True, help="a Liberty corner of the spec")
    ap.add_argument("--datasheet", type=Path, help="the datasheet (default docs/datasheet.md)")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once (each one "
                                                        "thread); default 2")
    ap.add_argument("--run-dir", type=Path, help="folder of the ngspice runs (default "
                                                  "build/bench/runs/<corner>)")
    a = ap.parse_args(argv)
    out = a.report or config.build_dir() / "bench" / f"report.{a.corner}.txt"
    try:
        res, text = evaluate(a.liberty, a.datasheet, a.corner, run_root=a.run_dir, jobs=a.jobs)
    except (config.ConfigError, BenchError) as e:
        text = f"quorumcells independent bench: FAIL: {e}\n"
        res = None
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"(report: {out})")
    return 0 if res is not None and res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
