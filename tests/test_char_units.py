"""Pure parts of quorumcells.char: the state graph, the measurements, the
aggregations (means and [least, greatest] on unequal inputs in both
orders), the input edge shape's normalisation on synthetic waveforms and its
file, the settle check, the netlist reader, the raw-file reader, the kit's
LEF area and the decks. No simulator runs here."""
import json
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from quorumcells import config
from quorumcells import stategraph as C
from quorumcells.families import FAMILIES

from quorumcells.char import characterise as CH
from quorumcells.char import decks
from quorumcells.char import edges as E
from quorumcells.char import kit as K
from quorumcells.char import measure as M
from quorumcells.char import netlist as N
from quorumcells.char.ngspice import SimError
from quorumcells.char.rawfile import read_raw

C2, INVERTER = FAMILIES["c2"], FAMILIES["inv"]

FIX = Path(__file__).parent / "cases" / "char"
INV = FIX / "qc12t__inv_1.spice"


# -- the state graph -------------------------------------------------------------

def test_c2_state_graph_has_six_states_and_twelve_arcs():
    assert len(C.stable_states(C2)) == 6
    arcs = C.arcs(C2)
    assert len(arcs) == 12
    assert len({(a.src, a.pin) for a in arcs}) == 12


def test_c2_walk_covers_every_arc_in_more_than_twelve_steps():
    walk = C.covering_walk(C2)
    assert set(walk) == set(C.arcs(C2))
    assert len(walk) > 12
    assert walk[0].src == ((0, 0), (0,))
    for a, b in zip(walk, walk[1:]):
        assert a.dst == b.src                       # one input at a time, a connected walk
    # breadth-first: no shorter walk exists; the notes' 16-step walk
    assert len(walk) == 16


def test_inverter_walk_and_arc():
    walk = C.covering_walk(INVERTER)
    assert len(walk) == 2
    (ta,) = C.timing_arcs(INVERTER)
    assert (ta.pin, ta.related_pin, ta.sense) == ("Y", "A", "negative_unate")
    assert ta.when(INVERTER, ta.rise) == ""


def test_c2_timing_arcs_side_inputs():
    got = {(t.related_pin, t.sense, t.when(C2, t.rise), t.when(C2, t.fall))
           for t in C.timing_arcs(C2)}
    assert got == {("A", "positive_unate", "B", "!B"), ("B", "positive_unate", "A", "!A")}


def test_unknown_cell_family_fails():
    with pytest.raises(C.UnknownCell, match=r"nokit_cell_1/cell.yaml: no card"):
        C.function_of("nokit_cell_1")


# -- measurements -------------------------------------------------------------------

def ramp(t, t0, dur, v0, v1):
    return np.clip(v0 + (v1 - v0) * (t - t0) / dur, min(v0, v1), max(v0, v1))


def test_edge_times_of_a_linear_ramp():
    t = np.linspace(0, 10e-9, 1001)
    v = ramp(t, 1e-9, 5e-9, 0.0, 0.5)
    e = M.edge_times(t, v, 0.5, True, 0, 10e-9, (0.5, 0.1, 0.9))
    assert e["d"] == pytest.approx(3.5e-9)
    assert M.transition(e, True) == pytest.approx(4e-9)
    f = M.edge_times(t, 0.5 - v, 0.5, False, 0, 10e-9, (0.5, 0.1, 0.9))
    assert M.transition(f, False) == pytest.approx(4e-9)


def test_edge_not_crossing_is_none():
    t = np.linspace(0, 1, 11)
    assert M.edge_times(t, np.full(11, 0.2), 0.5, True, 0, 1, (0.5, 0.1, 0.9)) is None
    assert M.last_crossing(t, np.full(11, 0.2), 0.25, True, 0, 1) is None


def test_last_crossing_takes_the_last_of_several():
    t = np.linspace(0, 4, 401)
    v = np.where((t > 1) & (t < 2), 1.0, 0.0) + np.where(t > 3, 1.0, 0.0)
    assert M.last_crossing(t, v, 0.5, True, 0, 4) == pytest.approx(3.0, abs=0.011)


