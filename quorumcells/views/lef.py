"""Write the library LEF, qc12t.lef (build/lib/ by default): the SITE, then one MACRO per cell.

Values of the SITE and the height from the project's template file; pins and
obstructions from each cell's GDS and pins sidecar (quorumcells.views.layout).

Antenna data (quorumcells library specification, §4), measured on the GDS by
connectivity (quorumcells.views.antenna.measure_layout): the layers poly,
diff less poly (source/drain), li1 and met1 are joined where licon1 (poly or
source/drain to li1) and mcon (li1 to met1) overlap them; the net of a signal
pin is the one its li1 pin shapes lie on. Each INPUT pin carries
ANTENNAGATEAREA, the area of poly AND diff of the poly on its net (the sum of
the gate areas of the devices its net drives); each OUTPUT pin carries
ANTENNADIFFAREA, the area of the source/drain diffusion on its net. Both in
um^2 with 6 decimals, after USE as in the kit's sky130_fd_sc_hd LEF. A pin
whose measure is 0 (an input on no gate, an output on no diffusion) is an
error, never written.
"""
from __future__ import annotations

from pathlib import Path

from .. import cards, config
from . import ViewError
from . import antenna
from .layout import CellLayout, gds_path, read_layout
from .render import render, write_whole


def lib_name() -> str:
    return config.template()["site"]["name"]


def default_path() -> Path:
    """The build's LEF, build/lib/qc12t.lef (lib/ holds the committed views, copied by `make lib`)."""
    return config.views_dir() / f"{lib_name()}.lef"


def um(nm: int) -> str:
    return f"{nm / 1000:.3f}"


def site_nm() -> dict:
    s = config.template()["site"]
    return {"name": s["name"], "class": s["class"], "symmetry": s["symmetry"],
            "width": round(s["width_um"] * 1000), "height": round(s["height_um"] * 1000)}


def pin_antenna(lay: CellLayout) -> dict[str, dict[str, str]]:
    """Signal pin -> {LEF antenna keyword: um^2 text}, measured on the cell's GDS."""
    sig = {p.name: p.rects for p in lay.pins.values() if p.use == "SIGNAL"}
    for p in lay.pins.values():
        if p.use == "SIGNAL" and p.layer != "li1":
            raise ViewError(f"{lay.name}: signal pin {p.name} on {p.layer}; the antenna measure "
                            f"starts from li1 pin shapes")
    areas = antenna.measure_layout(gds_path(lay.cell), lay.name, sig)
    out = {}
    for pname, (gate, diff) in areas.items():
        d = lay.pins[pname].direction
        key, v = {"INPUT": ("ANTENNAGATEAREA", gate), "OUTPUT": ("ANTENNADIFFAREA", diff)}.get(d, (None, 0))
        if key is None:
            raise ViewError(f"{lay.name}: signal pin {pname} is {d}; antenna data for INPUT and OUTPUT only")
        if v <= 0:
            what = "gate (poly over diff)" if d == "INPUT" else "source/drain diffusion"
            raise ViewError(f"{lay.name}: {d.lower()} pin {pname}: its net reaches no {what} "
                            f"in the GDS ({key} would be 0)")
        out[pname] = {key: antenna.um2(v)}
    return out


def macro(lay: CellLayout, ant: dict[str, dict[str, str]] | None = None) -> dict:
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
                     "antenna": sorted((ant or {}).get(pname, {}).items()),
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
        macros.append(macro(lay, pin_antenna(lay)))
        notes += lay.notes
    return render("qc12t.lef.j2", lib=lib_name(), site=site_nm(), macros=macros, um=um), notes


def write(cells: list[str] | None = None, out: Path | None = None) -> tuple[Path, list[str]]:
    text, notes = lef_text(cards.cells() if cells is None else cells)
    return write_whole(out or default_path(), text), notes
