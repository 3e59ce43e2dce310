"""Write docs/datasheet.md from the run folders (quorumcells library
specification, §4): per characterised cell (its card) and Liberty corner of
§6, area, Vmin (§5, at the corners §6 lists for it), delay and energy per
transition averaged over arcs, leakage averaged over static states; and the
same figures of the kit's cells listed in compare/kit_cells.yaml (its inv_1,
and its maj3_1 wired as a C-element) at the Vmin target corner, extracted by
the same extraction and simulated by the same benches, each in two labelled
rows: at equal load (the library's inv_1 drives and loads it) and in the
kit's own environment (the kit's inverter does; quorumcells.char.kit). Each
cell's sites (its LEF width over the site width) and its number of met1 OBS
rectangles, read from the build's LEF (build/lib/qc12t.lef).

Every figure names the run that made it (command, corner, commit). A missing
result is an error: nothing is written as a blank or a zero.
"""
from __future__ import annotations

import json
import sys
import textwrap
from pathlib import Path

import numpy as np
import yaml

from . import cards, config
from .char import judge as J
from .char.kit import ENVIRONMENTS as KIT_ENVS, EQUAL_LOAD as KIT_EQUAL, OWN_ENV as KIT_OWN
from .char.kit import env_dir as kit_env_dir

SIG_DIGITS = 4
HEADER = "| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |"


class DatasheetError(RuntimeError):
    pass


def _load(p: Path) -> dict:
    if not p.is_file():
        raise DatasheetError(f"missing result {p}")
    try:
        return json.loads(p.read_text())
    except ValueError as exc:
        raise DatasheetError(f"unreadable result {p}: {exc}") from exc


def _num(d: dict, key: str, where: Path) -> float:
    v = d.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v:
        raise DatasheetError(f"{where}: no number for {key!r} (got {v!r})")
    return float(v)


def vmin_path(folder: Path, corner: str) -> Path:
    """The Vmin result of a cell at a corner (quorumcells.char.vmin's names)."""
    target = config.spec()["vmin"]["target_corner"]
    return folder / "vmin" / ("vmin.json" if corner == target else f"vmin.{corner}.json")


def _scan_arc(p: dict) -> str | None:
    """A point of the stepped scan: None where every arc passed, else its failing arc."""
    if not isinstance(p["pass"], bool):
        raise ValueError(f"'pass' is {p['pass']!r}, not true or false")
    return None if p["pass"] else str(p["failed_arc"])


def windows(v: dict, where: Path) -> tuple[str, str, str]:
    """The supply windows of a Vmin result (issue 7 item 2): (scanned range,
    windows in which every arc passes, windows in which some arc fails) as
    text. The windows recorded must be those of the recorded scan."""
    st = v.get("stepped") if isinstance(v.get("stepped"), dict) else {}
    pts, wins = st.get("points"), st.get("windows")
    try:
        scan = [(float(p["vdd_v"]), _scan_arc(p)) for p in pts]
        got = [(float(w["lo_v"]), float(w["hi_v"])) for w in wins]
        want = J.windows(scan, float(config.spec()["vmin"]["step_v"]))
    except (TypeError, KeyError, ValueError, J.Undecided) as exc:
        raise DatasheetError(f"{where}: no supply windows and scan in 'stepped' ('windows', "
                             f"'points'): {exc!r}") from exc
    if not scan or got != want:
        raise DatasheetError(f"{where}: 'stepped.windows' {J.window_text(got)} are not the "
                             f"windows of its scan ({J.window_text(want)})")
    fails = J.failing_windows(scan, float(config.spec()["vmin"]["step_v"]))
    vs = [p[0] for p in scan]
    return f"{min(vs):.2f}-{max(vs):.2f}", J.window_text(want), J.window_text(fails)


SITES_HEADER = ("| cell | SITE | width (um) | height (um) | sites | met1 OBS rectangles |",
                "|---|---|---|---|---|---|")