def test_dynamic_energy_takes_out_the_static_draw():
    t = np.linspace(0, 1e-6, 10001)
    i = 1e-12 + np.where((t > 1e-7) & (t < 2e-7), 1e-6, 0.0)    # 1 pA static, 100 fC pulse
    e = M.dynamic_energy(t, i, 0.5, 0.0, 1e-6)
    assert e == pytest.approx(0.5 * 1e-6 * 1e-7, rel=2e-3)


# -- aggregations: means and [least, greatest] -----------------------------------------

@pytest.mark.parametrize("xs", [[1.0, 3.0], [3.0, 1.0]])
def test_range_is_least_then_greatest(xs):
    assert M.value_range(xs) == [1.0, 3.0]


@pytest.mark.parametrize("xs", [[1.0, 2.0, 6.0], [6.0, 2.0, 1.0]])
def test_mean_is_not_an_extreme(xs):
    assert M.mean(xs) == 3.0


def test_mean_and_range_of_nothing_fail():
    with pytest.raises(ValueError, match="mean of nothing"):
        M.mean([])
    with pytest.raises(ValueError, match="range of nothing"):
        M.value_range([])


def _step(arc, cap, e_dyn, out):
    return {"arc": arc, "name": arc.name(C2), "cap": cap, "e_dyn": e_dyn, "out": out}


@pytest.mark.parametrize("order", [0, 1])
def test_input_capacitance_range_and_mean_over_states(order):
    """A rises in three states with capacitances 1, 2, 6 fF: range [1, 6],
    rise capacitance their mean 3 fF, whatever the order of the steps."""
    f = C2
    a_rise = [a for a in C.arcs(f) if a.pin == "A" and a.rise]
    a_fall = [a for a in C.arcs(f) if a.pin == "A" and not a.rise]
    caps = [1e-15, 2e-15, 6e-15]
    steps = [_step(a, c, -1e-16 * (k + 1), {"Q": {}} if a.switched(f) else {})
             for k, (a, c) in enumerate(zip(a_rise, caps))]
    steps += [_step(a, c, 1e-16, {"Q": {}} if a.switched(f) else {})
              for a, c in zip(a_fall, [4e-15, 4e-15, 4e-15])]
    steps += [_step(a, 5e-15, 0.0, {}) for a in C.arcs(f) if a.pin == "B"]
    if order:
        steps = steps[::-1]
    fig = CH.input_figures(f, steps)["A"]
    assert fig["rise_capacitance_range_f"] == pytest.approx([1e-15, 6e-15])
    assert fig["rise_capacitance_f"] == pytest.approx(3e-15)
    assert fig["fall_capacitance_f"] == pytest.approx(4e-15)
    assert fig["capacitance_f"] == pytest.approx(3.5e-15)
    # the two A rises that move no output: energies -1e-16 and -2e-16 (or
    # -1e-16 and -3e-16): their mean, not either one
    quiet = [s["e_dyn"] for s in steps if s["arc"].pin == "A" and s["arc"].rise
             and not s["out"]]
    assert fig["rise_energy_j"] == pytest.approx(sum(quiet) / len(quiet))
    assert len(quiet) == 2 and quiet[0] != quiet[1]


def test_input_without_quiet_edges_has_null_energy():
    f = INVERTER
    steps = [{"arc": a, "name": a.name(f), "cap": 1e-15, "e_dyn": 1e-16,
              "out": {"Y": {}}} for a in C.covering_walk(f)]
    fig = CH.input_figures(f, steps)["A"]
    assert fig["rise_energy_j"] is None and fig["fall_energy_j"] is None


@pytest.mark.parametrize("order", [0, 1])
def test_datasheet_figures_are_means_over_switching_arcs(order):
    outs = [{"delay": 1e-9, "energy": 1e-15}, {"delay": 3e-9, "energy": 5e-15}]
    if order:
        outs = outs[::-1]
    steps = [{"out": {"Q": outs[0]}}, {"out": {}}, {"out": {"Q": outs[1]}}]
    fig = CH.datasheet_figures(steps)
    assert fig["delay_s"] == pytest.approx(2e-9)
    assert fig["energy_j"] == pytest.approx(3e-15)
    assert fig["arcs"] == 2


def test_datasheet_without_switching_arc_fails():
    with pytest.raises(ValueError, match="no arc moves an output"):
        CH.datasheet_figures([{"out": {}}])


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_n40C_0v50", "ff_125C_0v50",
                                    "tt_025C_1v80"])
