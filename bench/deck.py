"""Write the bench's decks from their templates (bench/decks/*.sp.j2, jinja2).

A deck of kind K for a cell of family F comes from bench/decks/F.K.sp.j2
when that file exists, else from bench/decks/K.sp.j2, the kind's one
template for every family whose pins and function the family table gives
(bench/families.py): one template per family and kind, none per cell.
Kinds: `cell` (timing, capacitance, energy and the datasheet's figures of
one cell at one corner: one transient), `datasheet` (the datasheet's delay
and energy alone, for a kit cell's row: one transient), `leak` (its
leakage: one operating point per static state), `shape` (the input edge
shape of a corner: the inv_1 chain) and `sweep` (the table points of a
corner, bench/sweep.py).

The parts `cell` and `datasheet` share (the rest twins, the datasheet
instances and their measures) are macros of bench/decks/datasheet_parts.sp.j2,
which both import.

Every deck carries `* bench: ...` and `* ports: ...` lines; the runner checks
the ports against the `.subckt` line of each netlist it includes, and the
corner lines (`.lib .../combined/sky130.lib.spice <section>`, `.temp`) and
the threshold parameters against the spec (bench/spice.py).
"""
from __future__ import annotations

from pathlib import Path

import jinja2

from .families import Family
from .spice import BenchError, spice_num

DECKS = Path(__file__).resolve().parent / "decks"


def template_path(family: str, kind: str) -> Path:
    own = DECKS / f"{family}.{kind}.sp.j2"
    if own.is_file():
        return own
    common = DECKS / f"{kind}.sp.j2"
    if common.is_file():
        return common
    raise BenchError(f"no deck template for family {family}, kind {kind} "
                     f"({own.name} or {common.name} in {DECKS})")


def render(family: str, kind: str, ctx: dict) -> str:
    p = template_path(family, kind)
    # the loader finds the parts a template imports (bench/decks/datasheet_parts.sp.j2)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True,
                             lstrip_blocks=True, keep_trailing_newline=True,
                             autoescape=False)
    env.filters["num"] = spice_num
    try:
        return env.from_string(p.read_text()).render(**ctx)
    except jinja2.TemplateError as e:
        raise BenchError(f"deck template {p.name}: {type(e).__name__}: {e}") from e
    except UnicodeDecodeError as e:
        raise BenchError(f"deck template {p.name}: not text: {e}") from e


def pwl(points: list[tuple[float, float]]) -> str:
    """'t v t v ...' from (t, v) pairs; times strictly increasing."""
    for (a, _), (b, _) in zip(points, points[1:]):
        if not b > a:
            raise BenchError(f"PWL times not increasing: {a!r}, {b!r}")
    return " ".join(f"{spice_num(t)} {spice_num(v)}" for t, v in points)


def crossing(points: list[tuple[float, float]], v: float) -> float:
    """The time a monotonic PWL passes v (linear between its points)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= v <= max(v0, v1) and v0 != v1:
            return t0 + (t1 - t0) * (v - v0) / (v1 - v0)
    raise BenchError(f"PWL never passes {v!r} V")


def _levels(st: dict, pins) -> str:
    return " ".join(f"{p}={st[p]}" for p in pins)


def rest_states(fam: Family) -> list[dict]:
    """The rest twins: one per static state, its inputs' DC levels and its
    outputs' levels."""
    rest = []
    for st in fam.static_states():
        name = fam.state_name(st)
        nodes = {p: f"{p.lower()}_r{name}" for p in fam.pins}
        nodes.update(VPWR=f"s_r{name}", VPB=f"s_r{name}", VGND="0", VNB="0")
        rest.append({"name": name, "nodes": nodes,
                     "ins": [(p, st[p]) for p in fam.inputs],
                     "outs": [(o, st[o]) for o in fam.outputs]})
    return rest


