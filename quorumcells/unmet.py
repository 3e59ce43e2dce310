"""The list of unmet figures: every figure of the quorumcells library
specification not yet met, and every row, cell, corner, view and fault of it
not yet built. Printed by every CI run (`make test` ends with it); empty only
when all are met and built.

    python -m quorumcells.unmet [--json FILE]

It reads the spec's numbers, cells/, lib/, docs/datasheet.md and the run
folders under build/ (verdicts, Vmin results) and build/test-results.json
(which faults the tests planted and caught, and the listed misses). A row
whose evidence is missing is listed as not shown: nothing counts as met
without its evidence.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import cards, config

# gates whose input can go missing or garbled; those that run a tool can
# also lose it (the stick compiler and the template check run no tool)
GATES = {
    "stick": False, "template": False, "gds2mag": True, "drc": True, "lvs": True,
    "pex": True, "vmin": True, "char": True, "liberty": True, "lef": True,
    "verilog": True, "bench": True, "cards": False, "edges": True, "correlation": True,
}
# layers the PCells and the template draw (§12: one width and one spacing
# fault per layer, for Magic and for KLayout)
DRC_LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "npc", "li1", "mcon", "met1",
              "nsdm", "psdm", "lvtn")
VMIN_FAULTS = ("settle_low_plus_step", "settle_high_minus_step", "settle_low_minus_step_passes",
               "hold_leaves_band_one_sample", "bisection_one_step_passes",
               "bisection_two_steps_fails",
               # §5.1 item 2 as worded in version 0.2: the settle time from the cell's
               # own input pin, crossings interpolated between samples
               "settle_from_pin_one_step_past", "settle_from_pin_one_step_inside_passes",
               "interpolated_crossing_one_step_past",
               "interpolated_crossing_one_step_inside_passes", "pin_crossing_not_found")


def expected_faults(spec: dict) -> list[tuple[str, str]]:
    f = spec["faults"]
    out = []
    for tool in ("magic", "klayout"):
        for layer in DRC_LAYERS:
            out += [(f"drc.{tool}", f"{layer}.width"), (f"drc.{tool}", f"{layer}.spacing")]
        out += [(f"drc.{tool}", "licon1.enclosure"), (f"drc.{tool}", "mcon.enclosure"),
                (f"drc.{tool}", "edge_abutment")]
    out += [("lvs", x) for x in f["lvs"]]
    out += [("vmin", x) for x in VMIN_FAULTS]
    out += [("liberty", x) for x in f["liberty"]]
    out += [("lef", x) for x in f["lef"]]
    out += [("stick", x) for x in f["stick"]]
    # the fault rows of the other gates of §12: each stays on the list until a
    # test marked with it passes
    for key in ("contacts", "cells", "compiler", "views", "kit_xor", "block"):
        out += [(key, x) for x in f[key]]
    for gate, has_tool in GATES.items():
        for x in f["every_gate"]:
            if x == "tool_missing" and not has_tool:
                continue
            out.append((gate, x))
    return out


def _json(p: Path):
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError):
        return None


def collect() -> list[dict]:
    spec = config.spec()
    rows: list[dict] = []

    def add(section, item, reason):
        rows.append({"section": section, "item": item, "reason": reason})

    built = set(cards.cells())
    cs = {c.cell: c for c in cards.cards()}
    B = config.build_dir() / "cells"
    # --- cells (§9, §10) and their sign-off
    for sec, key in (("§9", "first_release"), ("§10", "phase2")):
        for c in spec[key]["cells"]:
            if c not in built:
                add(sec, f"cell {c}", "not built (no folder with its card, stick file and "
                                      "Hdl21 module under cells/)")
    for c in sorted(built):
        for step in ("drc", "lvs"):
            v = _json(B / c / step / f"{step}.json")
            if not v or v.get("pass") is not True:
                add("§8", f"{c} {step}", "no passing verdict in this build")
    # --- function (§8): the cards say which test each cell gets
    fc = ", ".join(spec["functional_corners"])
    for c in sorted(built):
        if cs[c].functional:
            add("§8", f"function of {c} at {fc}", "not built: no test drives the extracted "
                "netlist against the Verilog model")
        if cs[c].dc_test:
            add("§8", f"stated DC test of {c}", "not built")
    # --- Vmin (§5.2)
    vm = spec["vmin"]
    for c in vm["central_cells"]:
        if c not in built:
            add("§5.2", f"Vmin {c} at {vm['target_corner']}", "cell not built")
            continue
        v = _json(B / c / "vmin" / "vmin.json")
        if not v or "stepped" not in v:
            add("§5.2", f"Vmin {c} at {vm['target_corner']}", "not measured in this build")
        elif not v.get("agree"):
            add("§5.2", f"Vmin {c} at {vm['target_corner']}", "stepped and bisection results disagree")
        elif v["stepped"]["vmin_v"] > vm["target_v"] + 1e-9:
            add("§5.2", f"Vmin {c} at {vm['target_corner']}",
                f"Vmin {v['stepped']['vmin_v']:.2f} V > target {vm['target_v']:.2f} V")
    for corner in vm["listed_corners"]:
        for c in sorted(c for c in built if cs[c].vmin):
            p = B / c / "vmin" / f"vmin.{corner}.json"
            v = _json(p)
            if not v or "stepped" not in v:
                add("§5.2", f"Vmin {c} at {corner}", "not measured")
            elif not v.get("agree"):
                add("§5.2", f"Vmin {c} at {corner}", "stepped and bisection results disagree")
            elif v["stepped"]["vmin_v"] > vm["target_v"] + 1e-9:
                add("§5.2", f"Vmin {c} at {corner}",
                    f"Vmin {v['stepped']['vmin_v']:.2f} V > {vm['target_v']:.2f} V")
    # --- corners, Liberty, datasheet, correlation, re-simulation (§4, §6, §8)
    ds = config.DOCS_DIR / "datasheet.md"
    ds_text = ds.read_text() if ds.is_file() else ""
    site = spec["template"]["site"]["name"]
    charcells = sorted(c for c in built if cs[c].characterise)
    for name in cards.liberty_corners():
        lib = config.LIB_DIR / f"{site}__{name}.lib"
        lib_text = lib.read_text() if lib.is_file() else ""
        if not lib_text:
            add("§6", f"Liberty {lib.name}", "corner not characterised")
        else:
            for c in charcells:
                if f'cell ("{config.full_name(c)}")' not in lib_text:
                    add("§6", f"Liberty {lib.name}: {c}", "cell not in the corner's Liberty")
        for c in charcells:
            if f"| {c} | {name} |" not in ds_text:
                add("§4", f"datasheet {c} at {name}", "no datasheet row")
        v = _json(config.build_dir() / "correlation" / f"{name}.json")
        if not v or v.get("verdict") != "pass":
            add("§4", f"timing correlation at {name}",
                "no verdict in this build" if not v else
                f"verdict {v.get('verdict')}: " + "; ".join(v.get("misses") or [v.get("error", "")])[:300])
        rep = config.build_dir() / "bench" / f"report.{name}.txt"
        if not rep.is_file() or "RESULT: PASS" not in rep.read_text():
            add("§8", f"re-simulation at {name}", "no passing report of the independent bench "
                "in this build")
    # --- §8 sign-off rows no gate of this project checks yet
    for item, why in (
            ("committed views", "the build writes lib/ itself and the test compares lib/ with "
             "a regeneration after that, so committed and regenerated views are never "
             "compared; Liberty numbers are not compared within 1 % / 0.5 ps"),
            ("contacts", "no check counts licons and mcons on the GDS against the count the "
             "compiler meant"),
            ("not a kit cell", "no KLayout XOR against the kit's sky130_fd_sc_* cells"),
            ("bounds", "tool runs have no bound that fails its gate by name; a skipped test is "
             "not a failure of its gate"),
            ("re-simulation: delay and transition rows increase with load", "not checked")):
        add("§8", item, "not built: " + why)
    for view in ("qc12t.lef", "qc12t.v", "qc12t.cdl"):
        if not (config.LIB_DIR / view).is_file():
            add("§4", f"view lib/{view}", "not written")
    if not ds.is_file():
        add("§4", "docs/datasheet.md", "not written")
    # --- §7, §9 block, §11
    if "dff_tspc_1" not in built:
        add("§7", "TSPC flip-flop retention at " + ", ".join(
            c["name"] for c in spec["corners"] if "retention" in c["use"]), "dff_tspc_1 not built")
    add_pl = not {"pulsegen_1", "plat_1"} <= built
    if add_pl:
        add("§7", "pulsed latch pulse-width margin at " + ", ".join(spec["pulsed_latch"]["corners"]),
            "pulsegen_1 and plat_1 not built")
    blk = spec["first_release"]["block"]
    if not (config.REPO / "blocks" / blk["name"]).is_dir():
        add("§9", f"block {blk['name']} ({blk['stages']}-stage micropipeline, routed, DRC/LVS, "
            f"extracted simulation at {blk['check_corner']})", "not built")
    if not {"c2_martin_1", "c2_sutherland_1", "c2_vanberkel_1"} <= built:
        add("§11", "three 2-input C-element topologies side by side", "c2_martin_1, c2_sutherland_1 not built")
    # --- faults (§12) and listed misses
    res = _json(config.build_dir() / "test-results.json")
    caught: set[tuple[str, str]] = set()
    missed: dict[tuple[str, str], list[str]] = {}
    if res is None:
        add("§12", "fault tests", "no build/test-results.json: the tests have not run in this build")
    else:
        for nodeid, r in sorted(res.items()):
            marks = [(m[0], m[1]) for m in r.get("faults", []) if len(m) >= 2]
            if r.get("outcome") == "passed":
                caught.update(marks)
            elif r.get("outcome") == "listed_miss":
                for m in marks:
                    missed.setdefault(m, []).append(r.get("reason", ""))
                if not marks:
                    add("miss", nodeid, r.get("reason", ""))
            elif r.get("outcome") == "failed":
                add("failed", nodeid, "test failed in this run")
        for gate, fid in expected_faults(spec):
            if (gate, fid) in caught:
                continue
            if (gate, fid) in missed:
                add("§12", f"fault {gate}: {fid}", "planted, not caught: " + "; ".join(missed[(gate, fid)]))
            else:
                add("§12", f"fault {gate}: {fid}", "not planted, or not caught, in this run")
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.unmet")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    rows = collect()
    print(f"== list of unmet figures ({len(rows)} rows) ==")
    for r in rows:
        print(f"[{r['section']}] {r['item']}: {r['reason']}")
    if not rows:
        print("(empty: every figure of the spec met, every row, cell and fault built)")
    if a.json:
        Path(a.json).write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