def test_table_indices_increase_and_fit_the_table(corner):
    rows, cols = config.spec()["liberty"]["table_size"]
    i1, i2 = CH.indices(corner)
    assert len(i1) == rows and len(i2) == cols
    assert all(a < b for a, b in zip(i1, i1[1:])) and all(a < b for a, b in zip(i2, i2[1:]))


def test_every_liberty_corner_has_indices_and_no_other():
    from quorumcells import cards
    assert sorted(CH.INDEX_1_S) == sorted(cards.liberty_corners())
    with pytest.raises(KeyError, match="ss_125C_0v50"):
        CH.indices("ss_125C_0v50")


def test_indices_follow_the_supply():
    """A 1.8 V table does not carry the 0.5 V indices: its whole index_1
    lies below the first index of tt and ss at 0.5 V (edges at 1.8 V are
    some hundred to thousand times faster), and its greatest index below
    ff_125C_0v50's greatest."""
    hi = CH.indices("tt_025C_1v80")[0]
    for k in ("tt_025C_0v50", "ss_n40C_0v50"):
        assert hi[-1] < CH.indices(k)[0][0]
    assert hi[-1] < CH.indices("ff_125C_0v50")[0][-1] / 10


def test_graph_arcs_of_the_tables():
    assert len(CH.graph_arcs_of_tables(C2)) == 4
    assert len(CH.graph_arcs_of_tables(INVERTER)) == 2


def test_held_outputs():
    """A C-element holds Q while its inputs differ; an inverter holds nothing."""
    ch = CH.Characteriser.__new__(CH.Characteriser)
    ch.f = C2
    for st in C.stable_states(C2):
        assert ch.held(st) == (["Q"] if st[0][0] != st[0][1] else [])
    ch.f = INVERTER
    assert all(ch.held(st) == [] for st in C.stable_states(INVERTER))


# -- the settle check of a transient ------------------------------------------------------

def _settle_case(end_off: float):
    """A copy of the inverter, A rising at t0 = 0.02 us, Y falling to a final
    level of 1 mV (as at ff_125C_0v50) and ending end_off volts from it."""
    ch = CH.Characteriser.__new__(CH.Characteriser)
    ch.f, ch.vdd = INVERTER, 0.5
    ch.thr = (0.5, 0.1, 0.9)
    a = [x for x in C.arcs(INVERTER) if x.rise][0]
    ch.level = {a.dst: {"Y": 1e-3}}
    t = np.linspace(0, 1e-6, 2001)
    t0, t1 = 2e-8, 1e-6
    vin = ramp(t, t0, 1e-8, 0.0, 0.5)
    vy = 1e-3 + 0.499 * np.exp(-np.clip(t - 5e-8, 0, None) / 2e-8)
    vy = vy + end_off * np.clip((t - 6e-7) / 4e-7, 0, 1)        # a drift at the end
    d = {"time": t, "v(t0_A)": vin, "v(t0_Y)": vy}
    return ch.need(d, "t", [a], t0, t1, t0 + 1e-8)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_check_just_inside_and_just_past(sign):
    """An output ending 0.99 and 1.01 times SETTLE_FRAC of the supply from its
    level in the final state, above and below it."""
    band = CH.SETTLE_FRAC * 0.5
    need, bad = _settle_case(sign * 0.99 * band)
    assert bad == [] and 0 < need < 1e-6
    need, bad = _settle_case(sign * 1.01 * band)
    assert len(bad) == 1 and "Y ends at" in bad[0][1] and "A rise" in bad[0][0]


def test_settle_check_edge_in_the_second_half():
    ch = CH.Characteriser.__new__(CH.Characteriser)
    ch.f, ch.vdd, ch.thr = INVERTER, 0.5, (0.5, 0.1, 0.9)
    a = [x for x in C.arcs(INVERTER) if x.rise][0]
    ch.level = {a.dst: {"Y": 0.0}}
    t = np.linspace(0, 1e-6, 2001)
    vy = np.where(t < 6e-7, 0.5, np.clip(0.5 - (t - 6e-7) / 1e-8 * 0.5, 0, 0.5))
    d = {"time": t, "v(t0_A)": ramp(t, 2e-8, 1e-8, 0.0, 0.5), "v(t0_Y)": vy}
    _, bad = ch.need(d, "t", [a], 2e-8, 1e-6, 3e-8)
    assert [why for _, why in bad] == ["Y's edge ends in the window's second half"]


