"""The independent bench's comparison gate.

    python -m bench <liberty> [--datasheet docs/datasheet.md] [--corner tt_025C_0v50]
    python bench/run.py <liberty> [...]                 (the same, from the repo root)

Re-measures, with the plain SPICE decks of bench/decks/ on each cell's
extracted netlist (build/cells/<cell>/pex/qc12t__<cell>.pex.spice), one
entry of each Liberty type per cell at one index point of its tables
(cell_rise, cell_fall, rise_transition, fall_transition, timing_sense,
internal_power rise/fall, pin capacitance rise/fall and its ranges, the pin's
internal_power, leakage_power per state, cell_leakage_power, area) and each
datasheet figure (area, delay, energy, leakage; Vmin is checked by the Vmin
gate), and compares them within the tolerances of bench/compare.py.
Without --datasheet, docs/datasheet.md is read if it exists, else the
"datasheet" part of build/cells/<cell>/char/<corner>.json.

Writes build/bench/report.txt (or --report) and prints it; each deck runs in
its own folder build/bench/runs/<cell>/<kind>/ (deck.sp, .spiceinit,
ngspice.log). Exit status 0 only when every entry was measured, read and
within its tolerance; 1 on any miss, on anything not measured or not
parsed; 2 on a usage error.
Nothing of quorumcells.char is used: this is a second, separate measurement.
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

from . import compare, dsread, libread, measure, spice  # noqa: E402
from .cells import AREA_ONLY, CELLS, Cell  # noqa: E402
from .spice import BenchError  # noqa: E402

KINDS = ("timing", "cap", "energy", "leak", "datasheet")
# the ideal edge before the inv_1 driver of the datasheet deck: 10-90 % time
# 0.8 ns (a 1 ns ramp), short against the driver's own delay of some 20 ns;
# the datasheet figures moved by 0.03 % when it was made 4 ns
DS_SLEW_S = 0.8e-9


def netlist_path(cell: str) -> Path:
    return config.build_dir() / "cells" / cell / "pex" / f"{config.full_name(cell)}.pex.spice"


def gds_path(cell: str) -> Path:
    return config.build_dir() / "cells" / cell / f"{config.full_name(cell)}.gds"


def char_json_path(cell: str, corner: str) -> Path:
    return config.build_dir() / "cells" / cell / "char" / f"{corner}.json"


def file_key(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()[:16] if p.is_file() else "missing"


def run_kind(cell: Cell, kind: str, p: dict, run_dir: Path) -> dict:
    """One deck, one ngspice session. p: netlist, others, vdd, slew, load."""
    if kind == "timing":
        return measure.timing(cell, p["netlist"], p["vdd"], p["slew"], p["load"], run_dir)
    if kind == "cap":
        return measure.capacitance(cell, p["netlist"], p["vdd"], p["slew"], p["load"], run_dir)
    if kind == "energy":
        return measure.energy(cell, p["netlist"], p["vdd"], p["slew"], p["load"], run_dir)
    if kind == "leak":
        return measure.leakage(cell, p["netlist"], p["vdd"], run_dir)
    if kind == "datasheet":
        return measure.datasheet(cell, p["netlist"], p["others"], p["vdd"], DS_SLEW_S, run_dir)
    raise ValueError(kind)


def _point(cell: Cell, lc: libread.LibCell) -> tuple[float, float, list, list]:
    """The cell's (slew, load) at its index position; every table of the cell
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
    i, j = cell.point
    if i >= len(i1) or j >= len(i2):
        raise BenchError(f"point index_1[{i}], index_2[{j}] outside tables of "
                         f"{len(i1)} x {len(i2)}")
    return i1[i], i2[j], i1, i2


def _check_ports(cell: Cell, netlists: dict[str, Path]) -> None:
    """Each deck's port order against the .subckt line of its netlist."""
    got = spice.subckt_ports(netlists["NETLIST"], cell.full_name)
    if tuple(got) != cell.ports:
        raise BenchError(f"{netlists['NETLIST']}: .subckt ports {got}, the bench's decks "
                         f"connect {list(cell.ports)}")
    for kind in KINDS:
        text = spice.read_deck(cell.name, kind)
        if tuple(spice.deck_ports(text)) != cell.ports:
            raise BenchError(f"deck {cell.name}.{kind}: '* ports:' {spice.deck_ports(text)}, "
                             f"expected {list(cell.ports)}")
    for ph, other in cell.other_netlists.items():
        o = CELLS[other]
        text = spice.read_deck(cell.name, "datasheet")
        if tuple(spice.deck_ports(text, o.full_name)) != o.ports:
            raise BenchError(f"deck {cell.name}.datasheet: ports of {o.full_name} "
                             f"{spice.deck_ports(text, o.full_name)}, expected {list(o.ports)}")
        got = spice.subckt_ports(netlists[ph], o.full_name)
        if tuple(got) != o.ports:
            raise BenchError(f"{netlists[ph]}: .subckt ports {got}, expected {list(o.ports)}")


