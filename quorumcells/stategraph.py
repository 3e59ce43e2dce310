"""The state graph the benches walk, derived from a cell's family.

A cell's family (quorumcells.families, named by its card) gives its inputs,
its outputs and a function next(inputs, outputs) -> outputs (the outputs'
previous values make a C-element hold). A stable state is an (inputs, outputs) pair that the
function maps to itself; an arc is one input changing in a stable state
(quorumcells library specification, §5.1 item 1; "Voltage Scaling on
C-Elements", section II, figure 1(b) for the 2-input C-element's graph).
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass

from quorumcells import cards, config
from quorumcells.families import Family

State = tuple[tuple[int, ...], tuple[int, ...]]     # (input values, output values)


class UnknownCell(RuntimeError):
    pass


# A cell's function is its family (quorumcells.families): inputs, outputs and
# next(inputs, outputs) -> outputs.
Function = Family


def function_of(cell: str) -> Function:
    """The function of a library cell: the family its card names."""
    try:
        return cards.family_of(cell)
    except config.ConfigError as e:
        raise UnknownCell(str(e)) from e


# -- the state graph --------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin: str               # the input that changes
    rise: bool             # its direction
    src: State
    dst: State

    def switched(self, f: Function) -> list[tuple[str, bool]]:
        """Outputs that change on this arc, with their new direction (True: rise)."""
        return [(f.outputs[k], bool(self.dst[1][k]))
                for k in range(len(f.outputs)) if self.src[1][k] != self.dst[1][k]]

    def name(self, f: Function) -> str:
        def s(st):
            return "".join(map(str, st[0] + st[1]))
        order = "".join(f.inputs + f.outputs)
        return f"{self.pin} {'rise' if self.rise else 'fall'}, {order} {s(self.src)}->{s(self.dst)}"


def stable_states(f: Function) -> list[State]:
    out = []
    n_in, n_out = len(f.inputs), len(f.outputs)
    for iv in range(2 ** n_in):
        ins = tuple((iv >> (n_in - 1 - k)) & 1 for k in range(n_in))
        for ov in range(2 ** n_out):
            outs = tuple((ov >> (n_out - 1 - k)) & 1 for k in range(n_out))
            if tuple(f.next(ins, outs)) == outs:
                out.append((ins, outs))
    return out


def arcs(f: Function) -> list[Arc]:
    result = []
    stable = set(stable_states(f))
    for st in sorted(stable):
        ins, outs = st
        for k, pin in enumerate(f.inputs):
            new_in = tuple(1 - v if j == k else v for j, v in enumerate(ins))
            new_out = tuple(f.next(new_in, outs))
            if (new_in, new_out) not in stable:
                raise UnknownCell(f"{f.name}: arc {pin} from {st} ends in no stable state")
            result.append(Arc(pin, bool(new_in[k]), st, (new_in, new_out)))
    return result


def initial_state(f: Function) -> State:
    """The state the bench starts in: all inputs low, outputs settled from
    the function's value with outputs low (for a C-element, 000)."""
    ins = tuple(0 for _ in f.inputs)
    outs = tuple(0 for _ in f.outputs)
    for _ in range(4):
        nxt = tuple(f.next(ins, outs))
        if nxt == outs:
            return ins, outs
        outs = nxt
    raise UnknownCell(f"{f.name}: all-low inputs reach no stable state")


def covering_walk(f: Function) -> list[Arc]:
    """The shortest sequence of arcs, from the initial state, that uses every
    arc at least once (a breadth-first search over (state, arcs used))."""
    all_arcs = arcs(f)
    index = {a: n for n, a in enumerate(all_arcs)}
    by_src: dict[State, list[Arc]] = {}
    for a in all_arcs:
        by_src.setdefault(a.src, []).append(a)
    full = (1 << len(all_arcs)) - 1
    start = (initial_state(f), 0)
    prev: dict = {start: None}
    q = deque([start])
    while q:
        node = q.popleft()
        st, used = node
        if used == full:
            walk = []
            while prev[node] is not None:
                node, a = prev[node]
                walk.append(a)
            return walk[::-1]
        for a in by_src.get(st, []):
            nxt = (a.dst, used | (1 << index[a]))
            if nxt not in prev:
                prev[nxt] = (node, a)
                q.append(nxt)
    raise UnknownCell(f"{f.name}: no walk covers every arc")


@dataclass(frozen=True)
class TimingArc:
    """One Liberty arc: input pin -> output pin, both edges of the output."""
    pin: str
    related_pin: str
    sense: str                     # positive_unate / negative_unate
    rise: Arc                      # the graph arc that raises the output
    fall: Arc                      # the graph arc that lowers it

    def when(self, f: Function, arc: Arc) -> str:
        side = [(p, arc.src[0][k]) for k, p in enumerate(f.inputs) if p != self.related_pin]
        return "&".join(p if v else f"!{p}" for p, v in side)


def liberty_arcs(f: Function) -> tuple[tuple[str, str, str], ...]:
    """(output, related_pin, timing_sense) of each timing arc."""
    if not f.inputs:
        return ()
    return tuple((ta.pin, ta.related_pin, ta.sense) for ta in timing_arcs(f))


def timing_arcs(f: Function) -> list[TimingArc]:
    """For each input and output: the graph arcs on which a change of the
    input moves the output. A cell where one direction has more than one
    such arc (side inputs that matter differently) is not handled yet."""
    found: dict[tuple[str, str], dict[bool, list[Arc]]] = {}
    for a in arcs(f):
        for out, up in a.switched(f):
            found.setdefault((a.pin, out), {}).setdefault(up, []).append(a)
    result = []
    for (pin, out), d in sorted(found.items()):
        if len(d.get(True, [])) != 1 or len(d.get(False, [])) != 1:
            raise UnknownCell(f"{f.name}: {pin}->{out} has {len(d.get(True, []))} rising and "
                              f"{len(d.get(False, []))} falling arcs; one of each is handled")
        r, fl = d[True][0], d[False][0]
        if r.rise and not fl.rise:
            sense = "positive_unate"
        elif fl.rise and not r.rise:
            sense = "negative_unate"
        else:
            raise UnknownCell(f"{f.name}: {pin}->{out} is not unate")
        result.append(TimingArc(out, pin, sense, r, fl))
    return result