# -- the input edge shape ------------------------------------------------------------------------

def _rc_edge(rising: bool, tau_s=1e-8, ts=5e-9, n=200001, dip=0.0):
    """An RC edge from ts, optionally preceded by a dip the wrong way (the
    input's coupling, as in a real edge), on a supply of 0.5 V."""
    t = np.linspace(0, 40 * tau_s, n)
    u = np.where(t > ts, 1 - np.exp(-(t - ts) / tau_s), 0.0)
    u = u - dip * np.exp(-((t - ts / 2) / (ts / 6)) ** 2)
    v = 0.5 * u if rising else 0.5 * (1 - u)
    return t, v


def _rc_taus():
    """tau(L) of u = 1 - exp(-t/tau): t(L) = -tau ln(1 - L)."""
    x = [E.U_START if lv == 0 else E.U_END if lv == 1 else lv for lv in E.LEVELS]
    tl = [-math.log(1 - u) for u in x]
    return [(v - tl[8]) / (tl[12] - tl[4]) for v in tl]


@pytest.mark.parametrize("rising", [True, False])
def test_shape_of_an_rc_edge(rising):
    t, v = _rc_edge(rising)
    got = E.shape(t, v, 0.0, 0.5, rising, 0.0, t[-1], "rc")
    assert got == pytest.approx(_rc_taus(), abs=2e-4)
    k10, k50, k90 = E.LEVELS.index(0.1), E.LEVELS.index(0.5), E.LEVELS.index(0.9)
    assert got[k50] == 0.0 and got[k90] - got[k10] == pytest.approx(1.0, abs=1e-12)


def test_shape_takes_the_last_crossing_after_a_dip():
    """The edge first dips below 0 and crosses u = 0.001 twice: level 0 is
    the last crossing, as for the undipped edge."""
    t, v = _rc_edge(True, dip=0.02)
    assert E.shape(t, v, 0.0, 0.5, True, 0.0, t[-1], "dip") == pytest.approx(_rc_taus(), abs=2e-4)


def test_shape_measured_between_the_levels_not_the_rails():
    """An edge settling 1 mV above ground (as at ff_125C_0v50) falls short of
    u = 0.999 against the rails; between its own levels it is the RC edge."""
    t, v = _rc_edge(False)
    v = 1e-3 + v * (0.5 - 1e-3) / 0.5
    with pytest.raises(E.EdgeError, match="never crosses 0.999"):
        E.shape(t, v, 0.0, 0.5, False, 0.0, t[-1], "fall edge")
    assert E.shape(t, v, 1e-3, 0.5, False, 0.0, t[-1], "fall edge") == \
        pytest.approx(_rc_taus(), abs=2e-4)


@pytest.mark.parametrize("garble,msg", [
    (lambda t, v: (t, v[:-5]), "lengths"),
    (lambda t, v: (t, np.where(np.arange(len(v)) == 7, np.nan, v)), "not finite"),
    (lambda t, v: (t[::-1], v), "time runs backwards"),
    (lambda t, v: (None, v), "waveform missing"),
    (lambda t, v: (t, np.minimum(v, 0.4994)), "never crosses 0.999"),   # the edge does not end
    (lambda t, v: (t, np.zeros_like(v)), "never crosses"),
])
def test_garbled_or_missing_waveform_fails_by_name(garble, msg):
    t, v = garble(*_rc_edge(True))
    with pytest.raises(E.EdgeError, match=msg) as ei:
        E.shape(t, v, 0.0, 0.5, True, 0.0, 1e-6, "stage 3 rise edge")
    assert "stage 3 rise edge" in str(ei.value)


@pytest.mark.parametrize("rising", [True, False])
def test_pwl_edge_has_the_10_90_time_asked(rising):
    edge = _edge_of(_rc_taus())
    s = 3e-8
    pts = E.pwl(edge, rising, s, 1e-7, 0.0 if rising else 0.5, 0.5 if rising else 0.0)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert t[0] == 1e-7 and np.all(np.diff(t) > 0)
    e = M.edge_times(t, v, 0.5, rising, 0, 1, (0.5, 0.1, 0.9))
    assert M.transition(e, rising) == pytest.approx(s, rel=1e-12)
    assert t[-1] - t[0] == pytest.approx(s * edge.span(rising))


