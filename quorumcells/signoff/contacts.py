"""Contacts: the cuts on the GDS against the cuts the stick compiler meant.

    python -m quorumcells.signoff.contacts <cell>

quorumcells library specification, §8 (contacts): every diffusion and poly
contact carries the number of licons that its PCell draws for its size, and
each rail an mcon at every site; a check counts them on the GDS against the
count the compiler meant.

Inputs: build/cells/<cell>/qc12t__<cell>.gds and the compiler's contacts
sidecar qc12t__<cell>.contacts.json beside it (quorumcells/stick/compiler.py
writes both). The sidecar lists each contact (diffusion, tap, poly, and each
li1-met1 via) and each rail site with its region and its licon1 and mcon
counts. The check
- reads the sidecar strictly (a missing key, a wrong type, a count that is
  not the PCell's count for the contact's size, a rail without a record for
  every site: the sidecar is garbled and the check fails); a diffusion
  contact's region spans its row's W, a tap's its tap, so the PCell's count
  for that size is known here too;
- reads the GDS top cell `qc12t__<cell>` (flattened) and takes every polygon
  on licon1 (66/44) and mcon (67/44) as one cut, at its bounding-box centre;
- gives each cut to the region that holds its centre (where two regions
  hold it, the one whose contact or site centre is nearest);
- fails for every contact or rail site whose count on a layer differs from
  the meant one, naming cell, kind, row and column, position and node (or
  rail and site), and for every cut in no region (a cut not meant).
Verdict: build/cells/<cell>/contacts/contacts.json.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import gdstk

from quorumcells import config
from quorumcells.pcells import POLY_CONTACT_LICONS, MCON_STACK_MCONS, licons_per_contact, tap_licons
from quorumcells.signoff.common import CheckFailed, SignoffError, cell_gds, cli, require_file

STEP = "contacts"
FORMAT = "quorumcells contacts sidecar 1"
LAYERS = ("licon1", "mcon")
KINDS = ("diffusion", "tap", "poly", "via")
RAILS = ("VPWR", "VGND")
EPS = 1e-6


def sidecar_path(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.contacts.json"


# ------------------------------------------------------------- sidecar

def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _count(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 0


def _region(rec: dict, where: str, p: Path) -> list[float]:
    r = rec.get("region_um")
    if not (isinstance(r, list) and len(r) == 4 and all(_num(v) for v in r)
            and r[0] < r[2] and r[1] < r[3]):
        raise SignoffError(f"contacts sidecar garbled: {where}: region_um {r!r} is not "
                           f"[x1, y1, x2, y2] with x1 < x2, y1 < y2: {p}")
    return r


def read_sidecar(path: Path, cell: str) -> dict:
    """The compiler's contacts sidecar, checked, never repaired."""
    p = require_file(path, "contacts sidecar")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise SignoffError(f"contacts sidecar not valid JSON: {p}: {exc}") from exc
    if not isinstance(data, dict):
        raise SignoffError(f"contacts sidecar is not a JSON object: {p}")
    if data.get("format") != FORMAT:
        raise SignoffError(f"contacts sidecar garbled: format {data.get('format')!r}, "
                           f"expected {FORMAT!r}: {p}")
    name = config.full_name(cell)
    if data.get("name") != name:
        raise SignoffError(f"contacts sidecar garbled: name {data.get('name')!r}, expected {name!r}: {p}")
    layers = data.get("layers")
    for k in LAYERS:
        if not isinstance(layers, dict) or list(layers.get(k) or []) != list(config.layer(k)):
            raise SignoffError(f"contacts sidecar garbled: layer {k} is "
                               f"{(layers or {}).get(k) if isinstance(layers, dict) else None!r}, "
                               f"the kit's is {list(config.layer(k))}: {p}")
    for k in ("width_um", "height_um"):
        if not _num(data.get(k)) or data[k] <= 0:
            raise SignoffError(f"contacts sidecar garbled: no positive {k}: {p}")
    contacts, rails = data.get("contacts"), data.get("rails")
    if not isinstance(contacts, list) or not isinstance(rails, list):
        raise SignoffError(f"contacts sidecar garbled: no 'contacts' or no 'rails' list: {p}")
    ids = set()
    for i, ct in enumerate(contacts):
        where = f"contacts[{i}]"
        if not isinstance(ct, dict):
            raise SignoffError(f"contacts sidecar garbled: {where} is not an object: {p}")
        for k, ok in (("id", lambda v: isinstance(v, str) and v), ("kind", lambda v: v in KINDS),
                      ("row", lambda v: isinstance(v, str) and v), ("column", _count),
                      ("x_um", _num), ("y_um", _num), ("node", lambda v: isinstance(v, str) and v),
                      ("licons", _count), ("mcons", _count), ("contacts_on_node", _count)):
            if not ok(ct.get(k)):
                raise SignoffError(f"contacts sidecar garbled: {where} ({ct.get('id')!r}): "
                                   f"{k} = {ct.get(k)!r}: {p}")
        if ct["id"] in ids:
            raise SignoffError(f"contacts sidecar garbled: contact {ct['id']} listed twice: {p}")
        ids.add(ct["id"])
        r = _region(ct, f"contact {ct['id']}", p)
        # the count the compiler meant must be the PCell's count for the size
        pcell = {"diffusion": lambda: licons_per_contact(round(r[3] - r[1], 4)),
                 "tap": lambda: tap_licons(r[1], r[3]),
                 "poly": lambda: POLY_CONTACT_LICONS,
                 "via": lambda: 0}[ct["kind"]]()
        if ct["licons"] != pcell:
            raise SignoffError(f"contacts sidecar garbled: {ct['kind']} contact {ct['id']} means "
                               f"{ct['licons']} licon1, its PCell draws {pcell} for its size: {p}")
        if ct["mcons"] not in (0, MCON_STACK_MCONS) or (ct["kind"] == "via" and not ct["mcons"]):
            raise SignoffError(f"contacts sidecar garbled: contact {ct['id']} means "
                               f"{ct['mcons']} mcon: {p}")
    site_w = config.template()["site"]["width_um"]
    sites = round(data["width_um"] / site_w)
    if sites < 1 or abs(sites * site_w - data["width_um"]) > EPS:
        raise SignoffError(f"contacts sidecar garbled: width {data['width_um']} um is not a whole "
                           f"number of {site_w} um sites: {p}")
    seen = set()
    for i, rl in enumerate(rails):
        where = f"rails[{i}]"
        if not isinstance(rl, dict):
            raise SignoffError(f"contacts sidecar garbled: {where} is not an object: {p}")
        for k, ok in (("id", lambda v: isinstance(v, str) and v), ("rail", lambda v: v in RAILS),
                      ("site", _count), ("x_um", _num), ("y_um", _num),
                      ("licons", _count), ("mcons", _count)):
            if not ok(rl.get(k)):
                raise SignoffError(f"contacts sidecar garbled: {where}: {k} = {rl.get(k)!r}: {p}")
        _region(rl, f"rail {rl['id']}", p)
        key = (rl["rail"], rl["site"])
        if key in seen or rl["id"] in ids:
            raise SignoffError(f"contacts sidecar garbled: rail {rl['rail']} site {rl['site']} "
                               f"listed twice: {p}")
        seen.add(key)
        ids.add(rl["id"])
    # each rail an mcon at every site (§8): the sidecar must mean them all
    for rail in RAILS:
        for s in range(sites):
            rec = [rl for rl in rails if rl["rail"] == rail and rl["site"] == s]
            if not rec:
                raise SignoffError(f"contacts sidecar: rail {rail} site {s} has no record "
                                   f"(each rail an mcon at every site, {sites} sites): {p}")
            if rec[0]["mcons"] < 1 or rec[0]["licons"] != 0:
                raise SignoffError(f"contacts sidecar: rail {rail} site {s} means "
                                   f"{rec[0]['mcons']} mcon and {rec[0]['licons']} licon1 "
                                   f"(each rail an mcon at every site): {p}")
    extra = sorted(k for k in seen if k[1] >= sites)
    if extra:
        raise SignoffError(f"contacts sidecar garbled: rail sites {extra} beyond the cell's "
                           f"{sites} sites: {p}")
    meant = data.get("meant")
    want = {"licon1": sum(c["licons"] for c in contacts + rails),
            "mcon": sum(c["mcons"] for c in contacts + rails)}
    if meant != want:
        raise SignoffError(f"contacts sidecar garbled: totals {meant!r} are not the sum of "
                           f"its records {want}: {p}")
    return data


