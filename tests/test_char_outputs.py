"""The built results against the shared formats (briefs' schema: Vmin result
and characterisation result): every characterised cell at every Liberty
corner, every cell whose card asks for a Vmin, and the kit's two cells. `make test`
builds them first; a missing result fails here."""
import json
import math

import pytest

from quorumcells import cards, config
from quorumcells.char import common
from quorumcells.char import edges as E
from quorumcells.char import kit as K

SPEC = config.spec()
VP = SPEC["vmin"]
CORNER = VP["target_corner"]
ROWS, COLS = SPEC["liberty"]["table_size"]
BUILT = [c.cell for c in cards.cards() if c.characterise]     # the cards say which, by cell
VMIN_CELLS = [c.cell for c in cards.cards() if c.vmin]
KIT = list(K.KIT_CELLS)


def load(p):
    assert p.is_file(), f"missing result {p}"
    return json.loads(p.read_text())


def finite(x):
    return isinstance(x, (int, float)) and math.isfinite(x)


def check_vmin(d, name):
    assert set(d) >= {"cell", "corner", "netlist", "stepped", "bisection", "steps_apart",
                      "agree", "target_v", "meets_target", "arcs", "run"}
    assert d["cell"] == name and d["corner"] == CORNER
    st, bi = d["stepped"], d["bisection"]
    assert set(st) >= {"vmin_v", "first_fail_v", "failed_arc", "points", "floor_v", "windows"}
    assert set(bi) >= {"vmin_v", "iterations", "lo_v", "hi_v"}
    step = float(VP["step_v"])
    assert st["first_fail_v"] == pytest.approx(st["vmin_v"] - step)
    pts = st["points"]
    assert pts[0]["vdd_v"] == pytest.approx(float(VP["start_v"]))
    # the scan runs on past the first failure down to its floor (§5.1 item 4;
    # the windows of issue 7): Vmin is the last supply before the first failure
    first = next(i for i, p in enumerate(pts) if not p["pass"])
    assert all(p["pass"] for p in pts[:first])
    assert pts[first]["vdd_v"] == pytest.approx(st["first_fail_v"])
    assert pts[first]["failed_arc"] == st["failed_arc"] and st["failed_arc"] in d["arcs"]
    assert pts[-1]["vdd_v"] == pytest.approx(st["floor_v"])
    assert [p["vdd_v"] for p in pts] == sorted((p["vdd_v"] for p in pts), reverse=True)
    assert st["windows"][0]["hi_v"] == pytest.approx(float(VP["start_v"]))
    assert st["windows"][0]["lo_v"] == pytest.approx(st["vmin_v"])
    assert bi["hi_v"] == bi["vmin_v"] and bi["lo_v"] == pytest.approx(bi["hi_v"] - step)
    apart = round(abs(st["vmin_v"] - bi["vmin_v"]) / step)
    assert d["steps_apart"] == apart
    assert d["agree"] is (apart <= int(VP["bisection_agreement_steps"]))
    assert d["agree"], "stepped and bisection disagree"
    assert d["meets_target"] is (st["vmin_v"] <= float(VP["target_v"]) + 1e-9)
    assert d["run"]["ngspice_sessions"] == 2          # one stepped, one bisection
    assert d["run"]["commit"] and d["run"]["date"] and d["run"]["command"]


def check_datasheet(d):
    ds = d["datasheet"]
    for k in ("delay_s", "energy_j", "leakage_w", "area_um2"):
        assert finite(ds[k]) and ds[k] > 0, k
    assert ds["bench"] == "inv_1 driver, FO4 inv_1 load"
    leak = [x["power_w"] for x in d["leakage"]]
    assert ds["leakage_w"] == pytest.approx(sum(leak) / len(leak))
    # one session for the copies on ideal sources, and one for the datasheet
    # bench when that is large (characterise.DS_OWN_SESSION_ABOVE transistors)
    assert d["run"]["ngspice_sessions"] == sessions_of(d["netlist"], d["cell"])
    assert d["run"]["transients"] > 0 and d["run"]["ngspice_cpu_s"] > 0
    for e in d["leakage"]:
        assert e["levels_v"] and set(e["levels_v"]) <= set(e["state"])
        for o, v in e["levels_v"].items():
            assert abs(v - d["vdd_v"] * e["state"][o]) <= 0.01 * d["vdd_v"], (e["when"], o)


