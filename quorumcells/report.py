"""The three 2-input C-element topologies side by side (quorumcells library
specification, §11: reported, not gated).

    python -m quorumcells.report [--out docs/c2-report.md] [--json build/report/c2_trio.json]

Writes docs/c2-report.md from the run folders: for c2_vanberkel_1,
c2_sutherland_1 and c2_martin_1 (TRIO), Vmin against temperature (at the
Vmin target corner and the listed corners of the spec's `vmin`, their model
section and temperature from its `corners`), delay, energy per transition
and leakage at the Vmin target corner (the datasheet's figures, read from
build/cells/<cell>/char/<corner>.json and vmin/..., never measured again),
area, speed in transitions per second, and the speed-energy, speed-leakage
and speed-area ratios of "Voltage Scaling on C-Elements", section III.C
(DEFINITIONS states each). Then the kit's C-elements of compare/
kit_cells.yaml (the kit's maj3_1 wired as a C-element) in two labelled
rows: at equal load, and in the kit's own environment (quorumcells.char.kit).
Every figure names its run (command, corner, commit), as the datasheet does.

A topology without its card (cells/<cell>/cell.yaml) is "not built" in its
column and the report is still written. A built topology, or a kit row,
whose result is missing or garbled fails the report naming the file (and
the field); then neither output is written and a c2_trio.json of an earlier
run is removed, so that a stale figure is never read.

Also writes build/report/c2_trio.json: {"figures": {cell: {...}}} with an
entry only for a topology whose figures all exist (quorumcells.unmet drops
the §11 row when all three have one), "not_built", "kit" and the
definitions.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import yaml

from . import cards, config
from .datasheet import DatasheetError, _load, _num, _run_text, sig, vmin_path

TRIO = ("c2_vanberkel_1", "c2_sutherland_1", "c2_martin_1")
NOT_BUILT = "not built"
NOT_CHARACTERISED = "not characterised (card)"

# speed and the three ratios: the study's GTPS, GTPS/EPT, GTPS/LKP and
# GTPS/Area (section III.B and III.C), in units that suit 0.50 V
MTPS = 1e6
DEFINITIONS = {
    "speed": "transitions per second = 1 / t_d, where t_d is the delay per transition: the "
             "mean 50 %-50 % delay over every output edge of the cell's output-switching arcs "
             "(the datasheet's delay). \"Voltage Scaling on C-Elements\", section III.B, takes "
             "the average number of transitions per second as the speed and derives it from "
             "the average propagation delay of all transition arcs.",
    "speed_energy": "speed / EPT (section III.C: GTPS/EPT), EPT the energy per transition",
    "speed_leakage": "speed / LKP (section III.C: GTPS/LKP), LKP the leakage power",
    "speed_area": "speed / area (section III.C: GTPS/Area), area the cell's footprint",
}


class ReportError(RuntimeError):
    pass


def trio_json_path() -> Path:
    return config.build_dir() / "report" / "c2_trio.json"


def report_path() -> Path:
    return config.DOCS_DIR / "c2-report.md"


def _positive(d: dict, key: str, where: Path) -> float:
    """A figure that a ratio divides by (or 1/x): a number above 0."""
    x = _num(d, key, where)
    if not x > 0 or not math.isfinite(x):
        raise ReportError(f"{where}: {key!r} is {x!r}, not a number above 0")
    return x


def ratios(delay_s: float, energy_j: float, leakage_w: float, area_um2: float) -> dict:
    """Speed (transitions per second) and the study's three ratios, in SI
    units (DEFINITIONS)."""
    speed = 1.0 / delay_s
    return {"speed_tps": speed,
            "speed_energy_tps_per_j": speed / energy_j,
            "speed_leakage_tps_per_w": speed / leakage_w,
            "speed_area_tps_per_um2": speed / area_um2}


def _vmin(folder: Path, corner: str) -> tuple[float, str]:
    """The stepped Vmin of an agreed result at `corner` (the datasheet's
    reading) and its run's text."""
    vp = vmin_path(folder, corner)
    v = _load(vp)
    if v.get("corner", corner) != corner or not v.get("agree"):
        raise ReportError(f"{vp}: not an agreed Vmin at {corner}")
    st = v.get("stepped")
    if not isinstance(st, dict):
        raise ReportError(f"{vp}: no 'stepped' result")
    return _num(st, "vmin_v", vp), _run_text(v.get("run", {}), corner)


