"""Liberty boolean expressions and statetables, evaluated on 0/1 states.

Expressions: `!` and postfix `'` (not), `&`, `*` and juxtaposition (and),
`|` and `+` (or), `^` (xor), parentheses, constants 0 and 1. A name that
is not in the state, or a character that fails to parse, raises LogicError.
"""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]\.]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(expr: str) -> list[str]:
    out = []
    pos = 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok is None:
            continue
        if m.group(3) and tok not in "!'&*|+^()":
            raise LogicError(f"unexpected {tok!r} in {expr!r}")
        out.append(tok)
    if not out:
        raise LogicError(f"empty expression {expr!r}")
    return out


class _Parser:
    def __init__(self, expr: str, state: dict[str, int]):
        self.t = _tokens(expr)
        self.i = 0
        self.state = state
        self.expr = expr

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self) -> int:
        v = self.or_()
        if self.peek() is not None:
            raise LogicError(f"trailing {self.peek()!r} in {self.expr!r}")
        return v

    def or_(self):
        v = self.xor()
        while self.peek() in ("|", "+"):
            self.take()
            v = v | self.xor()
        return v

    def xor(self):
        v = self.and_()
        while self.peek() == "^":
            self.take()
            v = v ^ self.and_()
        return v

    def and_(self):
        v = self.unary()
        while True:
            p = self.peek()
            if p in ("&", "*"):
                self.take()
                v = v & self.unary()
            elif p is not None and (p == "(" or p == "!" or p in "01" or p[0].isalpha() or p[0] == "_"):
                v = v & self.unary()          # juxtaposition
            else:
                return v

    def unary(self):
        p = self.take()
        if p == "!":
            v = 1 - self.unary()
        elif p == "(":
            v = self.or_()
            if self.take() != ")":
                raise LogicError(f"missing ')' in {self.expr!r}")
        elif p in ("0", "1"):
            v = int(p)
        elif p is not None and (p[0].isalpha() or p[0] == "_"):
            if p not in self.state:
                raise LogicError(f"unknown name {p!r} in {self.expr!r}")
            v = int(self.state[p])
        else:
            raise LogicError(f"unexpected {p!r} in {self.expr!r}")
        while self.peek() == "'":
            self.take()
            v = 1 - v
        return v


def evaluate(expr: str, state: dict[str, int]) -> int:
    return _Parser(expr, state).parse()


def names(expr: str) -> set[str]:
    return {t for t in _tokens(expr) if t[0].isalpha() or t[0] == "_"}


def parse_statetable(inputs: str, table: str) -> tuple[list[str], list[tuple[list[str], str, str]]]:
    """Rows of a statetable: ([input values], current state, next state)."""
    ins = inputs.split()
    rows = []
    for raw in table.split(","):
        parts = [p.strip() for p in raw.split(":")]
        if len(parts) != 3:
            raise LogicError(f"statetable row {raw!r} has not three fields")
        iv = parts[0].split()
        if len(iv) != len(ins):
            raise LogicError(f"statetable row {raw!r}: {len(iv)} input values for {len(ins)} inputs")
        for v in iv:
            if v not in ("L", "H", "-"):
                raise LogicError(f"statetable row {raw!r}: input value {v!r}")
        if parts[1] not in ("L", "H", "-") or parts[2] not in ("L", "H", "N", "-"):
            raise LogicError(f"statetable row {raw!r}: state values")
        rows.append((iv, parts[1], parts[2]))
    return ins, rows


def _match(v: str, bit: int) -> bool:
    return v == "-" or (v == "H") == bool(bit)


def statetable_next(ins, rows, inputs: dict[str, int], state: int) -> int | None:
    """Next state for the inputs and the current state; None if no row matches."""
    for iv, cur, nxt in rows:
        if all(_match(v, inputs[n]) for v, n in zip(iv, ins)) and _match(cur, state):
            if nxt == "N":
                return state
            if nxt == "-":
                return None
            return 1 if nxt == "H" else 0
    return None


def static_states_combinational(inputs: list[str], outputs: dict[str, str]) -> list[dict[str, int]]:
    """Every input assignment with the outputs its functions give."""
    out = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        st = dict(zip(inputs, bits))
        for o, f in outputs.items():
            st[o] = evaluate(f, {k: v for k, v in st.items() if k in inputs})
        out.append(st)
    return out


def static_states_statetable(inputs: list[str], table_inputs: str, table: str,
                             node: str, outputs: dict[str, str]) -> list[dict[str, int]]:
    """Input assignments and stored values that the statetable keeps as they are;
    outputs from their state_function of the node."""
    ins, rows = parse_statetable(table_inputs, table)
    if set(ins) - set(inputs):
        raise LogicError(f"statetable inputs {ins} not all cell inputs {inputs}")
    out = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        st = dict(zip(inputs, bits))
        for s in (0, 1):
            if statetable_next(ins, rows, st, s) == s:
                full = dict(st)
                env = dict(st)
                env[node] = s
                for o, f in outputs.items():
                    full[o] = evaluate(f, env)
                out.append(full)
    return out
