"""The committed-views gate: the views committed in lib/ against the views
the build has just regenerated in its run folder, build/lib/ (quorumcells
library specification, §8, committed views).

    python -m quorumcells.views committed [--committed lib] [--regenerated build/lib]
    python -m quorumcells.views.committed  ...the same

The views compared are the ones the build writes: qc12t.lef, qc12t.v,
qc12t.cdl and qc12t__<corner>.lib of every Liberty corner of the spec.

- LEF, Verilog, CDL: equal line by line once comments are taken out (LEF
  `#` to the end of the line, Verilog `//` to the end of the line and
  `/* ... */`, CDL lines starting with `*`) and blank lines dropped. Each
  differing line is named with its macro and pin (LEF), module (Verilog) or
  subcircuit (CDL), its line numbers and both texts; a LEF RECT moved is
  given with the largest coordinate change.
- Liberty: both files are read into their groups and attributes
  (`/* ... */` comments aside). The structure must match: the same groups in
  the same order with the same arguments, the same attributes, the same
  number of values. Every number of the committed file must lie within 1 %
  of the regenerated one; a time within 1 % or 0.5 ps, whichever is larger
  (the file's time_unit gives 0.5 ps in its units). Times are: the values of
  the delay, transition and constraint tables (cell_rise, cell_fall,
  rise_transition, fall_transition, rise_constraint, fall_constraint), each
  index whose template variable is a transition (input_net_transition,
  input_transition_time, related_pin_transition,
  constrained_pin_transition, output_net_transition), and the attributes
  max_transition, min_transition, min_period, min_pulse_width_high and
  min_pulse_width_low. Every other number (capacitance, energy, leakage,
  area, voltage, temperature, index of load) gets the 1 % alone. Text
  that is not a number must be equal. Each difference is named by file,
  cell, pin, group (a timing group by its related pin, an internal_power by
  its related pin, a leakage_power by its `when`) and table position
  (values[i][j]: i the index_1 position, j the index_2 position, 0-based).
- Provenance (the commit a view was built from) belongs in comments only:
  the word `commit` outside a comment is a miss.
- A committed file in lib/ that the build does not write is a miss (a stale
  view to remove).

Exit status 0: every view equal within its tolerance; 1: a difference
(each one printed); 2: the gate cannot run: a view missing on either side
(named), a Liberty that does not parse (file and line named), an unreadable
setting. The verdict is written to build/committed/committed.json ("pass":
true only on exit 0; "verdict" pass, miss or error; the misses and errors).
"""
from __future__ import annotations

import argparse
import difflib
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cards, config
from .render import write_whole

REL_TOL = 0.01                  # §8: 1 % of the regenerated number
TIME_ABS_S = 0.5e-12            # §8: or 0.5 ps for a time, whichever is larger
MAX_LISTED = 200                # differences printed per file; the count is always given

TIME_TABLES = frozenset({"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_constraint", "fall_constraint"})
TIME_VARIABLES = frozenset({"input_net_transition", "input_transition_time", "related_pin_transition",
                            "constrained_pin_transition", "output_net_transition"})
TIME_ATTRS = frozenset({"max_transition", "min_transition", "min_period",
                        "min_pulse_width_high", "min_pulse_width_low"})
_TIME_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)\s*$")
_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_PROVENANCE = re.compile(r"\bcommit\b", re.I)


class CannotRun(Exception):
    """An input of the gate is missing or cannot be read: the gate fails (exit 2)."""


@dataclass
class Verdict:
    misses: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    compared: list[str] = field(default_factory=list)

    @property
    def status(self) -> int:
        return 2 if self.errors else (1 if self.misses else 0)


def view_names() -> list[str]:
    """The files the build writes into its views folder."""
    site = config.template()["site"]["name"]
    return ([f"{site}.lef"] + [f"{site}__{k}.lib" for k in cards.liberty_corners()]
            + [f"{site}.v", f"{site}.cdl"])


# ------------------------------------------------------------------ text views

@dataclass(frozen=True)
class Line:
    no: int                     # 1-based line number in its file
    text: str                   # the line without comments, stripped
    where: str                  # macro / pin, module, subcircuit


