"""The kit's cells through the same extraction and benches, for comparison.

    python -m quorumcells.char.kit [--corner C] [--cell KIT_CELL] [--env E]
        [--netlist P] [--driver P] [--own-driver P]

The cells and their wiring are listed in compare/kit_cells.yaml: the kit's
inv_1 (A -> Y) stands beside the library's inv_1; the kit's maj3_1 with its
output X wired to its input C is a 2-input C-element (A, B -> Q = X: the
majority of A, B and the output holds the output while A and B differ) and
stands beside c2_vanberkel_1.
Each is extracted by the sign-off's extract_kit (the same Magic extraction
with parasitic capacitance as the library's cells) and run on the Vmin and
datasheet benches in two environments (ENVIRONMENTS):
- equal_load, "at equal load": the same drivers and FO4 load as the
  library's cells (the library's own inv_1, its extracted netlist);
- own_env, "in the kit's own environment": each input driven by the kit's
  inverter and the output loaded by four of its inputs (FO4), the inverter
  the cell's `own_inv` field names (the kit's sky130_fd_sc_hd__inv_1),
  extracted from the kit's layout as the cell itself is. The ideal sources
  before the drivers are the same in both (edges of the library's shape, a
  quarter of the corner's inv_1 FO4 edge): the driver shapes the edge the
  cell sees.
Results: build/kit/<kit_cell>/vmin/vmin.json and char/<corner>.json at equal
load, build/kit/<kit_cell>/own_env/vmin/vmin.json and own_env/char/
<corner>.json in the kit's own environment (stepped and bisection Vmin, as
for the library's cells; the datasheet part only: delay, energy, leakage,
area; no Liberty tables: the kit's cells are not put into the library).
Each result's `kit` field names its environment, driver and load.
The area is the kit's cell size, read from the MACRO's SIZE in the kit's
LEF. A cell whose run fails in one environment is not run in the next (its
failure is printed and the exit status is 1).
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from collections.abc import Mapping
from pathlib import Path

import yaml

from quorumcells import config, tools
from quorumcells.families import FamilyError, family

from . import common
from . import judge as J
from . import netlist as N
from . import vmin as V
from .characterise import characterise
from .decks import Dut
from .ngspice import SimError, processes_started

KIT_FIELDS = ("family", "pin_ports", "compare", "wiring", "note", "own_inv")

# The two environments of a kit cell: name -> (label, run folder under
# build/kit/<kit_cell>/, "" for the folder itself).
EQUAL_LOAD = "equal_load"
OWN_ENV = "own_env"
ENVIRONMENTS = {EQUAL_LOAD: ("at equal load", ""),
                OWN_ENV: ("in the kit's own environment", "own_env")}
DRIVER_PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")


class KitListError(config.ConfigError):
    """compare/kit_cells.yaml missing or garbled: the message names the file,
    and the kit cell and field at fault."""


def kit_list_path() -> Path:
    return config.REPO / "compare" / "kit_cells.yaml"


def load_kit_cells() -> dict:
    """The compared kit cells of compare/kit_cells.yaml, each with its family
    (function), pin_ports, compare, wiring and own_inv (the kit's inverter of
    its own environment: a cell of the list whose family is inv);
    KitListError names the file, the kit cell and the field at fault."""
    p = kit_list_path()
    try:
        data = config.kit_compare()
    except yaml.YAMLError as e:
        raise KitListError(f"{p}: not YAML: {e}") from e
    except config.ConfigError as e:
        raise KitListError(f"{p}: {e}") from e
    out = {}
    for name, k in data.items():
        if not isinstance(k, dict):
            raise KitListError(f"{p}: {name}: a mapping of {', '.join(KIT_FIELDS)}, not {k!r}")
        for f in KIT_FIELDS:
            if f not in k:
                raise KitListError(f"{p}: {name}: field {f!r} missing")
        try:
            func = family(k["family"])
        except FamilyError as e:
            raise KitListError(f"{p}: {name}: field 'family': {e}") from e
        if not isinstance(k["pin_ports"], dict):
            raise KitListError(f"{p}: {name}: field 'pin_ports': a mapping, not "
                               f"{k['pin_ports']!r}")
        out[name] = {"func": func, "pin_ports": k["pin_ports"], "compare": k["compare"],
                     "wiring": k["wiring"], "own_inv": k["own_inv"]}
    for name, k in out.items():
        inv = k["own_inv"]
        if inv not in out or not isinstance(data[inv], dict) or data[inv].get("family") != "inv":
            raise KitListError(f"{p}: {name}: field 'own_inv': {inv!r} is not an inverter "
                               f"(family inv) of this list")
    return out


class _KitCells(Mapping):
    """KIT_CELLS, read from compare/kit_cells.yaml when first used (so that a
    missing or garbled file fails the kit's own gate by name, not every
    import of this module)."""

    def __init__(self):
        self._data: dict | None = None

    def _all(self) -> dict:
        if self._data is None:
            self._data = load_kit_cells()
        return self._data

    def __getitem__(self, k):
        return self._all()[k]

    def __iter__(self):
        return iter(self._all())

    def __len__(self):
        return len(self._all())


KIT_CELLS = _KitCells()


def kit_netlist(kit_cell: str, corner: str) -> Path:
    """The kit cell's extracted netlist, from the sign-off's extract_kit."""
    try:
        from quorumcells.signoff.pex import extract_kit
    except ImportError as e:
        raise SimError(kit_cell, corner, "(netlist)",
                       f"quorumcells.signoff.pex.extract_kit not available: {e}") from e
    try:
        verdict = extract_kit(kit_cell)
    except Exception as e:          # the extraction's own failure, reported as ours
        raise SimError(kit_cell, corner, "(netlist)", f"extract_kit failed: {e}") from e
    p = verdict.get("netlist") if isinstance(verdict, dict) else None
    if not p or not Path(p).is_file():
        raise SimError(kit_cell, corner, "(netlist)", f"extract_kit gave no netlist file: {p!r}")
    return Path(p)


def _known(kit_cell: str, corner: str) -> dict:
    try:
        known = kit_cell in KIT_CELLS
    except KitListError as e:
        raise SimError(kit_cell, corner, "(kit list)", str(e)) from e
    if not known:
        raise SimError(kit_cell, corner, "(kit cell)",
                       f"not a compared kit cell (known: {', '.join(KIT_CELLS)})")
    return KIT_CELLS[kit_cell]


def kit_dut(kit_cell: str, corner: str, netlist: Path | None = None) -> Dut:
    k = _known(kit_cell, corner)
    path = Path(netlist) if netlist else kit_netlist(kit_cell, corner)
    sub = common.load_subckt(kit_cell, corner, path, kit_cell)
    return Dut(cell=kit_cell, sub=sub, func=k["func"], pin_ports=k["pin_ports"])


def own_driver(kit_cell: str, corner: str, netlist: Path | None = None) -> N.Subckt:
    """The kit's inverter of the cell's own environment (its `own_inv`), from
    `netlist` or the kit's layout through extract_kit: the bench's drivers and
    its FO4 load, with the ports the benches connect."""
    inv = _known(kit_cell, corner)["own_inv"]
    path = Path(netlist) if netlist else kit_netlist(inv, corner)
    sub = common.load_subckt(kit_cell, corner, path, inv)
    for p in DRIVER_PORTS:
        if p not in sub.ports:
            raise SimError(kit_cell, corner, "(driver netlist)",
                           f"{path}: {sub.name} has no port {p} (ports: {' '.join(sub.ports)})")
    return sub


def lef_area(kit_cell: str, corner: str, lef: Path | None = None) -> float:
    """SIZE w BY h of the cell's MACRO in the kit's LEF, in um^2."""
    try:
        lef = lef or config.kit_sc_hd("lef", "sky130_fd_sc_hd.lef")
    except config.ConfigError as e:
        raise SimError(kit_cell, corner, "(area)", str(e)) from e
    if not Path(lef).is_file():
        raise SimError(kit_cell, corner, "(area)", f"the kit's LEF missing: {lef}")
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(kit_cell)}\s*$(.*?)^END {re.escape(kit_cell)}\s*$",
                  text, re.S | re.M)
    if not m:
        raise SimError(kit_cell, corner, "(area)", f"no MACRO {kit_cell} in {lef}")
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    if not s:
        raise SimError(kit_cell, corner, "(area)", f"MACRO {kit_cell} has no SIZE in {lef}")
    return float(s.group(1)) * float(s.group(2))


def env_dir(kit_cell: str, env: str, base: Path | None = None) -> Path:
    """The run folder of a kit cell in one environment."""
    b = base or common.kit_dir(kit_cell)
    sub = ENVIRONMENTS[env][1]
    return b / sub if sub else b


def run_kit_cell(kit_cell: str, corner: str, netlist: Path | None, driver_path: Path | None,
                 out: Path | None = None, env: str = EQUAL_LOAD,
                 extracted: dict | None = None) -> tuple[dict, dict, bool]:
    """Vmin and the datasheet figures of one kit cell in one environment.
    driver_path: the netlist of that environment's inverter (the library's
    inv_1 at equal load, the kit's own_inv in its own environment); default
    the extracted one. extracted: kit cell -> netlist, the extractions this
    process already made (filled here)."""
    if env not in ENVIRONMENTS:
        raise SimError(kit_cell, corner, "(environment)",
                       f"{env!r} is not an environment ({', '.join(ENVIRONMENTS)})")
    extracted = {} if extracted is None else extracted
    k = _known(kit_cell, corner)
    if netlist is None and kit_cell not in extracted:
        extracted[kit_cell] = kit_netlist(kit_cell, corner)
    dut = kit_dut(kit_cell, corner, netlist or extracted[kit_cell])
    label = ENVIRONMENTS[env][0]
    if env == EQUAL_LOAD:
        driver = common.driver_subckt(kit_cell, corner, driver_path)
        inv = common.DRIVER_CELL
        inv_text = f"the library's {inv}"
    else:
        inv = k["own_inv"]
        if driver_path is None and inv not in extracted:
            extracted[inv] = kit_netlist(inv, corner)
        driver = own_driver(kit_cell, corner, driver_path or extracted[inv])
        inv_text = f"the kit's {inv}"
    fanout = int(config.spec()["vmin"]["load"]["fanout"])
    base = env_dir(kit_cell, env, out)
    kit_note = {"compared_with": k["compare"], "wiring": k["wiring"],
                "environment": env, "environment_label": label,
                "driver": f"{inv_text} ({driver.path})",
                "load": f"FO{fanout} {inv}",
                "note": "kit cell: datasheet figures only, no Liberty tables (not part of "
                        "the library)"}
    vres, agree = V.run(dut, driver, corner, base / "vmin", str(dut.sub.path))
    cres = characterise(dut, driver, corner, base / "char", lef_area(kit_cell, corner),
                        extra={"tables": False, "kit": kit_note})
    # the benches' own records name the library's inv_1; in the kit's own
    # environment they are rewritten to name the inverter that ran
    if env != EQUAL_LOAD:
        vres["bench"]["driver"] = inv
        vres["bench"]["load"] = f"FO{fanout} {inv}"
        vres["kit"] = kit_note
        cres["datasheet"]["bench"] = f"{inv} driver, FO{fanout} {inv} load"
        vp = V.vmin_params()
        vname = "vmin.json" if corner == vp["target_corner"] else f"vmin.{corner}.json"
        common.write_json(base / "vmin" / vname, vres)
        common.write_json(base / "char" / f"{corner}.json", cres)
    return vres, cres, agree


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.kit", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None, help="default: vmin.target_corner")
    ap.add_argument("--cell", action="append", help="one kit cell (default: all)")
    ap.add_argument("--env", action="append", choices=list(ENVIRONMENTS),
                    help="one environment (default: both, equal_load first)")
    ap.add_argument("--netlist", type=Path, help="with one --cell: its netlist")
    ap.add_argument("--driver", type=Path, help="the library's inv_1 netlist, at equal load "
                                                "(default: the extracted one)")
    ap.add_argument("--own-driver", type=Path, help="the kit's own inverter's netlist, in "
                                                    "the kit's own environment (default: "
                                                    "extracted from the kit's layout)")
    a = ap.parse_args(argv)
    corner = a.corner or config.spec()["vmin"]["target_corner"]
    try:
        known = load_kit_cells()
    except KitListError as e:
        print(f"kit: FAILED: {e}", file=sys.stderr)
        return 1
    todo = a.cell or list(known)
    envs = [e for e in ENVIRONMENTS if e in (a.env or list(ENVIRONMENTS))]
    if a.netlist and len(todo) != 1:
        ap.error("--netlist needs exactly one --cell")
    rc = 0
    extracted: dict = {}
    for kc in todo:
        for env in envs:
            t0, n0 = time.time(), processes_started()
            drv = a.driver if env == EQUAL_LOAD else a.own_driver
            try:
                v, c, agree = run_kit_cell(kc, corner, a.netlist, drv, env=env,
                                           extracted=extracted)
            except (SimError, config.ConfigError, tools.ToolTimeout) as e:
                print(f"kit: FAILED: {e} ({ENVIRONMENTS[env][0]})", file=sys.stderr)
                rc = 1
                break               # its next environment is not run
            ds = c["datasheet"]
            print(f"kit {kc} @ {corner}, {ENVIRONMENTS[env][0]}: Vmin stepped "
                  f"{v['stepped']['vmin_v']:.2f} V, bisection "
                  f"{v['bisection']['vmin_v']:.2f} V ({v['steps_apart']} step(s) apart); delay "
                  f"{ds['delay_s'] * 1e9:.2f} ns, energy {ds['energy_j'] * 1e15:.3f} fJ, leakage "
                  f"{ds['leakage_w'] * 1e12:.2f} pW, area {ds['area_um2']:.3f} um2; "
                  f"{time.time() - t0:.1f} s, {processes_started() - n0} ngspice processes "
                  f"(and the extraction's own check)")
            if not agree:
                vp = config.spec()["vmin"]
                print(f"kit: FAILED: {kc} @ {corner}: "
                      + J.agreement_verdict(v["stepped"]["vmin_v"], v["bisection"]["vmin_v"],
                                            float(vp["step_v"]),
                                            int(vp["bisection_agreement_steps"]))
                      + f" ({ENVIRONMENTS[env][0]})", file=sys.stderr)
                rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
