"""Read the Liberty entries the bench compares, with liberty-parser, in SI units.

Strict: a missing or repeated attribute or group, a table whose size or
indices do not fit, an unknown unit, thresholds or table variables other
than the ones the bench measures by -- each is a BenchError.

Units: time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit as
the library states them; internal_power tables are energies in the unit
capacitive_load_unit x voltage_unit^2 (the Liberty convention).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .spice import BenchError

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass
class Table:
    index_1: list[float]      # SI (s)
    index_2: list[float]      # SI (F)
    values: list[list[float]]  # SI

    def at(self, i: int, j: int) -> float:
        return self.values[i][j]


@dataclass
class LibCell:
    name: str
    area: float
    cell_leakage_power: float | None = None
    leakage: list[tuple[str, float]] = field(default_factory=list)   # (when, W)
    pins: dict = field(default_factory=dict)       # input pin -> dict
    outputs: dict = field(default_factory=dict)    # output pin -> {max_capacitance}
    timing: dict = field(default_factory=dict)     # (pin, related) -> {sense, tables}
    power: dict = field(default_factory=dict)      # (pin, related) -> {rise_power, fall_power}


@dataclass
class Library:
    path: Path
    name: str
    units: dict
    thresholds: dict
    nom_voltage: float
    nom_temperature: float
    cells: dict


def _s(v) -> str:
    return str(v).strip().strip('"')


def _one_attr(g, key: str, where: str, required: bool = True):
    vals = g.get_attributes(key)
    if len(vals) > 1:
        raise BenchError(f"{where}: attribute {key} given {len(vals)} times")
    if not vals:
        if required:
            raise BenchError(f"{where}: attribute {key} missing")
        return None
    return vals[0]


def _num(v, where: str) -> float:
    try:
        x = float(_s(v))
    except (TypeError, ValueError):
        raise BenchError(f"{where}: not a number: {v!r}") from None
    if not math.isfinite(x):
        raise BenchError(f"{where}: not finite: {v!r}")
    return x


def _unit(text: str, base: str, where: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", _s(text), re.I)
    if not m:
        raise BenchError(f"{where}: unit {text!r} not understood")
    pre = m.group(2)
    pre = pre if pre in ("m",) else pre.lower()
    return float(m.group(1)) * _SCALE[pre]


def _numbers(s, where: str) -> list[float]:
    parts = [p for p in re.split(r"[,\s]+", _s(s)) if p]
    if not parts:
        raise BenchError(f"{where}: empty list")
    return [_num(p, where) for p in parts]


def _rows(v) -> list:
    """A complex attribute's strings: one per row."""
    return v if isinstance(v, list) else [v]


def _index(v, where: str) -> list[float]:
    rows = _rows(v)
    if len(rows) != 1:
        raise BenchError(f"{where}: one quoted list expected, got {len(rows)}")
    return _numbers(rows[0], where)


def _groups(g, kind: str, where: str, arg: str | None = None, required: bool = True):
    gs = [x for x in g.groups if x.group_name == kind
          and (arg is None or (x.args and _s(x.args[0]) == arg))]
    if required and not gs:
        raise BenchError(f"{where}: group {kind}{'' if arg is None else f'({arg})'} missing")
    return gs


def _one_group(g, kind: str, where: str, arg: str | None = None, required: bool = True):
    gs = _groups(g, kind, where, arg, required)
    if len(gs) > 1:
        raise BenchError(f"{where}: group {kind} given {len(gs)} times")
    return gs[0] if gs else None


def _table(g, kind: str, where: str, templates: dict, t_unit: float, c_unit: float,
           v_scale: float):
    tg = _one_group(g, kind, where)
    w = f"{where} {kind}"
    tmpl = _s(tg.args[0]) if tg.args else ""
    if tmpl not in templates:
        raise BenchError(f"{w}: template {tmpl!r} not defined in the library")
    if templates[tmpl] != ("input_net_transition", "total_output_net_capacitance") \
            and templates[tmpl] != ("input_transition_time", "total_output_net_capacitance"):
        raise BenchError(f"{w}: template {tmpl} has variables {templates[tmpl]}, expected "
                         f"input transition (variable_1) and output load (variable_2)")
    i1 = _index(_one_attr(tg, "index_1", w), f"{w} index_1")
    i2 = _index(_one_attr(tg, "index_2", w), f"{w} index_2")
    table = [_numbers(r, f"{w} values") for r in _rows(_one_attr(tg, "values", w))]
    if len(table) != len(i1) or any(len(r) != len(i2) for r in table):
        raise BenchError(f"{w}: values are {len(table)} x {[len(r) for r in table]}, "
                         f"indices {len(i1)} x {len(i2)}")
    for name, idx in (("index_1", i1), ("index_2", i2)):
        if any(not b > a for a, b in zip(idx, idx[1:])) or idx[0] <= 0:
            raise BenchError(f"{w}: {name} not positive and increasing: {idx}")
    return Table([x * t_unit for x in i1], [x * c_unit for x in i2],
                 [[x * v_scale for x in r] for r in table])


