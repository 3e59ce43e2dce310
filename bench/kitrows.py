"""The kit's rows of the datasheet, re-measured by the independent bench at
the Liberty corner the gate runs at (bench/run.py calls check() last).

A kit row is a row of the datasheet's figure tables whose cell column reads
"<kit cell>, <environment>" (docs/datasheet.md, "The kit's cells, for
comparison"): a kit cell of compare/kit_cells.yaml (bench/kitcells.py) "at
equal load" (the library's extracted inv_1 drives each input, four of its A
inputs load each output) or "in the kit's own environment" (the kit's own
inverter, its `own_inv`, extracted from the kit's layout, does both). Where
the datasheet has kit rows at the corner, every kit cell of the list must
have its row in each environment; each row's four figures are re-measured
here and compared within the tolerances of bench/compare.py:
- area: SIZE w BY h of the kit cell's MACRO in the kit's LEF
  (libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef), read by the few lines
  of lef_area() below (kind "area");
- delay and energy per transition: a `datasheet` deck
  (bench/decks/datasheet.sp.j2: the datasheet instances and rest twins of
  the library cells' `cell` deck, the same template parts) on the kit
  cell's extraction (build/kit/<kit cell>/<kit cell>.pex.spice) through its
  wrapper with the family's port order (bench/kitcells.py; written into the
  deck), the environment's inverter as drivers and FO4 load, the moving
  driver fed the source edges the datasheet states for the kit's rows (the
  corner's edge shape at the stated 10-90 % times); the means over the
  arcs' edges (measure.datasheet; kinds "timing" and "ds_energy");
- leakage: the `leak` deck on the kit cell alone (one operating point per
  static state at gmin 1e-18 S), the mean over the states; the same figure
  for both environments (kind "leakage").
The time unit, windows and numerics are the corner's (bench/corners.py:
windows() at the stated source edge and the FO4 load, settings()); the
edge shape is the one the gate derived at the corner. At a corner where the
datasheet has no kit row, nothing runs; a kit row without the datasheet's
statement of its drivers' source edges is a miss.

A kit row missing, a label that names no kit cell or environment of the
list, a kit list missing or garbled, a netlist missing, a deck that did not
run or a figure outside its tolerance is a miss naming the row (or the
file). Nothing of the characteriser is used (quorumcells.char, families,
stategraph, cards).
"""
from __future__ import annotations

import concurrent.futures as cf
import re
from pathlib import Path

from quorumcells import config, tools

from . import compare, corners, deck, kitcells, measure, shape, spice
from .families import family
from .spice import BenchError

LABEL = re.compile(r"(\S+), (.+)")


def lef_path() -> Path:
    return config.kit_sc_hd("lef", "sky130_fd_sc_hd.lef")


def lef_area(kit_cell: str, lef: Path | None = None) -> float:
    """SIZE w BY h (um) of the kit cell's MACRO in the kit's LEF, in um^2."""
    p = Path(lef or lef_path())
    if not p.is_file():
        raise BenchError(f"the kit's LEF missing: {p}")
    m = re.search(rf"^MACRO {re.escape(kit_cell)}\s*$(.*?)^END {re.escape(kit_cell)}\s*$",
                  p.read_text(), re.S | re.M)
    if not m:
        raise BenchError(f"{p}: no MACRO {kit_cell} ... END {kit_cell}")
    s = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), re.M)
    if len(s) != 1:
        raise BenchError(f"{p}: MACRO {kit_cell}: {len(s)} SIZE lines, expected one")
    try:
        w, h = float(s[0][0]), float(s[0][1])
    except ValueError:
        raise BenchError(f"{p}: MACRO {kit_cell}: SIZE {s[0][0]} BY {s[0][1]}: not "
                         f"numbers") from None
    if not (w > 0 and h > 0):
        raise BenchError(f"{p}: MACRO {kit_cell}: SIZE {w} BY {h}")
    return w * h


def kit_rows(rows: dict, corner: str) -> dict[str, dict]:
    """{label: figures} of the datasheet's kit rows at `corner` (rows:
    dsread.parse_markdown's)."""
    return {label: fig for (label, k), fig in rows.items()
            if k == corner and LABEL.fullmatch(label)}


