"""GDS -> Magic .mag, with the port order of the layout's own pins sidecar.

    python -m quorumcells.signoff.gds2mag <cell>

Reads build/cells/<cell>/qc12t__<cell>.gds and .pins.json, writes
qc12t__<cell>.mag beside them (Magic: `gds maskhints yes; gds read; load;
port <name> index <i>; save`), then checks the result twice:
- the saved .mag holds exactly the declared ports, each name with one index,
  in the declared order;
- a fresh Magic session extracts the saved .mag (`ext2spice lvs`), and the
  .ext port indices and the `.subckt` line follow the declared order (a port
  shorted to another, as in the tap cell, is left out of the `.subckt` line by
  ext2spice and is accepted only if the .ext joins it to a declared port).
The port order is never taken from the CDL (`readspice` would copy the CDL's
order and hide a swap in its `.subckt` line). Before Magic runs, the GDS is
read whole (gdstk: a file cut short fails here, where Magic would convert
what it got) and each declared port must have a label on the top cell.
The verdict names each port that is wrong: ports_missing (declared, not in
the layout), ports_not_declared (in the layout, not in the sidecar).
Verdict: build/cells/<cell>/gds2mag/gds2mag.json.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from quorumcells import config
from quorumcells.signoff import contexts, netlist
from quorumcells.signoff.common import (CheckFailed, SignoffError, cell_gds, cell_mag, cell_pins,
                                        check_mag, clear, cli, read_pins, require_file,
                                        run_magic)

STEP = "gds2mag"


def mag_ports(mag: Path) -> dict[str, set[int]]:
    """Port name -> the set of indices its labels carry in a .mag file."""
    p = check_mag(mag)
    lines = p.read_text().splitlines()
    out: dict[str, set[int]] = {}
    for a, b in zip(lines, lines[1:]):
        if b.startswith("port ") and (a.startswith("flabel ") or a.startswith("rlabel ")):
            m = re.match(r"port\s+(-?\d+)\b", b)
            if not m:
                raise SignoffError(f"{p}: unparsed port line {b!r}")
            out.setdefault(a.split()[-1], set()).add(int(m.group(1)))
    return out


def check_order(declared: list[str], ext: netlist.Ext, subckt: netlist.Subckt) -> list[str]:
    """Problems with the extracted port order (empty list: in order)."""
    problems = []
    if ext.port_order() != declared:
        problems.append(f".ext port order {ext.port_order()} != declared {declared}")
    nets = ext.nets()
    net_of = {n: i for i, s in enumerate(nets) for n in s}
    expect = [p for p in declared if p in subckt.ports]
    if subckt.ports != expect:
        problems.append(f".subckt ports {subckt.ports} are not in the declared order {declared}")
    for p in declared:
        if p in subckt.ports:
            continue
        partners = [q for q in subckt.ports if net_of.get(q) is not None
                    and net_of.get(q) == net_of.get(p)]
        if not partners:
            problems.append(f"declared port {p} is missing from the .subckt line and "
                            f"joined to no port there")
    extra = [p for p in subckt.ports if p not in declared]
    if extra:
        problems.append(f".subckt has ports not declared: {extra}")
    return problems


def convert(cell: str, gds: Path | None = None, pins: Path | None = None,
            mag: Path | None = None, rundir: Path | None = None) -> dict:
    """GDS -> .mag for one cell; returns the verdict, raises SignoffError."""
    top = config.full_name(cell)
    gds = Path(gds or cell_gds(cell)).resolve()
    pins = Path(pins or cell_pins(cell)).resolve()
    mag = Path(mag or cell_mag(cell)).resolve()
    rundir = Path(rundir or config.run_dir(cell, STEP)).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    check_spice = rundir / f"{top}.ports.spice"
    clear([mag, check_spice, rundir / f"{top}.ext"])
    require_file(gds, "GDS")
    sidecar = read_pins(pins)
    declared = list(sidecar["ports"])
    if sidecar.get("name", top) != top:
        raise SignoffError(f"pins sidecar names {sidecar.get('name')!r}, not {top}")
    # the GDS read whole first: Magic reads a file cut short without complaint
    # and converts what it got
    _, top_cell = contexts.read_cell(gds, top)
    labels = {lb.text for lb in top_cell.get_labels()}
    unlabelled = [p for p in declared if p not in labels]
    if unlabelled:
        v = {"cell": cell, "gds": str(gds), "declared_ports": declared,
             "ports_missing": unlabelled, "problems": [
                 f"declared port {p} has no label in the GDS" for p in unlabelled],
             "pass": False}
        v["summary"] = "; ".join(v["problems"])
        raise CheckFailed(v)

    r1 = run_magic(STEP, {"gds": gds, "top": top, "mag": mag, "ports": declared},
                   rundir, "gds2mag")
    got = mag_ports(mag)
    problems = []
    undeclared = [p for p in sorted(got) if p not in declared]
    absent = [p for p in declared if p not in got]
    problems += [f"layout port {p} is not declared in the pins sidecar" for p in undeclared]
    problems += [f"declared port {p} is not a port of the .mag" for p in absent]
    if set(got) != set(declared):
        problems.append(f".mag ports {sorted(got)} != declared {sorted(declared)}")
    for i, p in enumerate(declared, 1):
        if p in got and got[p] != {i}:
            problems.append(f".mag port {p} carries indices {sorted(got[p])}, not {{{i}}}")

    r2 = run_magic("extract", {"mag": mag, "top": top, "dir": rundir, "mode": "lvs",
                               "out": check_spice}, rundir, "ports")
    ext = netlist.read_ext(rundir / f"{top}.ext")
    sub = netlist.read_subckt(check_spice, top)
    problems += check_order(declared, ext, sub)
    verdict = {
        "cell": cell, "gds": str(gds), "mag": str(mag),
        "declared_ports": declared, "ext_port_order": ext.port_order(),
        "subckt_ports": sub.ports,
        "seconds": {"magic_gds2mag": round(r1.seconds, 2), "magic_extract": round(r2.seconds, 2)},
        "ports_not_declared": undeclared, "ports_missing": absent,
        "problems": problems, "pass": not problems,
        "report": str(r1.log),
    }
    if problems:
        verdict["summary"] = "; ".join(problems)
        raise CheckFailed(verdict)
    verdict["summary"] = f"{mag.name}: ports {' '.join(declared)}"
    return verdict


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m quorumcells.signoff.gds2mag <cell>", file=sys.stderr)
        return 2
    cell = argv[0]
    return cli(STEP, lambda: config.run_dir(cell, STEP) / f"{STEP}.json",
               lambda: convert(cell), ["quorumcells.signoff.gds2mag", cell])


if __name__ == "__main__":
    sys.exit(main())
