"""Characterisation of a cell at one corner: Liberty tables and datasheet.

    python -m quorumcells.char.characterise <cell> --corner tt_025C_0v50
        [--netlist P] [--driver P] [--pins P] [--out P]

One ngspice session per cell and corner; its deck (decks/bench.cir.j2)
holds three benches on the same extracted netlist, each run in turn:
- table bench: ideal ramps on the inputs, an ideal capacitor on the
  output; the walk of every arc (stategraph.covering_walk) at each of the 7x7
  (input transition, load) points: delay at the yaml's delay threshold,
  transition between its slew thresholds, internal energy per output
  edge; input capacitance and the energy of input edges that move no
  output, at the table's middle point;
- leakage bench: DC inputs, one operating point per static state, gmin
  1e-18 S;
- walk bench (the Vmin bench: inv_1 drivers, FO4 inv_1 load) at the
  corner's supply: the datasheet's delay and energy per transition.
Writes <cell run folder>/char/<corner>.json (schema: briefs/schema.md).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from quorumcells import config

from .. import stategraph as C
from . import common
from . import decks
from . import measure as M
from .ngspice import GMIN_LEAK, GMIN_TRAN, Session, SimError, processes_started

# Table indices (quorumcells library specification, §4, §6), by supply.
# 0.5 V, index_1 (input transition, 10-90 %): at tt the extracted inv_1
# with a 1 fF load makes edges of about 30-35 ns, and a _1 cell at the
# largest load below makes edges of about 1 us (measured on the extracted
# inv_1 and c2_vanberkel_1); the table spans 5 ns (a stronger cell, lightly
# loaded) to 1.2 us in steps of about 2.5x, so that the slews of a design
# fall inside it rather than beyond it.
# index_2 (output load): from 1 fF (below one inv_1 input, 1.7 fF
# extracted) to 64 fF (some 35 inv_1 inputs, or a long route), doubling;
# the datasheet's FO4 load (about 7 fF) lies inside.
# 1.80 V: the same loads; the same cells' edges measured at tt, 25 C, run
# 30 ps (1 fF) to 0.8-1 ns (64 fF), so index_1 is the 0.5 V one scaled by
# 1/1000: 5 ps to 1.2 ns.
INDEX_1_S = {0.5: [5e-9, 1.2e-8, 3e-8, 8e-8, 2e-7, 5e-7, 1.2e-6],
             1.8: [5e-12, 1.2e-11, 3e-11, 8e-11, 2e-10, 5e-10, 1.2e-9]}
_LOADS = [1e-15, 2e-15, 4e-15, 8e-15, 1.6e-14, 3.2e-14, 6.4e-14]
INDEX_2_F = {0.5: _LOADS, 1.8: _LOADS}
# A window is settled when the output ends within this fraction of the
# supply from its rail (0.1 %: the static draw is read over the window's
# last tenth, so the output must have stopped moving there); an unsettled
# run doubles its window, at most MAX_DOUBLINGS times, then fails. The
# leakage bench checks its state to STATE_FRAC of the supply.
SETTLE_FRAC = 1e-3
STATE_FRAC = 0.01
MAX_DOUBLINGS = 12
# First window of the walk bench and of the table bench (per unit of the
# largest full input ramp): doubled until every step settles.
WALK_TW0_S = 1e-7
TABLE_TW0_RAMPS = 20


def indices(vdd: float) -> tuple[list[float], list[float]]:
    key = min(INDEX_1_S, key=lambda v: abs(v - vdd))
    if abs(key - vdd) > 0.05:
        raise KeyError(f"no table indices chosen for {vdd} V (chosen for "
                       f"{', '.join(f'{k} V' for k in INDEX_1_S)})")
    return INDEX_1_S[key], INDEX_2_F[key]


class Characteriser:
    def __init__(self, s: Session, dut: decks.Dut, corner: dict, walk: list[C.Arc],
                 benches: list[str]):
        self.s, self.dut, self.corner, self.walk = s, dut, corner, walk
        self.benches = benches
        self.f = dut.func
        self.vdd = float(corner["vdd_v"])
        lib = config.spec()["liberty"]
        lo, hi = lib["slew_threshold_frac"]
        self.thr = (float(lib["delay_threshold_frac"]), float(lo), float(hi))
        self.slew_span = float(hi) - float(lo)

    def set(self, **params: float) -> None:
        """alterparam + reset, for the parameters of the benches in the deck
        (w_: walk, t_: table, l_: leak)."""
        bench = {"w": "walk", "t": "table", "l": "leak"}
        self.s.alterparam(**{k: v for k, v in params.items()
                             if bench[k.split("_", 1)[0]] in self.benches})

    def fail(self, arc: str, what: str) -> SimError:
        return SimError(self.dut.cell, self.corner["name"], arc, what)

    # -- leakage ------------------------------------------------------------
    def leakage(self) -> list[dict]:
        f = self.f
        out = []
        for ins, outs in C.stable_states(f):
            state = dict(zip(f.inputs + f.outputs, ins + outs))
            when = "&".join(p if v else f"!{p}" for p, v in state.items())
            self.s.arc = f"leakage {when}"
            self.set(l_vdd=self.vdd, w_vdd=0.0, t_vdd=0.0,
                     **{f"l_{p}": float(v) for p, v in state.items()})
            self.s.option(gmin=GMIN_LEAK)
            vec = [f"v(l_{p})" for p in f.outputs] + ["i(vl_sup)"]
            d = self.s.op(vec, name="leak")
            for p, v in zip(f.outputs, outs):
                got = float(d[f"v(l_{p})"][0])
                if not M.settled(got, v, self.vdd, STATE_FRAC):
                    raise self.fail(self.s.arc, f"operating point has {p} = {got:.4g} V, "
                                                f"not the state's {v}")
            i = -float(d["i(vl_sup)"][0])
            if not i > 0:
                raise self.fail(self.s.arc, f"supply current {i:.3g} A is not positive")
            out.append({"when": when, "state": state, "power_w": self.vdd * i})
        self.set(l_vdd=0.0)
        self.s.option(gmin=GMIN_TRAN)
        return out

    # -- the table bench ----------------------------------------------------
    def table_run(self, slew: float, cl: float, tw: float) -> dict:
        f = self.f
        self.s.arc = f"table slew {slew:.3g} s load {cl:.3g} F"
        self.set(t_vdd=self.vdd, t_tw=tw, t_slew=slew, t_cl=cl, w_vdd=0.0,
                 w_tw=decks.IDLE_TW_S, l_vdd=0.0)
        vec = (["time"] + [f"v(t_{p})" for p in f.inputs + f.outputs]
               + [f"i(vt_{p})" for p in f.inputs] + ["i(vt_sup)"]
               + [f"@ct_{p}[i]" for p in f.outputs])
        ramp = slew / self.slew_span
        return self.s.tran(min(ramp, tw) / 10, (len(self.walk) + 1) * tw, tw / 20, vec,
                           name="table")

    def unsettled(self, d: dict, prefix: str, tw: float) -> list[tuple[str, str]]:
        """(arc, why) of the steps whose outputs do not end within SETTLE_FRAC
        of their rail, or whose output edge is missing or lies in the second
        half of the window."""
        t = d["time"]
        bad = []
        for n, a in enumerate(self.walk):
            t0, t1 = (n + 1) * tw, (n + 2) * tw
            for k, o in enumerate(self.f.outputs):
                v = d[f"v({prefix}_{o})"]
                lvl = a.dst[1][k]
                v_end = float(np.interp(t1, t, v))
                if not M.settled(v_end, lvl, self.vdd, SETTLE_FRAC):
                    bad.append((a.name(self.f), f"{o} ends at {v_end:.4g} V, not within "
                                                f"{SETTLE_FRAC:g} of the supply from its "
                                                f"{'high' if lvl else 'low'} rail"))
                    continue
                if a.src[1][k] != lvl:
                    e = M.edge_times(t, v, self.vdd, bool(lvl), t0, t1, self.thr)
                    if e is None:
                        bad.append((a.name(self.f), f"{o} has no {'rising' if lvl else 'falling'}"
                                                    f" edge through the thresholds"))
                    elif max(e["lo"], e["hi"]) > t0 + 0.5 * (t1 - t0):
                        bad.append((a.name(self.f), f"{o}'s edge ends in the window's "
                                                    f"second half"))
        return bad

    def measure_steps(self, d: dict, prefix: str, tw: float, cl: float | None,
                      what: str) -> list[dict]:
        """Per walk step: input edge, output edges (delay, transition,
        energy), input charge. cl: the ideal load of the table bench, whose
        share of the supply's energy is taken out of a rising output's
        energy (internal energy); None on the walk bench, where the energy
        is the cell's whole supply energy, its FO4 load's share included."""
        t = d["time"]
        vdd = self.vdd
        i_sup = -d[f"i(v{prefix}_sup)"]
        res = []
        for n, a in enumerate(self.walk):
            name = a.name(self.f)
            t0, t1 = (n + 1) * tw, (n + 2) * tw
            vin = d[f"v({prefix}_{a.pin})"]
            ein = M.edge_times(t, vin, vdd, a.rise, t0, t1, self.thr)
            if ein is None:
                raise self.fail(f"{name} ({what})", f"input {a.pin} edge not found")
            r = {"arc": a, "name": name, "e_dyn": M.dynamic_energy(t, i_sup, vdd, t0, t1),
                 "out": {}}
            if prefix == "t":
                i_in = -d[f"i(vt_{a.pin})"]
                q = M.integral(t, i_in, t0, t1) - M.tail_mean(t, i_in, t0, t1) * (t1 - t0)
                cap = (q if a.rise else -q) / vdd
                if not cap > 0:
                    raise self.fail(f"{name} ({what})", f"input charge gives capacitance "
                                                        f"{cap:.3g} F")
                r["cap"] = cap
            for out, up in a.switched(self.f):
                vo = d[f"v({prefix}_{out})"]
                eo = M.edge_times(t, vo, vdd, up, t0, t1, self.thr)
                if eo is None:
                    raise self.fail(f"{a.pin}->{out} {'rise' if up else 'fall'}, {name} ({what})",
                                    f"output {out} edge not found")
                # internal energy: the supply's energy less what it put into
                # the ideal load on a rising output (vdd times the integral of
                # the load capacitor's current, sample by sample against the
                # supply's, so that the two integrals' errors cancel); a
                # falling output takes nothing from the supply for its load
                load = 0.0
                if up and cl is not None:
                    i_cl = d[f"@ct_{out}[i]"]
                    load = vdd * M.integral(t, i_cl, t0, t1)
                internal = r["e_dyn"] - load
                r["out"][out] = {"rise": up, "delay": eo["d"] - ein["d"],
                                 "transition": M.transition(eo, up), "energy": internal}
            res.append(r)
        return res

    def settle_tw(self, run, prefix: str, tw0: float, what: str):
        tw = tw0
        for _ in range(MAX_DOUBLINGS + 1):
            d = run(tw)
            bad = self.unsettled(d, prefix, tw)
            if not bad:
                return d, tw
            tw *= 2
        arc, why = bad[0]
        raise self.fail(f"{arc} ({what})", f"{why}, with a window of {tw / 2:.3g} s after "
                                           f"{MAX_DOUBLINGS} doublings")

    def tables(self, idx1: list[float], idx2: list[float]) -> tuple[list[dict], dict, float]:
        f = self.f
        try:
            tarcs = C.timing_arcs(f)
        except C.UnknownCell as e:
            raise self.fail("(timing arcs)", str(e)) from e
        # the window: found at the slowest point, then kept for all
        ramp_max = max(idx1) / self.slew_span
        _, tw = self.settle_tw(lambda tw: self.table_run(max(idx1), max(idx2), tw), "t",
                               TABLE_TW0_RAMPS * ramp_max,
                               f"table slew {max(idx1):.3g} s load {max(idx2):.3g} F")
        grid = {}
        for i, slew in enumerate(idx1):
            for j, cl in enumerate(idx2):
                what = f"table slew {slew:.3g} s load {cl:.3g} F"
                # settle_tw returns at once when tw is enough: here it is the check
                d, twp = self.settle_tw(lambda w: self.table_run(slew, cl, w), "t", tw, what)
                grid[i, j] = self.measure_steps(d, "t", twp, cl, what)
        arcs = []
        for ta in tarcs:
            entry = {"pin": ta.pin, "related_pin": ta.related_pin, "timing_sense": ta.sense,
                     "timing_type": "combinational",
                     "when_rise": ta.when(f, ta.rise), "when_fall": ta.when(f, ta.fall)}
            for edge, garc in (("rise", ta.rise), ("fall", ta.fall)):
                tab = {"cell": [], "transition": [], "energy": []}
                for i in range(len(idx1)):
                    row = {"cell": [], "transition": [], "energy": []}
                    for j in range(len(idx2)):
                        hits = [r["out"][ta.pin] for r in grid[i, j] if r["arc"] == garc]
                        if not hits:
                            raise self.fail(f"{ta.related_pin}->{ta.pin} {edge}",
                                            "arc not in the walk")
                        row["cell"].append(M.mean([h["delay"] for h in hits]))
                        row["transition"].append(M.mean([h["transition"] for h in hits]))
                        row["energy"].append(M.mean([h["energy"] for h in hits]))
                    for k in tab:
                        tab[k].append(row[k])
                entry[f"cell_{edge}_s"] = tab["cell"]
                entry[f"{edge}_transition_s"] = tab["transition"]
                entry[f"{edge}_energy_j"] = tab["energy"]
            arcs.append(entry)
        mid = grid[len(idx1) // 2, len(idx2) // 2]
        try:
            inputs = input_figures(f, mid)
        except ValueError as e:
            raise self.fail("input capacitance", str(e)) from e
        return arcs, inputs, tw

    # -- the walk bench: datasheet ------------------------------------------
    def datasheet_walk(self) -> dict:
        f = self.f

        def run(tw):
            self.s.arc = f"datasheet walk, window {tw:.3g} s"
            self.set(w_vdd=self.vdd, w_tw=tw, t_vdd=0.0, t_tw=decks.IDLE_TW_S, l_vdd=0.0)
            vec = (["time"] + [f"v(w_{p})" for p in f.inputs + f.outputs] + ["i(vw_sup)"])
            return self.s.tran(decks.WALK_EDGE_S, (len(self.walk) + 1) * tw, tw / 20, vec,
                               name="datasheet")
        d, tw = self.settle_tw(run, "w", WALK_TW0_S, "datasheet walk")
        steps = self.measure_steps(d, "w", tw, None, "datasheet walk")
        self.set(w_vdd=0.0, w_tw=decks.IDLE_TW_S)
        try:
            fig = datasheet_figures(steps)
        except ValueError as e:
            raise self.fail("datasheet walk", str(e)) from e
        return {**fig, "window_s": tw}


def datasheet_figures(steps: list[dict]) -> dict:
    """Delay and energy per transition: the means over every output edge of
    the walk's output-switching arcs (not their extremes)."""
    sw = [o for r in steps for o in r["out"].values()]
    if not sw:
        raise ValueError("no arc of the walk moves an output")
    return {"delay_s": M.mean([o["delay"] for o in sw]),
            "energy_j": M.mean([o["energy"] for o in sw]), "arcs": len(sw)}