def _lef_lines(text: str) -> list[Line]:
    out, macro, sect, port = [], None, None, False
    for no, raw in enumerate(text.splitlines(), 1):
        t = raw.split("#", 1)[0].strip()
        if not t:
            continue
        tok = t.rstrip(";").split()
        head = tok[0]
        if head == "MACRO" and len(tok) > 1:
            macro, sect, port = tok[1], None, False
        elif head == "SITE" and len(tok) > 1 and macro is None:
            sect = f"SITE {tok[1]}"
        elif head == "PIN" and len(tok) > 1 and macro:
            sect = f"pin {tok[1]}"
        elif head == "OBS" and macro:
            sect = "OBS"
        elif head == "PORT":
            port = True
        where = (f"macro {macro}" + (f" {sect}" if sect else "")) if macro else (sect or "header")
        out.append(Line(no, t, where))
        if head == "END":
            if len(tok) == 1:
                if port:
                    port = False
                elif sect == "OBS":
                    sect = None
            elif macro and tok[1] == macro:
                macro, sect = None, None
            elif sect and sect.split()[-1] == tok[1]:
                sect = None
    return out


def _strip_verilog_comments(text: str) -> str:
    """Verilog without // and /* */ comments (string literals kept), newlines kept."""
    out, i, n = [], 0, len(text)
    while i < n:
        c = text[i]
        if c == '"':
            j = i + 1
            while j < n and text[j] != '"' and text[j] != "\n":
                j += 2 if text[j] == "\\" else 1
            out.append(text[i:j + 1])
            i = j + 1
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            end = n if j < 0 else j + 2
            out.append("\n" * text.count("\n", i, end))
            i = end
        else:
            out.append(c)
            i += 1
    return "".join(out)


def _verilog_lines(text: str) -> list[Line]:
    out, module = [], None
    for no, raw in enumerate(_strip_verilog_comments(text).splitlines(), 1):
        t = raw.strip()
        if not t:
            continue
        m = re.match(r"module\s+(\w+)", t)
        if m:
            module = m[1]
        out.append(Line(no, t, f"module {module}" if module else "header"))
        if t.startswith("endmodule"):
            module = None
    return out


def _cdl_lines(text: str) -> list[Line]:
    out, sub = [], None
    for no, raw in enumerate(text.splitlines(), 1):
        t = raw.strip()
        if not t or t.startswith("*"):
            continue
        tok = t.split()
        if tok[0].upper() == ".SUBCKT" and len(tok) > 1:
            sub = tok[1]
        out.append(Line(no, t, f"subckt {sub}" if sub else "header"))
        if tok[0].upper() == ".ENDS":
            sub = None
    return out


_RECT = re.compile(r"^RECT\s+(.*?)\s*;?$")


def _rect_move(a: str, b: str) -> str:
    ma, mb = _RECT.match(a), _RECT.match(b)
    if not (ma and mb):
        return ""
    try:
        va = [float(x) for x in ma[1].split()]
        vb = [float(x) for x in mb[1].split()]
    except ValueError:
        return ""
    if len(va) != len(vb):
        return ""
    d = max(abs(x - y) for x, y in zip(va, vb))
    return f" (a corner moved by {d:.3f} um)"


def compare_lines(name: str, committed: list[Line], regenerated: list[Line], v: Verdict) -> None:
    """Line by line, comment lines aside; each differing line named."""
    a = [x.text for x in committed]
    b = [x.text for x in regenerated]
    found: list[str] = []
    sm = difflib.SequenceMatcher(None, a, b, autojunk=False)
    for op, i1, i2, j1, j2 in sm.get_opcodes():
        if op == "equal":
            continue
        k = max(i2 - i1, j2 - j1)
        for t in range(k):
            c = committed[i1 + t] if i1 + t < i2 else None
            r = regenerated[j1 + t] if j1 + t < j2 else None
            if c and r:
                found.append(f"{name}: {c.where}: committed line {c.no} {c.text!r}, regenerated line "
                             f"{r.no} {r.text!r}{_rect_move(c.text, r.text)}")
            elif c:
                found.append(f"{name}: {c.where}: committed line {c.no} {c.text!r} is not in the "
                             f"regenerated view")
            else:
                found.append(f"{name}: {r.where}: regenerated line {r.no} {r.text!r} is not in the "
                             f"committed view")
    _provenance(name, committed, "committed", found)
    _provenance(name, regenerated, "regenerated", found)
    _add(name, found, v)