def lef_sites(cells: list[str], lef_path: Path | None = None) -> dict[str, dict]:
    """Per cell, from the build's LEF (build/lib/qc12t.lef): its MACRO's SITE,
    width and height (um), sites (the width over the spec's site width,
    quorumcells library specification, §3) and the number of OBS rectangles
    on met1. A missing or unparsed LEF, a missing MACRO or SIZE, or a width
    that is not a whole number of sites is a DatasheetError naming the file
    and the macro."""
    from .views import lefcheck
    p = Path(lef_path or config.views_dir() / f"{config.spec()['template']['site']['name']}.lef")
    lef, problems = lefcheck.read(p)
    if lef is None:
        raise DatasheetError(f"{p}: " + "; ".join(problems))
    site_nm = round(float(config.spec()["template"]["site"]["width_um"]) * 1000)
    out = {}
    for c in cells:
        name = config.full_name(c)
        m = lef.macros.get(name)
        if m is None:
            raise DatasheetError(f"{p}: no MACRO {name}")
        if m.size is None:
            raise DatasheetError(f"{p}: MACRO {name} has no SIZE")
        w, h = m.size
        if w <= 0 or w % site_nm:
            raise DatasheetError(f"{p}: MACRO {name}: width {w / 1000:.3f} um is not a whole "
                                 f"number of {site_nm / 1000:.2f} um sites")
        out[c] = {"site": m.site, "width_um": w / 1000, "height_um": h / 1000,
                  "sites": w // site_nm,
                  "met1_obs": sum(1 for layer, _ in m.obs if layer == "met1")}
    return out


def sites_table(cells: list[str], lef_path: Path | None = None) -> list[str]:
    """The datasheet's table of sites and met1 OBS rectangles (lef_sites)."""
    p = Path(lef_path or config.views_dir() / f"{config.spec()['template']['site']['name']}.lef")
    site_w = float(config.spec()["template"]["site"]["width_um"])
    rows = [f"| {c} | {s['site']} | {s['width_um']:.3f} | {s['height_um']:.3f} | {s['sites']} | "
            f"{s['met1_obs']} |" for c, s in lef_sites(cells, p).items()]
    return ["", "## Sites and met1 obstructions (LEF)", "",
            *textwrap.wrap(f"From the build's LEF, {_rel(p)}, written by `python -m "
                           f"quorumcells.views all`: each MACRO's SIZE width over the library "
                           f"SITE's width ({site_w:.2f} um), and the number of OBS rectangles "
                           f"on met1.", width=80, break_long_words=False,
                           break_on_hyphens=False), "",
            *SITES_HEADER] + rows


def _rel(p: Path) -> str:
    """build/... for a file of the build folder, else the path as it is."""
    try:
        return "build/" + str(Path(p).relative_to(config.build_dir()))
    except ValueError:
        return str(p)


def row(name: str, folder: Path, corner: str, vmin_cells: set[str], runs: list[str]) -> str:
    ch_p = folder / "char" / f"{corner}.json"
    ch = _load(ch_p)
    ds = ch.get("datasheet")
    if not isinstance(ds, dict):
        raise DatasheetError(f"{ch_p}: no datasheet part")
    if ch.get("corner") != corner:
        raise DatasheetError(f"{ch_p}: corner {ch.get('corner')!r}, not {corner}")
    vmin = "not measured"
    vrun = ""
    if name in vmin_cells and "vmin" in config.corner(corner)["use"]:
        vp = vmin_path(folder, corner)
        v = _load(vp)
        if v.get("corner", corner) != corner or not v.get("agree"):
            raise DatasheetError(f"{vp}: not an agreed Vmin at {corner}")
        vmin = f"{v['stepped']['vmin_v']:.2f}"
        vrun = _run_text(v.get("run", {}), v.get("corner", corner))
    run = _run_text(ch.get("run", {}), corner)
    runs.append(f"- R{len(runs) + 1}: {name} figures: {run}" + (f"; Vmin: {vrun}" if vrun else ""))
    return (f"| {name} | {corner} | {_num(ds, 'area_um2', ch_p):.3f} | {vmin} | "
            f"{sig(_num(ds, 'delay_s', ch_p) * 1e9)} | {sig(_num(ds, 'energy_j', ch_p) * 1e15)} | "
            f"{sig(_num(ds, 'leakage_w', ch_p) * 1e12)} | R{len(runs)} |")


