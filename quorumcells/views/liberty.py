"""Write the Liberty of one corner, build/lib/qc12t__<corner>.lib, with jinja2.

Input: build/cells/<cell>/char/<corner>.json of each cell (the shared
characterisation format, SI units); the tap cell has no characterisation and
is written with its power pins and area only (area from its pins sidecar).
Units written: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 uA,
leakage 1 pW; internal energy in pJ (capacitance unit x voltage unit^2).

The writer checks what it reads and raises ViewError rather than write a
value it cannot stand behind: a missing or non-finite number, a table not
of the spec's size, an index not increasing, a capacitance range whose min
slot exceeds its max slot (it is not reordered), an output's max_capacitance
other than the greatest index_2, arcs or static states that differ from the
cell's functional model. Each input pin's max_transition is the greatest
index_1 (the last of an index checked to increase).

The header states the input edge shape of the tables (quorumcells.char.edges
gives the definition: three lines edge_levels, edge_rise_tau, edge_fall_tau, each
number %.6g) and how long side inputs settled, read from the
characterisation JSONs' `edge` (the shape their tables were measured with;
every cell of a corner must carry the same), and the runs that made the
figures (command, corner, commit): provenance in comments only.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import cards, config
from ..char import edges as E
from . import ViewError
from .. import logic
from ..cards import family_of
from ..families import POWER_PINS
from ..stategraph import liberty_arcs
from .layout import pins_path, read_sidecar
from .render import render, write_whole

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
TEMPLATE = "qc12t_del_7x7"
POWER_TEMPLATE = "qc12t_pwr_7x7"


def lib_name(corner: str) -> str:
    return f"{config.template()['site']['name']}__{corner}"


def default_path(corner: str) -> Path:
    return config.views_dir() / f"{lib_name(corner)}.lib"


def char_path(cell: str, corner: str, char_dir: Path | None = None) -> Path:
    """build/cells/<cell>/char/<corner>.json, or <char_dir>/<cell>/<corner>.json."""
    if char_dir is not None:
        return Path(char_dir) / cell / f"{corner}.json"
    return config.build_dir() / "cells" / cell / "char" / f"{corner}.json"


def fmt(v: float) -> str:
    if not math.isfinite(v):
        raise ViewError(f"non-finite value {v}")
    s = f"{v:.7g}"
    return "0" if s in ("-0", "0") else s


def _finite(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ViewError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ViewError(f"{what}: not finite: {x!r}")
    return v


def _index(vals, n: int, what: str) -> list[float]:
    if not isinstance(vals, list) or len(vals) != n:
        raise ViewError(f"{what}: {n} values expected, got {vals!r:.80}")
    out = [_finite(v, what) for v in vals]
    if out[0] <= 0:
        raise ViewError(f"{what}: first value {out[0]} not positive")
    for a, b in zip(out, out[1:]):
        if not b > a:
            raise ViewError(f"{what}: not strictly increasing ({a} then {b})")
    return out


def _table(t, rows: int, cols: int, what: str) -> list[list[float]]:
    if not isinstance(t, list) or len(t) != rows:
        raise ViewError(f"{what}: {rows} rows expected")
    out = []
    for i, r in enumerate(t):
        if not isinstance(r, list) or len(r) != cols:
            raise ViewError(f"{what}: row {i}: {cols} columns expected")
        out.append([_finite(v, f"{what}[{i}]") for v in r])
    return out


def _range(pair, what: str) -> tuple[float, float]:
    if not isinstance(pair, list) or len(pair) != 2:
        raise ViewError(f"{what}: [min, max] expected, got {pair!r}")
    lo, hi = _finite(pair[0], what), _finite(pair[1], what)
    if lo > hi:
        raise ViewError(f"{what}: min slot {lo} exceeds max slot {hi}")
    if lo <= 0:
        raise ViewError(f"{what}: min {lo} not positive")
    return lo, hi


def load_char(cell: str, corner: str, path: Path | None = None) -> dict:
    p = path or char_path(cell, corner)
    p = Path(p)
    if not p.is_file():
        raise ViewError(f"characterisation missing: {p}")
    try:
        return json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ViewError(f"characterisation not JSON: {p}: {e}") from e


def _state_key(st: dict, pins) -> tuple:
    return tuple(int(st[p]) for p in pins)


def cell_entry(cell: str, corner: str, data: dict) -> dict:
    """The template's view of one characterised cell, after the checks."""
    m = family_of(cell)
    name = config.full_name(cell)
    crn = config.corner(corner)
    lib = config.spec()["liberty"]
    rows, cols = lib["table_size"]
    w = f"{name} {corner}"
    try:
        for key, want in (("cell", cell), ("name", name), ("corner", corner),
                          ("section", crn["section"])):
            if data.get(key) != want:
                raise ViewError(f"{w}: {key} is {data.get(key)!r}, expected {want!r}")
        for key, want in (("temp_c", crn["temp_c"]), ("vdd_v", crn["vdd_v"])):
            if _finite(data.get(key), f"{w}: {key}") != float(want):
                raise ViewError(f"{w}: {key} is {data.get(key)!r}, expected {want!r}")
        th = data["thresholds"]
        if (float(th["delay"]) != float(lib["delay_threshold_frac"])
                or [float(v) for v in th["slew"]] != [float(v) for v in lib["slew_threshold_frac"]]):
            raise ViewError(f"{w}: thresholds {th} differ from the spec's liberty thresholds")
        idx1 = _index(data["index_1_s"], rows, f"{w}: index_1_s")
        idx2 = _index(data["index_2_f"], cols, f"{w}: index_2_f")

        if set(data["inputs"]) != set(m.inputs):
            raise ViewError(f"{w}: inputs {sorted(data['inputs'])}, model {list(m.inputs)}")
        pins = []
        for pn in m.inputs:
            d = data["inputs"][pn]
            pw = f"{w}: pin {pn}"
            cap = _finite(d["capacitance_f"], f"{pw} capacitance")
            rc = _finite(d["rise_capacitance_f"], f"{pw} rise_capacitance")
            fc = _finite(d["fall_capacitance_f"], f"{pw} fall_capacitance")
            rr = _range(d["rise_capacitance_range_f"], f"{pw} rise_capacitance_range")
            fr = _range(d["fall_capacitance_range_f"], f"{pw} fall_capacitance_range")
            for v, what in ((cap, "capacitance"), (rc, "rise_capacitance"), (fc, "fall_capacitance")):
                if v <= 0:
                    raise ViewError(f"{pw}: {what} {v} not positive")
            if not rr[0] <= rc <= rr[1]:
                raise ViewError(f"{pw}: rise_capacitance {rc} outside its range {rr}")
            if not fr[0] <= fc <= fr[1]:
                raise ViewError(f"{pw}: fall_capacitance {fc} outside its range {fr}")
            power = {}
            for key, lk in (("rise_energy_j", "rise_power"), ("fall_energy_j", "fall_power")):
                if d.get(key) is not None:
                    power[lk] = fmt(_finite(d[key], f"{pw} {key}") * PJ)
            pins.append({"name": pn, "cap": fmt(cap * PF), "rise_cap": fmt(rc * PF),
                         "fall_cap": fmt(fc * PF),
                         "rise_range": (fmt(rr[0] * PF), fmt(rr[1] * PF)),
                         "fall_range": (fmt(fr[0] * PF), fmt(fr[1] * PF)),
                         "max_transition": fmt(idx1[-1] * NS), "power": power})

        if set(data["outputs"]) != set(m.outputs):
            raise ViewError(f"{w}: outputs {sorted(data['outputs'])}, model {list(m.outputs)}")
        want_arcs = {(o, r): s for o, r, s in liberty_arcs(m)}
        got_arcs = {}
        for a in data["arcs"]:
            key = (a["pin"], a["related_pin"])
            if key in got_arcs:
                raise ViewError(f"{w}: arc {key} twice")
            got_arcs[key] = a
        if set(got_arcs) != set(want_arcs):
            raise ViewError(f"{w}: arcs {sorted(got_arcs)}, model {sorted(want_arcs)}")
        outputs = []
        for on in m.outputs:
            maxc = _finite(data["outputs"][on]["max_capacitance_f"], f"{w}: {on} max_capacitance")
            if maxc <= 0:
                raise ViewError(f"{w}: {on} max_capacitance {maxc} not positive")
            if abs(maxc - idx2[-1]) > 1e-9 * idx2[-1]:
                raise ViewError(f"{w}: {on} max_capacitance {maxc:g} F is not the greatest "
                                f"index_2 {idx2[-1]:g} F" + (
                                    " (it is the least: min for max)"
                                    if abs(maxc - idx2[0]) <= 1e-9 * idx2[0] else ""))
            timings, powers = [], []
            for (o, r), sense in want_arcs.items():
                if o != on:
                    continue
                a = got_arcs[(o, r)]
                aw = f"{w}: arc {r}->{o}"
                if a["timing_sense"] != sense:
                    raise ViewError(f"{aw}: timing_sense {a['timing_sense']}, model {sense}")
                if a["timing_type"] != "combinational":
                    raise ViewError(f"{aw}: timing_type {a['timing_type']}")
                tabs = {t: [[fmt(v * NS) for v in row]
                            for row in _table(a[f"{t}_s"], rows, cols, f"{aw} {t}")] for t in TABLES}
                pows = {lk: [[fmt(v * PJ) for v in row]
                             for row in _table(a[jk], rows, cols, f"{aw} {jk}")]
                        for lk, jk in (("rise_power", "rise_energy_j"), ("fall_power", "fall_energy_j"))}
                timings.append({"related_pin": r, "sense": sense, "tables": tabs,
                                "when_rise": a.get("when_rise", ""), "when_fall": a.get("when_fall", "")})
                powers.append({"related_pin": r, "tables": pows})
            out = {"name": on, "max_capacitance": fmt(maxc * PF), "timings": timings, "powers": powers}
            if m.kind == "combinational":
                out["function"] = m.functions[on]
            else:
                out["state_function"] = m.state_functions[on]
            outputs.append(out)

        sig = list(m.inputs) + list(m.outputs)
        want_states = {_state_key(s, sig) for s in m.static_states()}
        leak, seen = [], set()
        for e in data["leakage"]:
            k = _state_key(e["state"], sig)
            if k in seen:
                raise ViewError(f"{w}: leakage state {e['state']} twice")
            seen.add(k)
            for s in want_states:
                env = dict(zip(sig, s))
                if logic.evaluate(e["when"], env) != (1 if s == k else 0):
                    raise ViewError(f"{w}: leakage when {e['when']!r} does not single out "
                                    f"its state {e['state']}")
            p = _finite(e["power_w"], f"{w}: leakage {e['when']}")
            if p <= 0:
                raise ViewError(f"{w}: leakage {e['when']} = {p} W, not positive")
            leak.append({"when": e["when"], "value": fmt(p * PW), "w": p})
        if seen != want_states:
            raise ViewError(f"{w}: leakage states {sorted(seen)}, the model's static states "
                            f"are {sorted(want_states)} over {sig}")
        edge = _edge(data["edge"], w)
        area = _finite(data["datasheet"]["area_um2"], f"{w}: area")
        side = read_sidecar(pins_path(cell))
        lay_area = _finite(side["width_um"], f"{w} width") * _finite(side["height_um"], f"{w} height")
        if area <= 0 or abs(area - lay_area) > 1e-6 * max(1.0, lay_area):
            raise ViewError(f"{w}: area {area} um2 in the characterisation, the layout's "
                            f"(pins sidecar) {lay_area:.6g} um2")
    except (KeyError, TypeError) as e:
        raise ViewError(f"{w}: characterisation JSON lacks or garbles {e}") from e
    except logic.LogicError as e:
        raise ViewError(f"{w}: {e}") from e

    return {"name": name, "cell": cell, "kind": m.kind, "area": fmt(area),
            "index_1": [fmt(v * NS) for v in idx1], "index_2": [fmt(v * PF) for v in idx2],
            "pins": pins, "outputs": outputs,
            "leakage": [{"when": x["when"], "value": x["value"]} for x in leak],
            "cell_leakage": fmt(cell_leakage_w([x["w"] for x in leak]) * PW),
            "statetable": ({"inputs": " ".join(m.inputs), "node": m.node, "table": m.table}
                           if m.kind == "celement" else None),
            "run": _comment_safe(data.get("run", {})), "edge": edge}