def _edge_of(tau, fall=None):
    return E.Edge(corner="tt_025C_0v50", vdd_v=0.5, levels=E.LEVELS, rise_tau=tuple(tau),
                  fall_tau=tuple(fall or tau), t10_90=(1e-7, 1e-7))


def _edge_file(tmp_path, **change):
    d = json.loads((FIX / "edge_tt_025C_0v50.json").read_text())
    d.update(change)
    p = tmp_path / "edge.json"
    p.write_text(json.dumps(d))
    return p


def test_edge_file_fixture_loads():
    e = E.load(FIX / "edge_tt_025C_0v50.json", "tt_025C_0v50")
    assert e.levels == E.LEVELS and len(e.rise_tau) == 17 and e.t10_90[0] > 0


@pytest.mark.parametrize("change,msg", [
    ({"levels": list(E.LEVELS[:-1])}, "levels"),
    ({"rise_tau": [0.0] * 17}, "rise_tau: not strictly increasing"),
    ({"fall_tau": "garbled"}, "fall_tau"),
    ({"corner": "ss_n40C_0v50"}, "corner"),
    ({"vdd_v": 1.8}, "vdd_v"),
    ({"fall_10_90_s": -1.0}, "fall_10_90_s"),
    ({"run": "x"}, "run"),
])
def test_garbled_edge_file_fails_naming_the_field(tmp_path, change, msg):
    with pytest.raises(E.EdgeError, match=msg):
        E.load(_edge_file(tmp_path, **change), "tt_025C_0v50")


def test_edge_file_missing_or_not_json(tmp_path):
    with pytest.raises(E.EdgeError, match="edge shape missing"):
        E.load(tmp_path / "none.json", "tt_025C_0v50")
    p = tmp_path / "e.json"
    p.write_text('{"levels": [0, 0.01')
    with pytest.raises(E.EdgeError, match="not JSON"):
        E.load(p, "tt_025C_0v50")
    d = json.loads((FIX / "edge_tt_025C_0v50.json").read_text())
    del d["rise_tau"]
    p.write_text(json.dumps(d))
    with pytest.raises(E.EdgeError, match="'rise_tau' missing"):
        E.load(p, "tt_025C_0v50")


@pytest.mark.parametrize("which,off,ok", [
    ("half", 0.9e-6, True), ("half", 1.1e-6, False), ("half", -1.1e-6, False),
    ("span", 0.9e-5, True), ("span", 1.1e-5, False), ("span", -1.1e-5, False),
])
def test_shape_check_just_inside_and_just_past(which, off, ok):
    """tau(0.5) = 0 within 1e-6 and tau(0.9) - tau(0.1) = 1 within 1e-5 (the
    six printed digits), each side."""
    tau = list(_rc_taus())
    if which == "half":
        tau[E.LEVELS.index(0.5)] += off
    else:
        tau[E.LEVELS.index(0.9)] += off
    if ok:
        E.check_shape(list(E.LEVELS), tau, tau, "x")
    else:
        with pytest.raises(E.EdgeError, match="rise_tau: tau\\(0.5\\)"):
            E.check_shape(list(E.LEVELS), tau, tau, "x")


def _unsettled(u_end: float, cross_at: float = 0.3):
    """An edge in [0, 1] s whose u rises to 0.999 at cross_at, then goes on
    in a straight line to u_end at the window's end."""
    t = np.linspace(0, 1, 10001)
    u = np.where(t <= cross_at, t / cross_at * E.U_END,
                 E.U_END + (u_end - E.U_END) * (t - cross_at) / (1 - cross_at))
    return E.unsettled(t, 0.5 * u, 0.0, 0.5, True, 0.0, 1.0)


def test_edge_settle_just_inside_and_just_past():
    assert _unsettled(1 - 0.99 * E.SETTLE_FRAC) is None
    assert "not within" in _unsettled(1 - 1.01 * E.SETTLE_FRAC)
    assert "not within" in _unsettled(1 + 1.01 * E.SETTLE_FRAC)
    assert _unsettled(1 + 0.99 * E.SETTLE_FRAC) is None
    assert "second half" in _unsettled(1.0, cross_at=0.6)