def read(path: Path) -> Library:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty missing: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as e:
        raise BenchError(f"Liberty not text: {path}: {e}") from e
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(text)
    except Exception as e:                   # the parser raises its own lark errors
        raise BenchError(f"Liberty not parsed by liberty-parser: {path}: "
                         f"{type(e).__name__}: {str(e)[:300]}") from e
    if getattr(lib, "group_name", None) != "library":
        raise BenchError(f"{path}: top group is not a library")
    w = f"{path.name}"
    t_unit = _unit(_one_attr(lib, "time_unit", w), "s", f"{w} time_unit")
    v_unit = _unit(_one_attr(lib, "voltage_unit", w), "V", f"{w} voltage_unit")
    lp_unit = _unit(_one_attr(lib, "leakage_power_unit", w), "W", f"{w} leakage_power_unit")
    cl = _one_attr(lib, "capacitive_load_unit", w)
    if not isinstance(cl, list) or len(cl) != 2:
        raise BenchError(f"{w}: capacitive_load_unit {cl!r} not (value, unit)")
    c_unit = _num(cl[0], f"{w} capacitive_load_unit") * _unit("1" + _s(cl[1]), "F",
                                                               f"{w} capacitive_load_unit")
    units = {"time_s": t_unit, "cap_f": c_unit, "voltage_v": v_unit, "leakage_w": lp_unit,
             "energy_j": c_unit * v_unit ** 2}
    thr = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thr[key] = _num(_one_attr(lib, key, w), f"{w} {key}")
    sd = _one_attr(lib, "slew_derate_from_library", w, required=False)
    thr["slew_derate_from_library"] = 1.0 if sd is None else _num(sd, f"{w} slew_derate")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for tg in lib.get_groups(kind):
            name = _s(tg.args[0]) if tg.args else ""
            v1 = _one_attr(tg, "variable_1", f"{w} {kind} {name}")
            v2 = _one_attr(tg, "variable_2", f"{w} {kind} {name}")
            templates[name] = (_s(v1), _s(v2))
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _s(cg.args[0]) if cg.args else ""
        if name in cells:
            raise BenchError(f"{w}: cell {name} twice")
        cells[name] = _cell(cg, f"{w} cell {name}", name, templates, units)
    return Library(path=path, name=_s(lib.args[0]) if lib.args else "", units=units,
                   thresholds=thr,
                   nom_voltage=_num(_one_attr(lib, "nom_voltage", w), f"{w} nom_voltage") * v_unit,
                   nom_temperature=_num(_one_attr(lib, "nom_temperature", w),
                                        f"{w} nom_temperature"),
                   cells=cells)


def _cell(cg, w: str, name: str, templates: dict, u: dict) -> LibCell:
    c = LibCell(name=name, area=_num(_one_attr(cg, "area", w), f"{w} area"))
    clp = _one_attr(cg, "cell_leakage_power", w, required=False)
    c.cell_leakage_power = None if clp is None else _num(clp, f"{w} cell_leakage_power") * u["leakage_w"]
    for lg in cg.get_groups("leakage_power"):
        when = _s(_one_attr(lg, "when", f"{w} leakage_power"))
        c.leakage.append((when, _num(_one_attr(lg, "value", f"{w} leakage_power {when}"),
                                     f"{w} leakage_power {when}") * u["leakage_w"]))
    for pg in cg.get_groups("pin"):
        pn = _s(pg.args[0]) if pg.args else ""
        pw = f"{w} pin {pn}"
        d = _s(_one_attr(pg, "direction", pw))
        if d == "input":
            p = {}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                p[key] = _num(_one_attr(pg, key, pw), f"{pw} {key}") * u["cap_f"]
            p["max_transition"] = _num(_one_attr(pg, "max_transition", pw),
                                       f"{pw} max_transition") * u["time_s"]
            for key in ("rise_capacitance_range", "fall_capacitance_range"):
                v = _one_attr(pg, key, pw)
                if not isinstance(v, list) or len(v) != 2:
                    raise BenchError(f"{pw} {key}: (min, max) expected, got {v!r}")
                p[key] = (_num(v[0], f"{pw} {key}") * u["cap_f"],
                          _num(v[1], f"{pw} {key}") * u["cap_f"])
            ips = pg.get_groups("internal_power")
            if len(ips) > 1:
                raise BenchError(f"{pw}: {len(ips)} internal_power groups")
            p["rise_power"] = p["fall_power"] = None
            if ips:
                for key in ("rise_power", "fall_power"):
                    g = _one_group(ips[0], key, f"{pw} internal_power", required=False)
                    if g is not None:
                        rows = _rows(_one_attr(g, "values", f"{pw} {key}"))
                        vals = [x for r in rows for x in _numbers(r, f"{pw} {key}")]
                        if len(vals) != 1:
                            raise BenchError(f"{pw} {key}: a scalar expected, got {vals}")
                        p[key] = vals[0] * u["energy_j"]
            c.pins[pn] = p
        elif d == "output":
            c.outputs[pn] = {"max_capacitance": _num(_one_attr(pg, "max_capacitance", pw),
                                                     f"{pw} max_capacitance") * u["cap_f"]}
            for tg in pg.get_groups("timing"):
                rel = _s(_one_attr(tg, "related_pin", f"{pw} timing"))
                tw = f"{pw} timing({rel})"
                key = (pn, rel)
                if key in c.timing:
                    raise BenchError(f"{tw}: arc given twice")
                ttype = _one_attr(tg, "timing_type", tw, required=False)
                entry = {"timing_sense": _s(_one_attr(tg, "timing_sense", tw)),
                         "timing_type": "combinational" if ttype is None else _s(ttype)}
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    entry[k] = _table(tg, k, tw, templates, u["time_s"], u["cap_f"], u["time_s"])
                c.timing[key] = entry
            for ig in pg.get_groups("internal_power"):
                rel = _s(_one_attr(ig, "related_pin", f"{pw} internal_power"))
                iw = f"{pw} internal_power({rel})"
                if (pn, rel) in c.power:
                    raise BenchError(f"{iw}: given twice")
                c.power[(pn, rel)] = {k: _table(ig, k, iw, templates, u["time_s"], u["cap_f"],
                                                u["energy_j"])
                                      for k in ("rise_power", "fall_power")}
        elif d == "internal":
            continue
        else:
            raise BenchError(f"{pw}: direction {d!r} not handled by the bench")
    return c