def _comment_safe(run) -> dict:
    """command and commit of a run, fit for a /* */ comment."""
    if not isinstance(run, dict):
        return {}
    return {k: str(run.get(k, "")).replace("*/", "* /").replace("\n", " ")
            for k in ("command", "commit")}


def _edge(e, w: str) -> dict:
    """The characterisation's input edge shape, checked by the
    definition's rules (levels, 17 increasing taus, tau(0.5) = 0,
    tau(0.9) - tau(0.1) = 1)."""
    if not isinstance(e, dict):
        raise ViewError(f"{w}: edge: not the edge shape: {e!r:.80}")
    try:
        levels, rise, fall = E.check_shape(e.get("levels"), e.get("rise_tau"), e.get("fall_tau"),
                                           f"{w}: edge")
    except E.EdgeError as x:
        raise ViewError(str(x)) from x
    return {"levels": levels, "rise_tau": rise, "fall_tau": fall,
            "run": _comment_safe(e.get("run", {}))}


def edge_lines(edge: dict) -> list[str]:
    """The three header lines of the edge definition (without ' * ')."""
    return [f"edge_levels: {' '.join(E.fmt(x) for x in edge['levels'])}",
            f"edge_rise_tau: {' '.join(E.fmt(x) for x in edge['rise_tau'])}",
            f"edge_fall_tau: {' '.join(E.fmt(x) for x in edge['fall_tau'])}"]