def sessions_of(netlist: str, cell: str) -> int:
    from quorumcells.char import characterise as CH, netlist as N
    name = config.full_name(cell) if cell in cards.cells() else cell
    dut = N.read_subckt(netlist, name)
    drv = N.read_subckt(common.pex_netlist("inv_1"), config.full_name("inv_1"))
    f = K.KIT_CELLS[cell]["func"] if cell in K.KIT_CELLS else cards.family_of(cell)
    ds = dut.devices + drv.devices * (len(f.inputs) + int(VP["load"]["fanout"]) * len(f.outputs))
    return 2 if ds > CH.DS_OWN_SESSION_ABOVE else 1


def check_char(d, cell, corner=CORNER):
    crn = config.corner(corner)
    assert d["cell"] == cell and d["name"] == config.full_name(cell)
    assert (d["corner"], d["section"], d["temp_c"], d["vdd_v"]) == \
        (corner, crn["section"], crn["temp_c"], crn["vdd_v"])
    assert d["thresholds"] == {"delay": SPEC["liberty"]["delay_threshold_frac"],
                               "slew": SPEC["liberty"]["slew_threshold_frac"]}
    i1, i2 = d["index_1_s"], d["index_2_f"]
    assert len(i1) == ROWS and len(i2) == COLS
    assert all(a < b for a, b in zip(i1, i1[1:])) and all(a < b for a, b in zip(i2, i2[1:]))
    for pin, p in d["inputs"].items():
        for edge in ("rise", "fall"):
            lo, hi = p[f"{edge}_capacitance_range_f"]
            assert 0 < lo <= p[f"{edge}_capacitance_f"] <= hi
        assert p["capacitance_f"] == pytest.approx(
            (p["rise_capacitance_f"] + p["fall_capacitance_f"]) / 2)
    for o in d["outputs"].values():
        assert o["max_capacitance_f"] == i2[-1]
    for a in d["arcs"]:
        for k in ("cell_rise_s", "cell_fall_s", "rise_transition_s", "fall_transition_s",
                  "rise_energy_j", "fall_energy_j"):
            t = a[k]
            assert len(t) == ROWS and all(len(r) == COLS and all(finite(v) for v in r)
                                          for r in t), k
        for k in ("rise_transition_s", "fall_transition_s"):
            assert all(v > 0 for r in a[k] for v in r)
            # rows follow index_1 (input transition), columns index_2 (load):
            # a larger load makes a slower output edge in every row
            assert all(r[-1] > r[0] for r in a[k]), f"{k} not growing with the load"
            # the transitions a cell makes lie inside the tables' index_1
            assert all(i1[0] <= v <= i1[-1] for r in a[k] for v in r), f"{k} outside index_1"
        assert a["timing_type"] == "combinational"
    # the input edge shape the tables were measured with: the corner's
    e = d["edge"]
    E.check_shape(e["levels"], e["rise_tau"], e["fall_tau"], f"{cell} {corner} edge")
    edge = E.load(E.default_path(corner), corner)
    assert (tuple(e["rise_tau"]), tuple(e["fall_tau"])) == (edge.rise_tau, edge.fall_tau)
    w = d["table_window_s"]
    assert len(w) == ROWS and all(len(r) == COLS and all(x > 0 for x in r) for r in w)
    check_datasheet(d)


@pytest.mark.parametrize("cell", VMIN_CELLS)
def test_vmin_result(cell):
    check_vmin(load(common.cell_dir(cell) / "vmin" / "vmin.json"), cell)


@pytest.mark.parametrize("corner", cards.liberty_corners())
@pytest.mark.parametrize("cell", BUILT)
def test_char_result(cell, corner):
    d = load(common.cell_dir(cell) / "char" / f"{corner}.json")
    check_char(d, cell, corner)
    side = load(common.cell_dir(cell) / f"{config.full_name(cell)}.pins.json")
    assert d["datasheet"]["area_um2"] == pytest.approx(side["width_um"] * side["height_um"])


@pytest.mark.parametrize("kit_cell", KIT)
def test_kit_results(kit_cell):
    check_vmin(load(common.kit_dir(kit_cell) / "vmin" / "vmin.json"), kit_cell)
    d = load(common.kit_dir(kit_cell) / "char" / f"{CORNER}.json")
    assert d["cell"] == kit_cell and d["corner"] == CORNER
    assert "arcs" not in d and "datasheet figures only" in d["kit"]["note"]
    check_datasheet(d)
    assert d["datasheet"]["area_um2"] == pytest.approx(K.lef_area(kit_cell, CORNER))
