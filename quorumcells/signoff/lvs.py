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
netgen.log and the extracted netlist beside it. Its `faults` name what
differs (circuit 1 of netgen's reports is the layout, circuit 2 the
schematic), and its summary has one line for each:
- property_mismatches: property, model, both devices, both values, and
  netgen's delta and cutoff from out.txt;
- model_mismatches: a layout device of one model where the schematic has
  another (an nfet_01v8 for an nfet_01v8_lvt);
- devices_missing / devices_extra: by model, count and instance;
- shorted_ports (schematic ports that are one net in the .ext),
  shorted_nets (a layout net whose device-pin fanout is that of two or more
  schematic nets), split_nets (the reverse: an open);
- ports_out_of_order (position, layout port, schematic port),
  ports_missing / ports_extra of the layout's .subckt line.
"""
from __future__ import annotations

import json
import re
import sys
from collections import Counter
from itertools import combinations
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
            "not_checked": "Not checked" in final or "has no elements" in final,
            "property_lines": property_lines(lines)}


_PAIR = re.compile(r"^(\S+) vs\. (\S+):$")
_PROP = re.compile(r"^(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+"
                   r"\(delta=([-\d.eE+]+)%, cutoff=([-\d.eE+]+)%\)$")


def property_lines(lines: list[str]) -> list[dict]:
    """netgen's text lines for each property error:
        <model>:<layout instance> vs. <model>:<schematic instance>:
         w circuit1: 0.42   circuit2: 0.4   (delta=4.88%, cutoff=1%)
    one dict per property line (circuit 1 is the layout, circuit 2 the
    schematic)."""
    out = []
    pair = None
    for ln in lines:
        m = _PAIR.match(ln)
        if m:
            pair = m.groups()
            continue
        m = _PROP.match(ln)
        if m and pair:
            out.append({"layout_device": pair[0], "schematic_device": pair[1],
                        "property": m.group(1), "layout": m.group(2),
                        "schematic": m.group(3), "delta_pct": float(m.group(4)),
                        "cutoff_pct": float(m.group(5))})
    return out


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
            "pins": pins, "match": ok,
            "badnets_list": d["badnets"], "badelements_list": d["badelements"]}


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


# ------------------------------------------------------------ diagnosis

NO_MATCH = ("(no matching element)", "(no matching instance)", "(no matching net)",
            "(no matching pin)")


def _inst(name: str) -> tuple[str, str]:
    """'sky130_fd_pr__nfet_01v8_lvt:mn' -> (model, instance)."""
    model, _, inst = str(name).rpartition(":")
    return (model, inst) if model else (str(name), "")


def _fanout(entries) -> Counter:
    """A netgen net's fanout [[model, pin, count], ...] as a Counter."""
    c: Counter = Counter()
    for e in entries or []:
        if not isinstance(e, (list, tuple)) or len(e) != 3:
            raise SignoffError(f"netgen JSON: unparsed net fanout entry {e!r}")
        if e[0]:
            c[(str(e[0]), str(e[1]))] += int(e[2])
    return c


def _sides(group, what: str) -> tuple[list, list]:
    if not isinstance(group, (list, tuple)) or len(group) != 2:
        raise SignoffError(f"netgen JSON: unparsed {what} group {group!r}")
    return list(group[0] or []), list(group[1] or [])


def _joins(one: Counter, parts: list[tuple[str, Counter]]) -> list[str] | None:
    """Names of 2..4 of `parts` whose fanouts add up to `one`, or None."""
    parts = [(n, f) for n, f in parts if n not in NO_MATCH and f]
    for k in range(2, min(4, len(parts)) + 1):
        for combo in combinations(parts, k):
            if sum((f for _, f in combo), Counter()) == one:
                return sorted(n for n, _ in combo)
    return None