def _check_decks(cell: Cell, corner: dict, thresholds: tuple) -> None:
    for kind in KINDS:
        spice.check_corner_lines(spice.read_deck(cell.name, kind), f"deck {cell.name}.{kind}",
                                 corner["section"], corner["temp_c"], thresholds)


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
    t, c, en, lk = m["timing"], m["cap"], m["energy"], m["leak"]
    # arcs: timing and internal power
    if set(lc.timing) != set(t["arcs"]):
        res.miss(n, f"timing arcs {sorted(lc.timing)} in the Liberty, {sorted(t['arcs'])} "
                    f"measured")
    if set(lc.power) != set(t["arcs"]):
        res.miss(n, f"internal_power arcs {sorted(lc.power)} in the Liberty, "
                    f"{sorted(t['arcs'])} measured")
    for key, b in sorted(t["arcs"].items()):
        arc = f"{key[1]}->{key[0]}"
        le = lc.timing.get(key)
        res.same(n, f"{arc} timing_sense", None if le is None else le["timing_sense"],
                 b["timing_sense"])
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            res.value(n, f"{arc} {k}[{i}][{j}]", None if le is None else le[k].at(i, j), b[k],
                      "s", "timing")
        lp = lc.power.get(key)
        eb = en["arcs"][key]
        for k in ("rise_power", "fall_power"):
            res.value(n, f"{arc} internal_power {k}[{i}][{j}]",
                      None if lp is None else lp[k].at(i, j), eb[k], "J", "energy")
        res.separation(n, f"{arc} cell_rise / cell_fall", b["cell_rise"], b["cell_fall"],
                       "timing", True)
        res.separation(n, f"{arc} rise_transition / fall_transition", b["rise_transition"],
                       b["fall_transition"], "timing", True)
        res.separation(n, f"{arc} rise_power / fall_power", eb["rise_power"],
                       eb["fall_power"], "energy", False)
    # input pins
    if set(lc.pins) != set(c["pins"]):
        res.miss(n, f"input pins {sorted(lc.pins)} in the Liberty, {sorted(c['pins'])} measured")
    for p, b in sorted(c["pins"].items()):
        lpn = lc.pins.get(p)
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            res.value(n, f"pin {p} {k}", None if lpn is None else lpn[k], b[k], "F", "capacitance")
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            for slot, name in ((0, "min"), (1, "max")):
                res.value(n, f"pin {p} {k} {name}", None if lpn is None else lpn[k][slot],
                          b[k][slot], "F", "capacitance")
            lo_, hi_ = b[k]
            res.separation(n, f"pin {p} {k} min / max", lo_, hi_, "capacitance", False)
        res.separation(n, f"pin {p} rise / fall_capacitance", b["rise_capacitance"],
                       b["fall_capacitance"], "capacitance", False)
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
    # leakage
    sig = list(cell.inputs) + list(cell.outputs)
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


def _compare_datasheet(res: compare.Result, cell: Cell, fig: dict | None, m: dict,
                       area: float | None, src: str) -> None:
    n = cell.name
    if fig is None:
        return
    res.value(n, f"datasheet area ({src})", fig["area_um2"], area, "um2", "area")
    res.value(n, f"datasheet delay ({src})", fig["delay_s"], m["datasheet"]["delay_s"], "s",
              "timing")
    res.value(n, f"datasheet energy ({src})", fig["energy_j"], m["datasheet"]["energy_j"], "J",
              "ds_energy")
    res.value(n, f"datasheet leakage ({src})", fig["leakage_w"], m["leak"]["mean_w"], "W",
              "leakage")


def _datasheet_figures(res: compare.Result, datasheet, corner: str,
                       cells: list[str]) -> tuple[dict, str]:
    """{cell: figures or None}, and the source's name. datasheet: a markdown
    path, "char" for the characterisation results, or None: docs/datasheet.md
    if it exists, else the characterisation results."""
    out: dict = {}
    if datasheet is None:
        ds = config.DOCS_DIR / "datasheet.md"
        datasheet = ds if ds.is_file() else "char"
    if datasheet != "char":
        try:
            rows = dsread.parse_markdown(datasheet)
        except BenchError as e:
            res.miss("datasheet", str(e))
            return {c: None for c in cells}, str(datasheet)
        for c in cells:
            hits = [rows[k] for k in ((c, corner), (config.full_name(c), corner)) if k in rows]
            if len(hits) != 1:
                res.miss(c, f"datasheet {datasheet}: {len(hits)} rows for {c} at {corner}")
                out[c] = None
            else:
                out[c] = hits[0]
        return out, Path(datasheet).name
    for c in cells:
        try:
            out[c] = dsread.from_char_json(char_json_path(c, corner), corner)
        except BenchError as e:
            res.miss(c, f"datasheet figures: {e}")
            out[c] = None
    return out, "char json"


