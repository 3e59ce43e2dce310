"""What the bench measures on each cell: the decks' measured edges, static
states and the (input transition, load) point of the Liberty tables.

Names here are the suffixes of the .meas names in bench/decks/<cell>.<kind>.sp.

The point of each cell is an index position (0-based) of the Liberty's
index_1 (input transition, 10-90 %) and index_2 (output load); the gate
reads the index values from the Liberty and measures exactly there. Each was
chosen among the points swept with the timing decks (index_1[0..4] x
index_2[0..4], and for inv_1 also index_1[5..6] at index_2[0..1]; tt, 25 C,
0.50 V, on the extracted netlists named in bench/compare.py; the sweep ran
at reltol 1e-4, the decks now use 1e-5, which moves these figures by under
0.4 %) where rise and fall differ by several tolerances, so that a swap of
the rise and fall tables is seen (the gate itself checks that each rise/fall
pair of the timing tables differs by at least SEPARATION_FACTOR tolerances
there):
- inv_1 at index_1[4] x index_2[0] (200 ns, 1 fF): cell_fall 119.3 ns
  against cell_rise 102.0 ns, fall_transition 46.0 ns against
  rise_transition 76.4 ns. The inverter is balanced at 0.50 V (its pfet and
  nfet drive about the same current): at the smaller input transitions
  cell_rise and cell_fall lie within 1 to 10 % of each other; they part
  where the input ramp is slow against the output (the two devices'
  different thresholds then set the delay); index_1[5] and [6] part them
  further (35 % and 65 %) at the cost of longer transients.
- c2_vanberkel_1 at index_1[0] x index_2[0] (5 ns, 1 fF): cell_fall 108.5
  and 110.0 ns against cell_rise 98.9 and 99.4 ns (A->Q, B->Q);
  fall_transition 55.2 ns against rise_transition 62.6 and 62.7 ns: the
  widest parting of cell_rise and cell_fall among the swept points; at the
  others they lie within 0.5 to 9.3 % of each other.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Edge:
    name: str                 # suffix of the deck's .meas names
    pin: str                  # the input that moves
    rise: bool                # its direction
    before: dict              # every pin's level before (inputs and outputs)
    after: dict               # the outputs' levels after


@dataclass(frozen=True)
class Arc:
    pin: str                  # output
    related_pin: str          # input
    edges: tuple[str, ...]    # timing-deck edges of this arc (one output rise, one fall)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]    # of its .subckt line (checked against each netlist)
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    point: tuple[int, int]    # (index_1 position, index_2 position), 0-based
    arcs: tuple[Arc, ...]
    timing_edges: tuple[Edge, ...]
    cap_edges: tuple[Edge, ...]
    leak_states: dict = field(default_factory=dict)     # name -> {pin: level}
    datasheet_edges: tuple[Edge, ...] = ()
    other_netlists: dict = field(default_factory=dict)  # placeholder -> cell (datasheet deck)

    @property
    def full_name(self) -> str:
        return f"qc12t__{self.name}"

    def edge(self, kind: str, name: str) -> Edge:
        pool = {"timing": self.timing_edges, "cap": self.cap_edges,
                "datasheet": self.datasheet_edges}[kind]
        for e in pool:
            if e.name == name:
                return e
        raise KeyError(f"{self.name}: no {kind} edge {name}")


def _e(name, pin, rise, before, after):
    return Edge(name, pin, rise, dict(before), dict(after))


# ------------------------------------------------------------------ inv_1
_INV_TIMING = (
    _e("ayf", "A", True, {"A": 0, "Y": 1}, {"Y": 0}),
    _e("ayr", "A", False, {"A": 1, "Y": 0}, {"Y": 1}),
)
INV_1 = Cell(
    name="inv_1",
    ports=("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A",), outputs=("Y",),
    point=(4, 0),
    arcs=(Arc("Y", "A", ("ayf", "ayr")),),
    timing_edges=_INV_TIMING,
    cap_edges=(
        _e("ar_y1", "A", True, {"A": 0, "Y": 1}, {"Y": 0}),
        _e("af_y0", "A", False, {"A": 1, "Y": 0}, {"Y": 1}),
    ),
    leak_states={"a0y1": {"A": 0, "Y": 1}, "a1y0": {"A": 1, "Y": 0}},
    datasheet_edges=_INV_TIMING,
)


# --------------------------------------------------------- c2_vanberkel_1
def _c2_cap_edges() -> tuple[Edge, ...]:
    """Every single-input edge of the 2-input C-element's state graph: each
    input, each direction, from each static state (A, B, Q) it may leave."""
    out = []
    for pin, other in (("A", "B"), ("B", "A")):
        for rise in (True, False):
            for side in (0, 1):
                for q in (0, 1):
                    v0 = 0 if rise else 1
                    lv = {pin: v0, other: side}
                    if lv["A"] == lv["B"] and q != lv["A"]:
                        continue                      # not a static state
                    v1 = 1 - v0
                    a1 = {pin: v1, other: side}
                    q1 = a1["A"] if a1["A"] == a1["B"] else q
                    name = f"{pin.lower()}{'r' if rise else 'f'}_{other.lower()}{side}q{q}"
                    out.append(_e(name, pin, rise, {**lv, "Q": q}, {"Q": q1}))
    return tuple(out)


_C2_TIMING = (
    _e("aqr", "A", True, {"A": 0, "B": 1, "Q": 0}, {"Q": 1}),
    _e("aqf", "A", False, {"A": 1, "B": 0, "Q": 1}, {"Q": 0}),
    _e("bqr", "B", True, {"A": 1, "B": 0, "Q": 0}, {"Q": 1}),
    _e("bqf", "B", False, {"A": 0, "B": 1, "Q": 1}, {"Q": 0}),
)
C2_VANBERKEL_1 = Cell(
    name="c2_vanberkel_1",
    ports=("A", "B", "Q", "VPWR", "VGND", "VPB", "VNB"),
    inputs=("A", "B"), outputs=("Q",),
    point=(0, 0),
    arcs=(Arc("Q", "A", ("aqr", "aqf")), Arc("Q", "B", ("bqr", "bqf"))),
    timing_edges=_C2_TIMING,
    cap_edges=_c2_cap_edges(),
    leak_states={f"a{a}b{b}q{q}": {"A": a, "B": b, "Q": q}
                 for a, b, q in ((0, 0, 0), (0, 1, 0), (1, 0, 0), (0, 1, 1), (1, 0, 1),
                                 (1, 1, 1))},
    datasheet_edges=_C2_TIMING,
    other_netlists={"INV1_NETLIST": "inv_1"},
)

CELLS = {c.name: c for c in (INV_1, C2_VANBERKEL_1)}
# cells of the Liberty with no signal pins: only their area is re-measured
AREA_ONLY = ("tap_1",)