def ds_edges(fam: Family, vdd: float, source_pwl) -> list[dict]:
    """The datasheet instances: per timing arc, its output's rising and
    falling edge, each input behind a driver inverter; the moving input's
    driver fed source_pwl(rise) (after the level it holds from 0 s)."""
    ds = []
    for a in fam.arcs():
        for e, up in ((a.rise, True), (a.fall, False)):
            dname = f"{e.name}_{a.pin.lower()}"
            nodes = {p: f"{p.lower()}_d{dname}" for p in fam.pins}
            nodes.update(VPWR=f"s_d{dname}", VPB=f"s_d{dname}", VGND="0", VNB="0")
            drivers = []
            for p in fam.inputs:
                if p == e.pin:
                    # the driver inverts: its input moves the other way
                    pts = [(0.0, vdd if e.rise else 0.0)] + source_pwl(not e.rise)
                    drivers.append((p, f"PWL({pwl(pts)})"))
                else:
                    drivers.append((p, "0" if e.before[p] else "{vdd}"))
            ds.append({"name": dname, "pin": e.pin, "rise": e.rise,
                       "final": fam.state_name(e.after), "nodes": nodes, "drivers": drivers,
                       "outs": [(o, e.before[o]) for o in fam.outputs],
                       "out": a.pin, "in_dir": "rise" if e.rise else "fall",
                       "out_dir": "rise" if up else "fall", "arc": (a.pin, a.related_pin)})
    return ds


def cell_context(cell: str, full: str, fam: Family, inv_fam: Family, inv_full: str,
                 corner: dict, models: str, netlists: list[str], vdd: float, slew: float,
                 load: float, thresholds: tuple, t0: float, tw: float, tr: float,
                 edge_pwl, source_pwl, ds_source: str, tstep: float, tmax: float,
                 numerics: dict, mid: tuple, driver: str = "inv_1") -> dict:
    """The `cell` deck's context. edge_pwl(rise, slew) -> [(t, v)] of the
    shaped input edge of that 10-90 % time starting at t0; source_pwl(rise)
    -> [(t, v)] of the source edge into a datasheet driver (the source rising
    or falling), ds_source its words for the deck's comments; mid: (slew, load,
    tw) of the tables' middle point; driver: the drivers' inverter as the
    deck's comments name it."""
    dth, slo, shi = thresholds
    states = {fam.state_name(s): s for s in fam.static_states()}
    arcs = fam.arcs()
    timing_of = {}
    for a in arcs:
        for e, up in ((a.rise, True), (a.fall, False)):
            timing_of.setdefault(e.name, []).append({
                "out": a.pin, "out_dir": "rise" if up else "fall",
                "first": slo if up else shi, "second": shi if up else slo})
    edges = []
    for prefix, (s_, c_, w_) in (("", (slew, load, tw)), ("mid_", mid)):
        for e in fam.edges():
            final = fam.state_name(e.after)
            if final not in states:
                raise BenchError(f"family {fam.name}: edge {e.name} ends in {final}, not a static "
                                 f"state")
            name = prefix + e.name
            nodes = {p: f"{p.lower()}_{name}" for p in fam.pins}
            nodes.update(VPWR=f"s_{name}", VPB=f"s_{name}", VGND="0", VNB="0")
            v0 = 0.0 if e.rise else vdd
            pts = [(0.0, v0)] + edge_pwl(e.rise, s_)
            edges.append({
                "name": name, "slew": spice_num(s_), "load": spice_num(c_), "tw": spice_num(w_),
                "td": spice_num(crossing(pts[1:], dth * vdd)),
                "pin": e.pin, "rise": e.rise, "final": final, "nodes": nodes,
                "before_text": _levels(e.before, fam.pins), "after_text": _levels(e.after,
                                                                                   fam.outputs),
                "pwl": pwl(pts),
                "side": [(p, e.before[p]) for p in fam.inputs if p != e.pin],
                "outs": [(o, e.before[o]) for o in fam.outputs],
                "rising": [o for o in fam.outputs if e.before[o] == 0 and e.after[o] == 1],
                "timing": [dict(t, in_dir="rise" if e.rise else "fall")
                           for t in (timing_of.get(e.name, []) if not prefix else [])],
            })
    rest = rest_states(fam)
    ds = ds_edges(fam, vdd, source_pwl)
    return {"cell": cell, "full": full, "family": fam.name, "corner": corner,
            "models": models, "netlists": netlists, "ports": list(fam.ports),
            "inv_full": inv_full, "inv_ports": list(inv_fam.ports),
            "vdd": spice_num(vdd), "slew": spice_num(slew), "load": spice_num(load),
            "dth": dth, "slo": slo, "shi": shi,
            "t0": spice_num(t0), "tw": spice_num(tw), "tr": spice_num(tr),
            "mid": {"slew": spice_num(mid[0]), "load": spice_num(mid[1]),
                    "tw": spice_num(mid[2])},
            "edges": edges, "states": rest, "ds_edges": ds, "ds_source": ds_source,
            "driver": driver,
            "tstep": spice_num(tstep), "tstop": spice_num(t0 + 1.01 * tr),
            "tmax": spice_num(tmax), "abstol": spice_num(numerics["abstol"]),
            "gmin": spice_num(numerics["gmin"]),
            "chgtol": spice_num(numerics["chgtol"]), "reltol": spice_num(numerics["reltol"])}