# ----------------------------------------------------------------- GDS

def read_cuts(path: Path, top: str) -> dict[str, list[tuple[float, float]]]:
    """Centres (um) of the polygons on licon1 and mcon in the flattened top cell."""
    p = require_file(path, "GDS")
    try:
        lib = gdstk.read_gds(str(p))
    except Exception as exc:  # gdstk raises plain errors on a damaged file
        raise SignoffError(f"GDS not readable: {p}: {type(exc).__name__}: {exc}") from exc
    cells = [c for c in lib.cells if c.name == top]
    if len(cells) != 1:
        raise SignoffError(f"GDS {p}: {len(cells)} cells named {top}, expected one")
    scale = lib.unit / 1e-6
    flat = cells[0].copy(top + "__flat").flatten()
    want = {config.layer(k): k for k in LAYERS}
    cuts: dict[str, list[tuple[float, float]]] = {k: [] for k in LAYERS}
    for poly in flat.polygons:
        k = want.get((poly.layer, poly.datatype))
        if k is None:
            continue
        (x1, y1), (x2, y2) = poly.bounding_box()
        cuts[k].append((round((x1 + x2) / 2 * scale, 4), round((y1 + y2) / 2 * scale, 4)))
    return cuts


# --------------------------------------------------------------- check

def _describe(rec: dict, cell: str) -> str:
    if "rail" in rec:
        return (f"rail {rec['rail']} site {rec['site']} of {cell} "
                f"(mcon at x {rec['x_um']:g}, y {rec['y_um']:g} um)")
    kind = {"via": "li1-met1 via"}.get(rec["kind"], f"{rec['kind']} contact")
    only = ", its only contact" if rec["contacts_on_node"] == 1 else \
        f", one of its {rec['contacts_on_node']} contacts"
    return (f"{kind} {rec['id']} of {cell} (row {rec['row']}, column {rec['column']}, "
            f"x {rec['x_um']:g}, y {rec['y_um']:g} um; node {rec['node']}{only})")