def library_edge(entries: list[dict], corner: str) -> dict:
    """The one edge shape of every characterised cell of the corner."""
    shaped = [c for c in entries if c.get("edge")]
    if not shaped:
        raise ViewError(f"{corner}: no characterised cell, so no input edge shape to state")
    first = shaped[0]
    for c in shaped[1:]:
        if edge_lines(c["edge"]) != edge_lines(first["edge"]):
            raise ViewError(f"{corner}: {c['name']} was characterised with another input edge "
                            f"shape than {first['name']}")
    return first["edge"]


def cell_leakage_w(powers: list[float]) -> float:
    """cell_leakage_power: the mean over the static states (each state equally likely)."""
    if not powers:
        raise ViewError("no leakage states")
    return sum(powers) / len(powers)


def tap_entry(cell: str) -> dict:
    side = read_sidecar(pins_path(cell))
    missing = set(POWER_PINS) - set(side["ports"])
    if missing or set(side["ports"]) - set(POWER_PINS):
        raise ViewError(f"{cell}: tap cell ports {side['ports']}, expected {list(POWER_PINS)}")
    area = _finite(side["width_um"], f"{cell} width") * _finite(side["height_um"], f"{cell} height")
    return {"name": config.full_name(cell), "cell": cell, "kind": "tap", "area": fmt(area),
            "pins": [], "outputs": [], "leakage": [], "statetable": None, "run": {},
            "edge": None}


