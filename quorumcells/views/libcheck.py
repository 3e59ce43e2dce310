"""The Liberty structural gate: reads a Liberty file with liberty-parser and
lists every problem it finds. An empty list is a pass; a file that is
missing or does not parse, or a parser that cannot be loaded, is a problem.

Checked, per the quorumcells library specification, §4 and §12:
- the lu_table_template / power_lut_template sizes are the spec's table size;
- every cell has area, the four pg_pins, and (cells with signal pins) per
  timing arc the four tables cell_rise, cell_fall, rise_transition,
  fall_transition, and per related pin an internal_power with rise_power and
  fall_power; each table is rows x cols of the spec with its template's
  index sizes, indices positive and strictly increasing, no NaN or inf;
- every static state of the cell (from its function, or its statetable and
  state_function) has exactly one leakage_power whose `when` holds there,
  and cell_leakage_power is there;
- input pin capacitances are positive, each capacitance range has its min
  slot no greater than its max slot, and the rise/fall capacitance lies in
  its range;
- every entry of a rise_transition or fall_transition table lies within
  [first, last] of that table's index_1 (the transitions a cell makes are
  transitions its tables cover; the verdict names cell, arc, table, entry);
- each input pin has one max_transition, equal to the greatest index_1 of the
  tables of the arcs it starts, and each output pin one max_capacitance,
  equal to the greatest index_2 of its arcs' tables (the quorumcells library
  specification's block limits take them as the largest index and the pin's
  limit): within LIMIT_REL of it, so a least index written for the greatest
  (named min for max), a factor, or the next index down fails, naming cell,
  pin and value;
- every row of a delay or transition table (cell_rise, cell_fall,
  rise_transition, fall_transition: one input transition, index_1, with the
  load, index_2, rising along it) strictly increases with load (§8,
  re-simulation); each entry not above its left neighbour is named by cell,
  pin, related pin, table, row and column (1-based, with their index values).

    python -m quorumcells.views check-liberty build/lib/qc12t__tt_025C_0v50.lib
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import config
from .. import logic

PG = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
LIMIT_REL = 1e-6    # max_transition, max_capacitance against the greatest index (both are
                    # written with the index's own digits: they differ only when wrong)


def _s(v) -> str:
    """An attribute value as plain text (liberty-parser keeps quoted strings wrapped)."""
    return str(getattr(v, "value", v)).strip().strip('"')


def _num(v, what: str, problems: list[str]) -> float | None:
    try:
        x = float(_s(v))
    except (TypeError, ValueError):
        problems.append(f"{what}: not a number: {v!r}")
        return None
    if not math.isfinite(x):
        problems.append(f"{what}: not finite: {x}")
        return None
    return x


def _one(group, key: str, what: str, problems: list[str]):
    vals = group.get_attributes(key)
    if len(vals) != 1:
        problems.append(f"{what}: {len(vals)} '{key}' attributes, expected one")
        return None
    return vals[0]


def _row(raw, what: str, problems: list[str]) -> list[float] | None:
    """One quoted row of numbers, parsed strictly (every item a finite float)."""
    text = _s(raw).replace("\\\n", "").replace("\\", "")
    out = []
    for item in text.split(","):
        item = item.strip()
        try:
            x = float(item)
        except ValueError:
            problems.append(f"{what}: not a number: {item!r}")
            return None
        if not math.isfinite(x):
            problems.append(f"{what}: NaN or inf: {item!r}")
            return None
        out.append(x)
    return out


def _index(group, key: str, tmpl: dict, n: int | None, what: str, problems: list[str]):
    """The table's own index (or its template's), parsed; n values expected unless None."""
    vals = group.get_attributes(key)
    if len(vals) > 1:
        problems.append(f"{what}: {len(vals)} {key} attributes")
        return None
    if not vals:
        idx = tmpl.get(key)
        if idx is None:
            problems.append(f"{what}: no {key}, in the table or its template")
        return idx
    v = vals[0]
    rows = v if isinstance(v, list) else [v]
    if len(rows) != 1:
        problems.append(f"{what}: {key} has {len(rows)} rows")
        return None
    idx = _row(rows[0], f"{what} {key}", problems)
    if idx is None:
        return None
    if n is not None and len(idx) != n:
        problems.append(f"{what}: {key} has {len(idx)} values, the template {n}")
        return None
    if idx[0] <= 0:
        problems.append(f"{what}: {key} starts at {idx[0]}, not positive")
    for a, b in zip(idx, idx[1:]):
        if not b > a:
            problems.append(f"{what}: {key} not strictly increasing ({a} then {b})")
            break
    return idx


def _check_table(tab, templates: dict, rows: int, cols: int, what: str, problems: list[str]):
    args = [str(a).strip('"') for a in tab.args]
    if len(args) != 1 or args[0] not in templates:
        problems.append(f"{what}: template {args} is not one of the library's {sorted(templates)}")
        return None, None, []
    tmpl = templates[args[0]]
    if tmpl["size"] != (rows, cols):
        problems.append(f"{what}: template {args[0]} is {tmpl['size']}, the spec's table is {rows}x{cols}")
        return None, None, []
    idx1 = _index(tab, "index_1", tmpl, rows, what, problems)
    idx2 = _index(tab, "index_2", tmpl, cols, what, problems)
    vals = tab.get_attributes("values")
    if len(vals) != 1:
        problems.append(f"{what}: {len(vals)} values attributes")
        return None, None, []
    v = vals[0]
    raw_rows = v if isinstance(v, list) else [v]
    if len(raw_rows) != rows:
        problems.append(f"{what}: {len(raw_rows)} rows, expected {rows}")
        return None, None, []
    table = []
    for i, r in enumerate(raw_rows):
        parsed = _row(r, f"{what} row {i}", problems)
        if parsed is not None and len(parsed) != cols:
            problems.append(f"{what}: row {i} has {len(parsed)} values, expected {cols}")
            parsed = None
        table.append(parsed)
    return idx1, idx2, table


def _check_within_index_1(idx1, table, what: str, problems: list[str]) -> None:
    """Every entry of a transition table within [first, last] of its index_1."""
    if not idx1 or any(r is None for r in table) or any(b <= a for a, b in zip(idx1, idx1[1:])):
        return                  # already a problem of its own
    lo, hi = idx1[0], idx1[-1]
    for i, r in enumerate(table):
        for j, v in enumerate(r):
            if not lo <= v <= hi:
                problems.append(f"{what}: entry {v:g} (row {i + 1}, column {j + 1}) outside "
                                f"index_1 [{lo:g}, {hi:g}]")


def _check_rows_increase(idx1, idx2, table, what: str, problems: list[str]) -> None:
    """Every row (one index_1 value, load rising along index_2) strictly increasing."""
    for i, r in enumerate(table):
        if r is None:
            continue                    # already a problem of its own
        for j in range(1, len(r)):
            if not r[j] > r[j - 1]:
                at1 = f" (index_1 {idx1[i]:g})" if idx1 and i < len(idx1) else ""
                at2 = (f" (index_2 {idx2[j]:g})" if idx2 and j < len(idx2) else "")
                problems.append(f"{what}: row {i + 1}{at1} does not increase with load: column "
                                f"{j + 1}{at2} {r[j]:g} after column {j} {r[j - 1]:g}")


def _check_limit(value, indices: list[list[float]], key: str, index: str, what: str,
                 problems: list[str]) -> None:
    """A pin's limit (max_transition, max_capacitance) against the greatest
    value of `index` over its arcs' tables; a value at their least is named
    min for max."""
    if value is None or not indices:
        return                          # already a problem of its own
    hi = max(max(ix) for ix in indices)
    lo = min(min(ix) for ix in indices)
    if abs(value - hi) <= LIMIT_REL * abs(hi):
        return
    why = (f": the least {index} written where the greatest belongs (min for max)"
           if abs(value - lo) <= LIMIT_REL * abs(lo) else "")
    problems.append(f"{what}: {key} {value:g} is not the greatest {index} of its arcs' "
                    f"tables, {hi:g}{why}")


def _templates(lib, problems: list[str]) -> dict:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            name = str(g.args[0]).strip('"') if g.args else ""
            i1 = _index(g, "index_1", {}, None, f"{kind} {name}", problems)
            i2 = _index(g, "index_2", {}, None, f"{kind} {name}", problems)
            if i1 is None or i2 is None:
                continue
            # a template's own index values stand in for a table that gives none
            out[name] = {"size": (len(i1), len(i2)), "index_1": i1, "index_2": i2}
    return out


def _static_states(cell, cname: str, problems: list[str]):
    """Pins and static states from the cell's functions, or None if it has no signal pins."""
    inputs, outputs, funcs, statef, internal = [], [], {}, {}, {}
    for p in cell.get_groups("pin"):
        n = str(p.args[0]).strip('"')
        d = _s(p.get("direction", ""))
        if d == "input":
            inputs.append(n)
        elif d == "output":
            outputs.append(n)
            if p.get("function") is not None:
                funcs[n] = _s(p["function"])
            elif p.get("state_function") is not None:
                statef[n] = _s(p["state_function"])
            else:
                problems.append(f"{cname}: output {n} has neither function nor state_function")
        elif d == "internal":
            internal[n] = _s(p.get("internal_node", n))
        else:
            problems.append(f"{cname}: pin {n} direction {d!r}")
    if not inputs and not outputs:
        return None
    try:
        if statef:
            st = cell.get_groups("statetable")
            if len(st) != 1:
                problems.append(f"{cname}: {len(st)} statetable groups for state_function outputs")
                return None
            t_in, t_node = (str(a).strip('"') for a in st[0].args[:2])
            if t_node not in internal.values():
                problems.append(f"{cname}: statetable node {t_node} is no internal_node")
            outs = {o: f for o, f in statef.items()}
            for o, f in funcs.items():
                outs[o] = f
            states = logic.static_states_statetable(inputs, t_in, _s(st[0]["table"]), t_node, outs)
        else:
            states = logic.static_states_combinational(inputs, funcs)
    except logic.LogicError as e:
        problems.append(f"{cname}: {e}")
        return None
    return inputs, outputs, states


