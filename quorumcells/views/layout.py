"""Read a cell's GDS and pins sidecar into pin and obstruction rectangles (nm).

Pins, as the kit's sky130_fd_sc_hd LEF gives them:
- signal pins: the li1 pin shapes (67/16) named by the li1 text label (67/5)
  that lies on them; VPWR and VGND: the met1 pin shapes (68/16) named by the
  met1 labels (68/5);
- VPB: the n-well drawing (64/20) that holds the VPB label (64/5) or its
  nwell pin shape (64/16);
- VNB on pwell: the cell's p-substrate region (its boundary, 81/4, less the
  n-well) with the pwell pin shapes (122/16) that the pwell label (64/59)
  names.
The sidecar (build/cells/<cell>/qc12t__<cell>.pins.json, see the shared
formats) gives each pin's direction, use and layer; where it lists
rectangles for a signal, rail or n-well pin they must cover the same region
as the GDS shapes. Obstructions: the li1 and met1 drawing less the pin
shapes of that layer.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import config
from . import ViewError
from .region import Region, Rect, components

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
# sidecar layer -> (pin layer, label layer, drawing layer or None), by tech/sky130a.yaml names
PIN_LAYERS = {
    "li1": ("li1.pin", "li1.label", "li1"),
    "met1": ("met1.pin", "met1.label", "met1"),
    "nwell": ("nwell.pin", "nwell.label", "nwell"),
    "pwell": ("pwell.pin", "pwell.label", None),
}


@dataclass
class Pin:
    name: str
    direction: str          # LEF word
    use: str                # LEF word
    layer: str              # LEF layer name (li1, met1, nwell, pwell)
    rects: list[Rect]
    source: str             # "gds", "sidecar" or "derived"


@dataclass
class CellLayout:
    cell: str
    name: str
    width: int              # nm
    height: int             # nm
    ports: list[str]
    pins: dict[str, Pin]
    obs: dict[str, list[Rect]] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)


def cell_dir(cell: str) -> Path:
    return config.build_dir() / "cells" / cell


def gds_path(cell: str) -> Path:
    return cell_dir(cell) / f"{config.full_name(cell)}.gds"


def pins_path(cell: str) -> Path:
    return cell_dir(cell) / f"{config.full_name(cell)}.pins.json"


def um_to_nm(v: float) -> int:
    n = round(float(v) * 1000.0)
    if abs(n - float(v) * 1000.0) > 1e-3:
        raise ViewError(f"coordinate {v} um is not on a 1 nm grid")
    return n


def read_sidecar(path: Path) -> dict:
    if not path.is_file():
        raise ViewError(f"pins sidecar missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ViewError(f"pins sidecar not JSON: {path}: {e}") from e
    for key in ("cell", "name", "width_um", "height_um", "ports", "pins"):
        if key not in data:
            raise ViewError(f"pins sidecar {path} has no {key!r}")
    if set(data["ports"]) != set(data["pins"]):
        raise ViewError(f"pins sidecar {path}: ports {data['ports']} and pins "
                        f"{sorted(data['pins'])} differ")
    for name, p in data["pins"].items():
        for key in ("direction", "use", "layer", "rects_um"):
            if key not in p:
                raise ViewError(f"pins sidecar {path}: pin {name} has no {key!r}")
        if p["direction"] not in DIRECTIONS:
            raise ViewError(f"pins sidecar {path}: pin {name} direction {p['direction']!r}")
        if p["use"] not in USES:
            raise ViewError(f"pins sidecar {path}: pin {name} use {p['use']!r}")
        if p["layer"] not in PIN_LAYERS:
            raise ViewError(f"pins sidecar {path}: pin {name} layer {p['layer']!r}")
        for r in p["rects_um"]:
            if len(r) != 4 or not (r[0] < r[2] and r[1] < r[3]):
                raise ViewError(f"pins sidecar {path}: pin {name} rectangle {r}")
    return data


def _gds_cell(path: Path, name: str):
    import gdstk

    if not path.is_file():
        raise ViewError(f"GDS missing: {path}")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as e:  # gdstk raises plain errors on a bad file
        raise ViewError(f"GDS not readable: {path}: {e}") from e
    cells = [c for c in lib.cells if c.name == name]
    if not cells:
        raise ViewError(f"GDS {path} has no cell {name}")
    return lib, cells[0]


class _Gds:
    def __init__(self, path: Path, name: str):
        self.lib, self.cell = _gds_cell(path, name)
        self.scale = self.lib.unit * 1e9          # user unit -> nm

    def _nm(self, v: float) -> int:
        n = round(v * self.scale)
        if abs(n - v * self.scale) > 1e-3:
            raise ViewError(f"GDS coordinate {v} off the 1 nm grid")
        return n

    def region(self, layer_name: str) -> Region:
        lay, dt = config.layer(layer_name)
        polys = self.cell.get_polygons(layer=lay, datatype=dt)
        return Region([[(self._nm(x), self._nm(y)) for x, y in p.points] for p in polys])

    def labels(self, layer_name: str) -> list[tuple[str, int, int]]:
        lay, tt = config.layer(layer_name)
        return [(lb.text, self._nm(lb.origin[0]), self._nm(lb.origin[1]))
                for lb in self.cell.get_labels(layer=lay, texttype=tt)]


def _named_shapes(reg: Region, labels, ports: set[str], strict: bool) -> tuple[dict, list[str]]:
    """Pin name -> rectangles of the shapes its labels lie on."""
    problems = []
    named: dict[str, list[Rect]] = {}
    for comp in components(reg.rects()):
        creg = Region.from_rects(comp)
        on = {t for t, x, y in labels if creg.contains_point(x, y)}
        if not on:
            if strict:
                problems.append(f"pin shape with no label at {comp[0]}")
            continue
        if len(on) > 1:
            problems.append(f"one pin shape carries labels {sorted(on)}")
            continue
        (t,) = on
        if t not in ports:
            problems.append(f"pin shape labelled {t!r}, not a port of the sidecar")
            continue
        named.setdefault(t, []).extend(comp)
    return named, problems


def read_layout(cell: str) -> CellLayout:
    """The cell's pins and obstructions from its GDS and pins sidecar."""
    name = config.full_name(cell)
    side = read_sidecar(pins_path(cell))
    if side["name"] != name or side["cell"] != cell:
        raise ViewError(f"pins sidecar of {cell} names {side['cell']!r}/{side['name']!r}")
    g = _Gds(gds_path(cell), name)
    tpl = config.template()

    bnd = g.region(tpl["boundary_layer"]["name"]).rects()
    if len(bnd) != 1:
        raise ViewError(f"{name}: {tpl['boundary_layer']['name']} is {len(bnd)} rectangles, not one")
    x1, y1, x2, y2 = bnd[0]
    if (x1, y1) != (0, 0):
        raise ViewError(f"{name}: cell boundary starts at ({x1}, {y1}) nm, not the origin")
    width, height = x2, y2
    if width != um_to_nm(side["width_um"]) or height != um_to_nm(side["height_um"]):
        raise ViewError(f"{name}: boundary {width}x{height} nm, sidecar "
                        f"{side['width_um']}x{side['height_um']} um")

    ports = set(side["ports"])
    problems: list[str] = []
    notes: list[str] = []
    by_layer: dict[str, dict[str, list[Rect]]] = {}
    for lname, (pin_l, label_l, draw_l) in PIN_LAYERS.items():
        labels = g.labels(label_l)
        named, probs = _named_shapes(g.region(pin_l), labels, ports, strict=True)
        problems += [f"{name} {pin_l}: {p}" for p in probs]
        if lname == "nwell":
            # as the kit's LEF: VPB is the n-well drawing that holds its label or pin shape
            pin_named = named
            named = {}
            for comp in components(g.region(draw_l).rects()):
                creg = Region.from_rects(comp)
                on = {t for t, x, y in labels if t in ports and creg.contains_point(x, y)}
                on |= {t for t, rs in pin_named.items()
                       if not creg.intersect(Region.from_rects(rs)).is_empty()}
                if len(on) > 1:
                    problems.append(f"{name}: one n-well carries pins {sorted(on)}")
                for t in on:
                    named.setdefault(t, []).extend(comp)
            for t, rs in pin_named.items():
                if not Region.from_rects(rs).minus(g.region(draw_l)).is_empty():
                    problems.append(f"{name}: {pin_l} shape of {t} reaches beyond the n-well")
        if lname != "pwell":
            for t, x, y in labels:
                if t in ports and side["pins"][t]["layer"] == lname and t not in named:
                    problems.append(f"{name}: label {t} on {label_l} lies on no {pin_l} shape")
        by_layer[lname] = named

    pins: dict[str, Pin] = {}
    for pname in side["ports"]:
        sp = side["pins"][pname]
        lname = sp["layer"]
        srects = [tuple(um_to_nm(v) for v in r) for r in sp["rects_um"]]
        grects = by_layer[lname].get(pname, [])
        if lname == "pwell":
            # as the kit's LEF: VNB on pwell, here the cell's p-substrate region (its
            # boundary less the n-well) with the pwell pin shapes the GDS labels
            sub = Region.from_rects(bnd).minus(g.region("nwell"))
            reg = sub.union(Region.from_rects(grects)).union(Region.from_rects(srects))
            rects, source = reg.rects(), "derived"
            notes.append(f"{name}: {pname} on pwell: the boundary less the n-well"
                         f" and {len(grects)} pwell pin shape(s) of the GDS")
            if not rects:
                problems.append(f"{name}: pin {pname}: no p-substrate region and no pwell pin shape")
        elif grects:
            rects, source = Region.from_rects(grects).rects(), "gds"
            if srects and not Region.from_rects(srects).same_as(Region.from_rects(grects)):
                problems.append(f"{name}: pin {pname}: sidecar rectangles and GDS {lname} pin shapes differ")
        else:
            problems.append(f"{name}: pin {pname}: no {lname} pin shape labelled {pname} in the GDS"
                            + (f" (the sidecar lists {len(srects)})" if srects else ""))
            rects, source = [], "none"
        pins[pname] = Pin(pname, DIRECTIONS[sp["direction"]], USES[sp["use"]], lname, rects, source)

    # a pin shape must have metal under it
    for lname in ("li1", "met1"):
        draw = g.region(lname)
        for p in pins.values():
            if p.layer == lname and p.source == "gds" and not Region.from_rects(p.rects).minus(draw).is_empty():
                problems.append(f"{name}: pin {p.name} shape reaches beyond the {lname} drawing")
    if problems:
        raise ViewError("; ".join(problems))

    obs = {}
    for lname in ("li1", "met1"):
        pin_reg = Region.from_rects([r for p in pins.values() if p.layer == lname for r in p.rects])
        rest = g.region(lname).minus(pin_reg).rects()
        if rest:
            obs[lname] = rest
    return CellLayout(cell, name, width, height, list(side["ports"]), pins, obs, notes)