def evaluate(liberty: Path, datasheet=None, corner_name: str = "tt_025C_0v50",
             run_root: Path | None = None, jobs: int = 2, runner=run_kind
             ) -> tuple[compare.Result, str]:
    """The whole gate; returns the result and the report's text. `runner`
    runs one deck (tests pass one that remembers identical runs)."""
    res = compare.Result()
    spec = config.spec()
    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    L = spec["liberty"]
    thresholds = (float(L["delay_threshold_frac"]), float(L["slew_threshold_frac"][0]),
                  float(L["slew_threshold_frac"][1]))
    run_root = Path(run_root or config.build_dir() / "bench" / "runs")
    header = [f"quorumcells independent bench (bench/): {liberty}",
              f"corner {corner_name}: section {corner['section']}, {corner['temp_c']} C, "
              f"{vdd} V; thresholds delay {thresholds[0]}, slew {thresholds[1]}-{thresholds[2]}",
              "tolerances: " + ", ".join(f"{k} {v * 100:g} %" for k, v in compare.TOL.items())]
    try:
        lib = libread.read(Path(liberty))
    except BenchError as e:
        res.miss("Liberty", str(e))
        return res, compare.report(res, header)
    _library_checks(res, lib, corner, spec)

    prefix = config.prefix()
    bench_cells, area_only = [], []
    for full in lib.cells:
        short = full[len(prefix):] if full.startswith(prefix) else None
        if short in CELLS:
            bench_cells.append(short)
        elif short in AREA_ONLY:
            area_only.append(short)
        else:
            res.miss(full, "no bench decks for this cell: not measured")
    for c in CELLS:
        if c not in bench_cells:
            res.miss(c, f"not in the Liberty {liberty}")

    # plan: one point per cell, netlists, ports
    tasks, plans = [], {}
    for c in bench_cells:
        cell = CELLS[c]
        lc = lib.cells[cell.full_name]
        try:
            slew, load, i1, i2 = _point(cell, lc)
            nets = {"NETLIST": netlist_path(c)}
            nets.update({ph: netlist_path(o) for ph, o in cell.other_netlists.items()})
            _check_ports(cell, nets)
            _check_decks(cell, corner, thresholds)
        except BenchError as e:
            res.miss(c, str(e))
            continue
        p = {"netlist": nets["NETLIST"], "others": {k: v for k, v in nets.items()
                                                    if k != "NETLIST"},
             "vdd": vdd, "slew": slew, "load": load}
        plans[c] = (lc, p)
        header.append(f"{c}: point index_1[{cell.point[0]}] = {slew * 1e9:.6g} ns, "
                      f"index_2[{cell.point[1]}] = {load * 1e15:.6g} fF; netlist {p['netlist']}")
        tasks += [(c, k) for k in KINDS]

    results: dict = {}
    errors: dict = {}
    if tasks:
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            futs = {ex.submit(runner, CELLS[c], k, plans[c][1], run_root / c / k): (c, k)
                    for c, k in tasks}
            for f in cf.as_completed(futs):
                c, k = futs[f]
                try:
                    results[(c, k)] = f.result()
                except tools.ToolMissing as e:
                    errors.setdefault(c, []).append(f"{k} deck: {e}")
                except BenchError as e:
                    errors.setdefault(c, []).append(str(e))
                except Exception as e:            # a crash is a miss, never a pass
                    errors.setdefault(c, []).append(f"{k} deck crashed: {type(e).__name__}: {e}")

    figs, src = _datasheet_figures(res, datasheet, corner_name, list(plans))
    layer = tuple(spec["template"]["boundary_layer"]["gds"])
    for c, (lc, p) in plans.items():
        cell = CELLS[c]
        if c in errors:
            for e in sorted(errors[c]):
                res.miss(c, e)
            continue
        m = {k: results[(c, k)] for k in KINDS}
        try:
            area = measure.gds_area_um2(gds_path(c), cell.full_name, layer)
        except BenchError as e:
            res.miss(c, str(e))
            area = None
        res.value(c, "area (Liberty)", lc.area, area, "um2", "area")
        _compare_cell(res, cell, lc, *cell.point, m)
        _compare_datasheet(res, cell, figs.get(c), m, area, src)
    for c in area_only:
        try:
            area = measure.gds_area_um2(gds_path(c), config.full_name(c), layer)
        except BenchError as e:
            res.miss(c, str(e))
            area = None
        res.value(c, "area (Liberty)", lib.cells[config.full_name(c)].area, area, "um2", "area")
    res.notes.append("Vmin is not judged here (the Vmin gate does); the kit's rows of the "
                     "datasheet are not re-measured by this bench")
    return res, compare.report(res, header)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("liberty", type=Path)
    ap.add_argument("--datasheet", help="docs/datasheet.md (the default when it exists), or "
                                         "'char' for build/cells/<cell>/char/<corner>.json")
    ap.add_argument("--corner", default="tt_025C_0v50")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once (each one "
                                                        "thread); default 2")
    a = ap.parse_args(argv)
    out = a.report or config.build_dir() / "bench" / "report.txt"
    try:
        ds = None if a.datasheet is None else (a.datasheet if a.datasheet == "char"
                                                else Path(a.datasheet))
        res, text = evaluate(a.liberty, ds, a.corner, jobs=a.jobs)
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