def _provenance(name: str, lines: list[Line], side: str, found: list[str]) -> None:
    for x in lines:
        if _PROVENANCE.search(x.text):
            found.append(f"{name}: {x.where}: {side} line {x.no} {x.text!r}: provenance (commit) "
                         f"outside a comment")


def _add(name: str, found: list[str], v: Verdict) -> None:
    v.misses.extend(found[:MAX_LISTED])
    if len(found) > MAX_LISTED:
        v.misses.append(f"{name}: and {len(found) - MAX_LISTED} more difference(s)")


# ------------------------------------------------------------------ Liberty

@dataclass
class Tok:
    kind: str                   # 'word', 'str', or one of ( ) { } : ; ,
    text: str
    line: int


@dataclass
class Node:
    kind: str                   # 'group', 'complex' (name (args);), 'simple' (name : value;)
    name: str
    args: list[Tok]
    line: int
    children: list["Node"] = field(default_factory=list)


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|\\', re.S)


def _tokens(path: Path, text: str) -> list[Tok]:
    # comments out, newlines kept for the line numbers
    def blank(m):
        return "\n" * m[0].count("\n")
    body = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    if "/*" in body:
        line = body[:body.index("/*")].count("\n") + 1
        raise CannotRun(f"{path}: line {line}: a comment is never closed")
    out, line, pos = [], 1, 0
    for m in _TOKEN.finditer(body):
        gap = body[pos:m.start()]
        if gap.strip():
            raise CannotRun(f"{path}: line {line + gap.count(chr(10))}: cannot read {gap.strip()[:40]!r}")
        line += gap.count("\n")
        t = m[0]
        pos = m.end()
        if t == "\\":                                  # a line continuation
            continue
        if t.startswith('"'):
            out.append(Tok("str", t[1:-1].replace("\\\n", ""), line))
        elif t in "(){}:;,":
            out.append(Tok(t, t, line))
        else:
            out.append(Tok("word", t, line))
        line += t.count("\n")
    if body[pos:].strip():
        raise CannotRun(f"{path}: line {line}: cannot read {body[pos:].strip()[:40]!r}")
    return out


def _parse(path: Path, text: str) -> Node:
    toks = _tokens(path, text)
    pos = 0

    def fail(msg: str, t: Tok | None = None):
        ln = t.line if t else (toks[-1].line if toks else 1)
        raise CannotRun(f"{path}: line {ln}: does not parse: {msg}")

    def peek() -> Tok | None:
        return toks[pos] if pos < len(toks) else None

    def take(kind: str | None = None) -> Tok:
        nonlocal pos
        t = peek()
        if t is None:
            fail(f"the file ends where {kind or 'more'} was expected")
        if kind and t.kind != kind:
            fail(f"{t.text!r} where {kind!r} was expected", t)
        pos += 1
        return t

    def statements(closing: bool) -> list[Node]:
        out = []
        while True:
            t = peek()
            if t is None:
                if closing:
                    fail("a group is never closed ('}' missing)")
                return out
            if t.kind == "}":
                if not closing:
                    fail("'}' closes no group", t)
                return out
            out.append(statement())

    def statement() -> Node:
        name = take("word")
        t = take()
        if t.kind == ":":
            vals = []
            while peek() is not None and peek().kind != ";":
                v = take()
                if v.kind not in ("word", "str"):
                    fail(f"{v.text!r} in the value of {name.text}", v)
                vals.append(v)
            take(";")
            if not vals:
                fail(f"{name.text} has no value", name)
            return Node("simple", name.text, vals, name.line)
        if t.kind != "(":
            fail(f"{t.text!r} after {name.text}", t)
        args = []
        while True:
            a = take()
            if a.kind == ")":
                break
            if a.kind == ",":
                continue
            if a.kind not in ("word", "str"):
                fail(f"{a.text!r} in the arguments of {name.text}", a)
            args.append(a)
        nxt = peek()
        if nxt is not None and nxt.kind == "{":
            take("{")
            node = Node("group", name.text, args, name.line, statements(True))
            take("}")
            if peek() is not None and peek().kind == ";":
                take(";")
            return node
        take(";")
        return Node("complex", name.text, args, name.line)

    top = statements(False)
    if len(top) != 1 or top[0].kind != "group" or top[0].name != "library":
        fail("not one library group")
    return top[0]