# -- the netlist reader ------------------------------------------------------------------

def test_fixture_netlist_reads():
    s = N.read_subckt(INV, "qc12t__inv_1")
    assert s.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert s.devices == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(N.NetlistError) as ei:
        N.read_subckt(tmp_path / "none.spice", "qc12t__inv_1")
    assert str(ei.value) == f"netlist missing: {tmp_path / 'none.spice'}"


@pytest.mark.parametrize("garble,msg", [
    # Deliberate test bugs, each in a copy: the verdict names the file, and the
    # line (by number and text) or the subcircuit at fault
    (lambda t: t.replace(".ENDS", ""), ": .subckt qc12t__inv_1 has no .ends"),
    (lambda t: t.replace("qc12t__inv_1 A Y", "qc12t__inv_2 A Y"),
     ": no .subckt qc12t__inv_1 (found: qc12t__inv_2)"),
    (lambda t: t.replace("xmn Y A", "%%% Y A"), ":7: not a netlist line: '%%% Y A VGND"),
    (lambda t: t.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"),
     ":8: calls 'nokit_pfet', neither a subcircuit of the file nor a kit device"),
    (lambda t: t.replace("0.05f", "zero"), ":9: unreadable value in 'C0 Y VGND zero'"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("x")),
     ": .subckt qc12t__inv_1 has no transistor"),
    (lambda t: t[: t.index("xmp")], ": .subckt qc12t__inv_1 has no .ends"),   # cut short
], ids=["no_ends", "wrong_name", "not_a_line", "unknown_call", "value", "no_devices", "cut"])
def test_garbled_netlist_fails(tmp_path, garble, msg):
    p = tmp_path / "g.spice"
    p.write_text(garble(INV.read_text()))
    with pytest.raises(N.NetlistError) as ei:
        N.read_subckt(p, "qc12t__inv_1")
    assert f"{p}{msg}" in str(ei.value), str(ei.value)


def test_instance_needs_every_port():
    s = N.read_subckt(INV, "qc12t__inv_1")
    with pytest.raises(N.NetlistError, match="no connection"):
        N.instance("x1", s, {"A": "a"})


def test_dut_copy_is_renamed_and_keeps_ports():
    s = N.read_subckt(INV, "qc12t__inv_1")
    d = decks.dut_copy(s)
    assert d.name == "dut__qc12t__inv_1" and d.ports == s.ports
    assert ".SUBCKT dut__qc12t__inv_1 " in d.text
    assert "sky130_fd_pr__nfet_01v8_lvt" in d.text      # kit devices keep their names


# -- the deck --------------------------------------------------------------------------------

def test_deck_holds_models_corner_and_benches(tmp_path):
    sub = N.read_subckt(INV, "qc12t__inv_1")
    dut = decks.Dut("inv_1", sub, INVERTER)
    corner = config.corner("tt_025C_0v50")
    walk = C.covering_walk(INVERTER)
    deck = decks.render(tmp_path, dut, sub, corner, ["walk", "arcs", "ds"], walk, 0.5,
                        instances=2)
    text = deck.read_text()
    assert f".lib {config.models_lib()} tt" in text
    assert ".temp 25" in text and "gmin=1e-15" in text and "reltol=1e-05" in text
    assert "itl1=5000" in text
    # the walk bench (Vmin's): drivers, FO4 loads, the cell
    assert text.count("xw_ld_Y_") == int(config.spec()["vmin"]["load"]["fanout"])
    assert "xw_drv_A w_iA w_A" in text
    assert "xw_dut w_A w_Y w_vpwr 0 w_vpwr 0 dut__qc12t__inv_1" in text
    # the arcs bench: two copies, each with its supply, sources, load, .ic and hold
    for k in (0, 1):
        assert f"xt{k}_dut t{k}_A t{k}_Y t{k}_vpwr 0 t{k}_vpwr 0 dut__qc12t__inv_1" in text
        assert f"Vt{k}_sup t{k}_vpwr 0 {{t_vdd}}" in text
        assert f".ic v(t{k}_Y)={{t{k}_y_q*t_vdd}}" in text
        assert f".nodeset v(t{k}_Y)={{t{k}_y_q*t_vdd}}" in text
        assert f"Rt{k}_Yh t{k}_Y t{k}_Yh 1e+24" in text
    assert "xt2_dut" not in text
    # the datasheet bench: driver, cell, FO4 loads
    assert "xd_drv_A d_iA d_A d_vdrv 0 d_vdrv 0 qc12t__inv_1" in text
    assert "xd_dut d_A d_Y d_vpwr 0 d_vpwr 0 dut__qc12t__inv_1" in text
    assert text.count("xd_ld_Y_") == int(config.spec()["vmin"]["load"]["fanout"])


