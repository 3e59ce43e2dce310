"""Run a cell's five decks and turn their results into the bench's values (SI).

- timing deck, at the cell's point: per arc, cell_rise, cell_fall,
  rise_transition, fall_transition, and the timing sense seen (the output's
  direction against the input's on each edge);
- cap deck, at the same point: per input, the capacitance of each edge of
  the state graph; rise_capacitance and fall_capacitance are the means over
  the static states the edge may leave, their ranges the least and the
  greatest of them, capacitance the mean of rise and fall;
- energy deck, at the same point, on the same edges: the internal energy of
  each edge, rest to rest; per arc, the output's rising and falling edge
  (rise_power, fall_power); per input, the mean over its edges that move no
  output (the pin's rise_power, fall_power; None if every such edge moves
  an output);
- leak deck: the leakage power of each static state and their mean;
- datasheet deck: delay and energy per transition, the means over the
  output-switching arcs (inv_1 driver, FO4 inv_1 load), and the leakage
  mean; the area is the cell boundary (areaid.standardc) of the cell's GDS.

Every edge's output is checked to start and end at the state's levels
(within STATE_FRAC of the supply): a cell that does not switch, or a held
state that does not hold, is a BenchError, not a number.
"""
from __future__ import annotations

from pathlib import Path

from . import spice
from .cells import Cell, Edge
from .spice import BenchError

# an output is at its level when within this fraction of the supply of its rail
STATE_FRAC = 0.01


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


def _level(v: float, vdd: float, where: str) -> int:
    if abs(v) <= STATE_FRAC * vdd:
        return 0
    if abs(v - vdd) <= STATE_FRAC * vdd:
        return 1
    raise BenchError(f"{where}: output at {v:.4g} V, at neither rail (within "
                     f"{STATE_FRAC * 100:g} % of {vdd} V)")


def check_edge(e: Edge, r: dict, vdd: float, out: str, where: str) -> bool:
    """The edge's output before and after against the state graph; returns
    whether the output switched."""
    l0 = _level(r[f"v0_{e.name}"], vdd, f"{where} {e.name} before")
    l1 = _level(r[f"v1_{e.name}"], vdd, f"{where} {e.name} after")
    if l0 != e.before[out] or l1 != e.after[out]:
        raise BenchError(f"{where} {e.name}: {out} went {l0} -> {l1}, the state graph says "
                         f"{e.before[out]} -> {e.after[out]}")
    return l0 != l1


def _common(r: dict, vdd: float, where: str, slew: float | None = None,
            load: float | None = None) -> None:
    """The values ngspice used (echoed by the deck) are the values given."""
    for key, want in (("p_vdd", vdd), ("p_slew", slew), ("p_load", load)):
        if want is None:
            continue
        if abs(r[key] - want) > 1e-6 * abs(want):
            raise BenchError(f"{where}: deck ran with {key[2:]} = {r[key]:.6g}, asked {want:.6g}")


def _names(prefixes: list[str], edges) -> list[str]:
    return [f"{p}_{e.name}" for e in edges for p in prefixes]