def _items(tok: Tok) -> list[tuple[str, float | None]]:
    """A value as items: a quoted list of numbers is its numbers; a number is one;
    anything else is one text item. (text, number or None)."""
    if tok.kind == "str":
        parts = [p.strip() for p in tok.text.split(",")]
        if parts and all(_NUM.match(p) for p in parts):
            return [(p, float(p)) for p in parts]
        return [(tok.text, None)]
    if _NUM.match(tok.text):
        return [(tok.text, float(tok.text))]
    return [(tok.text, None)]


def _simple(node: Node, key: str) -> str | None:
    for c in node.children:
        if c.kind == "simple" and c.name == key:
            return " ".join(t.text for t in c.args)
    return None


def _label(node: Node) -> str:
    args = [t.text for t in node.args]
    if node.name in ("timing", "internal_power"):
        rp, tt, w = (_simple(node, k) for k in ("related_pin", "timing_type", "when"))
        parts = ([f"related {rp}"] if rp else []) + ([tt] if tt and tt != "combinational" else []) \
            + ([f"when {w}"] if w else [])
        return f"{node.name}({', '.join(parts)})"
    if node.name == "leakage_power":
        w = _simple(node, "when")
        return f"leakage_power(when {w})" if w else "leakage_power()"
    if node.name in ("cell", "pin", "pg_pin", "bus", "bundle") and len(args) == 1:
        return f"{node.name} {args[0]}"
    if any(c.name == "values" for c in node.children):
        return node.name                        # a table: its template is compared as an argument
    return f"{node.name}({', '.join(args)})"


def _time_unit_s(lib: Node, path: Path) -> float:
    tu = _simple(lib, "time_unit")
    m = _TIME_UNIT.match(tu or "")
    if not m:
        raise CannotRun(f"{path}: time_unit {tu!r} not read (needed for 0.5 ps)")
    return float(m[1]) * _SCALE[m[2]]


def _templates(lib: Node) -> dict[str, dict[str, str]]:
    out = {}
    for g in lib.children:
        if g.kind == "group" and g.name.endswith("_template") and g.args:
            out[g.args[0].text] = {c.name: " ".join(t.text for t in c.args)
                                   for c in g.children if c.kind == "simple"}
    return out


@dataclass
class LibCtx:
    name: str
    unit_s: float               # seconds per time unit of the file
    time_abs: float             # 0.5 ps in the file's time unit
    templates: dict
    found: list[str]


def _is_time(attr: str, parent: Node | None, ctx: LibCtx) -> bool:
    if attr in TIME_ATTRS:
        return True
    if parent is None:
        return False
    if parent.kind == "group" and parent.name.endswith("_template"):
        var = _simple(parent, "variable_" + attr[-1]) if attr.startswith("index_") else None
        return var in TIME_VARIABLES
    if attr == "values":
        return parent.name in TIME_TABLES
    if attr.startswith("index_") and parent.args:
        var = ctx.templates.get(parent.args[0].text, {}).get("variable_" + attr[-1])
        return var in TIME_VARIABLES
    return False


def _num_diff(where: str, c: float, r: float, time: bool, ctx: LibCtx) -> None:
    off = abs(c - r)
    rel_lim = REL_TOL * abs(r)
    lim = max(rel_lim, ctx.time_abs) if time else rel_lim
    if off <= lim:
        return
    pct = f"{off / abs(r) * 100:.3g} %" if r else "inf %"
    if time:
        ps = off * ctx.unit_s / 1e-12
        lim_ps = lim * ctx.unit_s / 1e-12
        ctx.found.append(f"{where}: committed {c:.7g} regenerated {r:.7g} (off {pct}, {ps:.6g} ps > "
                         f"{lim_ps:.6g} ps, the larger of 1 % and 0.5 ps)")
    else:
        ctx.found.append(f"{where}: committed {c:.7g} regenerated {r:.7g} (off {pct} > 1 %)")