def test_walk_deck_alone_keeps_ngspice_defaults(tmp_path):
    """The Vmin bench's deck (decks.render with ["walk"]) as it was: no
    itl1 of the characteriser's benches, the walk's parameters."""
    sub = N.read_subckt(INV, "qc12t__inv_1")
    dut = decks.Dut("inv_1", sub, INVERTER)
    deck = decks.render(tmp_path, dut, sub, config.corner("tt_025C_0v50"), ["walk"],
                        C.covering_walk(INVERTER), 0.0)
    text = deck.read_text()
    assert "itl1" not in text and "Vt0_sup" not in text and "xd_dut" not in text
    assert ".param w_vdd=0.0 w_tw=1.0 w_edge=1e-09" in text


def test_edge_deck_is_the_chain_of_the_definition(tmp_path):
    sub = N.read_subckt(INV, "qc12t__inv_1")
    deck = decks.render_edge(tmp_path, sub, config.corner("tt_025C_0v50"), 3, 4, 1e-11, 0.8,
                             1e-6, 2e-8)
    text = deck.read_text()
    assert "xe_s1 e_in e_s1 e_vdd 0 e_vdd 0 qc12t__inv_1" in text
    assert "xe_s3 e_s2 e_s3 e_vdd 0 e_vdd 0 qc12t__inv_1" in text
    # stages 1 and 2: the next stage and three idle inv_1; stage 3: four
    assert [text.count(f"xe_l{k}_") for k in (1, 2, 3)] == [3, 3, 4]
    assert text.count(" qc12t__inv_1\n") == 13
    ramp = float(text.split("e_ramp=")[1].split()[0])
    assert ramp == pytest.approx(1e-11 / 0.8)            # 10-90 % of a linear ramp: 0.8 of it