def input_figures(f: C.Function, steps: list[dict]) -> dict:
    """Per input: capacitance (mean of rise and fall), rise/fall capacitance
    (mean over the states measured) and their [least, greatest] over those
    states; the energy of the input's edges that move no output (mean;
    None when every edge of that direction moves an output)."""
    out = {}
    for pin in f.inputs:
        per = {True: {}, False: {}}
        quiet = {True: [], False: []}
        for r in steps:
            a = r["arc"]
            if a.pin != pin:
                continue
            per[a.rise].setdefault(r["name"], []).append(r["cap"])
            if not r["out"]:
                quiet[a.rise].append(r["e_dyn"])
        if not per[True] or not per[False]:
            raise ValueError(f"input {pin}: no rising or no falling edge measured")
        caps = {k: [M.mean(v) for v in per[k].values()] for k in per}
        rc, fc = M.mean(caps[True]), M.mean(caps[False])
        out[pin] = {"capacitance_f": (rc + fc) / 2,
                    "rise_capacitance_f": rc, "fall_capacitance_f": fc,
                    "rise_capacitance_range_f": M.value_range(caps[True]),
                    "fall_capacitance_range_f": M.value_range(caps[False]),
                    "rise_energy_j": M.mean(quiet[True]) if quiet[True] else None,
                    "fall_energy_j": M.mean(quiet[False]) if quiet[False] else None}
    return out