# The source edges before the drivers of the datasheet's bench, stated under each
# table so that its delays can be re-measured (the independent bench reads
# this line and drives its own datasheet bench with it): the shape, its
# 10-90 % times, and where the shape is written down.
SOURCE_LINE = ("Source edges before the drivers{who} at {corner}: the library's input-edge "
               "shape (the edge_rise_tau and edge_fall_tau lines in the header of "
               "{lib}), 10-90 % {rise} rising and {fall} falling, a quarter of the "
               "corner's inv_1 FO4 edge of that direction; each ideal source starts "
               "from rest, and the delay runs from the cell's own input pin. Read from "
               "the characterisation results of the rows above (their runs are listed "
               "under Runs).")


def time_text(t: float) -> str:
    """A time with its unit, 4 significant digits: 35.67 ps, 31.93 ns, 7.884 us."""
    for scale, unit in ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us"), (1e-3, "ms")):
        if abs(t) < 1000 * scale:
            return f"{sig(t / scale)} {unit}"
    return f"{sig(t)} s"


def source_edges(results: list[tuple[str, Path]], corner: str) -> tuple[float, float]:
    """The (rising, falling) 10-90 % times of the sources before the drivers
    that every result of `results` ((name, char JSON) at `corner`) ran with;
    they must all be the same (within 1e-6 of each other)."""
    got: list[tuple[str, Path, tuple[float, float]]] = []
    for name, p in results:
        ds = _load(p).get("datasheet") or {}
        v = ds.get("source_10_90_s")
        if (not isinstance(v, list) or len(v) != 2
                or not all(isinstance(x, (int, float)) and x > 0 for x in v)):
            raise DatasheetError(f"{p}: no source edge in 'datasheet' ('source_10_90_s': a "
                                 f"rising and a falling 10-90 % time, got {v!r})")
        got.append((name, p, (float(v[0]), float(v[1]))))
    if not got:
        raise DatasheetError(f"no result at {corner} to take the source edges from")
    ref = got[0]
    for name, p, v in got[1:]:
        if any(abs(a - b) > 1e-6 * max(a, b) for a, b in zip(v, ref[2])):
            raise DatasheetError(f"source edges at {corner} differ: {ref[1]} {ref[2]}, "
                                 f"{p} {v}: one datasheet line cannot state them")
    return ref[2]


def source_line(corner: str, edges: tuple[float, float], who: str = "") -> list[str]:
    site = config.template()["site"]["name"]
    return textwrap.wrap(SOURCE_LINE.format(who=who, corner=corner, lib=f"{site}__{corner}.lib",
                                            rise=time_text(edges[0]), fall=time_text(edges[1])),
                         width=80, break_long_words=False, break_on_hyphens=False)


def cells_section(spec: dict) -> list[str]:
    """What this build holds, from the cards (cells/<cell>/cell.yaml), and the
    cells and block of the quorumcells library specification, §9 and §10,
    that it does not: the library as `make` builds it, whatever the README
    says of its aims."""
    cs = cards.cards()
    built = {c.cell for c in cs}
    fams: dict[str, list[str]] = {}
    for c in cs:
        fams.setdefault(c.family.name, []).append(c.cell)
    out = ["## Cells of this build", "",
           "From the cells' cards (cells/<cell>/cell.yaml): the cells `make` built, by family.",
           "", "| family | cells |", "|---|---|"]
    out += [f"| {f} | {', '.join(sorted(v))} |" for f, v in sorted(fams.items())]
    missing = []
    for sec, key in (("§9", "first_release"), ("§10", "phase2")):
        names = [c for c in spec[key]["cells"] if c not in built]
        if key == "first_release":
            names.append(f"the block {spec['first_release']['block']['name']}")
        if names:
            missing.append(f"of {sec}, {', '.join(names)}")
    out += [""] + textwrap.wrap(
        ("Not built yet (each a row of the list of unmet figures, `make unmet`): "
         + "; ".join(missing) + "." if missing else
         "Every cell and the block of §9 and §10 are built."),
        width=80, break_long_words=False, break_on_hyphens=False) + [""]
    return out