def test_deck_for_kit_maj3_wires_x_to_c(tmp_path):
    text = "\n".join([
        ".subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X",
        "X0 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ".ends", ""])
    p = tmp_path / "m.spice"
    p.write_text(text)
    sub = N.read_subckt(p, "sky130_fd_sc_hd__maj3_1")
    drv = N.read_subckt(INV, "qc12t__inv_1")
    k = K.KIT_CELLS["sky130_fd_sc_hd__maj3_1"]
    dut = decks.Dut("sky130_fd_sc_hd__maj3_1", sub, k["func"], k["pin_ports"])
    deck = decks.render(tmp_path, dut, drv, config.corner("tt_025C_0v50"), ["walk"],
                        C.covering_walk(C2), 0.5)
    assert "xw_dut w_A w_B w_Q 0 0 w_vpwr w_vpwr w_Q dut__sky130_fd_sc_hd__maj3_1" \
        in deck.read_text()
    deck = decks.render(tmp_path / "c", dut, drv, config.corner("tt_025C_0v50"), ["arcs", "ds"],
                        [], 0.5, instances=4)
    text = deck.read_text()
    assert "xd_dut d_A d_B d_Q 0 0 d_vpwr d_vpwr d_Q dut__sky130_fd_sc_hd__maj3_1" in text
    assert "xt3_dut t3_A t3_B t3_Q 0 0 t3_vpwr t3_vpwr t3_Q dut__sky130_fd_sc_hd__maj3_1" in text


# -- raw file -----------------------------------------------------------------------------------

def _raw(tmp_path, names, rows, cut=0):
    head = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
    p = tmp_path / "x.raw"
    p.write_bytes(head.encode() + body[: len(body) - cut])
    return p


def test_raw_file_reads(tmp_path):
    p = _raw(tmp_path, ["time", "v(Y)"], [(0.0, 0.5), (1e-9, 0.25)])
    d = read_raw(p)
    assert list(d["v(y)"]) == [0.5, 0.25] and list(d["time"]) == [0.0, 1e-9]


def test_truncated_raw_file_fails(tmp_path):
    with pytest.raises(ValueError, match="29 data bytes, 32 expected"):
        read_raw(_raw(tmp_path, ["time", "v(y)"], [(0.0, 0.5), (1e-9, 0.25)], cut=3))


# -- the kit's area ------------------------------------------------------------------------------

def test_kit_area_from_the_kits_lef():
    assert K.lef_area("sky130_fd_sc_hd__inv_1", "tt_025C_0v50") == pytest.approx(1.38 * 2.72)


def test_kit_area_without_size_fails(tmp_path):
    lef = tmp_path / "k.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(SimError, match="no SIZE"):
        K.lef_area("sky130_fd_sc_hd__inv_1", "tt_025C_0v50", lef)
    with pytest.raises(SimError, match="no MACRO"):
        K.lef_area("sky130_fd_sc_hd__maj3_1", "tt_025C_0v50", lef)


def test_area_from_pins_sidecar(tmp_path):
    p = tmp_path / "p.json"
    p.write_text('{"width_um": 1.38, "height_um": 4.08}')
    assert math.isclose(CH.area_from_pins(p, "inv_1", "tt"), 1.38 * 4.08)
    p.write_text('{"width_um": 1.38}')
    with pytest.raises(SimError, match="unreadable"):
        CH.area_from_pins(p, "inv_1", "tt")
    with pytest.raises(SimError, match="missing"):
        CH.area_from_pins(tmp_path / "none.json", "inv_1", "tt")


# ------------------------------------------------- input capacitance (§4)

def _cap_wave(q_before: float, q_after: float, t_d: float):
    """A current into the pin: q_before spread over [0, t_d), q_after over
    (t_d, 2 t_d], plus a static draw of 1 pA throughout."""
    t = np.linspace(0.0, 4e-6, 40001)
    i = np.full_like(t, 1e-12)
    i[(t >= 0) & (t < t_d)] += q_before / t_d
    i[(t > t_d) & (t <= 2 * t_d)] += q_after / t_d
    return t, i


@pytest.mark.parametrize("rising", [True, False])
def test_input_capacitance_counts_the_charge_up_to_the_delay_threshold(rising):
    """1 fF worth of charge (0.25 fC at 0.5 V, threshold 0.5) before the
    crossing counts; the 0.3 fC the pin takes after it does not; the static
    draw is taken off."""
    sign = 1 if rising else -1
    t, i = _cap_wave(sign * 0.25e-15, sign * 0.3e-15, 1e-6)
    c = M.input_capacitance(t, i if rising else i - 2e-12, 0.5, rising, 0.0, 1e-6, 4e-6, 0.5)
    assert c == pytest.approx(1e-15, rel=2e-3)


def test_input_capacitance_charge_just_past_the_crossing_is_not_counted():
    """The same charge one sample (0.1 us) after the crossing: the
    capacitance falls to the static-corrected remainder."""
    t, i = _cap_wave(0.25e-15, 0.0, 1e-6)
    c_in = M.input_capacitance(t, i, 0.5, True, 0.0, 1e-6, 4e-6, 0.5)
    c_past = M.input_capacitance(t, i, 0.5, True, 0.0, 0.9e-6, 4e-6, 0.5)
    assert c_in == pytest.approx(1e-15, rel=2e-3)
    assert c_past == pytest.approx(0.9e-15, rel=2e-3)


def test_the_echo_of_a_long_command_is_not_a_message():
    """Without a terminal ngspice echoes a long command cut from the left
    ('<' and its tail); a run folder named after a failing word is no error,
    but the same words in a line that is not the echo still are."""
    from quorumcells.char.ngspice import echoed
    cmd = "source /tmp/x/test_cell_that_cannot_hold_a_s0/c/tt_025C_0v50/bench.cir"
    assert echoed("<cell_that_cannot_hold_a_s0/c/tt_025C_0v50/bench.cir", cmd)
    assert not echoed("<cell_that_cannot_hold_a_s0/c/tt_025C_0v50/bench.ci", cmd)
    assert not echoed("Error: cannot open bench.cir", cmd)
    assert not echoed("<", cmd)
