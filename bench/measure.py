"""Turn the results of a cell's deck (bench/decks/cell.sp.j2; a kit row's
datasheet deck, bench/decks/datasheet.sp.j2) into the bench's values (SI
units).

- timing, at the cell's table point: per arc, cell_rise, cell_fall,
  rise_transition, fall_transition, and the timing sense seen (the output's
  direction against the input's on the arc's edges);
- capacitance, at the tables' middle point (where the characteriser gives a
  pin's scalars): per input, the capacitance of each of its edges (the
  charge the pin takes from the edge's start to its delay-threshold
  crossing, over that share of the supply: the load a driver sees to its
  own delay threshold, as the Liberty's capacitance is meant);
  rise_capacitance and fall_capacitance are the means over the static
  states the edge may leave, their ranges the least and the greatest of
  them, capacitance the mean of rise and fall;
- internal energy, rest to rest: per arc, at the cell's point, the output's
  rising and falling edge (rise_power, fall_power); per input, at the middle
  point, the mean over its edges that move no output (the pin's rise_power,
  fall_power; None where every such edge moves an output);
- leakage (the leak deck): each static state's leakage power and their mean;
- datasheet: delay and energy per transition, the means over the arcs'
  edges (inv_1 drivers, FO4 inv_1 load); the area is the cell boundary
  (areaid.standardc) of the cell's GDS.

Every edge's outputs are checked to start and end at the state graph's
levels (within STATE_FRAC of the supply), at the end of the window tw (the
capacitance's) and of the rest window tr; every energy is checked to have
come to rest (REST_FRAC): a cell that does not switch, a held state that
does not hold, or a window too short is a BenchError, not a number.
"""
from __future__ import annotations

from pathlib import Path

from .corners import C_FO4_F
from .families import Family
from .spice import BenchError

# an output is at its level when within this fraction of the supply of its rail
STATE_FRAC = 0.01
# an energy has come to rest when its value over the rest window and over
# half of it differ by at most REST_FRAC of the larger of its magnitude and
# the load's C*vdd^2 (cl at the table point; four inv_1 inputs, C_FO4_F, in
# the datasheet's bench). A guard against a window far too short (an edge
# not over is tens of % short); at tt_025C_1v80 the energies grow by 1 to
# 2.5 % per doubling of the window for good (bench/corners.py, which says
# what sized the windows), so the guard sits above that, at an eighth of the
# energy tolerance.
REST_FRAC = 0.03


def least(xs: list[float]) -> float:
    if not xs:
        raise BenchError("least of nothing")
    out = xs[0]
    for x in xs[1:]:
        if x < out:
            out = x
    return out


def greatest(xs: list[float]) -> float:
    if not xs:
        raise BenchError("greatest of nothing")
    out = xs[0]
    for x in xs[1:]:
        if x > out:
            out = x
    return out


def mean(xs: list[float]) -> float:
    if not xs:
        raise BenchError("mean of nothing")
    return sum(xs) / len(xs)


def level(v: float, vdd: float, where: str) -> int:
    if abs(v) <= STATE_FRAC * vdd:
        return 0
    if abs(v - vdd) <= STATE_FRAC * vdd:
        return 1
    raise BenchError(f"{where}: output at {v:.4g} V, at neither rail (within "
                     f"{STATE_FRAC * 100:g} % of {vdd} V)")


def names(fam: Family) -> list[str]:
    """Every result name the cell deck prints."""
    out = ["p_vdd", "p_slew", "p_load", "p_tw", "p_tr", "p_slewm", "p_loadm", "p_twm"]
    timing = {}
    for a in fam.arcs():
        timing.setdefault(a.rise.name, []).append(a.pin)
        timing.setdefault(a.fall.name, []).append(a.pin)
    for prefix in ("", "mid_"):
        for e in fam.edges():
            n = prefix + e.name
            out += [f"cap_{n}", f"e_{n}", f"eh_{n}"]
            for o in fam.outputs:
                out += [f"v{k}_{n}_{o.lower()}" for k in ("0", "w", "h", "1")]
            for o in (timing.get(e.name, []) if not prefix else []):
                out += [f"dly_{n}_{o.lower()}", f"tran_{n}_{o.lower()}"]
    return out + ds_names(fam)


def ds_names(fam: Family) -> list[str]:
    """The result names of the datasheet instances (in the cell deck and the
    datasheet deck)."""
    out = []
    for a in fam.arcs():
        for e in (a.rise, a.fall):
            d = f"{e.name}_{a.pin.lower()}"
            out += [f"dsd_{d}", f"dse_{d}", f"dseh_{d}"]
            out += [f"ds{k}_{d}_{o.lower()}" for o in fam.outputs for k in ("0", "1")]
    return out


