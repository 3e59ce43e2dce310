"""Liberty writer (jinja2), Liberty structural gate (quorumcells library
specification, §4, §12) and the read-backs by liberty-parser, OpenSTA and
Yosys, on the synthetic characterisation JSONs of tests/cases/views/.

Every fault below is a deliberate test bug planted in a copy of a view or
of its inputs inside the test's tmp folder.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import config, tools  # noqa: E402
from quorumcells.views import ViewError, libcheck, liberty, readback  # noqa: E402
from quorumcells.views.__main__ import main as views_main  # noqa: E402

CELLS = ["c2_vanberkel_1", "inv_1", "tap_1"]
NAMES = [f"qc12t__{c}" for c in CELLS]
CORNER = "tt_025C_0v50"


build = viewfix.build   # the shared fixture of tests/cases/views/viewfix.py


@pytest.fixture
def good_lib(build, tmp_path):
    return liberty.write(CORNER, CELLS, tmp_path / "views" / f"qc12t__{CORNER}.lib")


def parsed(path):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def gate_text(text, tmp_path, name="mut.lib"):
    p = tmp_path / name
    p.write_text(text)
    return libcheck.check(p, NAMES)


def with_char(build, cell, fn):
    """Deliberate test bug: `fn` edits a copy of the cell's characterisation JSON."""
    viewfix.write_char(cell, build, viewfix.mutated(viewfix.char_fixture(cell), fn))


# ------------------------------------------------------------- the writer

