"""The cell families: one table of what each family of the library is.

A family holds its pins (quorumcells library specification, §4), its
next-state function, and its Liberty and Verilog forms. Everything else of a
cell's behaviour is derived from these: the state graph, the arcs every bench
walks and the timing arcs of the Liberty (quorumcells.stategraph), the static
states of the leakage tables. A cell names its family in its card
(cells/<cell>/cell.yaml, read by quorumcells.cards); a new cell of a family
here touches nothing outside its folder.

next_state: per output, a Liberty boolean expression (quorumcells.logic) of
the inputs and of the outputs' present values; a C-element holds its output
through that present value. Liberty form: `function` per output
(combinational), or a statetable on an internal node with a
`state_function` per output (a C-element). Verilog form: the body of the
model, between the port declarations and the specify block, in the text the
library's Verilog carries.
A test (tests/test_cards.py) checks that the Liberty form and the
next-state function agree on every state.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import logic

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
KINDS = ("combinational", "celement", "tap")


class FamilyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    name: str
    doc: str                         # one line, for the views' comments
    kind: str                        # one of KINDS
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    next_state: dict = field(default_factory=dict)       # output -> expression
    # Liberty form
    functions: dict = field(default_factory=dict)        # combinational: output -> function
    node: str = ""                                       # celement: the statetable's node
    table: str = ""                                      # celement: the statetable
    state_functions: dict = field(default_factory=dict)  # celement: output -> function of node
    # Verilog form
    verilog: str = ""

    def next(self, ins: tuple[int, ...], outs: tuple[int, ...]) -> tuple[int, ...]:
        """The outputs' next values for inputs `ins` and present outputs `outs`."""
        env = dict(zip(self.inputs, ins))
        env.update(zip(self.outputs, outs))
        return tuple(logic.evaluate(self.next_state[o], env) for o in self.outputs)

    def static_states(self) -> list[dict[str, int]]:
        """The static states by the Liberty form (the leakage states)."""
        if self.kind == "tap":
            return []
        if self.kind == "combinational":
            return logic.static_states_combinational(list(self.inputs), self.functions)
        return logic.static_states_statetable(list(self.inputs), " ".join(self.inputs),
                                              self.table, self.node, self.state_functions)


# A 2-input C-element (Muller): the output follows the inputs when they agree
# and holds its value when they differ ("Voltage Scaling on C-Elements",
# section II, figure 1).
_C2_VERILOG = """\
    // the stored value follows the inputs when they agree and holds while they differ
    reg IQ;
    always @(A or B)
        if (A == B)
            IQ = A;
    assign Q = IQ;"""

FAMILIES: dict[str, Family] = {f.name: f for f in (
    Family(name="inv", doc="inverter", kind="combinational", inputs=("A",), outputs=("Y",),
           next_state={"Y": "!A"}, functions={"Y": "!A"},
           verilog="    assign Y = ~A;"),
    Family(name="buf", doc="buffer", kind="combinational", inputs=("A",), outputs=("Y",),
           next_state={"Y": "A"}, functions={"Y": "A"},
           verilog="    assign Y = A;"),
    Family(name="c2", doc="2-input C-element (Muller)", kind="celement", inputs=("A", "B"),
           outputs=("Q",), next_state={"Q": "A&B | Q&(A|B)"},
           node="IQ", table="L L : - : L, H H : - : H, L H : - : N, H L : - : N",
           state_functions={"Q": "IQ"}, verilog=_C2_VERILOG),
    Family(name="tap", doc="well and substrate tap, no logic", kind="tap",
           verilog="    // no contents"),
)}


def family(name: str) -> Family:
    try:
        return FAMILIES[name]
    except KeyError:
        raise FamilyError(f"unknown family {name!r} (known: {', '.join(FAMILIES)})") from None
