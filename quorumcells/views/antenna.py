"""Antenna areas of each signal pin, measured on the cell's GDS (quorumcells
library specification, §4: input pins carry ANTENNAGATEAREA, output pins
ANTENNADIFFAREA, measured on the layout).

Both measures below find the pin's net by connectivity on the drawn layers,
as the kit's sky130A layers connect:

    poly  --licon1--  li1  --mcon--  met1
    diff less poly (source/drain) --licon1-- li1

- gate area of a net: the area of poly AND diff (the channel of each device)
  of the poly on that net, i.e. the sum of the gate areas of the devices whose
  gates the net drives;
- diffusion area of a net: the area of diff NOT poly (source/drain regions)
  on that net.

`measure_layout` is the LEF writer's measure: the GDS read with gdstk, the
regions and their connected parts computed with quorumcells.views.region,
the net seeded by the pin's li1 pin shapes (quorumcells.views.layout).
`measure_klayout` is the gate's measure, written apart from the writer:
KLayout's LayoutToNetlist connects the same layers and each pin's net is
probed at its li1 label; the areas are KLayout region areas. `check` compares
the ANTENNA values of a LEF with `measure_klayout` on each cell's GDS.
"""
from __future__ import annotations

from pathlib import Path

from .. import config
from . import ViewError
from .region import Rect, Region, components

# the LEF prints areas in um^2 with 6 decimals (as the kit's LEF): 1 nm^2 steps.
# Both measures are exact integer nm^2 areas of the same shapes, so a LEF value
# must equal the GDS measure at that printed precision: within half a step.
TOL_UM2 = 0.0000005

# via layer -> (layers below, layers above), by tech/sky130a.yaml names; "sd" is diff NOT poly
VIAS = {"licon1": (("poly", "sd"), ("li1",)), "mcon": (("li1",), ("met1",))}


def um2(nm2: int) -> str:
    """nm^2 as the LEF's um^2 with 6 decimals (exact: 1 nm^2 = 1e-6 um^2)."""
    return f"{nm2 // 1000000}.{nm2 % 1000000:06d}"


def _overlap(a: Rect, b: Rect) -> bool:
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _bbox(rs: list[Rect]) -> Rect:
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


class _Nets:
    """Connected parts of poly, sd, li1 and met1, joined through licon1 and mcon."""

    def __init__(self, regions: dict[str, Region]):
        self.comps: dict[str, list[list[Rect]]] = {}
        self.parent: dict[tuple[str, int], tuple[str, int]] = {}
        for lay in ("poly", "sd", "li1", "met1"):
            self.comps[lay] = components(regions[lay].rects())
            for i in range(len(self.comps[lay])):
                self.parent[(lay, i)] = (lay, i)
        self.boxes = {lay: [_bbox(c) for c in cs] for lay, cs in self.comps.items()}
        for via, (below, above) in VIAS.items():
            for v in regions[via].rects():
                touched = [n for lay in below + above for n in self.touching(lay, v)]
                for n in touched[1:]:
                    self.join(touched[0], n)

    def touching(self, lay: str, r: Rect) -> list[tuple[str, int]]:
        return [(lay, i) for i, (c, bb) in enumerate(zip(self.comps[lay], self.boxes[lay]))
                if _overlap(bb, r) and any(_overlap(x, r) for x in c)]

    def find(self, n):
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def members(self, root, lay: str) -> list[list[Rect]]:
        return [c for i, c in enumerate(self.comps[lay]) if self.find((lay, i)) == root]


def measure_layout(gds_path: Path, name: str, pin_rects: dict[str, list[Rect]]) -> dict[str, tuple[int, int]]:
    """Pin -> (gate area, diffusion area) in nm^2 of the net its li1 pin shapes
    (nm rectangles) lie on; gdstk and quorumcells.views.region."""
    from .layout import _Gds

    g = _Gds(Path(gds_path), name)
    poly, diff = g.region("poly"), g.region("diff")
    regions = {"poly": poly, "sd": diff.minus(poly), "li1": g.region("li1"), "met1": g.region("met1"),
               "licon1": g.region("licon1"), "mcon": g.region("mcon")}
    nets = _Nets(regions)
    out = {}
    for pin, rects in pin_rects.items():
        roots = {nets.find(n) for r in rects for n in nets.touching("li1", r)}
        if len(roots) != 1:
            raise ViewError(f"{name}: pin {pin}: its li1 pin shapes lie on {len(roots)} li1 nets, not one")
        (root,) = roots
        gate = sum(Region.from_rects(c).intersect(diff).area() for c in nets.members(root, "poly"))
        sd = sum(Region.from_rects(c).area() for c in nets.members(root, "sd"))
        out[pin] = (gate, sd)
    return out