def datasheet_names(fam: Family) -> list[str]:
    """Every result name the datasheet deck prints."""
    return ["p_vdd", "p_tr"] + ds_names(fam)


def leak_names(fam: Family) -> list[str]:
    """Every result name the leak deck prints."""
    out = ["p_vdd"]
    for s in fam.static_states():
        n = fam.state_name(s)
        out += [f"leak_{n}"] + [f"lv_{n}_{o.lower()}" for o in fam.outputs]
    return out


def check_params(r: dict, where: str, **want) -> None:
    """The values ngspice used (echoed by the deck) are the values given
    (ngspice prints a .meas value to 6 digits)."""
    for key, w in want.items():
        if abs(r[f"p_{key}"] - w) > 1e-5 * abs(w):
            raise BenchError(f"{where}: deck ran with {key} = {r[f'p_{key}']:.6g}, asked {w:.6g}")


def check_levels(fam: Family, r: dict, vdd: float, where: str, prefix: str = ""
                 ) -> dict[str, bool]:
    """Each edge's outputs before, at tw, at tr/2 and at tr against the state
    graph; returns per edge whether it switched an output."""
    switched = {}
    for e in fam.edges():
        n = prefix + e.name
        for o in fam.outputs:
            for k, want, when in (("0", e.before[o], "before the edge"),
                                  ("w", e.after[o], "at the end of the window tw"),
                                  ("h", e.after[o], "at half the rest window"),
                                  ("1", e.after[o], "at the end of the rest window")):
                got = level(r[f"v{k}_{n}_{o.lower()}"], vdd, f"{where} {n} {o} {when}")
                if got != want:
                    raise BenchError(f"{where} {n}: {o} = {got} {when}, the state graph "
                                     f"says {want}")
        switched[e.name] = any(e.switches(o) for o in fam.outputs)
    return switched


def check_rest(value: float, half: float, scale: float, where: str) -> None:
    ref = max(abs(value), abs(scale))
    if not abs(value - half) <= REST_FRAC * ref:
        raise BenchError(f"{where}: not at rest: {value:.5g} J over the rest window, "
                         f"{half:.5g} J over half of it (more than {REST_FRAC * 100:g} % "
                         f"apart): the rest window is too short")


def timing(fam: Family, r: dict, where: str) -> dict:
    arcs = {}
    for a in fam.arcs():
        o = a.pin.lower()
        entry = {"cell_rise": r[f"dly_{a.rise.name}_{o}"],
                 "rise_transition": r[f"tran_{a.rise.name}_{o}"],
                 "cell_fall": r[f"dly_{a.fall.name}_{o}"],
                 "fall_transition": r[f"tran_{a.fall.name}_{o}"],
                 "timing_sense": a.sense}
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not entry[k] > 0:
                raise BenchError(f"{where}: {a.related_pin}->{a.pin} {k} = {entry[k]:.4g} s")
        arcs[(a.pin, a.related_pin)] = entry
    return arcs


def pin_figures(fam: Family, caps: dict[str, float]) -> dict:
    """Per input: the Liberty pin's capacitances from the per-edge ones
    (keys: edge names)."""
    pins = {}
    edges = fam.edges()
    for p in fam.inputs:
        fig = {}
        for d, up in (("rise", True), ("fall", False)):
            es = [e for e in edges if e.pin == p and e.rise == up]
            if not es:
                raise BenchError(f"family {fam.name}: no {d} edge of {p}")
            cs = [caps[e.name] for e in es]
            for e, c in zip(es, cs):
                if not c > 0:
                    raise BenchError(f"{fam.name} edge {e.name}: capacitance {c:.4g} F")
            fig[f"{d}_capacitance"] = mean(cs)
            fig[f"{d}_capacitance_range"] = (least(cs), greatest(cs))
        fig["capacitance"] = (fig["rise_capacitance"] + fig["fall_capacitance"]) / 2
        pins[p] = fig
    return pins


def energy_figures(fam: Family, energies: dict[str, float], switched: dict[str, bool]) -> dict:
    """Per arc, the internal energy of the output's rising and falling edge;
    per input, the means over its edges that move no output."""
    arcs = {}
    for a in fam.arcs():
        arcs[(a.pin, a.related_pin)] = {"rise_power": energies[a.rise.name],
                                        "fall_power": energies[a.fall.name]}
    pins = {}
    edges = fam.edges()
    for p in fam.inputs:
        fig = {}
        for d, up in (("rise", True), ("fall", False)):
            quiet = [energies[e.name] for e in edges
                     if e.pin == p and e.rise == up and not switched[e.name]]
            fig[f"{d}_power"] = mean(quiet) if quiet else None
        pins[p] = fig
    return {"arcs": arcs, "pins": pins}