def _check_cell(cell, templates, rows, cols, problems: list[str]):
    cname = str(cell.args[0]).strip('"')
    area = _one(cell, "area", cname, problems)
    if area is not None:
        a = _num(area, f"{cname} area", problems)
        if a is not None and a <= 0:
            problems.append(f"{cname}: area {a} not positive")
    pgs = {str(g.args[0]).strip('"'): _s(g.get("pg_type", "")) for g in cell.get_groups("pg_pin")}
    for n, t in PG.items():
        if pgs.get(n) != t:
            problems.append(f"{cname}: pg_pin {n} with pg_type {t} missing (found {pgs.get(n)!r})")

    got = _static_states(cell, cname, problems)
    if got is None:
        return
    inputs, outputs, states = got

    max_tr: dict[str, float | None] = {}
    for p in cell.get_groups("pin"):
        n = str(p.args[0]).strip('"')
        if n not in inputs:
            continue
        w = f"{cname} pin {n}"
        v = _one(p, "max_transition", w, problems)
        max_tr[n] = None if v is None else _num(v, f"{w} max_transition", problems)
        caps = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = _one(p, key, w, problems)
            if v is not None:
                caps[key] = _num(v, f"{w} {key}", problems)
                if caps[key] is not None and caps[key] <= 0:
                    problems.append(f"{w}: {key} {caps[key]} not positive")
        for key, single in (("rise_capacitance_range", "rise_capacitance"),
                            ("fall_capacitance_range", "fall_capacitance")):
            v = _one(p, key, w, problems)
            if v is None:
                continue
            pair = v if isinstance(v, list) else [v]
            if len(pair) != 2:
                problems.append(f"{w}: {key} has {len(pair)} values, expected (min, max)")
                continue
            lo, hi = (_num(x, f"{w} {key}", problems) for x in pair)
            if lo is None or hi is None:
                continue
            if lo <= 0:
                problems.append(f"{w}: {key} min {lo} not positive")
            if lo > hi:
                problems.append(f"{w}: {key} min slot {lo} exceeds max slot {hi}")
            c = caps.get(single)
            if c is not None and not lo <= c <= hi:
                problems.append(f"{w}: {single} {c} outside {key} ({lo}, {hi})")

    related = set()
    idx1_of: dict[str, list[list[float]]] = {}        # input pin -> index_1 of its arcs' tables
    for p in cell.get_groups("pin"):
        n = str(p.args[0]).strip('"')
        if n not in outputs:
            continue
        w = f"{cname} pin {n}"
        v = _one(p, "max_capacitance", w, problems)
        max_cap = None if v is None else _num(v, f"{w} max_capacitance", problems)
        idx2_here: list[list[float]] = []
        timings = p.get_groups("timing")
        if not timings:
            problems.append(f"{w}: no timing arc")
        arcs = set()
        for t in timings:
            rp = t.get("related_pin")
            rp = _s(rp) if rp is not None else None
            if rp not in inputs:
                problems.append(f"{w}: timing arc related to {rp!r}, not an input")
                continue
            arcs.add(rp)
            related.add(rp)
            for tk in TABLES:
                groups = t.get_groups(tk)
                if len(groups) != 1:
                    problems.append(f"{w}: arc {rp}->{n}: {len(groups)} {tk} tables, expected one")
                    continue
                what = f"{w}: arc {rp}->{n} {tk}"
                idx1, idx2, table = _check_table(groups[0], templates, rows, cols, what, problems)
                if idx1:
                    idx1_of.setdefault(rp, []).append(idx1)
                if idx2:
                    idx2_here.append(idx2)
                if tk in ("rise_transition", "fall_transition"):
                    _check_within_index_1(idx1, table, what, problems)
                _check_rows_increase(idx1, idx2, table, what, problems)
        powered = set()
        for ip in p.get_groups("internal_power"):
            rp = ip.get("related_pin")
            rp = _s(rp) if rp is not None else None
            if rp not in inputs:
                problems.append(f"{w}: internal_power related to {rp!r}, not an input")
                continue
            powered.add(rp)
            for pk in POWERS:
                groups = ip.get_groups(pk)
                if len(groups) != 1:
                    problems.append(f"{w}: internal_power {rp}->{n}: {len(groups)} {pk} tables")
                    continue
                _check_table(groups[0], templates, rows, cols, f"{w}: power {rp}->{n} {pk}", problems)
        for rp in sorted(arcs - powered):
            problems.append(f"{w}: arc {rp}->{n} has no internal_power")
        _check_limit(max_cap, idx2_here, "max_capacitance", "index_2", w, problems)
    for n in inputs:
        if n not in related:
            problems.append(f"{cname}: input {n} starts no timing arc")
        elif n in max_tr:
            _check_limit(max_tr[n], idx1_of.get(n, []), "max_transition", "index_1",
                         f"{cname} pin {n}", problems)

    leak = cell.get_groups("leakage_power")
    sig = inputs + outputs
    whens = []
    for g in leak:
        wv = g.get("when")
        v = g.get("value")
        if wv is None or v is None:
            problems.append(f"{cname}: leakage_power without when or value")
            continue
        x = _num(v, f"{cname} leakage {_s(wv)}", problems)
        if x is not None and x <= 0:
            problems.append(f"{cname}: leakage {_s(wv)} = {x}, not positive")
        whens.append(_s(wv))
    for st in states:
        env = {k: st[k] for k in sig}
        try:
            hits = [wv for wv in whens if logic.evaluate(wv, env)]
        except logic.LogicError as e:
            problems.append(f"{cname}: leakage when: {e}")
            return
        label = "&".join(k if st[k] else "!" + k for k in sig)
        if len(hits) != 1:
            problems.append(f"{cname}: static state {label}: {len(hits)} leakage_power groups apply")
    if _one(cell, "cell_leakage_power", cname, problems) is not None:
        _num(cell["cell_leakage_power"], f"{cname} cell_leakage_power", problems)