def diagnose(js: dict, prop_lines: list[dict]) -> dict:
    """Name what netgen found (circuit 1 is the layout, circuit 2 the
    schematic): each property that differs, with its device and both values;
    each device whose model differs; the devices missing from the layout or
    extra in it, by model and instance; a layout net that joins two or more
    schematic nets (a short) and a schematic net split over two or more
    layout nets (an open), found by their device-pin fanouts."""
    out: dict = {"property_mismatches": [], "model_mismatches": [], "devices_missing": [],
                 "devices_extra": [], "shorted_nets": [], "split_nets": []}
    # --- properties
    for entry in js.get("property_errors") or []:
        try:
            (ldev, lprops), (sdev, sprops) = entry
            lp = {str(k): str(v) for k, v in lprops}
            sp = {str(k): str(v) for k, v in sprops}
        except (TypeError, ValueError) as exc:
            raise SignoffError(f"netgen JSON: unparsed property entry {entry!r}") from exc
        for prop in sorted(set(lp) | set(sp)):
            row = {"model": _inst(ldev)[0], "layout_device": ldev, "schematic_device": sdev,
                   "property": prop, "layout": lp.get(prop), "schematic": sp.get(prop)}
            for t in prop_lines:
                if (t["layout_device"], t["schematic_device"], t["property"]) == (ldev, sdev, prop):
                    row["delta_pct"], row["cutoff_pct"] = t["delta_pct"], t["cutoff_pct"]
            out["property_mismatches"].append(row)
    # --- device counts by model
    dev = js.get("devices") or [[], []]
    counts = []
    for side in dev:
        c: Counter = Counter()
        for e in side:
            if not isinstance(e, (list, tuple)) or len(e) != 2:
                raise SignoffError(f"netgen JSON: unparsed device count {e!r}")
            if e[0] not in NO_MATCH:
                c[str(e[0])] += int(e[1])
        counts.append(c)
    lay_c, sch_c = counts if len(counts) == 2 else (Counter(), Counter())
    extra = {m: lay_c[m] - sch_c[m] for m in lay_c if lay_c[m] > sch_c[m]}
    missing = {m: sch_c[m] - lay_c[m] for m in sch_c if sch_c[m] > lay_c[m]}
    # --- unmatched instances: a layout device of one model in the place of a
    # schematic device of another is a model mismatch
    lay_un: list[str] = []
    sch_un: list[str] = []
    for group in js.get("badelements_list") or []:
        ls, ss = _sides(group, "element")
        lnames = [str(x[0]) for x in ls if x and str(x[0]) not in NO_MATCH]
        snames = [str(x[0]) for x in ss if x and str(x[0]) not in NO_MATCH]
        for ln, sn in zip(list(lnames), list(snames)):
            lm, sm = _inst(ln)[0], _inst(sn)[0]
            if lm != sm and extra.get(lm, 0) > 0 and missing.get(sm, 0) > 0:
                out["model_mismatches"].append({"layout_device": ln, "schematic_device": sn,
                                                "layout_model": lm, "schematic_model": sm})
                extra[lm] -= 1
                missing[sm] -= 1
                lnames.remove(ln)
                snames.remove(sn)
        lay_un += lnames
        sch_un += snames
    for m, n in sorted(missing.items()):
        if n > 0:
            out["devices_missing"].append({"model": m, "count": n, "schematic_devices":
                                           sorted(x for x in sch_un if _inst(x)[0] == m)})
    for m, n in sorted(extra.items()):
        if n > 0:
            out["devices_extra"].append({"model": m, "count": n, "layout_devices":
                                         sorted(x for x in lay_un if _inst(x)[0] == m)})
    # --- shorts and opens from the nets netgen could not match
    for group in js.get("badnets_list") or []:
        ls, ss = _sides(group, "net")
        lnets = [(str(x[0]), _fanout(x[1])) for x in ls if x]
        snets = [(str(x[0]), _fanout(x[1])) for x in ss if x]
        for name, f in lnets:
            if name in NO_MATCH:
                continue
            j = _joins(f, snets)
            if j:
                out["shorted_nets"].append({"layout_net": name, "schematic_nets": j})
        for name, f in snets:
            if name in NO_MATCH:
                continue
            j = _joins(f, lnets)
            if j:
                out["split_nets"].append({"schematic_net": name, "layout_nets": j})
    nets = js.get("nets") or []
    if len(nets) == 2 and nets[0] != nets[1]:
        out["net_count"] = {"layout": nets[0], "schematic": nets[1]}
    return out


def fault_texts(f: dict) -> list[str]:
    """One line per named fault of `diagnose` (and of the port checks)."""
    t = []
    for r in f.get("property_mismatches", []):
        d = (f", delta {r['delta_pct']:g} % > cutoff {r['cutoff_pct']:g} %"
             if "delta_pct" in r else "")
        t.append(f"property {r['property']} of {r['model']} (layout {r['layout_device']}, "
                 f"schematic {r['schematic_device']}): layout {r['layout']}, "
                 f"schematic {r['schematic']}{d}")
    for r in f.get("model_mismatches", []):
        t.append(f"device model: layout {r['layout_model']} ({r['layout_device']}) where the "
                 f"schematic has {r['schematic_model']} ({r['schematic_device']})")
    for r in f.get("devices_missing", []):
        t.append(f"device missing from the layout: {r['count']} x {r['model']} (schematic "
                 f"{', '.join(r['schematic_devices']) or '?'})")
    for r in f.get("devices_extra", []):
        t.append(f"extra device in the layout: {r['count']} x {r['model']} (layout "
                 f"{', '.join(r['layout_devices']) or '?'})")
    for r in f.get("shorted_ports", []):
        t.append(f"ports shorted in the layout: {' and '.join(r)} are one net")
    for r in f.get("shorted_nets", []):
        t.append(f"nets shorted in the layout: layout net {r['layout_net']} joins schematic "
                 f"nets {' and '.join(r['schematic_nets'])}")
    for r in f.get("split_nets", []):
        t.append(f"net open in the layout: schematic net {r['schematic_net']} is layout nets "
                 f"{' and '.join(r['layout_nets'])}")
    if "net_count" in f:
        t.append(f"net count: layout {f['net_count']['layout']}, schematic "
                 f"{f['net_count']['schematic']}")
    for r in f.get("ports_out_of_order", []):
        t.append(f"port order at position {r['position']}: layout {r['layout']}, "
                 f"schematic {r['schematic']}")
    if f.get("ports_missing"):
        t.append(f"schematic ports missing from the layout's .subckt line: "
                 f"{' '.join(f['ports_missing'])}")
    if f.get("ports_extra"):
        t.append(f"layout ports not in the schematic: {' '.join(f['ports_extra'])}")
    return t


def shorted_ports(ext: netlist.Ext, ports: list[str]) -> list[list[str]]:
    """Groups of two or more schematic ports that are one net in the layout's
    .ext (a cell with devices has no two ports on one net)."""
    return [sorted(p for p in s if p in ports) for s in ext.nets()
            if len([p for p in s if p in ports]) > 1]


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
        # the faults by name first: properties, models, devices, nets, ports
        faults = diagnose(ng["json"], ng.get("property_lines", [])) if "json" in ng else {}
        sp = shorted_ports(ext, sch.ports)
        if sp:
            faults["shorted_ports"] = sp
        faults.update(netlist.port_faults(lay.ports, sch.ports))
        v["faults"] = faults
        problems += fault_texts(faults)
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