def figures(folder: Path, corner: str, vmin_corners: list[str]) -> dict:
    """The datasheet's figures of one cell (or kit row) at `corner`, its Vmin
    at each of vmin_corners, speed and the ratios; `runs` the text of the
    runs that made them."""
    ch_p = folder / "char" / f"{corner}.json"
    ch = _load(ch_p)
    ds = ch.get("datasheet")
    if not isinstance(ds, dict):
        raise ReportError(f"{ch_p}: no datasheet part")
    if ch.get("corner") != corner:
        raise ReportError(f"{ch_p}: corner {ch.get('corner')!r}, not {corner}")
    f = {k: _positive(ds, k, ch_p) for k in ("delay_s", "energy_j", "leakage_w", "area_um2")}
    f.update(ratios(f["delay_s"], f["energy_j"], f["leakage_w"], f["area_um2"]))
    vmins, vruns = {}, {}
    for k in vmin_corners:
        vmins[k], vruns[k] = _vmin(folder, k)
    f["vmin_v"] = vmins
    f["vmin_highest_v"] = max(vmins.values())
    f["runs"] = {"figures": _run_text(ch.get("run", {}), corner), "vmin": vruns}
    return f


def best(values: dict[str, float], higher: bool) -> list[str]:
    """The cells with the best value: the highest when `higher`, else the
    lowest (ties: every cell at it, within 1e-9 of it)."""
    if not values:
        return []
    top = max(values.values()) if higher else min(values.values())
    return [c for c, v in values.items() if abs(v - top) <= 1e-9 * max(abs(top), 1e-300)]


# the rows of the side-by-side table: (label, key in a cell's figures or a
# function of them, text of a value, higher is better)
def _rows(vcorners: list[str]) -> list[tuple]:
    out = []
    for k in vcorners:
        c = config.corner(k)
        out.append((f"Vmin at {k} ({c['section']}, {c['temp_c']} C) (V)",
                    lambda f, k=k: f["vmin_v"][k], lambda x: f"{x:.2f}", False))
    out += [("Vmin, the highest of those corners (V)", lambda f: f["vmin_highest_v"],
             lambda x: f"{x:.2f}", False),
            ("delay per transition (ns)", lambda f: f["delay_s"], lambda x: sig(x * 1e9), False),
            ("speed (MTPS)", lambda f: f["speed_tps"], lambda x: sig(x / MTPS), True),
            ("energy per transition, EPT (fJ)", lambda f: f["energy_j"],
             lambda x: sig(x * 1e15), False),
            ("leakage, LKP (pW)", lambda f: f["leakage_w"], lambda x: sig(x * 1e12), False),
            ("area (um^2)", lambda f: f["area_um2"], lambda x: f"{x:.3f}", False),
            ("speed-energy (MTPS/fJ)", lambda f: f["speed_energy_tps_per_j"],
             lambda x: sig(x / MTPS * 1e-15), True),
            ("speed-leakage (MTPS/pW)", lambda f: f["speed_leakage_tps_per_w"],
             lambda x: sig(x / MTPS * 1e-12), True),
            ("speed-area (MTPS/um^2)", lambda f: f["speed_area_tps_per_um2"],
             lambda x: sig(x / MTPS), True)]
    return out


def _kit_rows() -> list[tuple[str, str, str, Path, str]]:
    """(kit cell, environment, label, run folder, the kit's inverter of its
    own environment) of each C-element of the kit list, in both
    environments."""
    from .char import kit as K
    try:
        cells = K.load_kit_cells()
    except K.KitListError as e:
        raise ReportError(str(e)) from e
    out = []
    for kc, k in cells.items():
        if k["func"].name != "c2":
            continue
        for env, (label, _) in K.ENVIRONMENTS.items():
            out.append((kc, env, label, K.env_dir(kc, env, config.build_dir() / "kit" / kc),
                        k["own_inv"]))
    if not out:
        raise ReportError(f"{K.kit_list_path()}: no kit cell of family c2 to set beside the "
                          f"topologies")
    return out