def area_from_pins(pins: Path, cell: str, corner: str) -> float:
    if not pins.is_file():
        raise SimError(cell, corner, "(area)", f"pins sidecar missing: {pins}")
    try:
        p = json.loads(pins.read_text())
        return float(p["width_um"]) * float(p["height_um"])
    except (ValueError, KeyError, TypeError) as e:
        raise SimError(cell, corner, "(area)", f"pins sidecar {pins} unreadable: {e}") from e


def characterise(dut: decks.Dut, driver, corner_name: str, out_dir: Path, area_um2: float,
                 extra: dict | None = None) -> dict:
    """Run every bench in one session; return the schema's result dict.
    extra: fields added to the result (the kit's notes)."""
    corner = config.corner(corner_name)
    vdd = float(corner["vdd_v"])
    walk = C.covering_walk(dut.func)
    n0 = processes_started()
    t_start = time.time()
    tables = extra is None or extra.get("tables", True)
    benches = ["walk", "leak"] + (["table"] if tables else [])
    if tables:
        try:
            idx1, idx2 = indices(vdd)
        except KeyError as e:
            raise SimError(dut.cell, corner_name, "(table indices)", str(e)) from e
    deck = decks.render(out_dir / corner_name, dut, driver, corner, benches, walk, vdd)
    with Session(out_dir / corner_name, dut.cell, corner_name) as s:
        s.source(deck)
        ch = Characteriser(s, dut, corner, walk, benches)
        ds = ch.datasheet_walk()
        leak = ch.leakage()
        if tables:
            arcs, inputs, table_tw = ch.tables(idx1, idx2)
    lib = config.spec()["liberty"]
    res = {"cell": dut.cell, "name": dut.sub.name, "corner": corner_name,
           "section": corner["section"], "temp_c": corner["temp_c"], "vdd_v": vdd,
           "netlist": str(dut.sub.path),
           "thresholds": {"delay": lib["delay_threshold_frac"],
                          "slew": list(lib["slew_threshold_frac"])}}
    if tables:
        res.update({"index_1_s": idx1, "index_2_f": idx2, "inputs": inputs,
                    "outputs": {o: {"max_capacitance_f": max(idx2)} for o in dut.func.outputs},
                    "arcs": arcs})
    res["leakage"] = leak
    res["datasheet"] = {"delay_s": ds["delay_s"], "energy_j": ds["energy_j"],
                        "leakage_w": M.mean([x["power_w"] for x in leak]),
                        "area_um2": area_um2,
                        "bench": "inv_1 driver, FO4 inv_1 load",
                        "switching_arcs": ds["arcs"], "window_s": ds["window_s"]}
    if extra:
        res.update({k: v for k, v in extra.items() if k != "tables"})
    res["run"] = common.run_record({"ngspice_sessions": processes_started() - n0,
                                    "wall_s": round(time.time() - t_start, 2)})
    common.check_finite(res, "result", dut.cell, corner_name)
    common.write_json(out_dir / f"{corner_name}.json", res)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.char.characterise",
                                 description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", type=Path, help="DUT netlist (default: the extracted one)")
    ap.add_argument("--driver", type=Path, help="inv_1 netlist (default: the extracted one)")
    ap.add_argument("--pins", type=Path, help="pins sidecar (default: the cell's)")
    ap.add_argument("--out", type=Path, help="output folder (default: the cell's char/)")
    a = ap.parse_args(argv)
    try:
        try:
            config.corner(a.corner)
        except config.ConfigError as e:
            raise SimError(a.cell, a.corner, "(corner)", str(e)) from e
        dut = common.library_dut(a.cell, a.corner, a.netlist)
        driver = common.driver_subckt(a.cell, a.corner, a.driver)
        pins = a.pins or common.cell_dir(a.cell) / f"{config.full_name(a.cell)}.pins.json"
        area = area_from_pins(pins, a.cell, a.corner)
        out = a.out or common.cell_dir(a.cell) / "char"
        res = characterise(dut, driver, a.corner, out, area)
    except SimError as e:
        print(f"characterise: FAILED: {e}", file=sys.stderr)
        return 1
    ds = res["datasheet"]
    print(f"characterise {a.cell} @ {a.corner}: delay {ds['delay_s'] * 1e9:.2f} ns, "
          f"energy {ds['energy_j'] * 1e15:.3f} fJ, leakage {ds['leakage_w'] * 1e12:.2f} pW, "
          f"area {ds['area_um2']:.3f} um2; {res['run']['wall_s']} s, "
          f"{res['run']['ngspice_sessions']} ngspice process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