def cell(fam: Family, r: dict, vdd: float, slew: float, load: float, tw: float, tr: float,
         where: str, mid: tuple) -> dict:
    """Everything the deck measured, checked; see the module's docstring.
    mid: (slew, load, tw) of the tables' middle point."""
    check_params(r, where, vdd=vdd, slew=slew, load=load, tw=tw, tr=tr, slewm=mid[0],
                 loadm=mid[1], twm=mid[2])
    switched = check_levels(fam, r, vdd, where)
    check_levels(fam, r, vdd, where, "mid_")
    caps, energies, mid_energies = {}, {}, {}
    for e in fam.edges():
        caps[e.name] = r[f"cap_mid_{e.name}"]
        energies[e.name] = r[f"e_{e.name}"]
        mid_energies[e.name] = r[f"e_mid_{e.name}"]
        for n, c in ((e.name, load), (f"mid_{e.name}", mid[1])):
            check_rest(r[f"e_{n}"], r[f"eh_{n}"], c * vdd * vdd, f"{where} energy of {n}")
    en = energy_figures(fam, energies, switched)
    en["pins"] = energy_figures(fam, mid_energies, switched)["pins"]
    return {"arcs": timing(fam, r, where),
            "pins": pin_figures(fam, caps),
            "energy": en,
            "datasheet": datasheet(fam, r, vdd, where),
            "edges": {"cap": caps, "energy": energies}, "raw": r}


def datasheet(fam: Family, r: dict, vdd: float, where: str) -> dict:
    """The datasheet instances' delay and energy per transition, the means
    over the arcs' edges; each edge's outputs checked before and after it,
    each energy checked to have come to rest."""
    ds_d, ds_e = [], []
    ds_scale = C_FO4_F * vdd * vdd
    for a in fam.arcs():
        for e in (a.rise, a.fall):
            d = f"{e.name}_{a.pin.lower()}"
            for o in fam.outputs:
                for k, want, when in (("0", e.before[o], "before"), ("1", e.after[o], "after")):
                    got = level(r[f"ds{k}_{d}_{o.lower()}"], vdd,
                                f"{where} datasheet {d} {o} {when}")
                    if got != want:
                        raise BenchError(f"{where} datasheet {d}: {o} = {got} {when} the edge, "
                                         f"the state graph says {want}")
            if not r[f"dsd_{d}"] > 0:
                raise BenchError(f"{where} datasheet {d}: delay {r[f'dsd_{d}']:.4g} s")
            check_rest(r[f"dse_{d}"], r[f"dseh_{d}"], ds_scale, f"{where} datasheet energy of {d}")
            ds_d.append(r[f"dsd_{d}"])
            ds_e.append(r[f"dse_{d}"])
    return {"delay_s": mean(ds_d), "energy_j": mean(ds_e), "arcs": len(ds_d)}


def leakage(fam: Family, r: dict, vdd: float, where: str) -> dict:
    """Each static state's leakage power (its outputs checked) and their mean."""
    check_params(r, where, vdd=vdd)
    states = {}
    for s in fam.static_states():
        n = fam.state_name(s)
        for o in fam.outputs:
            got = level(r[f"lv_{n}_{o.lower()}"], vdd, f"{where} state {n}")
            if got != s[o]:
                raise BenchError(f"{where}: state {n} settled with {o} = {got}")
        p = r[f"leak_{n}"]
        if not p > 0:
            raise BenchError(f"{where}: state {n} leakage {p:.4g} W, not positive")
        states[n] = (s, p)
    return {"states": states, "mean_w": mean([p for _, p in states.values()])}


def gds_area_um2(gds: Path, top: str, layer: tuple[int, int]) -> float:
    """Area of the cell boundary: the one rectangle on `layer` in the top cell."""
    import gdstk
    if not gds.is_file():
        raise BenchError(f"GDS missing: {gds}")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:                    # gdstk raises plain errors on a bad file
        raise BenchError(f"GDS not read: {gds}: {e}") from e
    cells = [c for c in lib.cells if c.name == top]
    if len(cells) != 1:
        raise BenchError(f"{gds}: {len(cells)} cells named {top}")
    polys = [p for p in cells[0].polygons if (p.layer, p.datatype) == tuple(layer)]
    if len(polys) != 1:
        raise BenchError(f"{gds}: {len(polys)} shapes on {layer[0]}/{layer[1]} in {top}, "
                         f"expected one boundary rectangle")
    p = polys[0]
    (x0, y0), (x1, y1) = p.bounding_box()
    if abs(abs(p.area()) - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise BenchError(f"{gds}: boundary on {layer[0]}/{layer[1]} is not a rectangle")
    scale = lib.unit / 1e-6
    return (x1 - x0) * (y1 - y0) * scale * scale