def build() -> tuple[list[str], dict]:
    """The report's lines and c2_trio.json's content; ReportError names the
    file (and field) of a missing or garbled input."""
    spec = config.spec()
    vm = spec["vmin"]
    target = vm["target_corner"]
    vcorners = [target] + list(vm["listed_corners"])
    tc = config.corner(target)
    B = config.build_dir()
    registry = set(cards.cells())
    state, figs = {}, {}
    for c in TRIO:
        if c not in registry:
            state[c] = NOT_BUILT
            continue
        card = cards.read(c)
        if not (card.characterise and card.vmin):
            state[c] = NOT_CHARACTERISED
            continue
        figs[c] = figures(B / "cells" / c, target, vcorners)
    kit, owns = {}, set()
    for kc, env, label, folder, own in _kit_rows():
        kit.setdefault(kc, {})[env] = {"label": label, **figures(folder, target, [target])}
        owns.add(own)
    owns = ", ".join(sorted(owns))
    runs: list[str] = []
    ref = {}
    for c, f in figs.items():
        runs.append(f"- R{len(runs) + 1}: {c} figures: {f['runs']['figures']}; Vmin: "
                    + "; ".join(f["runs"]["vmin"][k] for k in vcorners))
        ref[c] = f"R{len(runs)}"
    rows = _rows(vcorners)
    lines = ["# The three 2-input C-element topologies side by side", "",
             *_para("Written by `make` (quorumcells/report.py, `python -m quorumcells.report`) "
                    "from the run folders; do not edit. Reported, not gated (quorumcells "
                    "library specification, §11). Every figure is the datasheet's "
                    "(docs/datasheet.md), read from the same results; speed and the ratios are "
                    "computed here from them (Definitions, below). A topology not built yet "
                    "says so in its column."), "",
             f"## At {target} ({tc['section']}, {tc['temp_c']} C, {float(tc['vdd_v']):.2f} V), "
             f"and Vmin against temperature", "",
             "| figure | " + " | ".join(TRIO) + " | best |",
             "|---|" + "---|" * len(TRIO) + "---|"]
    for label, get, fmt, higher in rows:
        vals = {c: get(f) for c, f in figs.items()}
        cols = [fmt(vals[c]) if c in vals else state[c] for c in TRIO]
        b = best(vals, higher)
        btxt = (", ".join(b) + (" (highest)" if higher else " (lowest)") if len(vals) > 1
                else f"n/a: {len(vals)} of {len(TRIO)} with figures")
        lines.append(f"| {label} | " + " | ".join(cols) + f" | {btxt} |")
    lines.append("| run | " + " | ".join(ref.get(c, state.get(c, "")) for c in TRIO) + " | |")
    lines += ["", "## The kit's C-element, for comparison", "",
              *_para("The kit's cells of compare/kit_cells.yaml whose family is c2, read where "
                     "they lie in the kit and extracted by the same Magic extraction, on the "
                     f"same benches at {target}, in two rows: at equal load (the library's "
                     "inv_1 drives each input and four inv_1 inputs load the output, as for the "
                     "topologies above) and in the kit's own environment (the kit's inverter, "
                     f"{owns}, drives each input and four of its inputs load the output). "
                     f"Vmin is measured at {target} alone. Leakage is measured on the cell "
                     "alone, without driver or load: the same in both rows."), "",
              "| kit cell | environment | Vmin (V) | delay (ns) | speed (MTPS) | EPT (fJ) | "
              "LKP (pW) | area (um^2) | speed-energy (MTPS/fJ) | speed-leakage (MTPS/pW) | "
              "speed-area (MTPS/um^2) | run |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for kc, envs in kit.items():
        for env, f in envs.items():
            runs.append(f"- R{len(runs) + 1}: {kc}, {f['label']} figures: "
                        f"{f['runs']['figures']}; Vmin: {f['runs']['vmin'][target]}")
            lines.append(f"| {kc} | {f['label']} | {f['vmin_v'][target]:.2f} | "
                         f"{sig(f['delay_s'] * 1e9)} | {sig(f['speed_tps'] / MTPS)} | "
                         f"{sig(f['energy_j'] * 1e15)} | {sig(f['leakage_w'] * 1e12)} | "
                         f"{f['area_um2']:.3f} | {sig(f['speed_energy_tps_per_j'] / MTPS * 1e-15)} "
                         f"| {sig(f['speed_leakage_tps_per_w'] / MTPS * 1e-12)} | "
                         f"{sig(f['speed_area_tps_per_um2'] / MTPS)} | R{len(runs)} |")
    lines += ["", "## Definitions", "",
              f"- Vmin: the datasheet's, by §5.1 (the stepped result, agreed by bisection), at "
              f"the corners of §5.2: " + ", ".join(
                  f"{k} ({config.corner(k)['section']}, {config.corner(k)['temp_c']} C)"
                  for k in vcorners) + "; the highest of them is the least supply down to which "
              "every arc passed at all three (each scan passed every supply from "
              f"{float(vm['start_v']):.2f} V down to its Vmin). \"best\" is the lowest.",
              "- Delay, energy per transition (EPT) and leakage (LKP): the datasheet's, at "
              f"{target}: delay and EPT the means over the output edges of the output-switching "
              "arcs (an inv_1 driver on each input, a load of four inv_1 inputs), EPT the energy "
              "the cell's own supply delivers in the arc beyond its static draw; LKP the mean "
              "over the static states. Area: the cell's width times its height.",
              f"- Speed: {DEFINITIONS['speed']} Given in MTPS (10^6 transitions per second; the "
              "study's GTPS are 10^9).",
              f"- Speed-energy = {DEFINITIONS['speed_energy']}; in MTPS/fJ.",
              f"- Speed-leakage = {DEFINITIONS['speed_leakage']}; in MTPS/pW.",
              f"- Speed-area = {DEFINITIONS['speed_area']}; in MTPS/um^2.",
              "- For speed and the three ratios \"best\" is the highest; for the others the "
              "lowest.", "", "## Runs", ""] + runs + [""]
    data = {"corner": target, "vmin_corners": vcorners,
            "units": {"speed_tps": "transitions per second", "delay_s": "s",
                      "energy_j": "J", "leakage_w": "W", "area_um2": "um^2",
                      "speed_energy_tps_per_j": "transitions per second per J",
                      "speed_leakage_tps_per_w": "transitions per second per W",
                      "speed_area_tps_per_um2": "transitions per second per um^2",
                      "vmin_v": "V"},
            "definitions": DEFINITIONS,
            "figures": figs,
            "not_built": [c for c in TRIO if state.get(c) == NOT_BUILT],
            "not_characterised": [c for c in TRIO if state.get(c) == NOT_CHARACTERISED],
            "kit": kit}
    return lines, data


def _para(text: str) -> list[str]:
    return textwrap.wrap(text, width=88, break_long_words=False, break_on_hyphens=False)


def _atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def write(out: Path | None = None, json_out: Path | None = None) -> tuple[Path, Path, dict]:
    out = Path(out or report_path())
    json_out = Path(json_out or trio_json_path())
    json_out.unlink(missing_ok=True)        # a failed run leaves no stale figures
    try:
        lines, data = build()
    except DatasheetError as e:             # the datasheet's readers: the file named
        raise ReportError(str(e)) from e
    _atomic(out, "\n".join(lines))
    _atomic(json_out, json.dumps(data, indent=1) + "\n")
    return out, json_out, data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.report", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, help="default docs/c2-report.md")
    ap.add_argument("--json", type=Path, help="default build/report/c2_trio.json")
    a = ap.parse_args(argv)
    try:
        out, jout, data = write(a.out, a.json)
    except (ReportError, config.ConfigError, yaml.YAMLError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    nb = [c for c in TRIO if c not in data["figures"]]
    print(f"report: wrote {out} and {jout}; figures of "
          f"{', '.join(data['figures']) or 'no topology'}"
          + (f"; without figures: {', '.join(nb)}" if nb else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