def _folder(label: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", label)


def check(res: compare.Result, header: list[str], rows: dict | None, src: str,
          corner_name: str, shp, sets: dict, thresholds: tuple, run_root: Path, runner,
          jobs: int = 2, source: tuple[float, float] | None = None) -> int:
    """Re-measure and compare the kit rows of the datasheet at the corner;
    misses and rows go to `res`, what was run to `header`. rows: the
    datasheet's rows (None: it was not read, its miss already given); src:
    its name in the entries; shp: the corner's edge shape (None: not
    derived, its miss already given); source: the (rising, falling) 10-90 %
    times of the source edges the datasheet states before the kit rows'
    drivers (None: not stated, a miss per row). Returns the number of kit
    rows compared."""
    if rows is None:
        return 0
    claimed = kit_rows(rows, corner_name)
    if not claimed:
        res.notes.append(f"the datasheet has no kit rows at {corner_name}: none re-measured")
        return 0
    try:
        kits = kitcells.read_list()
    except BenchError as e:
        res.miss("kit rows", str(e))
        return 0
    todo: dict[str, tuple[str, str, dict]] = {}
    for label, fig in sorted(claimed.items()):
        m = LABEL.fullmatch(label)
        if m.group(1) not in kits or m.group(2) not in kitcells.ENVIRONMENTS:
            res.miss(label, f"datasheet {src}: a kit row not '<kit cell of "
                            f"{kitcells.list_path()}>, <{' | '.join(kitcells.ENVIRONMENTS)}>'")
            continue
        todo[label] = (m.group(1), m.group(2), fig)
    for k in kits:
        for env in kitcells.ENVIRONMENTS:
            if f"{k}, {env}" not in todo:
                res.miss(f"{k}, {env}", f"datasheet {src}: no row for kit cell {k} ({env}) at "
                                        f"{corner_name}")
    if not todo:
        return 0
    if source is None:
        for label in todo:
            res.miss(label, f"datasheet {src}: no 'Source edges before the drivers of the kit's "
                            f"rows at {corner_name}' statement: its delay and energy cannot be "
                            f"re-measured")
        return 0
    if shp is None:
        for label in todo:
            res.miss(label, "not measured: no input edge shape at this corner")
        return 0

    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    models = str(config.models_lib())
    inv_fam = family("inv")
    tc = shp.time_unit
    span = max(shp.span(True), shp.span(False))
    # the windows of a cell at the datasheet's drive: the stated source edges
    # (the slower of the two), an FO4 load
    w = corners.windows(tc, max(source), corners.C_FO4_F, span, sets["rest_s"])
    t0, tr = w["t0"], w["tr"]

    def source_pwl(rise, t=t0):
        return shp.source_pwl(rise, source, t)
    words = shape.source_words(source)

    header.append(f"kit rows at {corner_name} (bench/kitrows.py): {len(todo)} of the datasheet; "
                  f"datasheet deck per row (drivers fed {words}; rest window tr {tr:.4g} s, "
                  f"t0 {t0:.4g} s), leak deck per kit cell; area from {lef_path()}")
    root = run_root / "kit"
    tasks: dict[tuple[str, str], tuple[str, list[str], str]] = {}
    plans: dict[str, str] = {}             # label -> kit cell
    area: dict[str, float | None] = {}
    for label, (k, env, _) in sorted(todo.items()):
        kc = kits[k]
        if k not in area:
            try:
                area[k] = lef_area(k)
            except BenchError as e:
                res.miss(label, str(e))
                area[k] = None
        try:
            d = root / _folder(label) / "datasheet"
            nets, wraps, inv_full = kitcells.environment(kits, k, env)
            driver = kitcells.INV if env == kitcells.EQUAL_LOAD else kc.own_inv
            whose = "the library's" if env == kitcells.EQUAL_LOAD else "the kit's"
            ctx = deck.datasheet_context(label, kc.wrapper, kc.family, inv_fam, inv_full,
                                         driver, corner, models, [str(n) for n in nets], wraps,
                                         vdd, thresholds, t0, tr, source_pwl, words, w["tstep"],
                                         w["tmax"], sets, corners.C_FO4_F)
            text = deck.render(kc.family.name, "datasheet", ctx)
            where = f"datasheet deck of {label}"
            spice.check_deck(text, where, kc.family.ports, inv_full, inv_fam.ports, corner,
                             thresholds)
            if (k, "leak") not in tasks:
                ld = root / _folder(k) / "leak"
                net = kitcells.netlist_path(k)
                ltext = deck.render(kc.family.name, "leak", deck.leak_context(
                    k, kc.wrapper, kc.family, corner, models, str(net), vdd,
                    (kitcells.wrapper_text(kc, net),)))
                spice.check_deck(ltext, f"leak deck of {k}", kc.family.ports, None, (), corner,
                                 None)
                tasks[(k, "leak")] = (ltext, measure.leak_names(kc.family), str(ld))
        except BenchError as e:
            res.miss(label, str(e))
            continue
        tasks[(label, "datasheet")] = (text, measure.datasheet_names(kc.family), str(d))
        plans[label] = k
        header.append(f"  {label}: drivers and FO4 load {whose} {driver} ({inv_full}); "
                      f"includes " + " ".join(str(n) for n in nets))

    def one(key, text, names, folder):
        where = f"{key[0]} {key[1]} deck"
        return spice.parse_results(runner(text, Path(folder), where), names,
                                   f"{where} (log {Path(folder) / 'ngspice.log'})")

    results, errors = {}, {}
    if tasks:
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            futs = {ex.submit(one, key, *t): key for key, t in tasks.items()}
            for f in cf.as_completed(futs):
                key = futs[f]
                try:
                    results[key] = f.result()
                except tools.ToolMissing as e:
                    errors[key] = f"{key[1]} deck: {e}"
                except BenchError as e:
                    errors[key] = str(e)
                except Exception as e:            # a crash is a miss, never a pass
                    errors[key] = f"{key[1]} deck crashed: {type(e).__name__}: {e}"

    leak: dict[str, float | None] = {}
    for k in sorted({plans[x] for x in plans}):
        if (k, "leak") in errors:
            leak[k] = None
            continue
        try:
            leak[k] = measure.leakage(kits[k].family, results[(k, "leak")], vdd,
                                      f"{k} leak deck")["mean_w"]
        except BenchError as e:
            errors[(k, "leak")] = str(e)
            leak[k] = None
    figures = {}
    for label, k in sorted(plans.items()):
        fig = todo[label][2]
        bad = [errors[x] for x in ((label, "datasheet"), (k, "leak")) if x in errors]
        for e in bad:
            res.miss(label, e)
        ds = None
        if (label, "datasheet") not in errors:
            where = f"{label} datasheet deck"
            try:
                r = results[(label, "datasheet")]
                measure.check_params(r, where, vdd=vdd, tr=tr)
                ds = measure.datasheet(kits[k].family, r, vdd, where)
            except BenchError as e:
                res.miss(label, str(e))
        if bad or ds is None:
            continue
        res.value(label, f"datasheet area ({src})", fig["area_um2"], area[k], "um2", "area")
        res.value(label, f"datasheet delay ({src})", fig["delay_s"], ds["delay_s"], "s",
                  "timing")
        res.value(label, f"datasheet energy ({src})", fig["energy_j"], ds["energy_j"], "J",
                  "ds_energy")
        res.value(label, f"datasheet leakage ({src})", fig["leakage_w"], leak[k], "W",
                  "leakage")
        figures[label] = (area[k], ds["delay_s"], ds["energy_j"], leak[k])
    if figures:
        header.append("the bench's figures of the kit's rows (area um^2, delay ns, energy fJ, "
                      "leakage pW; 4 significant digits):")
        for label, (a, d, e, lk) in sorted(figures.items()):
            header.append(f"  {label}: " + ", ".join(
                "-" if x is None else f"{x / s:.4g}"
                for x, s in ((a, 1.0), (d, 1e-9), (e, 1e-15), (lk, 1e-12))))
    res.notes.append(f"the kit's rows of the datasheet at {corner_name} ({len(todo)}) are "
                     f"re-measured by this bench: area, delay, energy, leakage "
                     f"(bench/kitrows.py); their Vmin by `python -m bench.vmin`")
    return len(figures)