def datasheet_context(cell: str, full: str, fam: Family, inv_fam: Family, inv_full: str,
                      driver: str, corner: dict, models: str, netlists: list[str],
                      wrappers: list[str], vdd: float, thresholds: tuple, t0: float, tr: float,
                      source_pwl, ds_source: str, tstep: float, tmax: float, numerics: dict,
                      cl: float) -> dict:
    """The `datasheet` deck's context (bench/decks/datasheet.sp.j2): the
    datasheet instances and rest twins of the `cell` deck alone, for a cell
    with no Liberty tables (a kit cell's row). wrappers: subcircuits written
    into the deck after the includes (a kit cell's and its inverter's
    wrappers, bench/kitcells.py); source_pwl(rise) -> [(t, v)] of the source
    edge into a driver, ds_source its words; driver: the drivers' inverter as the deck's comments
    name it; cl: the rest twins' load capacitor."""
    dth, slo, shi = thresholds
    return {"cell": cell, "full": full, "family": fam.name, "corner": corner,
            "models": models, "netlists": netlists, "wrappers": list(wrappers),
            "ports": list(fam.ports), "inv_full": inv_full, "inv_ports": list(inv_fam.ports),
            "driver": driver,
            "vdd": spice_num(vdd), "load": spice_num(cl), "dth": dth, "slo": slo, "shi": shi,
            "t0": spice_num(t0), "tr": spice_num(tr),
            "states": rest_states(fam), "ds_edges": ds_edges(fam, vdd, source_pwl),
            "ds_source": ds_source, "tstep": spice_num(tstep), "tstop": spice_num(t0 + 1.01 * tr),
            "tmax": spice_num(tmax), "abstol": spice_num(numerics["abstol"]),
            "gmin": spice_num(numerics["gmin"]),
            "chgtol": spice_num(numerics["chgtol"]), "reltol": spice_num(numerics["reltol"])}


def leak_context(cell: str, full: str, fam: Family, corner: dict, models: str, netlist: str,
                 vdd: float, wrappers: tuple = ()) -> dict:
    """The `leak` deck's context: one instance, one operating point per static
    state. wrappers: subcircuits written into the deck after the netlist's
    include (a kit cell's wrapper, bench/kitcells.py)."""
    nodes = {p: f"l_{p.lower()}" for p in fam.pins}
    nodes.update(VPWR="l_s", VPB="l_s", VGND="0", VNB="0")
    states = [{"name": fam.state_name(st), "levels": [(p, st[p]) for p in fam.pins]}
              for st in fam.static_states()]
    return {"cell": cell, "full": full, "family": fam.name, "corner": corner, "models": models,
            "netlists": [netlist], "wrappers": list(wrappers), "ports": list(fam.ports),
            "pins": list(fam.pins), "inputs": list(fam.inputs), "outputs": list(fam.outputs), "nodes": nodes,
            "vdd": spice_num(vdd), "states": states}