def _cmp_values(where: str, cn: Node, rn: Node, parent: Node | None, ctx: LibCtx) -> None:
    ca = [_items(t) for t in cn.args]
    ra = [_items(t) for t in rn.args]
    if len(ca) != len(ra) or any(len(x) != len(y) for x, y in zip(ca, ra)):
        ctx.found.append(f"{where}: committed {len(ca)} value(s) {[len(x) for x in ca]}, regenerated "
                         f"{len(ra)} {[len(x) for x in ra]} (structure, line {cn.line} / {rn.line})")
        return
    time = _is_time(cn.name, parent, ctx)
    flat = all(len(x) == 1 for x in ca)
    for i, (crow, rrow) in enumerate(zip(ca, ra)):
        for j, ((ct, cv), (rt, rv)) in enumerate(zip(crow, rrow)):
            if flat:
                pos = f"[{i}]" if len(ca) > 1 else ""
            else:
                pos = f"[{i}][{j}]" if len(ca) > 1 else f"[{j}]"
            w = f"{where}{pos}"
            if cv is not None and rv is not None:
                _num_diff(w, cv, rv, time, ctx)
            elif ct != rt:
                ctx.found.append(f"{w}: committed {ct!r} regenerated {rt!r} (text, line {cn.line} / "
                                 f"{rn.line})")


def _cmp_group(path: str, cg: Node, rg: Node, ctx: LibCtx) -> None:
    sig_c = [(n.kind, n.name, _label(n) if n.kind == "group" else n.name) for n in cg.children]
    sig_r = [(n.kind, n.name, _label(n) if n.kind == "group" else n.name) for n in rg.children]
    sm = difflib.SequenceMatcher(None, sig_c, sig_r, autojunk=False)
    pre = f"{ctx.name}: {path}" if path else f"{ctx.name}:"
    for op, i1, i2, j1, j2 in sm.get_opcodes():
        if op == "equal":
            for cn, rn in zip(cg.children[i1:i2], rg.children[j1:j2]):
                if cn.kind == "group":
                    _cmp_args(f"{pre} {_label(cn)}", cn, rn, ctx)
                    _cmp_group(f"{path} {_label(cn)}".strip(), cn, rn, ctx)
                else:
                    _cmp_values(f"{pre} {cn.name}", cn, rn, cg, ctx)
            continue
        for n in cg.children[i1:i2]:
            ctx.found.append(f"{pre} {_label(n) if n.kind == 'group' else n.name} (committed line "
                             f"{n.line}) is not in the regenerated file (structure)")
        for n in rg.children[j1:j2]:
            ctx.found.append(f"{pre} {_label(n) if n.kind == 'group' else n.name} (regenerated line "
                             f"{n.line}) is not in the committed file (structure)")


def _cmp_args(where: str, cn: Node, rn: Node, ctx: LibCtx) -> None:
    """A group's own arguments (a table's template, a cell's name): text, or numbers within 1 %."""
    ca = [x for t in cn.args for x in _items(t)]
    ra = [x for t in rn.args for x in _items(t)]
    if len(ca) != len(ra):
        ctx.found.append(f"{where}: arguments {[x[0] for x in ca]} against {[x[0] for x in ra]}")
        return
    for k, ((ct, cv), (rt, rv)) in enumerate(zip(ca, ra)):
        if cv is not None and rv is not None:
            _num_diff(f"{where} argument {k}", cv, rv, False, ctx)
        elif ct != rt:
            ctx.found.append(f"{where}: argument {k} committed {ct!r} regenerated {rt!r}")


