"""The list of unmet figures: every figure of the quorumcells library
specification not yet met, and every row, cell, corner, view and fault of it
not yet built. Printed by every CI run (`make test` ends with it); empty only
when all are met and built.

    python -m quorumcells.unmet [--json FILE]

It reads the spec's numbers, cells/, build/lib/, docs/datasheet.md and the run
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

# Every gate of the project, and what it runs: each gate's input can go missing
# or garbled and a test of it can be skipped (§12, "every gate"); a gate that
# loads a tool's module can lose it ("module"); one that runs a tool as a process
# can also lose it or see it hang past its bound ("run").
GATES = {
    "stick": "",               # the stick compiler (Python only)
    "template": "",            # the template check
    "cards": "",               # the cell cards
    "gds2mag": "run",          # GDS -> .mag (Magic)
    "drc": "run",              # Magic and KLayout DRC on the abutment contexts
    "library_drc": "run",      # the library row
    "lvs": "run",              # Magic extraction + netgen
    "pex": "run",              # extraction with parasitic C
    "cdl": "run",              # the CDL writer (the Hdl21 venv's Python)
    "contacts": "",            # licon and mcon counts on the GDS (gdstk)
    "kit_xor": "module",       # not a kit cell (KLayout's Python module, in process)
    "function": "run",         # extracted netlist (ngspice) against the Verilog model (Icarus)
    "vmin": "run",
    "edges": "run",
    "char": "run",
    "liberty": "run",          # Liberty gate and its read-backs (OpenSTA, Yosys)
    "lef": "run",              # LEF gate and OpenROAD's read-back
    "verilog": "run",          # Icarus and Yosys read-backs
    "pin_names": "module",     # pin names across LEF, Liberty, Verilog, CDL, GDS labels (KLayout)
    "committed_views": "",     # committed lib/ against the regenerated views
    "datasheet": "",
    "report": "",              # the §11 report (python -m quorumcells.report)
    "kit": "run",              # the kit's cells through the same extraction and benches
    "bench": "run",            # the independent bench (ngspice)
    "correlation": "run",      # OpenSTA against ngspice
}
TOOL_FAULTS = {"tool_missing": ("module", "run"), "tool_hangs": ("run",)}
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


# the cell a fault of the fault list is planted in, where that is one cell (§12:
# the asymmetric C2 of §10 and the pulse generator)
FAULT_NEEDS = {
    ("cells", "asymmetric_plus_common_swapped"): "c2p_vanberkel_1",
    ("cells", "pulsegen_chain_one_stage"): "pulsegen_1",
}

# the PCells of the parts list (quorumcells.pcells.PARTS; §9, first release):
# each built part's own Magic DRC test and extraction test, by test name (a
# node id, or its prefix before the parameters). A part leaves the list only
# when it has a PCell and each of its tests passed in this run.
PCELL_TESTS = {
    "mos": {"Magic DRC": "tests/test_pcells.py::test_mos_drc_and_extraction",
            "extraction": "tests/test_pcells.py::test_mos_drc_and_extraction"},
    "tap": {"Magic DRC": "tests/test_pcells.py::test_tap_drc",
            "extraction": "tests/test_pcells.py::test_tap_extraction"},
    "poly_contact": {"Magic DRC": "tests/test_pcells.py::test_poly_contact_drc_and_extraction",
                     "extraction": "tests/test_pcells.py::test_poly_contact_drc_and_extraction"},
}

# faults of §8's wording that the fault list's rows do not spell out
EXTRA_FAULTS = (
    ("liberty", "row_not_increasing_with_load"),   # §8 re-simulation: rows increase with load
    ("config", "wrong_kit_name"),                  # a kit not on this machine (nokit)
    # the independent bench's Vmin check (bench/vmin.py): a reported Vmin one step
    # off either way, a kit row's Vmin one step low, the Vmin gate's judge reading
    # the band wrong (a patch to a copy)
    ("bench", "vmin_one_step_low"),
    ("bench", "vmin_one_step_high"),
    ("bench", "kit_vmin_one_step_low"),
    ("bench", "vmin_judge_band_wide"),
)


def expected_faults(spec: dict) -> list[tuple[str, str]]:
    """Every fault of the spec's fault list (all its keys), the DRC row
    expanded over the layers the PCells draw and the two DRC tools, the
    every-gate row over every gate, and the Vmin row as the judge plants it."""
    f = spec["faults"]
    out = []
    for tool in ("magic", "klayout"):
        for layer in DRC_LAYERS:
            out += [(f"drc.{tool}", f"{layer}.width"), (f"drc.{tool}", f"{layer}.spacing")]
        out += [(f"drc.{tool}", "licon1.enclosure"), (f"drc.{tool}", "mcon.enclosure"),
                (f"drc.{tool}", "edge_abutment")]
    out += [("vmin", x) for x in VMIN_FAULTS]
    out += list(EXTRA_FAULTS)
    for key, ids in f.items():
        if not isinstance(ids, list):
            continue                    # grid_step_um: a number, not a fault row
        if key == "every_gate":
            for gate, runs in GATES.items():
                for x in ids:
                    if x in TOOL_FAULTS and runs not in TOOL_FAULTS[x]:
                        continue
                    out.append((gate, x))
        else:
            out += [(key, x) for x in ids]
    return out


def _passed(p: Path) -> bool:
    v = _json(p)
    return isinstance(v, dict) and v.get("pass") is True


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
    # --- contacts, function, the stated DC tests (§8): the cards say which test
    # each cell gets; a row leaves only with a passing verdict of this build
    for c in sorted(built):
        if not _passed(B / c / "contacts" / "contacts.json"):
            add("§8", f"contacts of {c}", "no passing verdict of the contact count in this build")
        if cs[c].functional:
            for k in spec["functional_corners"]:
                if not _passed(B / c / "function" / f"function.{k}.json"):
                    add("§8", f"function of {c} at {k}", "no passing verdict of the extracted "
                        "netlist against the Verilog model in this build")
        if cs[c].dc_test:
            if not _passed(B / c / "function" / "dctest.json"):
                add("§8", f"stated DC test of {c}", "no passing verdict in this build")
    if not _passed(config.build_dir() / "kitxor" / "kitxor.json"):
        add("§8", "not a kit cell", "no passing verdict of the XOR against the kit's "
            "sky130_fd_sc_* cells in this build")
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
    # a central cell failing in a window of supplies above the target (issue 7 item
    # 2: "a central cell with a failing window above 0.50 V"), from the stepped
    # scan's points (quorumcells.char.vmin), at every Vmin corner
    from .char import judge as J
    for c in (c for c in vm["central_cells"] if c in built):
        for corner in [vm["target_corner"]] + list(vm["listed_corners"]):
            v = _json(B / c / "vmin" / ("vmin.json" if corner == vm["target_corner"]
                                        else f"vmin.{corner}.json"))
            if not v or "stepped" not in v:
                continue                    # listed above as not measured
            try:
                pts = v["stepped"]["points"]
                scan = [(float(q["vdd_v"]), None if q["pass"] is True else str(q["failed_arc"]))
                        for q in pts]
                bands = J.bands(scan, float(vm["step_v"]))
                if not scan or min(x for x, _ in scan) > J.SCAN_FLOOR_V + 1e-9:
                    raise ValueError(f"scan ends at {min(x for x, _ in scan):.2f} V")
            except (TypeError, KeyError, ValueError, J.Undecided) as e:
                add("§5.2", f"supply windows of {c} at {corner}", "no scan down to "
                    f"{J.SCAN_FLOOR_V:.2f} V in this build ({e!r})")
                continue
            for b in bands:
                if not b["pass"] and b["hi_v"] > vm["target_v"] + 1e-9:
                    add("§5.2", f"Vmin {c} at {corner}: failing window {J.window_text([b])}",
                        J.failing_text(b) + "; every arc passes at "
                        + J.window_text([w for w in bands if w["pass"]]))
    # --- corners, Liberty, datasheet, correlation, re-simulation (§4, §6, §8)
    ds = config.DOCS_DIR / "datasheet.md"
    ds_text = ds.read_text() if ds.is_file() else ""
    site = spec["template"]["site"]["name"]
    charcells = sorted(c for c in built if cs[c].characterise)
    for name in cards.liberty_corners():
        lib = config.views_dir() / f"{site}__{name}.lib"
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
    for name in [vm["target_corner"]] + list(vm["listed_corners"]):
        rep = config.build_dir() / "bench" / f"vmin.{name}.txt"
        if not rep.is_file() or not any(ln.startswith("RESULT: PASS")
                                        for ln in rep.read_text().splitlines()):
            add("§5.2", f"Vmin re-simulated at {name}", "no passing report of the independent "
                "bench's Vmin check (bench/vmin.py) in this build")
    if not _passed(config.build_dir() / "committed" / "committed.json"):
        add("§8", "committed views", "no passing verdict of lib/ against the views this "
            "build regenerated")
    for view in ("qc12t.lef", "qc12t.v", "qc12t.cdl"):
        if not (config.views_dir() / view).is_file():
            add("§4", f"view build/lib/{view}", "not written in this build")
    if not ds.is_file():
        add("§4", "docs/datasheet.md", "not written")
    # --- §7, §9 block, §11: each row leaves only when its figures exist in this
    # build (a folder or a cell alone is no figure)
    ret_corners = [c["name"] for c in spec["corners"] if "retention" in c["use"]]
    v = _json(B / "dff_tspc_1" / "retention" / "retention.json")
    if not v or not all(k in (v.get("figures") or {}) for k in ret_corners):
        add("§7", "TSPC flip-flop retention at " + ", ".join(ret_corners),
            "no retention figures in this build" + ("" if "dff_tspc_1" in built
                                                   else " (dff_tspc_1 not built)"))
    v = _json(B / "plat_1" / "pulse" / "margin.json")
    if not v or not all(k in (v.get("figures") or {}) for k in spec["pulsed_latch"]["corners"]):
        add("§7", "pulsed latch pulse-width margin at " + ", ".join(spec["pulsed_latch"]["corners"]),
            "no margin figures in this build" + ("" if {"pulsegen_1", "plat_1"} <= built
                                                else " (pulsegen_1 and plat_1 not built)"))
    blk = spec["first_release"]["block"]
    v = _json(config.build_dir() / "blocks" / blk["name"] / "signoff.json")
    if not v or v.get("pass") is not True:
        add("§9", f"block {blk['name']} ({blk['stages']}-stage micropipeline, routed, DRC/LVS, "
            f"extracted simulation at {blk['check_corner']})", "no passing sign-off and "
            "simulation of the block in this build")
    trio = ("c2_martin_1", "c2_sutherland_1", "c2_vanberkel_1")
    v = _json(config.build_dir() / "report" / "c2_trio.json")
    if not v or not all(t in (v.get("figures") or {}) for t in trio):
        missing = [t for t in trio if t not in built]
        add("§11", "three 2-input C-element topologies side by side", "no figures in this build"
            + (f" ({', '.join(missing)} not built)" if missing else ""))
    # --- the PCells of the parts list (§9): built, and each one's own Magic DRC
    # and extraction test passed in this run
    res = _json(config.build_dir() / "test-results.json")
    pcell_rows(res, add)
    # --- faults (§12) and listed misses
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
            else:               # failed, skipped, or anything not passed: a failure
                add("failed", nodeid, f"test {r.get('outcome')} in this run")
        for gate, fid in expected_faults(spec):
            if (gate, fid) in caught:
                continue
            if (gate, fid) in missed:
                add("§12", f"fault {gate}: {fid}", "planted, not caught: " + "; ".join(missed[(gate, fid)]))
            else:
                needs = FAULT_NEEDS.get((gate, fid))
                if needs and needs not in built:
                    why = f"not planted: {needs} is not built"
                elif gate == "block":
                    why = "not planted: the block and its flow are not built"
                else:
                    why = "not planted, or not caught, in this run"
                add("§12", f"fault {gate}: {fid}", why)
    return rows


def pcell_rows(res, add) -> None:
    """A row for each part of the parts list without a PCell (with its Magic
    DRC and extraction tests, not built either), and for each test of a built
    part that did not pass in this run (res: build/test-results.json, or None)."""
    from . import pcells
    for key, (words, names) in pcells.PARTS.items():
        missing = [n for n in names if not callable(getattr(pcells, n, None))]
        if not names or missing:
            add("§9", f"PCell {words}", "not built: no PCell in quorumcells/pcells/ draws it"
                + (f" ({', '.join(missing)} missing)" if missing else "")
                + ", and its own Magic DRC and extraction tests are not built")
            continue
        tests = PCELL_TESTS.get(key, {})
        for what in ("Magic DRC", "extraction"):
            tid = tests.get(what)
            if tid is None:
                add("§9", f"PCell {words}: {what} test", "no test of it is named "
                    "(quorumcells/unmet.py, PCELL_TESTS)")
                continue
            runs = {} if res is None else {k: v for k, v in res.items()
                                           if k == tid or k.startswith(tid + "[")}
            if not runs or any(v.get("outcome") != "passed" for v in runs.values()):
                add("§9", f"PCell {words}: {what} test", f"{tid} did not pass in this run"
                    + ("" if runs else " (not run)"))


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