def timing(cell: Cell, netlist: Path, vdd: float, slew: float, load: float,
           run_dir: Path) -> dict:
    text = spice.read_deck(cell.name, "timing")
    deck = spice.fill(text, {"NETLIST": str(netlist), "VDD": spice.spice_num(vdd),
                             "SLEW": spice.spice_num(slew), "LOAD": spice.spice_num(load)},
                      f"{cell.name}.timing")
    names = ["p_vdd", "p_slew", "p_load", "p_tw"] + _names(
        ["dly", "tran", "v0", "v1"], cell.timing_edges)
    where = f"{cell.name} timing deck"
    r = spice.run_deck(deck, run_dir, names, where)
    _common(r, vdd, where, slew, load)
    arcs = {}
    for arc in cell.arcs:
        entry: dict = {}
        senses = set()
        for en in arc.edges:
            e = cell.edge("timing", en)
            if e.pin != arc.related_pin:
                raise BenchError(f"{where}: edge {en} moves {e.pin}, not {arc.related_pin}")
            if not check_edge(e, r, vdd, arc.pin, where):
                raise BenchError(f"{where} {en}: output {arc.pin} did not switch")
            up = e.after[arc.pin] == 1
            senses.add("positive_unate" if up == e.rise else "negative_unate")
            d = "rise" if up else "fall"
            if f"cell_{d}" in entry:
                raise BenchError(f"{where}: arc {arc.related_pin}->{arc.pin} has two {d} edges")
            entry[f"cell_{d}"] = r[f"dly_{en}"]
            entry[f"{d}_transition"] = r[f"tran_{en}"]
        if "cell_rise" not in entry or "cell_fall" not in entry:
            raise BenchError(f"{where}: arc {arc.related_pin}->{arc.pin} lacks a rise or a fall")
        entry["timing_sense"] = senses.pop() if len(senses) == 1 else "non_unate"
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not entry[k] > 0:
                raise BenchError(f"{where}: {arc.related_pin}->{arc.pin} {k} = {entry[k]:.4g} s")
        arcs[(arc.pin, arc.related_pin)] = entry
    return {"arcs": arcs, "window_s": r["p_tw"], "raw": r}


def pin_figures(cell: Cell, caps: dict[str, float]) -> dict:
    """Per input: the Liberty pin's capacitances from the per-edge ones
    (keys: edge names)."""
    pins = {}
    for p in cell.inputs:
        fig = {}
        for d, up in (("rise", True), ("fall", False)):
            es = [e for e in cell.cap_edges if e.pin == p and e.rise == up]
            if not es:
                raise BenchError(f"{cell.name}: no {d} edge of {p} in the cap deck")
            cs = [caps[e.name] for e in es]
            for e, c in zip(es, cs):
                if not c > 0:
                    raise BenchError(f"{cell.name} cap deck {e.name}: capacitance {c:.4g} F")
            fig[f"{d}_capacitance"] = mean(cs)
            fig[f"{d}_capacitance_range"] = (least(cs), greatest(cs))
        fig["capacitance"] = (fig["rise_capacitance"] + fig["fall_capacitance"]) / 2
        pins[p] = fig
    return pins


def capacitance(cell: Cell, netlist: Path, vdd: float, slew: float, load: float,
                run_dir: Path) -> dict:
    text = spice.read_deck(cell.name, "cap")
    deck = spice.fill(text, {"NETLIST": str(netlist), "VDD": spice.spice_num(vdd),
                             "SLEW": spice.spice_num(slew), "LOAD": spice.spice_num(load)},
                      f"{cell.name}.cap")
    names = ["p_vdd", "p_slew", "p_load", "p_tw"] + _names(["cap", "v0", "v1"], cell.cap_edges)
    where = f"{cell.name} cap deck"
    r = spice.run_deck(deck, run_dir, names, where)
    _common(r, vdd, where, slew, load)
    out = cell.outputs[0]
    for e in cell.cap_edges:
        check_edge(e, r, vdd, out, where)
    caps = {e.name: r[f"cap_{e.name}"] for e in cell.cap_edges}
    return {"pins": pin_figures(cell, caps), "edges": caps, "raw": r}


def energy_figures(cell: Cell, energies: dict[str, float], switched: dict[str, bool]) -> dict:
    """Per arc, the internal energy of the output's rising and falling edge
    (the means over the related pin's edges that move the output that way);
    per input, the means over its edges that move no output."""
    arcs = {}
    for arc in cell.arcs:
        fig = {}
        for d, up in (("rise", 1), ("fall", 0)):
            es = [e for e in cell.cap_edges if e.pin == arc.related_pin and switched[e.name]
                  and e.after[arc.pin] == up]
            if not es:
                raise BenchError(f"{cell.name} energy deck: no edge of {arc.related_pin} "
                                 f"moves {arc.pin} to {up}")
            fig[f"{d}_power"] = mean([energies[e.name] for e in es])
        arcs[(arc.pin, arc.related_pin)] = fig
    pins = {}
    for p in cell.inputs:
        fig = {}
        for d, up in (("rise", True), ("fall", False)):
            quiet = [energies[e.name] for e in cell.cap_edges
                     if e.pin == p and e.rise == up and not switched[e.name]]
            fig[f"{d}_power"] = mean(quiet) if quiet else None
        pins[p] = fig
    return {"arcs": arcs, "pins": pins}


