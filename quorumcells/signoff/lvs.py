"""LVS: Magic extraction of the cell's .mag against its CDL, with netgen.

    python -m quorumcells.signoff.lvs <cell> [--schematic PATH]

1. Magic: `load <abs .mag>; extract all; ext2spice lvs; ext2spice -o`.
2. netgen: `netgen -batch lvs "<ext> qc12t__<cell>" "<cdl> qc12t__<cell>"
   $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt -json`.
Pass (quorumcells library specification, §8) only when out.txt ends in
`Final result: Circuits match uniquely.` without `Property errors were
found.`, out.json agrees (same devices and net counts, no bad nets, no bad
elements, no property errors), AND the extracted `.subckt` port order equals
the CDL's `.subckt` line (netgen matches pins by name and would not see a
swap there).

A cell whose CDL has no devices (the tap cell) is "not checked" by netgen,
which is no pass. Its connectivity is read from the .ext file instead: no
devices; every CDL port present, with the .ext port order equal to the CDL's;
VPWR joined to VPB and VGND to VNB; no other net.

Verdict: build/cells/<cell>/lvs/lvs.json; raw reports out.txt, out.json,
netgen.log and the extracted netlist beside it.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from quorumcells import config, tools
from quorumcells.signoff import netlist
from quorumcells.signoff.common import (CheckFailed, SignoffError, cell_cdl, cell_mag, check_mag,
                                        clear, cli, require_file, run_magic, run_tool)

STEP = "lvs"
MATCH = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


def extract_lvs(mag: Path, top: str, rundir: Path) -> tuple[Path, Path, float]:
    """Magic extraction for LVS; returns (netlist, .ext, seconds)."""
    mag = check_mag(Path(mag).resolve())
    rundir = Path(rundir).resolve()
    out = rundir / f"{top}.spice"
    ext = rundir / f"{top}.ext"
    clear([out, ext])
    r = run_magic("extract", {"mag": mag, "top": top, "dir": rundir, "mode": "lvs",
                              "out": out}, rundir, "extract")
    require_file(out, "extracted netlist")
    require_file(ext, ".ext file")
    return out, ext, r.seconds


# ------------------------------------------------------------- netgen

def parse_out_txt(path: Path) -> dict:
    """The final verdict of netgen's text report."""
    p = require_file(path, "netgen report")
    lines = [ln.strip() for ln in p.read_text(errors="replace").splitlines()]
    idx = [i for i, ln in enumerate(lines) if ln.startswith("Final result:")]
    if not idx:
        raise SignoffError(f"{p}: no 'Final result:' line (report cut short or netgen failed)")
    i = idx[-1]
    final = lines[i][len("Final result:"):].strip()
    rest = [ln for ln in lines[i + 1:] if ln and ln != "."]
    if not final and rest:                # the verdict may stand on the next line
        final, rest = rest[0], rest[1:]
    prop = bool(rest) and rest[0].startswith(PROPERTY_ERRORS)
    return {"final": final, "property_errors": prop,
            "unique_match": final == MATCH,
            "not_checked": "Not checked" in final or "has no elements" in final}


def parse_out_json(path: Path, top: str) -> dict:
    """The top cell's comparison in netgen's JSON report."""
    p = require_file(path, "netgen JSON report")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise SignoffError(f"{p}: not valid JSON: {exc}") from exc
    if not isinstance(data, list):
        raise SignoffError(f"{p}: not a list of comparisons")
    tops = [d for d in data if isinstance(d, dict)
            and [str(x).lower() for x in d.get("name", [])] == [top.lower(), top.lower()]]
    if len(tops) != 1:
        raise SignoffError(f"{p}: {len(tops)} comparisons of {top}, expected one")
    d = tops[0]
    for k in ("devices", "nets", "badnets", "badelements", "pins"):
        if k not in d:
            raise SignoffError(f"{p}: comparison of {top} has no '{k}'")
    dev = d["devices"]
    nets = d["nets"]
    props = d.get("properties") or []
    pins = d["pins"]
    same_devices = (len(dev) == 2 and
                    sorted(map(tuple, dev[0])) == sorted(map(tuple, dev[1])))
    same_pins = len(pins) == 2 and sorted(pins[0]) == sorted(pins[1])
    ok = (same_devices and len(nets) == 2 and nets[0] == nets[1]
          and not d["badnets"] and not d["badelements"] and not props and same_pins)
    return {"devices": dev, "nets": nets, "badnets": len(d["badnets"]),
            "badelements": len(d["badelements"]), "property_errors": props,
            "pins": pins, "match": ok}


def run_netgen(layout: Path, schematic: Path, top: str, rundir: Path) -> dict:
    netgen = tools.which("netgen")
    setup = config.netgen_setup()
    rundir = Path(rundir).resolve()
    out_txt, out_json = rundir / "out.txt", rundir / "out.json"
    clear([out_txt, out_json])
    r = run_tool([netgen, "-batch", "lvs", f"{Path(layout).resolve()} {top}",
                  f"{Path(schematic).resolve()} {top}", setup, out_txt.name, "-json"],
                 rundir, rundir / "netgen.log")
    txt = parse_out_txt(out_txt)
    res = {"seconds": round(r.seconds, 2), "report": str(out_txt), **txt}
    if txt["not_checked"]:
        return res
    js = parse_out_json(out_json, top)
    res["json"] = js
    return res