# ------------------------------------------------------------- the gate's measure (KLayout)

def measure_klayout(gds_path: Path | str, name: str) -> dict[str, tuple[float, float]]:
    """Pin (li1 label) -> (gate area, diffusion area) in um^2, by KLayout's
    LayoutToNetlist on the GDS; raises lefcheck.GdsError on a file it cannot use."""
    from .lefcheck import GdsError, kl_read

    db, ly, top = kl_read(Path(gds_path), name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(lname):
        lay, dt = config.layer(lname)
        return l2n.make_layer(ly.layer(lay, dt), lname)

    poly, diff, licon, li, mcon, m1 = (layer(n) for n in ("poly", "diff", "licon1", "li1", "mcon", "met1"))
    sd = diff - poly
    l2n.register(sd, "sd")
    for x in (poly, sd, licon, li, mcon, m1):
        l2n.connect(x)
    l2n.connect(poly, licon)
    l2n.connect(sd, licon)
    l2n.connect(licon, li)
    l2n.connect(li, mcon)
    l2n.connect(mcon, m1)
    l2n.extract_netlist()
    a = ly.dbu * ly.dbu
    lab_l, lab_t = config.layer("li1.label")
    out: dict[str, tuple[float, float]] = {}
    it = top.begin_shapes_rec(ly.layer(lab_l, lab_t))
    while not it.at_end():
        t = it.shape().text.transformed(it.trans())
        net = l2n.probe_net(li, db.Point(t.x, t.y))
        if net is None:
            raise GdsError(f"{name}: li1 label {t.string} at ({t.x * ly.dbu:.3f}, {t.y * ly.dbu:.3f}) "
                           f"lies on no li1")
        gate = (l2n.shapes_of_net(net, poly, True) & diff).area() * a
        dif = l2n.shapes_of_net(net, sd, True).area() * a
        out[t.string] = (round(gate, 6), round(dif, 6))
        it.next()
    return out


KEYS = {"INPUT": ("ANTENNAGATEAREA", 0), "OUTPUT": ("ANTENNADIFFAREA", 1)}


def check(lef_path: Path | str, gds_paths: list[Path | str], tol_um2: float = TOL_UM2) -> list[str]:
    """Each signal pin's ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs)
    in the LEF against measure_klayout on the cell's GDS; [] is a pass. A GDS
    is named qc12t__<cell>.gds and holds the cell of the macro's name."""
    from . import lefcheck

    lef, problems = lefcheck.read(lef_path)
    if lef is None:
        return problems
    for gp in gds_paths:
        gp = Path(gp)
        name = gp.name[:-4] if gp.name.endswith(".gds") else gp.name
        m = lef.macros.get(name)
        if m is None:
            problems.append(f"{name}: a GDS ({gp}) but no MACRO {name} in the LEF")
            continue
        try:
            meas = measure_klayout(gp, name)
        except lefcheck.GdsError as e:
            problems.append(str(e))
            continue
        for pn, p in m.pins.items():
            if p.use not in ("SIGNAL", "CLOCK"):
                for k in p.antenna:
                    problems.append(f"{name}: pin {pn} ({p.use}) carries {k}")
                continue
            if pn not in meas:
                problems.append(f"{name}: pin {pn}: no li1 label {pn} in {gp}: nothing to measure")
                continue
            want = KEYS.get(p.direction)
            if want is None:
                problems.append(f"{name}: pin {pn}: DIRECTION {p.direction!r}, antenna data for "
                                f"INPUT and OUTPUT only")
                continue
            for key, idx in (("ANTENNAGATEAREA", 0), ("ANTENNADIFFAREA", 1)):
                got = p.antenna.get(key)
                if got is None:
                    if key == want[0]:
                        problems.append(f"{name}: pin {pn}: no {key} (the GDS measures "
                                        f"{meas[pn][idx]:.6f} um^2)")
                    continue
                if abs(got - meas[pn][idx]) > tol_um2:
                    problems.append(f"{name}: pin {pn}: {key} {got:.6f} um^2, the GDS measures "
                                    f"{meas[pn][idx]:.6f} um^2 (KLayout, poly-licon1-li1-mcon-met1 "
                                    f"connectivity; tolerance {tol_um2:g} um^2)")
    return problems