def sig(x: float) -> str:
    """Four significant digits, never an exponent (the figures span 1e-4 pW
    at ss_n40C_0v50 to 1e4 ns there)."""
    return np.format_float_positional(x, precision=SIG_DIGITS, unique=False, fractional=False,
                                      trim="-")


def _run_text(run: dict, corner: str) -> str:
    cmd = run.get("command") or "?"
    commit = run.get("commit") or "uncommitted"
    return f"`{cmd}` at {corner}, commit {commit}"


def write(out: Path | None = None) -> Path:
    spec = config.spec()
    B = config.build_dir()
    vm = spec["vmin"]
    target = vm["target_corner"]
    cs = cards.cards()
    cells = [c.cell for c in cs if c.characterise]
    vmin_cells = {c.cell for c in cs if c.vmin}
    runs: list[str] = []
    lines = ["# qc12t datasheet", "",
             "Written by `make` (quorumcells/datasheet.py) from the run folders; do not edit."]
    lines += textwrap.wrap(
        "Figures of the quorumcells library specification, §4: delay and energy per "
        "transition averaged over the output-switching arcs, each input driven by an inv_1 "
        "fed the source edges stated under each table, and a load of four inv_1 inputs "
        "(FO4); leakage averaged over the static states; Vmin by §5.1 (stepped from "
        "1.80 V by 0.01 V, confirmed by bisection), at the corners §6 lists for Vmin "
        "(elsewhere: not measured). All on Magic's extracted netlists with parasitic "
        "capacitance, ngspice 45, the kit's models; one table per Liberty corner of §6. "
        "The independent bench (bench/, decks and judge of its own) re-measures the "
        "figures of every row of the cells and of the kit: area, delay, energy and leakage "
        "at each Liberty corner (`python -m bench`, its drivers fed the source edges "
        "stated here); each Vmin and each end of a supply window, passing there and "
        "failing one step beyond, at each Vmin corner (`python -m bench.vmin`). The sites "
        "table is read from the LEF alone.", width=80, break_long_words=False,
        break_on_hyphens=False) + [""]
    lines += cells_section(spec)
    for k in cards.liberty_corners():
        crn = config.corner(k)
        lines += [f"## qc12t cells at {k} ({crn['section']}, {crn['temp_c']} C, "
                  f"{float(crn['vdd_v']):.2f} V)", "", HEADER, "|---|---|---|---|---|---|---|---|"]
        for c in cells:
            lines.append(row(c, B / "cells" / c, k, vmin_cells, runs))
        lines += [""] + source_line(k, source_edges(
            [(c, B / "cells" / c / "char" / f"{k}.json") for c in cells], k)) + [""]
    vcorners = [target] + list(vm["listed_corners"])
    lines += ["## Vmin by corner (§5.2)", "",
              f"Target {vm['target_v']:.2f} V at {target}; at the other corners a Vmin above",
              f"{vm['target_v']:.2f} V goes on the list of unmet figures.", "",
              "| cell | " + " | ".join(f"{k} (V)" for k in vcorners) + " | run |",
              "|---|" + "---|" * len(vcorners) + "---|"]
    wrows: list[str] = []     # the supply windows, per cell and Vmin corner
    for c in cells:
        if c not in vmin_cells:
            continue
        vals, texts, wins = [], [], []
        for k in vcorners:
            vp = vmin_path(B / "cells" / c, k)
            v = _load(vp)
            if v.get("corner", k) != k or not v.get("agree"):
                raise DatasheetError(f"{vp}: not an agreed Vmin at {k}")
            vals.append(f"{v['stepped']['vmin_v']:.2f}")
            texts.append(_run_text(v.get("run", {}), k))
            wins.append((k, vals[-1]) + windows(v, vp))
        runs.append(f"- R{len(runs) + 1}: {c} Vmin: " + "; ".join(texts))
        lines.append(f"| {c} | " + " | ".join(vals) + f" | R{len(runs)} |")
        wrows += [f"| {c} | {k} | {vv} | {sc} | {ok} | {bad} | R{len(runs)} |"
                  for k, vv, sc, ok, bad in wins]
    lines += ["", "## Supply windows (§5.1)", "",
              f"The stepped scan goes on past its first failure down to {J.SCAN_FLOOR_V:.2f} V "
              "(further down",
              "where nothing failed by then): Vmin by §5.1 item 4 is the last supply before the",
              "first failure going down; the windows are the supplies of the scan at which every",
              "arc passes, or some arc fails. A window's end at an end of the scan is that end,",
              "not a failure.", "",
              "| cell | corner | Vmin (V) | scanned (V) | every arc passes | some arc fails | run |",
              "|---|---|---|---|---|---|---|"] + wrows
    lines += sites_table(cards.cells())
    kit, own = {}, {}
    for k, v in config.kit_compare().items():
        for f in ("note", "own_inv"):
            if not isinstance(v, dict) or not isinstance(v.get(f), str):
                raise DatasheetError(f"{config.REPO / 'compare' / 'kit_cells.yaml'}: {k}: field "
                                     f"{f!r} missing or not text")
        kit[k], own[k] = v["note"], v["own_inv"]
    owns = ", ".join(sorted(set(own.values())))
    lines += ["", f"## The kit's cells, for comparison, at {target}", ""] + textwrap.wrap(
        "Read where they lie in the kit, extracted by the same Magic extraction and "
        "simulated by the same benches at the same corner, each in two rows: "
        f"\"{KIT_ENVS[KIT_EQUAL][0]}\" (the library's inv_1 drives each input and four inv_1 "
        "inputs load the output, as for the library's cells above) and "
        f"\"{KIT_ENVS[KIT_OWN][0]}\" (the kit's {owns} drives each input and four of its "
        "inputs load the output, extracted from the kit's layout as the cell is). The ideal "
        "sources before the drivers are the same in both: the two rows differ in the edges "
        "the drivers make at the cell's inputs and in the load, so the row at equal load "
        "alone shows the kit cell as the library's inv_1 drives it, not as the kit's own "
        "cells do. Leakage is measured on the cell alone. The independent bench (bench/) "
        "re-measures the kit's rows on decks of its own: `python -m bench` their area, "
        "delay, energy and leakage at the rows' corner, `python -m bench.vmin` their Vmin.",
        width=80, break_long_words=False,
        break_on_hyphens=False) + ["", HEADER, "|---|---|---|---|---|---|---|---|"]
    kit_results = []
    for k in kit:
        for env, (label, _) in KIT_ENVS.items():
            name = f"{k}, {label}"
            folder = kit_env_dir(k, env, B / "kit" / k)
            lines.append(row(name, folder, target, {name}, runs))
            kit_results.append((name, folder / "char" / f"{target}.json"))
    lines += [""] + source_line(target, source_edges(kit_results, target), " of the kit's rows")
    lines += ["", "Kit rows: " + "; ".join(f"{k}: {v}" for k, v in kit.items()) + ".",
              "", "## Runs", ""] + runs + [""]
    out = Path(out or config.DOCS_DIR / "datasheet.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".md.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(out)
    return out


def main() -> int:
    try:
        p = write()
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    except (config.ConfigError, yaml.YAMLError) as exc:   # a card or the kit list: named
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