def test_liberty_read_by_liberty_parser(good_lib):
    lib = parsed(good_lib)
    assert str(lib.args[0]).strip('"') == f"qc12t__{CORNER}"
    assert str(lib["time_unit"]).strip('"') == "1ns"
    assert str(lib["leakage_power_unit"]).strip('"') == "1pW"
    oc = lib.get_groups("operating_conditions")[0]
    assert float(oc["voltage"]) == 0.5 and float(oc["temperature"]) == 25
    assert float(lib["input_threshold_pct_rise"]) == 50
    assert float(lib["slew_lower_threshold_pct_fall"]) == 10
    assert float(lib["slew_upper_threshold_pct_rise"]) == 90
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert sorted(cells) == sorted(NAMES)
    inv = cells["qc12t__inv_1"]
    assert str(inv.get_groups("pin", "Y")[0]["function"]).strip('"') == "!A"
    c2 = cells["qc12t__c2_vanberkel_1"]
    q = c2.get_groups("pin", "Q")[0]
    assert str(q["state_function"]).strip('"') == "IQ"
    st = c2.get_groups("statetable")[0]
    assert [str(a).strip('"') for a in st.args] == ["A B", "IQ"]
    t_a = [t for t in q.get_groups("timing") if str(t["related_pin"]).strip('"') == "A"][0]
    assert str(t_a["timing_sense"]).strip('"') == "positive_unate"
    # SI -> library units: 8 ns + 0.30 * 1 ns + 2 ns/fF * 0.5 fF = 9.3 ns; loads in pF
    cr = t_a.get_groups("cell_rise")[0]
    assert cr.get_array("values")[0][0] == pytest.approx(9.3)
    assert cr.get_array("index_2")[0][0] == pytest.approx(0.0005)
    assert cr.get_array("index_1")[0][-1] == pytest.approx(1.0 * 2.2 ** 6)
    leaks = {str(g["when"]).strip('"'): float(g["value"]) for g in c2.get_groups("leakage_power")}
    assert leaks["!A&!B&!Q"] == pytest.approx(310) and len(leaks) == 6
    a = c2.get_groups("pin", "A")[0]
    assert float(a["rise_capacitance"]) == pytest.approx(0.00196)
    assert [float(v) for v in a["rise_capacitance_range"]] == pytest.approx([0.00191, 0.00203])
    tap = cells["qc12t__tap_1"]
    assert [str(g.args[0]).strip('"') for g in tap.get_groups("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]
    assert tap.get_groups("pin") == [] and float(tap["area"]) == pytest.approx(0.46 * 4.08)
    assert libcheck.check(good_lib, NAMES) == []


@pytest.mark.parametrize("pair,ok", [([1.0e-15, 2.0e-15], True), ([2.0e-15, 1.0e-15], False)])
def test_writer_capacitance_range_slots(build, tmp_path, pair, ok):
    """The min slot is the min and the max slot the max: unequal inputs, both orders."""
    def fn(d):
        d["inputs"]["A"]["rise_capacitance_range_f"] = pair
        d["inputs"]["A"]["rise_capacitance_f"] = 1.5e-15
    with_char(build, "c2_vanberkel_1", fn)
    out = tmp_path / "x.lib"
    if ok:
        liberty.write(CORNER, CELLS, out)
        a = parsed(out).get_groups("cell", "qc12t__c2_vanberkel_1")[0].get_groups("pin", "A")[0]
        lo, hi = (float(v) for v in a["rise_capacitance_range"])
        assert (lo, hi) == pytest.approx((0.001, 0.002))
    else:
        with pytest.raises(ViewError, match="min slot"):
            liberty.write(CORNER, CELLS, out)


@pytest.mark.parametrize("order", ["increasing", "decreasing"])
def test_writer_max_transition_is_the_greatest_index_1(build, tmp_path, order):
    """Each input pin's max_transition is the greatest index_1: with the
    characterisation's index_1 increasing it is written, in ns, for every
    input pin; with the same unequal values in the other order the writer
    refuses (it never writes the first value as the greatest)."""
    d0 = viewfix.char_fixture("c2_vanberkel_1")
    idx = list(d0["index_1_s"])
    assert idx == sorted(idx) and idx[0] < idx[-1]

    def fn(d):
        d["index_1_s"] = idx if order == "increasing" else idx[::-1]
    with_char(build, "c2_vanberkel_1", fn)
    out = tmp_path / "x.lib"
    if order == "increasing":
        liberty.write(CORNER, CELLS, out)
        c = parsed(out).get_groups("cell", "qc12t__c2_vanberkel_1")[0]
        for pin in ("A", "B"):
            got = float(c.get_groups("pin", pin)[0]["max_transition"])
            assert got == pytest.approx(idx[-1] * 1e9, rel=1e-6), (pin, got)   # 7 digits
        assert libcheck.check(out, NAMES) == []
    else:
        with pytest.raises(ViewError, match="index_1_s"):
            liberty.write(CORNER, CELLS, out)


@pytest.mark.parametrize("which,ok", [("greatest", True), ("least", False), ("next", False)])
def test_writer_max_capacitance_is_the_greatest_index_2(build, tmp_path, which, ok):
    """An output's max_capacitance from the characterisation is written only
    when it is the greatest index_2: the least (named min for max) and the
    next one down are refused."""
    idx2 = list(viewfix.char_fixture("inv_1")["index_2_f"])
    v = {"greatest": idx2[-1], "least": idx2[0], "next": idx2[-2]}[which]
    with_char(build, "inv_1", lambda d: d["outputs"]["Y"].update(max_capacitance_f=v))
    out = tmp_path / "x.lib"
    if ok:
        liberty.write(CORNER, CELLS, out)
        y = parsed(out).get_groups("cell", "qc12t__inv_1")[0].get_groups("pin", "Y")[0]
        assert float(y["max_capacitance"]) == pytest.approx(idx2[-1] * 1e12, rel=1e-6)
    else:
        with pytest.raises(ViewError, match="is not the greatest index_2") as ei:
            liberty.write(CORNER, CELLS, out)
        assert ("min for max" in str(ei.value)) == (which == "least"), str(ei.value)


@pytest.mark.parametrize("order", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_writer_cell_leakage_is_the_mean(build, tmp_path, order):
    def fn(d):
        d["leakage"][0]["power_w"], d["leakage"][1]["power_w"] = order
    with_char(build, "inv_1", fn)
    out = liberty.write(CORNER, CELLS, tmp_path / "x.lib")
    inv = parsed(out).get_groups("cell", "qc12t__inv_1")[0]
    assert float(inv["cell_leakage_power"]) == pytest.approx(200.0)


def test_writer_rise_capacitance_outside_its_range(build, tmp_path):
    with_char(build, "inv_1", lambda d: d["inputs"]["A"].update(rise_capacitance_f=9e-15))
    with pytest.raises(ViewError, match="outside its range"):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")


@pytest.mark.parametrize("name,fn,msg", [
    ("nan", lambda d: d["arcs"][0]["cell_rise_s"][2].__setitem__(3, float("nan")), "not finite"),
    ("short_table", lambda d: d["arcs"][0]["cell_fall_s"].pop(), "7 rows"),
    ("index_down", lambda d: d["index_1_s"].reverse(), "strictly increasing"),
    ("index_equal", lambda d: d["index_2_f"].__setitem__(3, d["index_2_f"][2]), "strictly increasing"),
    ("arc_missing", lambda d: d["arcs"].pop(), "arcs"),
    ("arc_sense", lambda d: d["arcs"][0].update(timing_sense="negative_unate"), "timing_sense"),
    ("leak_state_missing", lambda d: d["leakage"].pop(), "leakage states"),
    ("leak_when_wrong", lambda d: d["leakage"][0].update(when="!A"), "single out"),
    ("thresholds", lambda d: d["thresholds"].update(slew=[0.2, 0.8]), "thresholds"),
    ("corner", lambda d: d.update(vdd_v=0.55), "vdd_v"),
    ("area", lambda d: d["datasheet"].update(area_um2=99.0), "area"),
    ("key_missing", lambda d: d.pop("outputs"), "lacks"),
    ("table_missing", lambda d: d["arcs"][1].pop("fall_transition_s"), "lacks"),
])
def test_writer_refuses_bad_characterisation(build, tmp_path, name, fn, msg):
    with_char(build, "c2_vanberkel_1", fn)
    with pytest.raises(ViewError, match=msg):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")


def test_writer_characterisation_missing_or_garbled(build, tmp_path):
    p = build / "cells" / "inv_1" / "char" / f"{CORNER}.json"
    p.write_text(p.read_text()[:500])           # deliberate test bug: cut short
    with pytest.raises(ViewError, match="not JSON"):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")
    p.unlink()
    with pytest.raises(ViewError, match="missing"):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")


def test_writer_refuses_a_corner_without_liberty_use(build, tmp_path):
    with pytest.raises(ViewError, match="not a Liberty corner"):
        liberty.write("ss_125C_0v50", CELLS, tmp_path / "x.lib")


def test_writer_refuses_a_cell_without_a_model(build, tmp_path):
    with pytest.raises(config.ConfigError, match="nocell_1.*no card"):
        liberty.write(CORNER, CELLS + ["nocell_1"], tmp_path / "x.lib")


# ------------------------------------------------------------- the gate

def test_gate_table_missing(good_lib, tmp_path):
    t = viewfix.drop_group(good_lib.read_text(), "cell_fall (", nth=1)
    probs = gate_text(t, tmp_path)
    assert len(probs) == 1 and "0 cell_fall tables" in probs[0], probs


def test_gate_power_missing(good_lib, tmp_path):
    t = viewfix.drop_group(good_lib.read_text(), "rise_power (\"qc12t_pwr_7x7\")", nth=0)
    probs = gate_text(t, tmp_path)
    assert probs and "rise_power" in probs[0]


def test_gate_internal_power_group_missing(good_lib, tmp_path):
    text = good_lib.read_text()
    i = text.index('related_pin : "B";\n                rise_power')
    start = text.rfind("internal_power () {", 0, i)
    t = viewfix.drop_group(text, "internal_power () {", nth=text[:start].count("internal_power () {"))
    probs = gate_text(t, tmp_path)
    assert any("B->Q has no internal_power" in p for p in probs), probs


def _index_edit(fn):
    def edit(group):
        m = re.search(r'index_1 \("([^"]*)"\)', group)
        vals = [float(v) for v in m[1].split(",")]
        return group[:m.start(1)] + ", ".join(f"{v:.7g}" for v in fn(vals)) + group[m.end(1):]
    return edit


@pytest.mark.parametrize("how,ok", [
    ("swap", False),            # two values change places
    ("equal", False),           # one value equal to the one before: not strictly increasing
    ("one_step_up", True),      # the same value raised by the smallest printed step: increasing
])
def test_gate_index_not_increasing(good_lib, tmp_path, how, ok):
    def fn(v):
        v = list(v)
        if how == "swap":
            v[2], v[3] = v[3], v[2]
        elif how == "equal":
            v[3] = v[2]
        else:
            v[3] = v[2] + 1e-3
        return v
    t = viewfix.edit_group(good_lib.read_text(), "cell_rise (", _index_edit(fn), nth=0)
    probs = gate_text(t, tmp_path)
    assert (probs == []) == ok, probs
    if not ok:
        assert len(probs) == 1 and "not strictly increasing" in probs[0]


@pytest.mark.parametrize("token", ["nan", "NaN", "inf", "-inf"])
def test_gate_nan(good_lib, tmp_path, token):
    def edit(group):
        m = re.search(r'values \("([^,"]*),', group)
        return group[:m.start(1)] + token + group[m.end(1):]
    t = viewfix.edit_group(good_lib.read_text(), "rise_transition (", edit, nth=2)
    probs = gate_text(t, tmp_path)
    assert len(probs) == 1 and "NaN or inf" in probs[0], probs


def test_gate_short_row_and_short_table(good_lib, tmp_path):
    def drop_value(group):
        m = re.search(r'values \("[^,"]*, ', group)
        return group[:m.start()] + 'values ("' + group[m.end():]
    t = viewfix.edit_group(good_lib.read_text(), 'fall_power ("qc12t_pwr_7x7")', drop_value, nth=0)
    assert any("6 values, expected 7" in p for p in gate_text(t, tmp_path))
    t2 = viewfix.edit_group(good_lib.read_text(), "cell_rise (",
                            lambda g: re.sub(r'"[^"]*", \\\n\s*("[^"]*"\);)', r"\1", g), nth=0)
    assert any("rows, expected 7" in p for p in gate_text(t2, tmp_path, "t2.lib"))


def test_gate_template_not_the_spec_size(good_lib, tmp_path):
    t = good_lib.read_text().replace(
        'lu_table_template ("qc12t_del_7x7") {\n        variable_1 : "input_net_transition";\n'
        '        variable_2 : "total_output_net_capacitance";\n        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        'lu_table_template ("qc12t_del_7x7") {\n        variable_1 : "input_net_transition";\n'
        '        variable_2 : "total_output_net_capacitance";\n        index_1 ("1, 2, 3, 4, 5, 6");')
    assert any("the spec's table is 7x7" in p for p in gate_text(t, tmp_path))


@pytest.mark.parametrize("pair,ok", [("0.001, 0.002", True), ("0.002, 0.001", False)])
def test_gate_capacitance_range_min_max_slots(good_lib, tmp_path, pair, ok):
    """Unequal slots in both orders: min first passes, max first fails."""
    t = good_lib.read_text()
    t = re.sub(r"rise_capacitance : [\d.e-]+;", "rise_capacitance : 0.0015;", t, count=1)
    t = re.sub(r"rise_capacitance_range \([^)]*\);", f"rise_capacitance_range ({pair});", t, count=1)
    probs = gate_text(t, tmp_path)
    assert (probs == []) == ok, probs
    if not ok:
        assert "min slot 0.002 exceeds max slot 0.001" in probs[0]


@pytest.mark.parametrize("value,ok", [("0", False), ("-0.0019", False), ("0.000001", True)])
def test_gate_capacitance_not_positive(good_lib, tmp_path, value, ok):
    t = re.sub(r"capacitance : [\d.e-]+;", f"capacitance : {value};", good_lib.read_text(), count=1)
    assert t.count(f"capacitance : {value};") == 1
    probs = gate_text(t, tmp_path)
    assert (probs == []) == ok, probs
    if not ok:
        assert any("not positive" in p for p in probs)


def test_logic_expressions_and_statetable():
    from quorumcells import logic
    env = {"A": 1, "B": 0, "Q": 1}
    assert logic.evaluate("!A&!B&!Q", env) == 0
    assert logic.evaluate("A&!B&Q", env) == 1
    assert logic.evaluate("A B' + 0", env) == 1            # juxtaposition and postfix not
    assert logic.evaluate("(A+B)*!Q", env) == 0
    assert logic.evaluate("A ^ Q | B", env) == 0
    with pytest.raises(logic.LogicError):
        logic.evaluate("A & C", env)
    with pytest.raises(logic.LogicError):
        logic.evaluate("A & (B", env)
    states = logic.static_states_statetable(
        ["A", "B"], "A B", "L L : - : L, H H : - : H, L H : - : N, H L : - : N", "IQ", {"Q": "IQ"})
    assert sorted((s["A"], s["B"], s["Q"]) for s in states) == [
        (0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def test_gate_leakage_state_missing_or_twice(good_lib, tmp_path):
    text = good_lib.read_text()
    t = viewfix.drop_group(text, "leakage_power () {", nth=2)
    assert any("0 leakage_power groups apply" in p for p in gate_text(t, tmp_path))
    a, b = viewfix.group_span(text, "leakage_power () {", nth=2)
    t2 = text[:b] + "\n" + text[a:b] + text[b:]
    assert any("2 leakage_power groups apply" in p for p in gate_text(t2, tmp_path, "t2.lib"))


def test_gate_pg_pin_missing(good_lib, tmp_path):
    t = viewfix.drop_group(good_lib.read_text(), 'pg_pin ("VNB")', nth=0)
    assert any("pg_pin VNB" in p for p in gate_text(t, tmp_path))


def test_gate_liberty_missing(tmp_path):
    assert libcheck.check(tmp_path / "none.lib") == [f"Liberty missing: {tmp_path / 'none.lib'}"]


@pytest.mark.parametrize("how", ["half", "brace", "junk", "empty"])
def test_gate_liberty_garbled(good_lib, tmp_path, how):
    t = good_lib.read_text()
    bad = {"half": t[: len(t) // 2],
           "brace": t.replace("    cell (\"qc12t__inv_1\") {", "    cell (\"qc12t__inv_1\") {{", 1),
           "junk": t.replace("    technology (cmos);", "    technology (cmos);\n    @@@ ;;; ", 1),
           "empty": ""}[how]
    probs = gate_text(bad, tmp_path)
    assert probs and ("does not parse" in probs[0] or "no cell" in " ".join(probs)), probs


def test_gate_parser_missing(good_lib, monkeypatch):
    monkeypatch.setitem(sys.modules, "liberty.parser", None)     # the gate's tool cannot be loaded
    probs = libcheck.check(good_lib, NAMES)
    assert probs and "cannot be loaded" in probs[0]


def test_gate_cli_exit_codes(good_lib, tmp_path):
    assert views_main(["check-liberty", str(good_lib)]) == 0
    bad = tmp_path / "bad.lib"
    bad.write_text(viewfix.drop_group(good_lib.read_text(), "cell_fall (", nth=0))
    assert views_main(["check-liberty", str(bad)]) == 1


# ------------------------------------------------------------- OpenSTA and Yosys

def test_opensta_paths_through_the_c_element(good_lib, tmp_path):
    res = readback.sta_liberty(good_lib, tmp_path / "sta")
    recs = res["qc12t__c2_vanberkel_1"]
    assert {(r["edge"], r["pin"], r["path_delay"]) for r in recs} == {
        (e, p, d) for e in ("rise", "fall") for p in ("A", "B") for d in ("max", "min")}
    fx = viewfix.char_fixture("c2_vanberkel_1")
    k = 3
    for r in recs:
        if r["path_delay"] != "max":
            continue
        arc = fx["arcs"][0 if r["pin"] == "A" else 1]
        m = fx["index_2_f"].index(min(fx["index_2_f"], key=lambda c: abs(c * 1e12 - r["cap"])))
        want = arc[f"cell_{r['edge']}_s"][k][m] * 1e9
        assert r["delay"] == pytest.approx(want, rel=2e-5), r
        assert r["slew_in"] == pytest.approx(fx["index_1_s"][k] * 1e9)
    # the max analysis takes the max slot of the inv_1 input capacitance range, the min the min
    inv_a = viewfix.char_fixture("inv_1")["inputs"]["A"]
    by = {(r["edge"], r["pin"], r["path_delay"]): r for r in recs}
    d_rise = by[("rise", "A", "max")]["cap"] - by[("rise", "A", "min")]["cap"]
    lo, hi = inv_a["rise_capacitance_range_f"]
    assert d_rise == pytest.approx((hi - lo) * 1e12, abs=2e-6)


@pytest.mark.parametrize("scale", [(1.0, 1.07), (1.07, 1.0)])
def test_opensta_slew_is_the_worst_over_arcs_in_both_orders(build, tmp_path, scale):
    def fn(d):
        for a, r in zip(d["arcs"], scale):
            for key in ("rise_transition_s", "fall_transition_s"):
                base = [[v / (1.0 if a["related_pin"] == "A" else 1.07) for v in row] for row in a[key]]
                a[key] = [[v * r for v in row] for row in base]
    with_char(build, "c2_vanberkel_1", fn)
    lib = liberty.write(CORNER, CELLS, tmp_path / "x.lib")
    recs = readback.sta_liberty(lib, tmp_path / "sta")["qc12t__c2_vanberkel_1"]
    for r in recs:
        assert r["slew"] == pytest.approx(r["want_slew"], rel=2e-5)
    mx = [r for r in recs if r["path_delay"] == "max" and r["edge"] == "rise"]
    mn = [r for r in recs if r["path_delay"] == "min" and r["edge"] == "rise"]
    assert mx[0]["slew"] > mn[0]["slew"]


def test_opensta_tool_missing(good_lib, tmp_path, monkeypatch):
    monkeypatch.setenv("STA", str(tmp_path / "no" / "sta"))
    with pytest.raises(tools.ToolMissing):
        readback.sta_liberty(good_lib, tmp_path / "sta")


def test_opensta_liberty_missing(tmp_path):
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.sta_liberty(tmp_path / "none.lib", tmp_path / "sta")


def test_opensta_liberty_garbled(good_lib, tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text(good_lib.read_text()[:4000])
    with pytest.raises(readback.ReadbackError):
        readback.sta_liberty(p, tmp_path / "sta")


def test_opensta_reports_an_error_the_parser_lets_through(good_lib, tmp_path):
    # deliberate test bug: a timing arc related to a pin the cell does not have
    p = tmp_path / "bad.lib"
    p.write_text(good_lib.read_text().replace('related_pin : "B";\n                timing_sense',
                                              'related_pin : "Z";\n                timing_sense', 1))
    with pytest.raises(readback.ReadbackError):
        readback.sta_liberty(p, tmp_path / "sta")


def test_opensta_needs_both_c_element_arcs(good_lib, tmp_path):
    text = good_lib.read_text()
    i = text.index('related_pin : "B";\n                timing_sense')
    nth = text[:i].count("timing () {") - 1
    p = tmp_path / "bad.lib"
    p.write_text(viewfix.drop_group(text, "timing () {", nth=nth))
    with pytest.raises(readback.ReadbackError, match="A->Q and B->Q"):
        readback.sta_liberty(p, tmp_path / "sta")


def test_yosys_reads_the_liberty(good_lib, tmp_path):
    mods = readback.yosys_liberty(good_lib, tmp_path / "yosys")
    assert mods["qc12t__c2_vanberkel_1"] == (["A", "B"], ["Q"])
    assert mods["qc12t__inv_1"] == (["A"], ["Y"])
    assert mods["qc12t__tap_1"] == ([], [])


def test_yosys_tool_missing(good_lib, tmp_path, monkeypatch):
    monkeypatch.setenv("YOSYS", str(tmp_path / "no" / "yosys"))
    with pytest.raises(tools.ToolMissing):
        readback.yosys_liberty(good_lib, tmp_path / "yosys")


@pytest.mark.parametrize("how", ["cut", "direction"])
def test_yosys_liberty_garbled(good_lib, tmp_path, how):
    p = tmp_path / "bad.lib"
    t = good_lib.read_text()
    # deliberate test bugs: the file cut short; a pin direction Yosys does not know
    p.write_text(t[:5000] if how == "cut" else t.replace('direction : "input";', 'direction : "sideways";', 1))
    with pytest.raises(readback.ReadbackError, match="Yosys" if how == "direction" else None):
        readback.yosys_liberty(p, tmp_path / "yosys")


def test_opensta_power_units(good_lib, tmp_path):
    """Energy written in pJ (pF x V^2) and leakage in pW read back by OpenSTA as the
    JSON's joules and watts: one inverter, its input toggling once per 100 ns period."""
    import subprocess
    (tmp_path / "p.v").write_text("module top (a, y);\n  input a;\n  output y;\n"
                                  "  qc12t__inv_1 u (.A(a), .Y(y));\nendmodule\n")
    (tmp_path / "p.tcl").write_text(
        f"read_liberty {good_lib}\nread_verilog p.v\nlink_design top\n"
        "create_clock -name clk -period 100\nset_input_transition 1.0 [all_inputs]\n"
        "set_load 0.0005 [get_ports y]\nset_power_activity -input -activity 1\n"
        "report_power -instances [get_cells u] -digits 6\n")
    cp = subprocess.run([tools.which("sta"), "-no_init", "-no_splash", "-exit", "p.tcl"],
                        cwd=tmp_path, capture_output=True, text=True)
    out = cp.stdout + cp.stderr
    assert not re.search(r"(?i)\b(error|warning)\b", out), out
    m = re.search(r"^\s*([\d.e+-]+)\s+([\d.e+-]+)\s+([\d.e+-]+)\s+([\d.e+-]+)\s+u\s*$", out, re.M)
    assert m, out
    internal, leakage = float(m[1]), float(m[3])
    fx = viewfix.char_fixture("inv_1")
    e = fx["arcs"][0]["rise_energy_j"][0][0] + fx["arcs"][0]["fall_energy_j"][0][0]   # slew 1 ns, 0.5 fF
    assert internal == pytest.approx(0.5e7 * e, rel=1e-5)                           # 1e7 edges/s, half each way
    assert leakage == pytest.approx(sum(s["power_w"] for s in fx["leakage"]) / 2, rel=1e-6)


# ------------------------------------------------------------- the edge shape in the header

def header(text):
    return text[: text.index("*/")]


def test_header_states_the_edge_shape_and_the_runs(good_lib):
    """The three lines of the shared definition, each number %.6g one space
    apart, inside the leading comment; the side inputs' settling in words;
    the runs that made the shape and the figures."""
    h = header(good_lib.read_text())
    fx = viewfix.char_fixture("inv_1")["edge"]
    lines = [ln for ln in h.splitlines() if ln.startswith(" * edge_")]
    assert lines == [" * edge_levels: " + " ".join(f"{x:.6g}" for x in fx["levels"]),
                     " * edge_rise_tau: " + " ".join(f"{x:.6g}" for x in fx["rise_tau"]),
                     " * edge_fall_tau: " + " ".join(f"{x:.6g}" for x in fx["fall_tau"])]
    assert lines[0] == (" * edge_levels: 0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 "
                        "0.95 0.98 0.99 1")
    # a reader parses them back to the fixture's numbers
    back = {ln.split(":")[0][3:]: [float(x) for x in ln.split(":")[1].split()] for ln in lines}
    assert back["edge_rise_tau"] == pytest.approx(fx["rise_tau"], abs=5e-7)
    flat = " ".join(ln.strip(" *") for ln in h.splitlines())
    assert "side inputs have settled without limit before it" in flat
    assert ("Edge shape from: python -m quorumcells.char.edges --corner tt_025C_0v50 "
            "(corner tt_025C_0v50, commit 9b15220+uncommitted changes)") in flat
    for name in ("qc12t__c2_vanberkel_1", "qc12t__inv_1"):
        assert (f"{name} figures from: tests/cases/views/make_char_fixture.py (synthetic "
                f"numbers, no simulator) (corner tt_025C_0v50, commit none)") in flat
    # provenance in comments only: no attribute carries it
    assert "make_char_fixture" not in good_lib.read_text().replace(h, "").split("/*")[0]


@pytest.mark.parametrize("name,fn,msg", [
    ("edge_missing", lambda d: d.pop("edge"), "lacks or garbles 'edge'"),
    ("levels", lambda d: d["edge"].update(levels=d["edge"]["levels"][:-1]), "levels"),
    ("tau_down", lambda d: d["edge"]["rise_tau"].reverse(), "rise_tau: not strictly increasing"),
    ("tau_half", lambda d: d["edge"]["fall_tau"].__setitem__(8, 0.01), "fall_tau: tau\\(0.5\\)"),
    ("tau_text", lambda d: d["edge"].update(rise_tau="garbled"), "rise_tau"),
])
def test_writer_refuses_a_garbled_edge_shape(build, tmp_path, name, fn, msg):
    with_char(build, "c2_vanberkel_1", fn)
    with pytest.raises(ViewError, match=msg):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")


def test_writer_refuses_cells_of_two_edge_shapes(build, tmp_path):
    """Deliberate test bug: inv_1's characterisation carries another fall shape."""
    def fn(d):
        d["edge"]["fall_tau"][-1] += 0.01          # a longer tail, the rest the same
    with_char(build, "inv_1", fn)
    with pytest.raises(ViewError, match="qc12t__inv_1 was characterised with another input edge "
                                        "shape than qc12t__c2_vanberkel_1"):
        liberty.write(CORNER, CELLS, tmp_path / "x.lib")


def test_writer_at_the_1v8_corner(build, tmp_path):
    """Any Liberty corner: the fixtures restated at tt_025C_1v80 (a copy)."""
    for cell in ("c2_vanberkel_1", "inv_1"):
        d = viewfix.mutated(viewfix.char_fixture(cell),
                            lambda d: d.update(corner="tt_025C_1v80", vdd_v=1.8))
        viewfix.write_char(cell, build, d, corner="tt_025C_1v80")
    out = liberty.write("tt_025C_1v80", CELLS, tmp_path / "qc12t__tt_025C_1v80.lib")
    lib = parsed(out)
    assert str(lib.args[0]).strip('"') == "qc12t__tt_025C_1v80"
    assert float(lib.get_groups("operating_conditions")[0]["voltage"]) == 1.8
    assert "Liberty of the qc12t library at corner tt_025C_1v80" in header(out.read_text())
    assert libcheck.check(out, NAMES) == []


def test_writer_reads_a_folder_of_characterisations(build, tmp_path):
    """char_dir: <folder>/<cell>/<corner>.json, as the characteriser's --out
    writes them, in place of the build folder's."""
    for cell in ("c2_vanberkel_1", "inv_1"):
        d = viewfix.mutated(viewfix.char_fixture(cell),
                            lambda d: d["leakage"][0].update(power_w=123e-12))
        p = tmp_path / "runs" / cell / f"{CORNER}.json"
        p.parent.mkdir(parents=True)
        p.write_text(__import__("json").dumps(d))
    out = liberty.write(CORNER, CELLS, tmp_path / "x.lib", char_dir=tmp_path / "runs")
    inv = parsed(out).get_groups("cell", "qc12t__inv_1")[0]
    whens = {str(g["when"]).strip('"'): float(g["value"]) for g in inv.get_groups("leakage_power")}
    assert whens["!A&Y"] == pytest.approx(123.0)


# ------------------------------------------------------------- transitions inside index_1

@pytest.mark.parametrize("end,step,ok", [
    ("last", +1e-4, False), ("last", -1e-4, True),
    ("first", -1e-4, False), ("first", +1e-4, True),
])
@pytest.mark.parametrize("table", ["rise_transition (", "fall_transition ("])
def test_gate_transition_just_past_and_just_inside_index_1(good_lib, tmp_path, table, end,
                                                          step, ok):
    """One entry of a transition table set a printed step (0.1 ps) past or
    inside the first or the last index_1 value of its table: past fails,
    naming cell, arc and table; inside passes. The entry is the first of
    row 1 (first) or its last (last), so that the row still increases with
    load."""
    got = {}

    def edit(group):
        m = re.search(r'index_1 \("([^"]*)"\)', group)
        idx = [float(v) for v in m[1].split(",")]
        got["v"] = (idx[-1] if end == "last" else idx[0]) + step
        m = re.search(r'values \("(?:[^,"]*, ){6}([^,"]*)"' if end == "last"
                      else r'values \("([^,"]*),', group)
        return group[:m.start(1)] + f"{got['v']:.7g}" + group[m.end(1):]
    t = viewfix.edit_group(good_lib.read_text(), table, edit, nth=1)    # c2's arc B->Q
    probs = gate_text(t, tmp_path)
    if ok:
        assert probs == [], probs
    else:
        assert len(probs) == 1, probs
        kind = table.split(" ")[0]
        col = 7 if end == "last" else 1
        assert probs[0].startswith(f"qc12t__c2_vanberkel_1 pin Q: arc B->Q {kind}: entry "
                                   f"{got['v']:g} (row 1, column {col}) outside index_1"), probs


# ------------------------------------------------------------- rows increase with load

@pytest.mark.fault("liberty", "row_not_increasing_with_load")
@pytest.mark.parametrize("factor,ok", [(0.99, False), (1.0, False), (1.01, True)])
@pytest.mark.parametrize("table", ["cell_rise (", "cell_fall (", "rise_transition (",
                                   "fall_transition ("])
def test_gate_row_increases_with_load(good_lib, tmp_path, table, factor, ok):
    """Deliberate test bug: one entry of one table (c2's arc B->Q, row 3,
    column 4) set to 0.99, 1.00 or 1.01 times its left neighbour. Below or
    equal fails, naming cell, pin, related pin, table, row and column; 1 %
    above (the row still increasing) passes."""
    got = {}

    def edit(group):
        m = re.search(r'values \(((?:"[^"]*",? *\\?\s*)+)\);', group)
        rows = re.findall(r'"([^"]*)"', m[1])
        r = [float(x) for x in rows[2].split(",")]
        r[3] = r[2] * factor
        got["v"], got["left"] = r[3], r[2]
        rows[2] = ", ".join(f"{x:.7g}" for x in r)
        return group[:m.start(1)] + ", \\\n".join(f'"{x}"' for x in rows) + group[m.end(1):]
    t = viewfix.edit_group(good_lib.read_text(), table, edit, nth=1)    # c2's arc B->Q
    probs = gate_text(t, tmp_path)
    if ok:
        assert probs == [], probs
    else:
        kind = table.split(" ")[0]
        assert len(probs) == 1, probs
        assert probs[0].startswith(f"qc12t__c2_vanberkel_1 pin Q: arc B->Q {kind}: row 3 "), probs
        v, left = float(f"{got['v']:.7g}"), got["left"]
        assert ("does not increase with load: column 4 (index_2 " in probs[0]
                and f"{v:g} after column 3 {left:g}" in probs[0]), probs
