"""Write docs/datasheet.md from the run folders (quorumcells library
specification, §4): per characterised cell (its card) and Liberty corner of
§6, area, Vmin (§5, at the corners §6 lists for it), delay and energy per
transition averaged over arcs, leakage averaged over static states; and the
same figures of the kit's cells listed in compare/kit_cells.yaml (its inv_1,
and its maj3_1 wired as a C-element) at the Vmin target corner, extracted by
the same extraction and simulated by the same benches.

Every figure names the run that made it (command, corner, commit). A missing
result is an error: nothing is written as a blank or a zero.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np
import yaml

from . import cards, config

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
             "Written by `make` (quorumcells/datasheet.py) from the run folders; do not edit.",
             "Figures of the quorumcells library specification, §4: delay and energy per",
             "transition averaged over the output-switching arcs, with an inv_1 driver and a",
             "load of four inv_1 inputs (FO4); leakage averaged over the static states; Vmin",
             "by §5.1 (stepped from 1.80 V by 0.01 V, confirmed by bisection), at the corners",
             "§6 lists for Vmin (elsewhere: not measured). All on Magic's extracted netlists",
             "with parasitic capacitance, ngspice 45, the kit's models; one table per Liberty",
             "corner of §6.", ""]
    for k in cards.liberty_corners():
        crn = config.corner(k)
        lines += [f"## qc12t cells at {k} ({crn['section']}, {crn['temp_c']} C, "
                  f"{float(crn['vdd_v']):.2f} V)", "", HEADER, "|---|---|---|---|---|---|---|---|"]
        for c in cells:
            lines.append(row(c, B / "cells" / c, k, vmin_cells, runs))
        lines.append("")
    vcorners = [target] + list(vm["listed_corners"])
    lines += ["## Vmin by corner (§5.2)", "",
              f"Target {vm['target_v']:.2f} V at {target}; at the other corners a Vmin above",
              f"{vm['target_v']:.2f} V goes on the list of unmet figures.", "",
              "| cell | " + " | ".join(f"{k} (V)" for k in vcorners) + " | run |",
              "|---|" + "---|" * len(vcorners) + "---|"]
    for c in cells:
        if c not in vmin_cells:
            continue
        vals, texts = [], []
        for k in vcorners:
            vp = vmin_path(B / "cells" / c, k)
            v = _load(vp)
            if v.get("corner", k) != k or not v.get("agree"):
                raise DatasheetError(f"{vp}: not an agreed Vmin at {k}")
            vals.append(f"{v['stepped']['vmin_v']:.2f}")
            texts.append(_run_text(v.get("run", {}), k))
        runs.append(f"- R{len(runs) + 1}: {c} Vmin: " + "; ".join(texts))
        lines.append(f"| {c} | " + " | ".join(vals) + f" | R{len(runs)} |")
    lines += ["", f"## The kit's cells, for comparison, at {target}", "",
              "Read where they lie in the kit, extracted by the same Magic extraction and",
              "simulated by the same benches at the same corner.", "",
              HEADER, "|---|---|---|---|---|---|---|---|"]
    kit = {}
    for k, v in config.kit_compare().items():
        if not isinstance(v, dict) or not isinstance(v.get("note"), str):
            raise DatasheetError(f"{config.REPO / 'compare' / 'kit_cells.yaml'}: {k}: field "
                                 f"'note' missing or not text")
        kit[k] = v["note"]
    for k in kit:
        lines.append(row(k, B / "kit" / k, target, set(kit), runs))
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
