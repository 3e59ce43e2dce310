"""The bench's own family table: what each family of cells is, and what the
bench measures on it, derived here from the family's function (the bench
imports nothing of the characteriser; quorumcells library specification,
§4 for the pin names, §8 for the re-simulation).

A family is its input and output pins and its next-state function (the
outputs' next values from the inputs and the outputs' present values; a
C-element holds its output through that present value). From these the bench
derives:
- the static states: every (inputs, outputs) whose next state is itself
  (the leakage states);
- the single-input edges: from each static state, each input moved once,
  the outputs settled by applying the next-state function until it holds
  (the capacitance and energy edges);
- the timing arcs: each (output, input) pair that some edge of that input
  switches, with that pair's output-rising and output-falling edge, and the
  timing sense seen on them;
- the datasheet edges: the timing arcs' edges.
Pins sit in the .subckt line as inputs, outputs, then VPWR VGND VPB VNB
(the order the bench's decks connect; each netlist's .subckt line is
checked against it). A family with no signal pins (the tap cell) has only
its area re-measured.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from .spice import BenchError

POWER = ("VPWR", "VGND", "VPB", "VNB")
# an edge's outputs are settled within this many applications of the
# next-state function, or the family is not a settling one
SETTLE_STEPS = 8


@dataclass(frozen=True)
class Edge:
    name: str                 # <pin><r|f>_<other pins' levels before>, e.g. ar_b1q0
    pin: str                  # the input that moves
    rise: bool                # its direction
    before: dict              # every signal pin's level before
    after: dict               # every signal pin's level after

    def switches(self, out: str) -> bool:
        return self.before[out] != self.after[out]


@dataclass(frozen=True)
class Arc:
    pin: str                  # output
    related_pin: str          # input
    rise: Edge                # the edge that makes the output rise
    fall: Edge                # the edge that makes it fall
    sense: str                # positive_unate, negative_unate or non_unate


@dataclass(frozen=True)
class Family:
    name: str
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    next_state: Callable[[dict], dict] | None = field(default=None, compare=False)

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + POWER

    @property
    def area_only(self) -> bool:
        return not self.inputs

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + self.outputs

    def _next(self, levels: dict) -> dict:
        nxt = self.next_state(dict(levels))
        if set(nxt) != set(self.outputs) or any(v not in (0, 1) for v in nxt.values()):
            raise BenchError(f"family {self.name}: next state {nxt} is not a 0/1 level per "
                             f"output {list(self.outputs)}")
        return nxt

    def static_states(self) -> list[dict]:
        """Every (inputs, outputs) the next-state function keeps, inputs
        counting up first, then outputs."""
        out = []
        n_i, n_o = len(self.inputs), len(self.outputs)
        for iv in range(2 ** n_i):
            for ov in range(2 ** n_o):
                lv = {p: (iv >> (n_i - 1 - k)) & 1 for k, p in enumerate(self.inputs)}
                lv.update({p: (ov >> (n_o - 1 - k)) & 1 for k, p in enumerate(self.outputs)})
                if self._next(lv) == {o: lv[o] for o in self.outputs}:
                    out.append(lv)
        return out

    def settle(self, levels: dict) -> dict:
        """The outputs after the inputs of `levels` are held until they settle."""
        lv = dict(levels)
        for _ in range(SETTLE_STEPS):
            nxt = self._next(lv)
            if nxt == {o: lv[o] for o in self.outputs}:
                return lv
            lv.update(nxt)
        raise BenchError(f"family {self.name}: outputs do not settle from {levels}")

    def edges(self) -> list[Edge]:
        """Every single-input edge from every static state."""
        out = []
        for st in self.static_states():
            for p in self.inputs:
                before = dict(st)
                moved = dict(st)
                moved[p] = 1 - st[p]
                after = self.settle(moved)
                rise = st[p] == 0
                rest = "".join(f"{q.lower()}{st[q]}" for q in self.pins if q != p)
                out.append(Edge(f"{p.lower()}{'r' if rise else 'f'}_{rest}", p, rise, before,
                                after))
        return out

    def arcs(self) -> list[Arc]:
        """The timing arcs; one edge per output direction, or a BenchError
        (a Liberty table without `when` holds one edge per direction)."""
        arcs = []
        edges = self.edges()
        for o in self.outputs:
            for p in self.inputs:
                sw = [e for e in edges if e.pin == p and e.switches(o)]
                if not sw:
                    continue
                ups = [e for e in sw if e.after[o] == 1]
                downs = [e for e in sw if e.after[o] == 0]
                if len(ups) != 1 or len(downs) != 1:
                    raise BenchError(f"family {self.name}: arc {p}->{o} has {len(ups)} rising "
                                     f"and {len(downs)} falling edges; the bench measures one "
                                     f"of each")
                senses = {"positive_unate" if e.rise == (e.after[o] == 1) else "negative_unate"
                          for e in sw}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arcs.append(Arc(o, p, ups[0], downs[0], sense))
        return arcs

    def state_name(self, st: dict) -> str:
        return "".join(f"{q.lower()}{st[q]}" for q in self.pins)


def _c2(lv: dict) -> dict:
    # the output follows the inputs when they agree and holds while they differ
    # ("Voltage Scaling on C-Elements", section II)
    return {"Q": lv["A"] if lv["A"] == lv["B"] else lv["Q"]}


FAMILIES: dict[str, Family] = {f.name: f for f in (
    Family("inv", ("A",), ("Y",), lambda lv: {"Y": 1 - lv["A"]}),
    Family("buf", ("A",), ("Y",), lambda lv: {"Y": lv["A"]}),
    Family("c2", ("A", "B"), ("Q",), _c2),
    Family("tap"),
)}


def family(name) -> Family:
    if not isinstance(name, str) or name not in FAMILIES:
        raise BenchError(f"family {name!r} is not in the bench's family table "
                         f"({', '.join(FAMILIES)})")
    return FAMILIES[name]
