"""Pure parts of quorumcells.char: the state graph, the measurements, the
aggregations (means and [least, greatest] on unequal inputs in both
orders), the netlist reader, the raw-file reader, the kit's LEF area and
the deck. No simulator runs here."""
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from quorumcells import config
from quorumcells import stategraph as C
from quorumcells.families import FAMILIES

C2, INVERTER = FAMILIES["c2"], FAMILIES["inv"]
from quorumcells.char import characterise as CH
from quorumcells.char import decks
from quorumcells.char import kit as K
from quorumcells.char import measure as M
from quorumcells.char import netlist as N
from quorumcells.char.ngspice import SimError
from quorumcells.char.rawfile import read_raw

FIX = Path(__file__).parent / "fixtures" / "char"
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
    with pytest.raises(C.UnknownCell):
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
    with pytest.raises(ValueError):
        M.mean([])
    with pytest.raises(ValueError):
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
    with pytest.raises(ValueError):
        CH.datasheet_figures([{"out": {}}])


def test_table_indices_increase_and_fit_the_table():
    rows, cols = config.spec()["liberty"]["table_size"]
    i1, i2 = CH.indices(0.5)
    assert len(i1) == rows and len(i2) == cols
    assert all(a < b for a, b in zip(i1, i1[1:])) and all(a < b for a, b in zip(i2, i2[1:]))
    with pytest.raises(KeyError):
        CH.indices(1.2)


# -- the netlist reader ------------------------------------------------------------------

def test_fixture_netlist_reads():
    s = N.read_subckt(INV, "qc12t__inv_1")
    assert s.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert s.devices == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(N.NetlistError, match="missing"):
        N.read_subckt(tmp_path / "none.spice", "qc12t__inv_1")


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".ENDS", ""),                              # block never ends
    lambda t: t.replace("qc12t__inv_1 A Y", "qc12t__inv_2 A Y"),   # wrong name
    lambda t: t.replace("xmn Y A", "%%% Y A"),                     # not a netlist line
    lambda t: t.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"),  # calls nothing known
    lambda t: t.replace("0.05f", "zero"),                          # value unreadable
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("x")),  # no devices
    lambda t: t[: len(t) // 2],                                    # cut in half
])
def test_garbled_netlist_fails(tmp_path, garble):
    p = tmp_path / "g.spice"
    p.write_text(garble(INV.read_text()))
    with pytest.raises(N.NetlistError):
        N.read_subckt(p, "qc12t__inv_1")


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
    deck = decks.render(tmp_path, dut, sub, corner, ["walk", "table", "leak"], walk, 0.5)
    text = deck.read_text()
    assert f".lib {config.models_lib()} tt" in text
    assert ".temp 25" in text and "gmin=1e-15" in text
    assert text.count("xw_ld_Y_") == int(config.spec()["vmin"]["load"]["fanout"])
    assert "xw_drv_A w_iA w_A" in text
    assert "xw_dut w_A w_Y w_vpwr 0 w_vpwr 0 dut__qc12t__inv_1" in text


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
    with pytest.raises(ValueError):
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