def check(path: Path | str, expect_cells: list[str] | None = None) -> list[str]:
    """Every problem of the Liberty file; [] is a pass."""
    path = Path(path)
    if not path.is_file():
        return [f"Liberty missing: {path}"]
    try:
        from liberty.parser import parse_liberty
    except Exception as e:           # the parser is this gate's tool
        return [f"liberty-parser cannot be loaded: {e}"]
    try:
        text = path.read_text()
        lib = parse_liberty(text)
    except Exception as e:           # liberty-parser raises its own and lark's errors
        return [f"Liberty does not parse: {path}: {type(e).__name__}: {str(e)[:300]}"]
    problems: list[str] = []
    try:
        rows, cols = config.spec()["liberty"]["table_size"]
        for key in ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit"):
            if not lib.get_attributes(key):
                problems.append(f"library: no {key}")
        templates = _templates(lib, problems)
        if not any(k != "scalar" for k in templates):
            problems.append("library: no lu_table_template")
        cells = lib.get_groups("cell")
        if not cells:
            problems.append("library: no cell")
        names = [str(c.args[0]).strip('"') for c in cells]
        if len(set(names)) != len(names):
            problems.append(f"library: a cell name twice in {names}")
        if expect_cells is not None and sorted(names) != sorted(expect_cells):
            problems.append(f"library: cells {sorted(names)}, expected {sorted(expect_cells)}")
        for c in cells:
            _check_cell(c, templates, rows, cols, problems)
    except Exception as e:          # a structure the checks did not expect is a failure
        problems.append(f"Liberty check could not finish: {type(e).__name__}: {e}")
    return problems
