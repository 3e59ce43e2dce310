"""Extraction with parasitic capacitance: the netlist all characterisation uses.

    python -m quorumcells.signoff.pex <cell>
    python -m quorumcells.signoff.pex --kit <kit_cell>     (a cell of compare/kit_cells.yaml)

Magic, not in LVS mode: `extract all; ext2spice format ngspice;
ext2spice subcircuits top on; ext2spice cthresh 0; ext2spice short resistor;
ext2spice -o` (all coupling and ground capacitances kept; ports that the
layout joins, as in the tap cell, stay in the port list, joined by a 0-ohm
resistor). Writes build/cells/<cell>/pex/qc12t__<cell>.pex.spice; fails
unless it holds `.subckt qc12t__<cell>` with the ports in the CDL's order.

extract_kit(kit_cell) runs the same extraction on the kit's own layout, read
where it lies (libs.ref/sky130_fd_sc_hd/mag/<kit_cell>.mag, by absolute
path; nothing is copied into the repository and nothing is written under
$PDK_ROOT: Magic's files go to build/kit/<kit_cell>/), and checks the port
order against the kit's own CDL (libs.ref/sky130_fd_sc_hd/cdl).

Both then check that the netlist simulates: ngspice 45, `.lib
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` (that library sets
`.option scale=1.0u`: the extracted w and l are read in um), an operating
point at the tt 0.50 V corner's supply with VPWR/VPB at the supply, VGND/VNB
at 0 and every other port tied to 0 V through 1 GOhm; every port voltage must
be printed and lie within the rails.
Verdict: pex.json beside the netlist.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from quorumcells import config, tools
from quorumcells.signoff import netlist
from quorumcells.signoff.common import (CheckFailed, SignoffError, cell_cdl, cell_mag, check_mag,
                                        clear, cli, require_file, run_magic, run_tool)

STEP = "pex"
RAIL_SLACK_V = 0.05          # a port voltage beyond a rail by more than this is a failure


def _extract(mag: Path, top: str, rundir: Path, out: Path) -> float:
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    clear([out, rundir / f"{top}.ext"])
    mag = check_mag(Path(mag).resolve())
    r = run_magic("extract", {"mag": mag, "top": top, "dir": rundir,
                              "mode": "pex", "out": Path(out).resolve()}, rundir, "extract")
    require_file(out, "extracted netlist")
    canonical_order(Path(out))
    return r.seconds


def canonical_order(path: Path) -> None:
    """Put the subcircuit's elements in one order, whatever order Magic wrote
    them in (it differs from run to run): devices, then resistors, then
    capacitors, each sorted by what they connect and their values, and named
    anew in that order. ngspice's results move by about 0.1 % with the order
    of the elements; in one order every build simulates the same netlist."""
    lines: list[str] = []
    for ln in path.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    try:
        i0 = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
        i1 = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends") and i > i0)
    except StopIteration:
        raise SignoffError(f"{path}: no .subckt ... .ends") from None
    body = [ln for ln in lines[i0 + 1:i1] if ln.strip()]
    groups: dict[str, list[str]] = {"X": [], "R": [], "C": []}
    for ln in body:
        k = ln[:1].upper()
        if k not in groups:
            raise SignoffError(f"{path}: unexpected line in the extracted subcircuit: {ln!r}")
        toks = ln.split()
        if k in "RC" and len(toks) >= 4:
            a, b = sorted(toks[1:3])
            toks = toks[:1] + [a, b] + toks[3:]
        groups[k].append(" ".join(toks[1:]))
    out = lines[:i0 + 1]
    for k in ("X", "R", "C"):
        out += [f"{k}{n} {rest}" for n, rest in enumerate(sorted(groups[k]))]
    out += lines[i1:]
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(path)


def netlist_facts(path: Path, top: str) -> dict:
    sc = netlist.read_subckt(path, top)
    kinds: dict[str, int] = {}
    for e in sc.elements:
        kinds[e[0].upper()] = kinds.get(e[0].upper(), 0) + 1
    shorts = [e.split()[1:3] for e in sc.elements if e[0] in "Rr" and e.split()[1] in sc.ports
              and e.split()[2] in sc.ports]
    return {"ports": sc.ports, "devices": kinds.get("X", 0) + kinds.get("M", 0),
            "capacitors": kinds.get("C", 0), "elements": kinds, "joined_ports": shorts}


# ------------------------------------------------------------- ngspice

def supply_v() -> tuple[str, float]:
    c = config.corner(config.spec()["vmin"]["target_corner"])
    return c["section"], float(c["vdd_v"])


def sim_check(spice: Path, top: str, ports: list[str], rundir: Path) -> dict:
    """Operating point of the extracted subcircuit in ngspice (see module doc)."""
    ngspice = tools.which("ngspice")
    section, vdd = supply_v()
    naming = config.spec()["naming"]
    high = {naming["power_pins"][0], naming["body_pins"][0]}      # VPWR, VPB
    low = {naming["power_pins"][1], naming["body_pins"][1]}       # VGND, VNB
    rundir = Path(rundir).resolve()
    deck = rundir / "opcheck.sp"
    lines = [f"* {top}: operating point of the extracted netlist (quorumcells.signoff.pex)",
             f".lib {config.models_lib()} {section}",
             f".include {Path(spice).resolve()}"]
    for i, p in enumerate(ports):
        if p in high:
            lines.append(f"Vqc{i} {p} 0 {vdd}")
        elif p in low:
            lines.append(f"Vqc{i} {p} 0 0")
        else:
            lines.append(f"Rqc{i} {p} 0 1e9")
    lines += [f"Xdut {' '.join(ports)} {top}",
              ".option gmin=1e-15",
              ".control", "op"]
    lines += [f"print v({p})" for p in ports]
    lines += ["quit", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    # the compatibility mode of the characteriser and the bench (the kit's own
    # libs.tech/ngspice/spinit settings), one thread
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    r = run_tool([ngspice, "-b", deck.name], rundir, rundir / "ngspice.log",
                 env={"OMP_NUM_THREADS": "1"})
    bad = [ln for ln in r.text.splitlines()
           if re.match(r"^\s*(error|fatal)", ln, re.I) or "could not find a valid modelname" in ln
           or "singular matrix" in ln.lower() or "no convergence" in ln.lower()]
    volts = {}
    for p in ports:
        m = re.search(rf"^v\({re.escape(p.lower())}\)\s*=\s*(\S+)\s*$", r.stdout, re.M | re.I)
        if m:
            try:
                volts[p] = float(m.group(1))
            except ValueError:
                pass
    problems = []
    if r.returncode != 0:
        problems.append(f"ngspice exited {r.returncode}")
    if bad:
        problems.append(f"ngspice errors: {bad[:3]}")
    missing = [p for p in ports if p not in volts]
    if missing:
        problems.append(f"no operating point printed for {missing}")
    for p, v in volts.items():
        if not math.isfinite(v) or v < -RAIL_SLACK_V or v > vdd + RAIL_SLACK_V:
            problems.append(f"v({p}) = {v} outside the rails 0 .. {vdd} V")
    return {"deck": str(deck), "section": section, "vdd_v": vdd, "volts": volts,
            "seconds": round(r.seconds, 2), "log": str(r.log), "problems": problems}


# ----------------------------------------------------------------- gate

def _verdict(top: str, out: Path, ref_ports: list[str], ref_from: str, t_magic: float,
             rundir: Path, extra: dict) -> dict:
    facts = netlist_facts(out, top)
    problems = []
    pf = netlist.port_faults(facts["ports"], ref_ports)
    kind = ref_from.rsplit(" ", 1)[0]          # "CDL" or "kit CDL"
    for r in pf.get("ports_out_of_order", []):
        problems.append(f"port order at position {r['position']}: netlist {r['layout']}, "
                        f"{kind} {r['schematic']}")
    if pf.get("ports_missing"):
        problems.append(f"ports of the {kind} missing from the netlist's "
                        f".subckt line: {' '.join(pf['ports_missing'])}")
    if pf.get("ports_extra"):
        problems.append(f"netlist ports not in the {kind}: "
                        f"{' '.join(pf['ports_extra'])}")
    if facts["ports"] != ref_ports:
        problems.append(f"port order {' '.join(facts['ports'])} != {ref_from} "
                        f"{' '.join(ref_ports)}")
    if facts["capacitors"] == 0:
        problems.append("no capacitors in the netlist: parasitics not extracted")
    sim = sim_check(out, top, facts["ports"], rundir)
    problems += sim["problems"]
    v = {**extra, "netlist": str(out), "ports": facts["ports"], "reference_ports": ref_ports,
         "reference": ref_from, "devices": facts["devices"], "capacitors": facts["capacitors"],
         "joined_ports": facts["joined_ports"], "port_faults": pf, "ngspice_op": sim,
         "seconds": {"magic_extract": round(t_magic, 2), "ngspice": sim["seconds"]},
         "problems": problems, "pass": not problems}
    v["summary"] = ("; ".join(problems) if problems else
                    f"{facts['devices']} devices, {facts['capacitors']} capacitors, "
                    f"ports {' '.join(facts['ports'])}")
    return v


def pex(cell: str, mag: Path | None = None, cdl: Path | None = None,
        rundir: Path | None = None) -> dict:
    top = config.full_name(cell)
    rundir = Path(rundir or config.run_dir(cell, STEP)).resolve()
    out = rundir / f"{top}.pex.spice"
    clear([out])
    cdl = Path(cdl or cell_cdl(cell)).resolve()
    ref = netlist.read_subckt(cdl, top)
    t = _extract(Path(mag or cell_mag(cell)), top, rundir, out)
    v = _verdict(top, out, ref.ports, f"CDL {cdl}", t, rundir, {"cell": cell})
    if not v["pass"]:
        raise CheckFailed(v)
    return v


def kit_dir(kit_cell: str) -> Path:
    if not re.fullmatch(r"[A-Za-z0-9_]+", kit_cell):
        raise SignoffError(f"not a kit cell name: {kit_cell!r}")
    d = config.build_dir() / "kit" / kit_cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def extract_kit(kit_cell: str) -> dict:
    """The kit's own layout through the same extraction: returns the verdict
    (written to build/kit/<kit_cell>/pex.json); raises on failure."""
    rundir = kit_dir(kit_cell).resolve()
    out = rundir / f"{kit_cell}.pex.spice"
    clear([out])
    mag = config.kit_sc_hd("mag", f"{kit_cell}.mag")
    cdl = config.kit_sc_hd("cdl", "sky130_fd_sc_hd.cdl")
    ref = netlist.read_subckt(cdl, kit_cell)
    t = _extract(mag, kit_cell, rundir, out)
    v = _verdict(kit_cell, out, ref.ports, f"kit CDL {cdl}", t, rundir,
                 {"kit_cell": kit_cell, "mag": str(mag)})
    if not v["pass"]:
        raise CheckFailed(v)
    return v


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) == 2 and argv[0] == "--kit":
        k = argv[1]
        return cli(STEP, lambda: kit_dir(k) / "pex.json", lambda: extract_kit(k),
                   ["quorumcells.signoff.pex"] + argv)
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m quorumcells.signoff.pex <cell> | --kit <kit_cell>",
              file=sys.stderr)
        return 2
    cell = argv[0]
    return cli(STEP, lambda: config.run_dir(cell, STEP) / "pex.json", lambda: pex(cell),
               ["quorumcells.signoff.pex", cell])


if __name__ == "__main__":
    sys.exit(main())
