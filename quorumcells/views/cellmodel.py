"""What each cell does: pins, logic function and arcs, by cell family.

One table for the Liberty, Verilog and their checks. A cell whose family is
not here has no functional model: every view writer raises ViewError for it
rather than guess one (quorumcells library specification, §4 lists the pins
of each family).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from . import ViewError
from . import logic

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class CellModel:
    family: str                      # inv, buf, c2, tap
    kind: str                        # combinational | celement | tap
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict = field(default_factory=dict)      # output -> Liberty function
    # celement: statetable over the inputs, kept on the internal node
    node: str = ""
    table: str = ""
    state_functions: dict = field(default_factory=dict)  # output -> function of node
    arcs: tuple = ()                 # ((output, related_pin, timing_sense), ...)

    def static_states(self) -> list[dict[str, int]]:
        if self.kind == "tap":
            return []
        if self.kind == "combinational":
            return logic.static_states_combinational(list(self.inputs), self.functions)
        return logic.static_states_statetable(list(self.inputs), " ".join(self.inputs),
                                              self.table, self.node, self.state_functions)


# A 2-input C-element (Muller): the output follows the inputs when they agree
# and holds its value when they differ.
_C2_TABLE = "L L : - : L, H H : - : H, L H : - : N, H L : - : N"

_FAMILIES = [
    (re.compile(r"^inv_\d+$"), lambda: CellModel(
        family="inv", kind="combinational", inputs=("A",), outputs=("Y",),
        functions={"Y": "!A"}, arcs=(("Y", "A", "negative_unate"),))),
    (re.compile(r"^buf_\d+$"), lambda: CellModel(
        family="buf", kind="combinational", inputs=("A",), outputs=("Y",),
        functions={"Y": "A"}, arcs=(("Y", "A", "positive_unate"),))),
    (re.compile(r"^c2_(martin|sutherland|vanberkel)_\d+$"), lambda: CellModel(
        family="c2", kind="celement", inputs=("A", "B"), outputs=("Q",),
        node="IQ", table=_C2_TABLE, state_functions={"Q": "IQ"},
        arcs=(("Q", "A", "positive_unate"), ("Q", "B", "positive_unate")))),
    (re.compile(r"^tap_\d+$"), lambda: CellModel(
        family="tap", kind="tap", inputs=(), outputs=())),
]


def model(cell: str) -> CellModel:
    for pat, make in _FAMILIES:
        if pat.match(cell):
            return make()
    raise ViewError(f"no functional model for cell {cell!r} (quorumcells/views/cellmodel.py)")