def compare(side: dict, cuts: dict[str, list[tuple[float, float]]], cell: str) -> dict:
    records = list(side["contacts"]) + list(side["rails"])
    found = [{k: 0 for k in LAYERS} for _ in records]
    faults, problems = [], []
    for layer in LAYERS:
        for (x, y) in cuts[layer]:
            cand = [i for i, rec in enumerate(records)
                    if rec["region_um"][0] - EPS <= x <= rec["region_um"][2] + EPS
                    and rec["region_um"][1] - EPS <= y <= rec["region_um"][3] + EPS]
            if not cand:
                faults.append({"what": "cut not meant", "layer": layer, "x_um": x, "y_um": y,
                               "meant": 0, "found": 1})
                problems.append(f"{layer} cut at x {x:g}, y {y:g} um of {cell}: in no contact "
                                f"or rail site the compiler meant (an extra cut)")
                continue
            i = min(cand, key=lambda j: (records[j]["x_um"] - x) ** 2 + (records[j]["y_um"] - y) ** 2)
            found[i][layer] += 1
    for rec, got in zip(records, found):
        for layer, key in (("licon1", "licons"), ("mcon", "mcons")):
            if got[layer] != rec[key]:
                f = {"what": "rail" if "rail" in rec else "contact", "id": rec["id"],
                     "layer": layer, "meant": rec[key], "found": got[layer],
                     "x_um": rec["x_um"], "y_um": rec["y_um"]}
                if "rail" in rec:
                    f.update(rail=rec["rail"], site=rec["site"])
                else:
                    f.update(kind=rec["kind"], row=rec["row"], column=rec["column"],
                             node=rec["node"], contacts_on_node=rec["contacts_on_node"])
                faults.append(f)
                problems.append(f"{_describe(rec, cell)}: {layer} meant {rec[key]}, "
                                f"found {got[layer]}")
    return {"faults": faults, "problems": problems,
            "counted": {k: len(cuts[k]) for k in LAYERS}}


def check(cell: str, gds: Path | None = None, sidecar: Path | None = None) -> dict:
    gds = Path(gds or cell_gds(cell)).resolve()
    sidecar = Path(sidecar or sidecar_path(cell)).resolve()
    side = read_sidecar(sidecar, cell)
    cuts = read_cuts(gds, config.full_name(cell))
    res = compare(side, cuts, cell)
    v = {"cell": cell, "gds": str(gds), "sidecar": str(sidecar),
         "contacts": len(side["contacts"]), "rail_sites": len(side["rails"]),
         "meant": side["meant"], "counted": res["counted"],
         "faults": res["faults"], "problems": res["problems"]}
    v["pass"] = not res["problems"]
    v["summary"] = ("; ".join(res["problems"]) if res["problems"] else
                    f"{v['contacts']} contacts and {v['rail_sites']} rail sites: "
                    f"licon1 {res['counted']['licon1']}, mcon {res['counted']['mcon']}, as meant")
    if res["problems"]:
        raise CheckFailed(v)
    return v


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m quorumcells.signoff.contacts <cell>", file=sys.stderr)
        return 2
    cell = argv[0]
    return cli(STEP, lambda: config.run_dir(cell, STEP) / "contacts.json", lambda: check(cell),
               ["quorumcells.signoff.contacts", cell])


if __name__ == "__main__":
    sys.exit(main())