# ------------------------------------------------------- device-less cell

def tap_connectivity(ext: netlist.Ext, schematic_ports: list[str]) -> list[str]:
    """Problems of a cell without devices (empty list: connected as the
    template asks)."""
    problems = []
    naming = config.spec()["naming"]
    pairs = list(zip(naming["power_pins"], naming["body_pins"]))   # (VPWR, VPB), (VGND, VNB)
    if ext.devices:
        problems.append(f"{len(ext.devices)} devices extracted in a cell without devices")
    if ext.uses:
        problems.append(f"subcells in a cell without devices: {len(ext.uses)}")
    missing = [p for p in schematic_ports if p not in ext.ports]
    if missing:
        problems.append(f"ports missing from the layout: {missing}")
    extra = [p for p in ext.ports if p not in schematic_ports]
    if extra:
        problems.append(f"layout ports not in the schematic: {extra}")
    if not missing and not extra and ext.port_order() != schematic_ports:
        problems.append(f"port order {ext.port_order()} != schematic {schematic_ports}")
    nets = ext.nets()
    want = [set(p) for p in pairs]
    for pw in want:
        if not any(pw <= s for s in nets):
            problems.append(f"{' and '.join(sorted(pw))} are not one net")
    for s in nets:
        if not any(pw <= s for pw in want) or len([pw for pw in want if pw <= s]) > 1:
            problems.append(f"net {sorted(s)} is not one of {[sorted(p) for p in want]}")
        others = sorted(n for n in s if n not in schematic_ports)
        if others:
            problems.append(f"net {sorted(s)} holds names that are no port: {others}")
    return problems


# ----------------------------------------------------------------- gate

def lvs(cell: str, schematic: Path | None = None, mag: Path | None = None,
        rundir: Path | None = None) -> dict:
    top = config.full_name(cell)
    rundir = Path(rundir or config.run_dir(cell, STEP)).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    schematic = Path(schematic or cell_cdl(cell)).resolve()
    mag = Path(mag or cell_mag(cell)).resolve()
    clear([rundir / "out.txt", rundir / "out.json"])
    sch = netlist.read_subckt(schematic, top)        # garbled or missing: fails here
    layout, ext_path, t_magic = extract_lvs(mag, top, rundir)
    lay = netlist.read_subckt(layout, top)
    ext = netlist.read_ext(ext_path)
    devices_in_schematic = [e for e in sch.elements if e[:1].upper() in "XM"]
    ng = run_netgen(layout, schematic, top, rundir)
    v: dict = {"cell": cell, "schematic": str(schematic), "mag": str(mag),
               "layout_netlist": str(layout),
               "substrate_node": ext.substrate,
               "ports": {"layout": lay.ports, "schematic": sch.ports},
               "netgen": ng,
               "seconds": {"magic_extract": round(t_magic, 2), "netgen": ng["seconds"]}}
    problems = []
    if not devices_in_schematic:
        v["mode"] = "no devices: connectivity from the .ext file"
        v["ports"]["layout_ext_order"] = ext.port_order()
        v["nets"] = [sorted(s) for s in ext.nets()]
        problems += tap_connectivity(ext, sch.ports)
        if not ng["not_checked"] and not ng["unique_match"]:
            problems.append(f"netgen: {ng['final']}")
    else:
        v["mode"] = "netgen"
        if ng["not_checked"]:
            problems.append(f"netgen did not check the cell: {ng['final']}")
        else:
            if not ng["unique_match"]:
                problems.append(f"netgen: {ng['final']}")
            if ng["property_errors"]:
                problems.append("netgen: property errors")
            js = ng["json"]
            if js["property_errors"]:
                problems.append(f"netgen JSON: property errors {js['property_errors']}")
            if not js["match"]:
                problems.append(f"netgen JSON: no match (devices {js['devices']}, nets "
                                f"{js['nets']}, bad nets {js['badnets']}, bad elements "
                                f"{js['badelements']})")
            if ng["unique_match"] and not ng["property_errors"] and not js["match"]:
                problems.append("netgen text and JSON reports disagree")
        if lay.ports != sch.ports:
            problems.append(f"port order: layout {' '.join(lay.ports)} != schematic "
                            f"{' '.join(sch.ports)}")
    v["problems"] = problems
    v["pass"] = not problems
    v["summary"] = "; ".join(problems) if problems else f"{v['mode']}: match, ports in order"
    if problems:
        raise CheckFailed(v)
    return v


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    schematic = None
    if len(argv) == 3 and argv[1] == "--schematic":
        schematic = Path(argv[2])
        argv_cell = argv[0]
    elif len(argv) == 1 and not argv[0].startswith("-"):
        argv_cell = argv[0]
    else:
        print("usage: python -m quorumcells.signoff.lvs <cell> [--schematic PATH]",
              file=sys.stderr)
        return 2
    cell = argv_cell
    # LVS against another schematic runs in a folder of its own: the cell's
    # own verdict (lvs/lvs.json, against its CDL) is left as it stands
    rundir = config.run_dir(cell, STEP, "schematic") if schematic else config.run_dir(cell, STEP)
    return cli(STEP, lambda: rundir / "lvs.json",
               lambda: lvs(cell, schematic, rundir=rundir), ["quorumcells.signoff.lvs"] + argv)


if __name__ == "__main__":
    sys.exit(main())