def liberty_text(cells: list[str], corner: str, char_dir: Path | None = None) -> str:
    if not cells:
        raise ViewError("no cells to write (no cells/<cell>/cell.yaml in the registry)")
    crn = config.corner(corner)
    if "liberty" not in crn.get("use", []):
        raise ViewError(f"corner {corner} is not a Liberty corner of the spec")
    lib = config.spec()["liberty"]
    entries = []
    for c in cells:
        m = family_of(c)
        if m.kind == "tap":
            entries.append(tap_entry(c))
        else:
            entries.append(cell_entry(c, corner, load_char(c, corner,
                                                            char_path(c, corner, char_dir))))
    rows, cols = lib["table_size"]
    edge = library_edge(entries, corner)
    return render("qc12t.lib.j2", lib=lib_name(corner), corner=crn, fmt=fmt,
                  edge_lines=edge_lines(edge), edge_run=edge["run"],
                  vdd=fmt(float(crn["vdd_v"])), temp=fmt(float(crn["temp_c"])),
                  delay_pct=fmt(100 * float(lib["delay_threshold_frac"])),
                  slew_lo_pct=fmt(100 * float(lib["slew_threshold_frac"][0])),
                  slew_hi_pct=fmt(100 * float(lib["slew_threshold_frac"][1])),
                  rows=list(range(1, rows + 1)), cols=list(range(1, cols + 1)),
                  template=TEMPLATE, power_template=POWER_TEMPLATE, cells=entries)


def write(corner: str, cells: list[str] | None = None, out: Path | None = None,
          char_dir: Path | None = None) -> Path:
    """char_dir: read <char_dir>/<cell>/<corner>.json (a characteriser's
    --out folder per cell) in place of build/cells/<cell>/char/."""
    text = liberty_text(cards.cells() if cells is None else cells, corner, char_dir)
    return write_whole(out or default_path(corner), text)
