"""Write the library LEF, lib/qc12t.lef: the SITE, then one MACRO per cell.

Values of the SITE and the height from the project's template file; pins and
obstructions from each cell's GDS and pins sidecar (quorumcells.views.layout).
"""
from __future__ import annotations

from pathlib import Path

from .. import cards, config
from . import ViewError
from .layout import CellLayout, read_layout
from .render import render, write_whole


def lib_name() -> str:
    return config.template()["site"]["name"]


def default_path() -> Path:
    return config.LIB_DIR / f"{lib_name()}.lef"


def um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def site_nm() -> dict:
    s = config.template()["site"]
    return {"name": s["name"], "class": s["class"], "symmetry": s["symmetry"],
            "width": round(s["width_um"] * 1000), "height": round(s["height_um"] * 1000)}


def macro(lay: CellLayout) -> dict:
    site = site_nm()
    if lay.width <= 0 or lay.width % site["width"]:
        raise ViewError(f"{lay.name}: width {um(lay.width)} um is not a whole number of "
                        f"{um(site['width'])} um sites")
    if lay.height != site["height"]:
        raise ViewError(f"{lay.name}: height {um(lay.height)} um, the site's is {um(site['height'])} um")
    tap = config.template()["tap"]["cell"]
    pins = []
    for pname in lay.ports:
        p = lay.pins[pname]
        pins.append({"name": p.name, "direction": p.direction, "use": p.use, "layer": p.layer,
                     "abutment": p.layer == "met1" and p.use in ("POWER", "GROUND"),
                     "rects": p.rects})
    return {"name": lay.name, "cls": "CORE WELLTAP" if lay.cell == tap else "CORE",
            "width": lay.width, "height": lay.height, "pins": pins,
            "obs": [(layer, lay.obs[layer]) for layer in ("li1", "met1") if layer in lay.obs]}


def lef_text(cells: list[str]) -> tuple[str, list[str]]:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/cell.yaml in the registry)")
    macros, notes = [], []
    for c in cells:
        lay = read_layout(c)
        macros.append(macro(lay))
        notes += lay.notes
    return render("qc12t.lef.j2", lib=lib_name(), site=site_nm(), macros=macros, um=um), notes


def write(cells: list[str] | None = None, out: Path | None = None) -> tuple[Path, list[str]]:
    text, notes = lef_text(cards.cells() if cells is None else cells)
    return write_whole(out or default_path(), text), notes