def energy(cell: Cell, netlist: Path, vdd: float, slew: float, load: float,
           run_dir: Path) -> dict:
    text = spice.read_deck(cell.name, "energy")
    deck = spice.fill(text, {"NETLIST": str(netlist), "VDD": spice.spice_num(vdd),
                             "SLEW": spice.spice_num(slew), "LOAD": spice.spice_num(load)},
                      f"{cell.name}.energy")
    names = ["p_vdd", "p_slew", "p_load", "p_tw"] + _names(["e", "v0", "v1"], cell.cap_edges)
    where = f"{cell.name} energy deck"
    r = spice.run_deck(deck, run_dir, names, where)
    _common(r, vdd, where, slew, load)
    out = cell.outputs[0]
    switched = {e.name: check_edge(e, r, vdd, out, where) for e in cell.cap_edges}
    energies = {e.name: r[f"e_{e.name}"] for e in cell.cap_edges}
    return {**energy_figures(cell, energies, switched), "edges": energies, "raw": r}


def leakage(cell: Cell, netlist: Path, vdd: float, run_dir: Path) -> dict:
    text = spice.read_deck(cell.name, "leak")
    deck = spice.fill(text, {"NETLIST": str(netlist), "VDD": spice.spice_num(vdd)},
                      f"{cell.name}.leak")
    out = cell.outputs[0]
    ol = out.lower()
    names = ["p_vdd"] + [f"leak_{s}" for s in cell.leak_states] + \
        [f"{ol}_{s}" for s in cell.leak_states]
    where = f"{cell.name} leak deck"
    r = spice.run_deck(deck, run_dir, names, where)
    _common(r, vdd, where)
    states = {}
    for s, st in cell.leak_states.items():
        lvl = _level(r[f"{ol}_{s}"], vdd, f"{where} state {s}")
        if lvl != st[out]:
            raise BenchError(f"{where}: state {s} settled with {out} = {lvl}")
        p = r[f"leak_{s}"]
        if not p > 0:
            raise BenchError(f"{where}: state {s} leakage {p:.4g} W, not positive")
        states[s] = (st, p)
    return {"states": states, "mean_w": mean([p for _, p in states.values()]), "raw": r}


def datasheet(cell: Cell, netlist: Path, others: dict[str, Path], vdd: float, slew: float,
              run_dir: Path) -> dict:
    text = spice.read_deck(cell.name, "datasheet")
    vals = {"NETLIST": str(netlist), "VDD": spice.spice_num(vdd), "SLEW": spice.spice_num(slew)}
    vals.update({k: str(v) for k, v in others.items()})
    deck = spice.fill(text, vals, f"{cell.name}.datasheet")
    names = ["p_vdd", "p_slew", "p_tw"] + _names(["dly", "e", "v0", "v1"],
                                                  cell.datasheet_edges)
    where = f"{cell.name} datasheet deck"
    r = spice.run_deck(deck, run_dir, names, where)
    _common(r, vdd, where, slew)
    out = cell.outputs[0]
    for e in cell.datasheet_edges:
        if not check_edge(e, r, vdd, out, where):
            raise BenchError(f"{where} {e.name}: output did not switch")
    delays = [r[f"dly_{e.name}"] for e in cell.datasheet_edges]
    energies = [r[f"e_{e.name}"] for e in cell.datasheet_edges]
    if not all(d > 0 for d in delays):
        raise BenchError(f"{where}: delays {delays}")
    return {"delay_s": mean(delays), "energy_j": mean(energies), "arcs": len(delays), "raw": r}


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