def read_liberty(path: Path) -> Node:
    if not path.is_file():
        raise CannotRun(f"missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CannotRun(f"{path}: cannot be read: {e}") from e
    return _parse(path, text)


def compare_liberty(name: str, cpath: Path, rpath: Path, v: Verdict) -> None:
    c = read_liberty(cpath)
    r = read_liberty(rpath)
    unit = _time_unit_s(r, rpath)
    ctx = LibCtx(name, unit, TIME_ABS_S / unit, _templates(r), [])
    _cmp_args(f"{name}: library", c, r, ctx)
    _cmp_group("", c, r, ctx)
    for side, node in (("committed", c), ("regenerated", r)):
        _liberty_provenance(name, side, node, ctx.found)
    _add(name, ctx.found, v)


def _liberty_provenance(name: str, side: str, node: Node, found: list[str]) -> None:
    for t in node.args:
        if _PROVENANCE.search(t.text):
            found.append(f"{name}: {side} line {t.line} {node.name}: {t.text!r}: provenance "
                         f"(commit) outside a comment")
    for ch in node.children:
        _liberty_provenance(name, side, ch, found)


# ------------------------------------------------------------------ the gate

READERS = {".lef": _lef_lines, ".v": _verilog_lines, ".cdl": _cdl_lines}


def check(committed: Path, regenerated: Path, names: list[str] | None = None) -> Verdict:
    committed, regenerated = Path(committed), Path(regenerated)
    names = view_names() if names is None else names
    v = Verdict()
    if not committed.is_dir():
        v.errors.append(f"committed views folder missing: {committed}")
    if not regenerated.is_dir():
        v.errors.append(f"regenerated views folder missing: {regenerated} (run make views)")
    if v.errors:
        return v
    for n in names:
        cp, rp = committed / n, regenerated / n
        missing = [f"{side} {p} missing" for side, p in (("committed", cp), ("regenerated", rp))
                   if not p.is_file()]
        if missing:
            v.errors.extend(f"{n}: {m}" for m in missing)
            continue
        try:
            if n.endswith(".lib"):
                compare_liberty(n, cp, rp, v)
            else:
                read = READERS[Path(n).suffix]
                compare_lines(n, read(cp.read_text()), read(rp.read_text()), v)
        except CannotRun as e:
            v.errors.append(f"{n}: {e}")
            continue
        except (OSError, UnicodeDecodeError) as e:
            v.errors.append(f"{n}: cannot be read: {e}")
            continue
        v.compared.append(n)
    for p in sorted(committed.iterdir()):
        if p.is_file() and p.name not in names:
            v.misses.append(f"{p.name}: committed in {committed}, not a view the build writes "
                            f"(a stale view: remove it)")
    return v


def default_verdict_path() -> Path:
    return config.build_dir() / "committed" / "committed.json"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.views.committed", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--committed", type=Path, default=None, help="default lib/")
    ap.add_argument("--regenerated", type=Path, default=None, help="default build/lib/")
    ap.add_argument("--out", type=Path, default=None,
                    help="the verdict JSON (default build/committed/committed.json)")
    a = ap.parse_args(argv)
    try:
        committed = a.committed or config.LIB_DIR
        regenerated = a.regenerated or config.views_dir()
        v = check(committed, regenerated)
    except (config.ConfigError, OSError) as e:
        v = Verdict(errors=[f"cannot run: {e}"])
        committed, regenerated = a.committed, a.regenerated
    status = v.status
    verdict = {0: "pass", 1: "miss", 2: "error"}[status]
    out = a.out or default_verdict_path()
    try:
        write_whole(out, json.dumps({"committed": str(committed), "regenerated": str(regenerated),
                                     "pass": status == 0, "verdict": verdict, "compared": v.compared,
                                     "misses": v.misses, "errors": v.errors}, indent=1) + "\n")
    except OSError as e:
        print(f"committed views: cannot write {out}: {e}", file=sys.stderr)
        status = 2
    for e in v.errors:
        print(f"  CANNOT RUN {e}")
    for m in v.misses:
        print(f"  MISS {m}")
    word = {0: "pass", 1: "FAIL", 2: "FAIL (cannot run)"}[status]
    print(f"committed views {committed} against {regenerated}: {word} ({len(v.compared)} view(s) "
          f"compared, {len(v.misses)} difference(s), {len(v.errors)} input(s) missing or unreadable)")
    return status


if __name__ == "__main__":
    sys.exit(main())
