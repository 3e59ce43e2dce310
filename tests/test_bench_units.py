"""The independent bench's parts, without ngspice: the family table and what it
derives, the cards, the deck templates, the edge shape's arithmetic and the
Liberty header's edge lines, the Liberty and datasheet readers, the result
reader, the least/greatest/mean reductions, the rest check, the tolerance
test at its limits, the rise/fall separation rule and the `when` evaluator
(bench/; quorumcells library specification, §8, §12).

Fixtures: tests/cases/bench/mini.lib and datasheet_ok.md (synthetic
numbers). Garbled copies are written inside each test's tmp folder.
"""
import ast
from pathlib import Path

import pytest

from bench import cells, compare, corners, deck, dsread, libread, measure, shape, spice
from bench.families import FAMILIES, family
from bench.spice import BenchError
from quorumcells import config

FIX = Path(__file__).resolve().parent / "cases" / "bench"
BENCH = Path(__file__).resolve().parents[1] / "bench"
LIBERTY_CORNERS = [c["name"] for c in config.spec()["corners"] if "liberty" in c["use"]]


# ------------------------------------------------------------ independence
def test_bench_imports_nothing_of_the_characteriser():
    """Every import of bench/*.py: the standard library, jinja2, yaml, gdstk,
    liberty-parser, the bench itself, and of quorumcells only config and
    tools."""
    allowed_qc = {"quorumcells.config", "quorumcells.tools"}
    seen = []
    for p in sorted(BENCH.glob("*.py")):
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                mods = [node.module] + [f"{node.module}.{a.name}" for a in node.names]
            elif isinstance(node, ast.Import):
                mods = [a.name for a in node.names]
            else:
                continue
            for m in mods:
                if m.startswith("quorumcells"):
                    seen.append((p.name, m))
    bad = [(f, m) for f, m in seen if m != "quorumcells" and m not in allowed_qc]
    assert seen and not bad, bad


# ------------------------------------------------------------ family table
def test_inverter_derived():
    f = family("inv")
    assert f.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert [f.state_name(s) for s in f.static_states()] == ["a0y1", "a1y0"]
    assert [e.name for e in f.edges()] == ["ar_y1", "af_y0"]
    (a,) = f.arcs()
    assert (a.pin, a.related_pin, a.rise.name, a.fall.name, a.sense) == \
        ("Y", "A", "af_y0", "ar_y1", "negative_unate")


def test_buffer_derived():
    (a,) = family("buf").arcs()
    assert (a.rise.name, a.fall.name, a.sense) == ("ar_y0", "af_y1", "positive_unate")


def test_c_element_derived():
    f = family("c2")
    assert f.ports == ("A", "B", "Q", "VPWR", "VGND", "VPB", "VNB")
    assert sorted(f.state_name(s) for s in f.static_states()) == \
        ["a0b0q0", "a0b1q0", "a0b1q1", "a1b0q0", "a1b0q1", "a1b1q1"]
    edges = {e.name: e for e in f.edges()}
    assert len(edges) == 12
    # Q follows when the inputs agree, holds while they differ
    assert edges["ar_b1q0"].after["Q"] == 1 and edges["ar_b0q0"].after["Q"] == 0
    assert edges["af_b1q1"].after["Q"] == 1 and edges["af_b0q1"].after["Q"] == 0
    arcs = {(a.related_pin, a.pin): a for a in f.arcs()}
    assert set(arcs) == {("A", "Q"), ("B", "Q")}
    assert (arcs[("A", "Q")].rise.name, arcs[("A", "Q")].fall.name) == ("ar_b1q0", "af_b0q1")
    assert all(a.sense == "positive_unate" for a in arcs.values())


def test_family_unknown_fails_by_name():
    with pytest.raises(BenchError, match="'nand9'"):
        family("nand9")


def test_family_with_two_edges_per_direction_fails():
    """A 2-input OR has two edges raising Y from A (B low) and none else:
    the bench measures one edge per direction; a majority-like function
    with several would be refused by name."""
    from bench.families import Family
    maj = Family("maj3", ("A", "B", "C"), ("Y",),
                 lambda lv: {"Y": int(lv["A"] + lv["B"] + lv["C"] >= 2)})
    # A moves Y only when B != C: one rising and one falling edge per B, C pair
    with pytest.raises(BenchError, match="maj3: arc A->Y has 2 rising"):
        maj.arcs()


def test_family_that_does_not_settle_fails():
    from bench.families import Family
    osc = Family("osc", ("A",), ("Y",), lambda lv: {"Y": 1 - lv["Y"] if lv["A"] else 0})
    with pytest.raises(BenchError, match="do not settle"):
        osc.edges()


# ------------------------------------------------------------------- cards
def test_cards_of_the_library_read():
    for c in ("inv_1", "c2_vanberkel_1"):
        card = cells.read_card(c)
        assert card.family.name in FAMILIES
        for k in LIBERTY_CORNERS:
            i, j = card.point(k)
            assert 0 <= i < 7 and 0 <= j < 7
    assert cells.read_card("tap_1").points is None


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("text,field", [
    ("family: nand9\nbench: {tt_025C_0v50: [0, 0]}\n", "'family'"),
    ("bench: {tt_025C_0v50: [0, 0]}\n", "'family' missing"),
    ("family: c2\n", "'bench' missing"),
    ("family: c2\nbench: {tt_025C_0v50: [0]}\n", "'bench' at tt_025C_0v50"),
    ("family: c2\nbench: {tt_025C_0v50: [0, -1]}\n", "'bench' at tt_025C_0v50"),
    ("family: c2\nbench: null\n", "'bench' is null"),
    ("family: tap\nbench: {tt_025C_0v50: [0, 0]}\n", "'bench': family tap"),
    ("family: [c2\n", "not read"),
    ("- c2\n", "not a mapping"),
], ids=["unknown_family", "no_family", "no_bench", "short_point", "negative", "null_for_logic",
        "points_for_tap", "not_yaml", "a_list"])
def test_card_garbled_fails_by_file_and_field(tmp_path, text, field):
    p = tmp_path / "cell.yaml"
    p.write_text(text)
    with pytest.raises(BenchError) as e:
        cells.read_card("x_1", p)
    assert str(p) in str(e.value) and field in str(e.value)


@pytest.mark.fault("bench", "input_missing")
def test_card_missing_fails_by_file(tmp_path):
    with pytest.raises(BenchError) as e:
        cells.read_card("x_1", tmp_path / "cell.yaml")
    assert "no card" in str(e.value) and str(tmp_path / "cell.yaml") in str(e.value)


def test_point_missing_for_a_corner_fails_by_field(tmp_path):
    p = tmp_path / "cell.yaml"
    p.write_text("family: c2\nbench: {tt_025C_0v50: [0, 0]}\n")
    card = cells.read_card("x_1", p)
    with pytest.raises(BenchError, match=r"field 'bench' has no point for ss_n40C_0v50"):
        card.point("ss_n40C_0v50")


# --------------------------------------------------------------- templates
def _cell_ctx(fam_name: str, corner: str) -> dict:
    fam = family(fam_name)
    c = config.corner(corner)
    vdd = float(c["vdd_v"])
    taus = tuple(-0.7 + 1.9 * k / 16 for k in range(17))
    # a made-up shape whose tau(0.5) is 0 and tau(0.9) - tau(0.1) is 1
    lv = shape.LEVELS
    shp = shape.Shape(corner, vdd, *(2 * (shape.taus_from_times(
        [x + 0.2 * L * L for x, L in zip(taus, lv)], "t"),)), 1e-7, 1e-7)
    w = corners.windows(1e-7, 1e-8, 1e-15, 2.0, corners.REST[corner]["rest_s"])
    return deck.cell_context(
        "x_1", "qc12t__x_1", fam, family("inv"), "qc12t__inv_1", c,
        "/k/libs.tech/combined/sky130.lib.spice",
        ["/n/x.spice", "/n/inv.spice"], vdd, 1e-8, 1e-15, (0.5, 0.1, 0.9), w["t0"], w["tw"],
        w["tr"], lambda rise, s: shp.pwl(rise, s, w["t0"]),
        lambda rise: shp.pwl(rise, 2e-8 if rise else 3e-8, w["t0"]),
        "the made-up shape at 10-90 % 2e-08 s rising, 3e-08 s falling", w["tstep"],
        w["tmax"], corners.settings(corner), (4e-8, 8e-15, 2e-6))


@pytest.mark.parametrize("fam", ["inv", "buf", "c2"])
@pytest.mark.parametrize("corner", LIBERTY_CORNERS)
def test_cell_deck_written_for_every_family_and_corner(fam, corner):
    text = deck.render(fam, "cell", _cell_ctx(fam, corner))
    c = config.corner(corner)
    assert tuple(spice.deck_ports(text)) == family(fam).ports
    assert tuple(spice.deck_ports(text, "qc12t__inv_1")) == family("inv").ports
    spice.check_corner_lines(text, "deck", c["section"], c["temp_c"], (0.5, 0.1, 0.9))
    # every result the measure step reads is made by the deck
    for n in measure.names(family(fam)):
        assert f" {n} " in text or f"let {n} =" in text or f"print {n}" in text, n
    # the instance lines connect every port, in the family's order; an edge
    # instance at the cell's point and one at the middle point, per edge
    inst = [ln for ln in text.splitlines() if ln.startswith("X_")]
    assert inst and all(len(ln.split()) == len(family(fam).ports) + 2 for ln in inst)
    assert len(inst) == 2 * len(family(fam).edges())
    assert len([ln for ln in inst if ln.startswith("X_mid_")]) == len(family(fam).edges())


def test_deck_corner_lines_checked():
    text = deck.render("inv", "cell", _cell_ctx("inv", "tt_025C_0v50"))
    with pytest.raises(BenchError, match="section"):
        spice.check_corner_lines(text, "t", "ss", 25, (0.5, 0.1, 0.9))
    with pytest.raises(BenchError, match="temp"):
        spice.check_corner_lines(text, "t", "tt", -40, (0.5, 0.1, 0.9))
    with pytest.raises(BenchError, match="thresholds"):
        spice.check_corner_lines(text, "t", "tt", 25, (0.5, 0.2, 0.8))


def test_template_lookup_family_first(tmp_path, monkeypatch):
    assert deck.template_path("c2", "cell") == deck.DECKS / "cell.sp.j2"
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "cell.sp.j2").write_text("common {{ x }}\n")
    (tmp_path / "c2.cell.sp.j2").write_text("own {{ x }}\n")
    assert deck.render("c2", "cell", {"x": 1}) == "own 1\n"
    assert deck.render("inv", "cell", {"x": 1}) == "common 1\n"


@pytest.mark.fault("bench", "input_missing")
def test_template_missing_fails_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    with pytest.raises(BenchError, match=r"no deck template for family c2, kind cell "
                                         r"\(c2.cell.sp.j2 or cell.sp.j2"):
        deck.render("c2", "cell", {})


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("text", ["{% for e in edges %}\nno end\n", "{{ nothing_given }}\n"],
                         ids=["syntax", "undefined"])
def test_template_garbled_fails_by_name(tmp_path, monkeypatch, text):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "cell.sp.j2").write_text(text)
    with pytest.raises(BenchError, match="deck template cell.sp.j2"):
        deck.render("c2", "cell", {"edges": []})


def test_pwl_times_must_increase():
    assert deck.pwl([(0.0, 0.0), (1e-9, 0.5)]) == "0.0 0.0 1e-09 0.5"
    with pytest.raises(BenchError, match="not increasing"):
        deck.pwl([(0.0, 0.0), (0.0, 0.5)])


# ------------------------------------------------------------- edge shape
TIMES = [0.0, 0.5, 0.8, 1.4, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.5, 13.5, 16.0]


def test_taus_from_times_normalise():
    t = shape.taus_from_times(TIMES, "t")
    i = shape.LEVELS.index
    assert t[i(0.5)] == 0.0
    assert t[i(0.9)] - t[i(0.1)] == pytest.approx(1.0)
    assert t[0] == pytest.approx((0.0 - 6.0) / 8.0)


def test_taus_from_times_not_increasing_fails_by_level():
    bad = list(TIMES)
    bad[5] = bad[4]
    with pytest.raises(BenchError, match="level 0.2 crossed"):
        shape.taus_from_times(bad, "t")


@pytest.mark.parametrize("rise", [True, False])
def test_shaped_edge_has_its_10_90_time(rise):
    """The PWL of an index_1 value S crosses 10 % and 90 % of its swing S apart
    (definition item 3), starting at t0 at its start level."""
    t = shape.taus_from_times(TIMES, "t")
    s = shape.Shape("tt_025C_0v50", 0.5, t, t, 1.0, 1.0)
    pts = s.pwl(rise, 2e-8, 1e-6)
    assert pts[0] == (1e-6, 0.0 if rise else 0.5)
    assert pts[-1][1] == (0.5 if rise else 0.0)
    i = shape.LEVELS.index
    assert pts[i(0.9)][0] - pts[i(0.1)][0] == pytest.approx(2e-8)


def test_header_lines_read():
    got = shape.header_lines(FIX / "mini.lib")
    assert got["edge_levels"] == list(shape.LEVELS)
    assert len(got["edge_rise_tau"]) == 17 and got["edge_fall_tau"][-1] == 1.11


def _mini_shape(dr=0.0, df=0.0, level=None):
    got = shape.header_lines(FIX / "mini.lib")
    r, f = list(got["edge_rise_tau"]), list(got["edge_fall_tau"])
    k = shape.LEVELS.index(level) if level is not None else None
    if k is not None:
        r[k] += dr
        f[k] += df
    return shape.Shape("tt_025C_0v50", 0.5, tuple(r), tuple(f), 1.0, 1.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("level", [0.0, 0.5, 0.95, 1.0])
@pytest.mark.parametrize("sign", [+1, -1])
def test_shape_tolerance_limits(edge, level, sign):
    """Each tau of the header against the bench's: TAU_TOL minus a step
    passes, plus a step misses, naming the edge and the level."""
    tol, step = shape.TAU_TOL, shape.TAU_TOL * 0.01
    for d, ok in ((tol - step, True), (tol + step, False)):
        kw = {"dr": sign * d} if edge == "rise" else {"df": sign * d}
        res = compare.Result()
        shape.compare(res, _mini_shape(level=level, **kw), FIX / "mini.lib")
        assert res.passed is ok, res.misses
        if not ok:
            assert res.misses == [f"edge shape: {edge} edge tau at level {level:g}: "
                                  + res.misses[0].split(f"level {level:g}: ", 1)[1]]


def test_shape_rise_fall_swapped_misses():
    got = shape.header_lines(FIX / "mini.lib")
    s = shape.Shape("tt_025C_0v50", 0.5, tuple(got["edge_fall_tau"]),
                    tuple(got["edge_rise_tau"]), 1.0, 1.0)
    res = compare.Result()
    shape.compare(res, s, FIX / "mini.lib")
    assert any(m.startswith("edge shape: rise edge tau at level 0.95") for m in res.misses)
    assert any(m.startswith("edge shape: fall edge tau at level 0.95") for m in res.misses)


@pytest.mark.fault("bench", "input_missing")
@pytest.mark.parametrize("key,edge", [("edge_rise_tau", "rise"), ("edge_fall_tau", "fall"),
                                      ("edge_levels", None)])
def test_shape_line_missing_misses(tmp_path, key, edge):
    text = (FIX / "mini.lib").read_text()
    lines = [ln for ln in text.splitlines() if f" {key}:" not in ln]
    p = tmp_path / "x.lib"
    p.write_text("\n".join(lines) + "\n")
    res = compare.Result()
    shape.compare(res, _mini_shape(), p)
    assert any(f"'{key}' missing" in m for m in res.misses), res.misses
    if edge:
        assert any(f"the {edge} edge's shape is not stated" in m for m in res.misses)


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("old,new,expect", [
    (" * edge_rise_tau: -0.7 ", " * edge_rise_tau: -0.7x ", "not numbers"),
    (" * edge_fall_tau: -0.71 ", " * edge_fall_tau: ", "16 numbers"),
    (" * edge_levels: 0 0.01", " * edge_levels: 0 0.011", "edge_levels"),
    (" * edge_rise_tau:", " * edge_rise_tau -", "not in the form"),
    (" * edge_fall_tau: -0.71 ", " * edge_fall_tau: nan ", "not finite"),
], ids=["word", "short", "levels", "form", "nan"])
def test_shape_line_garbled_misses(tmp_path, old, new, expect):
    text = (FIX / "mini.lib").read_text()
    assert old in text
    p = tmp_path / "x.lib"
    p.write_text(text.replace(old, new, 1))
    res = compare.Result()
    shape.compare(res, _mini_shape(), p)
    assert not res.passed and any(expect in m for m in res.misses), res.misses


def test_shape_line_twice_misses(tmp_path):
    text = (FIX / "mini.lib").read_text()
    line = [ln for ln in text.splitlines() if " edge_rise_tau:" in ln][0]
    p = tmp_path / "x.lib"
    p.write_text(text.replace(line, line + "\n" + line, 1))
    res = compare.Result()
    shape.compare(res, _mini_shape(), p)
    assert any("given twice" in m for m in res.misses)


# ------------------------------------------------------------- corners
def test_every_liberty_corner_has_a_row():
    assert sorted(corners.REST) == sorted(LIBERTY_CORNERS)


def test_corner_without_a_row_fails_by_name():
    with pytest.raises(BenchError, match="corner ss_125C_0v50: no row"):
        corners.settings("ss_125C_0v50")


def test_windows_follow_the_corner_time_unit():
    a = corners.windows(1e-7, 2e-8, 1e-15, 2.0, 1e-2)
    b = corners.windows(1e-10, 2e-11, 1e-15, 2.0, 1e-6)
    assert a["tw"] / b["tw"] == pytest.approx(1000.0)
    assert a["t0"] / b["t0"] == pytest.approx(1000.0)
    assert b["tr"] == max(1e-6, 10 * b["tw"])


# ------------------------------------------------------------- Liberty reader
def test_liberty_reader_reads_fixture():
    lib = libread.read(FIX / "mini.lib")
    assert lib.units["time_s"] == 1e-9 and lib.units["cap_f"] == 1e-12
    assert lib.units["energy_j"] == pytest.approx(1e-12)
    c = lib.cells["qc12t__inv_1"]
    t = c.timing[("Y", "A")]
    assert t["timing_sense"] == "negative_unate"
    assert t["cell_rise"].index_1 == pytest.approx([5e-9, 12e-9])
    assert t["cell_rise"].index_2 == pytest.approx([1e-15, 2e-15])
    assert t["cell_rise"].at(1, 0) == pytest.approx(24e-9)
    assert t["cell_fall"].at(0, 1) == pytest.approx(26e-9)
    assert c.power[("Y", "A")]["fall_power"].at(1, 1) == pytest.approx(-18e-18)
    assert c.pins["A"]["rise_capacitance_range"] == pytest.approx((1.7e-15, 1.9e-15))
    assert c.leakage == [("!A&Y", pytest.approx(1e-12)), ("A&!Y", pytest.approx(4e-12))]
    assert c.cell_leakage_power == pytest.approx(2.5e-12)
    assert lib.cells["qc12t__tap_1"].area == pytest.approx(1.8768)


@pytest.mark.fault("bench", "input_missing")
def test_liberty_missing_fails(tmp_path):
    with pytest.raises(BenchError) as e:
        libread.read(tmp_path / "nothing.lib")
    assert str(e.value) == f"Liberty missing: {tmp_path / 'nothing.lib'}"


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble,msg", [
    # Deliberate test bugs in copies of mini.lib: the verdict names the file and
    # the line, or the cell, pin, arc and table at fault
    (lambda s: s[: len(s) // 2], "Liberty not parsed by liberty-parser: {p}: "
     "ExceptionWithLineNum: Error on line 55"),                       # cut short
    (lambda s: s.replace('values ("20, 27"', 'values ("20, x27"'),
     "garbled.lib cell qc12t__inv_1 pin Y timing(A) cell_rise values: not a number: 'x27'"),
    (lambda s: s.replace('values ("20, 27", \\\n                            "24, 31")',
                         'values ("20, 27")'),                       # a row missing
     "garbled.lib cell qc12t__inv_1 pin Y timing(A) cell_rise: values are 1 x [2], "
     "indices 2 x 2"),
    (lambda s: s.replace('time_unit : "1ns"', 'time_unit : "1 fortnight"'),
     'garbled.lib time_unit: unit "1 fortnight" not understood'),
    (lambda s: s.replace('variable_1 : "input_net_transition";\n        variable_2 : '
                         '"total_output_net_capacitance";',
                         'variable_1 : "total_output_net_capacitance";\n        variable_2 : '
                         '"input_net_transition";'),                 # indices swapped
     "garbled.lib cell qc12t__inv_1 pin Y timing(A) cell_rise: template del_2x2 has variables "
     "('total_output_net_capacitance', 'input_net_transition')"),
    (lambda s: s.replace("rise_capacitance_range (0.0017, 0.0019);",
                         "rise_capacitance_range (0.0017);"),
     "garbled.lib cell qc12t__inv_1 pin A rise_capacitance_range: (min, max) expected, "
     "got [0.0017]"),
    (lambda s: s.replace('index_1 ("5, 12");', 'index_1 ("12, 5");', 1),
     "garbled.lib cell qc12t__inv_1 pin Y timing(A) cell_rise: index_1 not positive and "
     "increasing: [12.0, 5.0]"),
    (lambda s: "\x00\x01 not a liberty", "Liberty not parsed by liberty-parser: {p}: "),
], ids=["truncated", "word_in_table", "row_missing", "unit", "template_variables",
        "range_one_value", "index_decreasing", "binary"])
def test_liberty_garbled_fails(tmp_path, garble, msg):
    text = (FIX / "mini.lib").read_text()
    bad = garble(text)
    assert bad != text
    p = tmp_path / "garbled.lib"
    p.write_text(bad)
    with pytest.raises(BenchError) as e:
        libread.read(p)
    assert msg.format(p=p) in str(e.value), str(e.value)


# ----------------------------------------------------------- datasheet reader
def test_datasheet_reader_reads_fixture():
    rows = dsread.parse_markdown(FIX / "datasheet_ok.md")
    r = rows[("inv_1", "tt_025C_0v50")]
    assert r["delay_s"] == pytest.approx(76.37e-9)
    assert r["energy_j"] == pytest.approx(1.093e-15)
    assert r["leakage_w"] == pytest.approx(2.161e-12)
    assert r["area_um2"] == pytest.approx(5.63)
    assert rows[("inv_1", "ss_n40C_0v50")]["delay_s"] == pytest.approx(7637.0e-9)
    assert ("sky130_fd_sc_hd__inv_1", "tt_025C_0v50") in rows
    assert len(rows) == 5                  # the Vmin by corner table is not read


def test_datasheet_row_missing_fails_the_gate_lookup(tmp_path):
    text = (FIX / "datasheet_ok.md").read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| inv_1 | tt_025C")][0]
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(row + "\n", ""))
    rows = dsread.parse_markdown(p)
    assert ("inv_1", "tt_025C_0v50") not in rows and ("inv_1", "ss_n40C_0v50") in rows


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("old,new,msg", [
    # the verdict names the file, the line and the column or row at fault
    ("| 76.370 |", "| 76.3x0 |", ":11 delay: not a number: '76.3x0'"),
    ("| 1.093 | 2.161 | R2 |", "| 1.093 | R2 |", ":11: 7 columns, the header has 8"),
    ("| energy (fJ) | leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2",
     "| energy (fJ) | leakage (pW) | run |\n| c2", ":9: separator row missing or malformed"),
    ("| delay (ns) |", "| delay (us) |",
     ":8: table header ['cell', 'corner', 'area (um^2)', 'Vmin (V)', 'delay (us)'"),
    ("| energy (fJ) | leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2",
     "| leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2",
     ":8: table header ['cell', 'corner', 'area (um^2)', 'Vmin (V)', 'delay (ns)', "
     "'leakage (pW)', 'run'] is not"),
    ("| 0.12 |", "| low |", ":11 Vmin: not a number: 'low'"),
    ("| 1.971 |", "| nan |", ":10 energy: not a number: 'nan'"),
    ("| 5.630 |", "|  |", ":11 area: not a number: ''"),
], ids=["word", "column_missing", "separator_missing", "header", "header_column_missing",
        "vmin", "nan", "empty"])
def test_datasheet_garbled_fails(tmp_path, old, new, msg):
    text = (FIX / "datasheet_ok.md").read_text()
    assert old in text
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError) as e:
        dsread.parse_markdown(p)
    assert str(e.value).startswith(f"{p}{msg}"), str(e.value)


@pytest.mark.fault("bench", "input_missing")
def test_datasheet_missing_fails(tmp_path):
    with pytest.raises(BenchError) as e:
        dsread.parse_markdown(tmp_path / "datasheet.md")
    assert str(e.value) == f"datasheet missing: {tmp_path / 'datasheet.md'}"


def test_datasheet_row_twice_fails(tmp_path):
    text = (FIX / "datasheet_ok.md").read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| inv_1 | tt_")][0]
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(row, row + "\n" + row))
    with pytest.raises(BenchError, match="second row"):
        dsread.parse_markdown(p)


# ------------------------------------------------------- ngspice's output
def test_results_reader():
    out = ("dly_a               =  1.234e-08 targ=  2e-08 trig=  1e-08\n"
           "p_vdd = 5.000000e-01\n")
    assert spice.parse_results(out, ["dly_a", "p_vdd"], "t") == {"dly_a": 1.234e-08, "p_vdd": 0.5}
    with pytest.raises(BenchError, match="not printed"):
        spice.parse_results(out, ["dly_a", "dly_b"], "t")
    with pytest.raises(BenchError, match="failed"):
        spice.parse_results(out + "dly_b = failed\n", ["dly_b"], "t")
    with pytest.raises(BenchError, match="2 times"):
        spice.parse_results(out + "p_vdd = 0.5\n", ["p_vdd"], "t")
    with pytest.raises(BenchError, match="dly_a"):
        spice.parse_results("dly_a = nan\n", ["dly_a"], "t")


def test_subckt_ports_read_and_checked(tmp_path):
    n = tmp_path / "n.spice"
    n.write_text("* x\n.subckt qc12t__inv_1 A Y VPWR\n+ VGND VPB VNB\nX0 Y A VPWR VPB p\n.ends\n")
    assert spice.subckt_ports(n, "qc12t__inv_1") == list(family("inv").ports)
    n.write_text("* x\n.subckt qc12t__inv_1 A Y VPWR VGND VPB VNB\n")
    with pytest.raises(BenchError, match=".ends"):
        spice.subckt_ports(n, "qc12t__inv_1")
    with pytest.raises(BenchError, match="missing"):
        spice.subckt_ports(tmp_path / "none.spice", "qc12t__inv_1")


def test_spiceinit_compatibility_mode():
    lines = spice.SPICEINIT.splitlines()
    assert lines == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


# ------------------------------------------------ least, greatest: both orders
@pytest.mark.parametrize("xs", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_least_greatest_both_orders(xs):
    assert measure.least(xs) == 1.0
    assert measure.greatest(xs) == 3.0
    assert measure.least(list(reversed(xs))) == 1.0
    assert measure.greatest(list(reversed(xs))) == 3.0


def test_capacitance_range_both_orders():
    """The range's min slot gets the least state's capacitance and the max
    slot the greatest, whichever order the edges come in."""
    fam = family("c2")
    names = [e.name for e in fam.edges()]
    base = {n: 3.0e-15 + 0.01e-15 * k for k, n in enumerate(names)}
    ar = [n for n in names if n.startswith("ar_")]
    for order in (ar, list(reversed(ar))):
        caps = dict(base)
        for k, n in enumerate(order):
            caps[n] = (3.0 + 0.4 * k) * 1e-15
        figs = measure.pin_figures(fam, caps)
        lo, hi = figs["A"]["rise_capacitance_range"]
        assert lo == pytest.approx(3.0e-15) and hi == pytest.approx((3.0 + 0.4 * (len(ar) - 1))
                                                                    * 1e-15)
        assert figs["A"]["rise_capacitance"] == pytest.approx(sum(caps[n] for n in ar) / len(ar))
        assert figs["A"]["capacitance"] == pytest.approx(
            (figs["A"]["rise_capacitance"] + figs["A"]["fall_capacitance"]) / 2)


def test_energy_figures_pick_edges_by_direction():
    fam = family("c2")
    switched = {e.name: e.switches("Q") for e in fam.edges()}
    energies = {e.name: (10.0 if switched[e.name] else 1.0) * (2 if e.after["Q"] else 3) * 1e-16
                for e in fam.edges()}
    f = measure.energy_figures(fam, energies, switched)
    assert f["arcs"][("Q", "A")]["rise_power"] == pytest.approx(20e-16)
    assert f["arcs"][("Q", "A")]["fall_power"] == pytest.approx(30e-16)
    # quiet A rises: from A=B=Q=0 (Q stays 0) and from A=0 B=1 Q=1 (Q stays 1)
    assert f["pins"]["A"]["rise_power"] == pytest.approx((3e-16 + 2e-16) / 2)


@pytest.mark.parametrize("sign", [+1, -1])
def test_rest_check_limits(sign):
    """Energy over the rest window against half of it: REST_FRAC of the larger
    of |E| and the load's C*V^2, minus a step passes, plus a step fails."""
    f, step = measure.REST_FRAC, measure.REST_FRAC * 0.01
    e = 2e-15
    measure.check_rest(e, e * (1 + sign * (f - step)), 1e-16, "x")
    with pytest.raises(BenchError, match="not at rest"):
        measure.check_rest(e, e * (1 + sign * (f + step)), 1e-16, "x")
    # a small energy is judged against the load's scale
    measure.check_rest(1e-18, 1e-18 + sign * (f - step) * 1e-15, 1e-15, "x")
    with pytest.raises(BenchError, match="not at rest"):
        measure.check_rest(1e-18, 1e-18 + sign * (f + step) * 1e-15, 1e-15, "x")


def test_level_bands():
    assert measure.level(0.004, 0.5, "x") == 0 and measure.level(0.496, 0.5, "x") == 1
    for v in (0.006, 0.494, 0.25):
        with pytest.raises(BenchError, match="at neither rail"):
            measure.level(v, 0.5, "x")


# ------------------------------------------------------------- tolerances
@pytest.mark.parametrize("a,b", [(100.0, 109.0), (109.0, 100.0)])
def test_separation_uses_the_smaller_both_orders(a, b):
    res = compare.Result()
    res.separation("c", "x", a, b, "timing", True)
    assert res.separations[0][2] == pytest.approx(0.09)
    assert res.passed                      # 9 % >= 2 x 3 %


@pytest.mark.parametrize("a,b,ok", [(100.0, 105.9, False), (105.9, 100.0, False),
                                     (100.0, 106.1, True), (106.1, 100.0, True)])
def test_separation_limit_both_orders(a, b, ok):
    """Gated pairs need 2 x 3 % = 6 %: 5.9 % fails, 6.1 % passes, in either order."""
    res = compare.Result()
    res.separation("c", "x", a, b, "timing", True)
    assert res.passed is ok


@pytest.mark.parametrize("kind", sorted(compare.TOL))
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_limit_both_sides(kind, sign):
    tol = compare.TOL[kind]
    step = tol * 0.01                      # the smallest step the verdict is tested with
    bench = 2.5e-9
    inside = compare.Result()
    inside.value("c", "x", bench * (1 + sign * (tol - step)), bench, "s", kind)
    assert inside.passed
    past = compare.Result()
    past.value("c", "x", bench * (1 + sign * (tol + step)), bench, "s", kind)
    assert not past.passed
    (m,) = past.misses
    assert m.startswith("c: x: ") and f"{sign * (tol + step) * 100:+.1f} %, tolerance " \
        f"{tol * 100:g} %)" in m, m


# ----------------------------------------- the miss names what it looks like
RISE, FALL = 2.0e-9, 2.5e-9         # a rise/fall pair 25 % apart (>= 2 timing tolerances)
SWAP = (("cell_fall[3][2]", FALL, "cell_rise and cell_fall swapped (rise and fall)"),)


@pytest.mark.parametrize("rise,fall", [(RISE, FALL), (FALL, RISE)])
def test_miss_names_a_rise_fall_swap_both_orders(rise, fall):
    """A cell_rise entry holding the bench's cell_fall is named a swap, in
    either order of the pair; one tolerance step inside its own value passes."""
    partners = (("cell_fall[3][2]", fall, "cell_rise and cell_fall swapped (rise and fall)"),)
    r = compare.Result()
    r.value("c", "A->Q cell_rise[3][2]", fall, rise, "s", "timing", partners)
    (m,) = r.misses
    assert m.startswith("c: A->Q cell_rise[3][2]: ")
    assert f"it equals the bench's cell_fall[3][2] ({compare.fmt(fall, 's')}) within the " \
        "tolerance: cell_rise and cell_fall swapped (rise and fall)" in m, m
    tol = compare.TOL["timing"]
    ok = compare.Result()
    ok.value("c", "A->Q cell_rise[3][2]", rise * (1 + 0.99 * tol), rise, "s", "timing",
             partners)
    assert ok.passed


@pytest.mark.parametrize("slot", ["min", "max"])
@pytest.mark.parametrize("lo,hi", [(3.0e-15, 3.1e-15), (3.1e-15, 3.2e-15)])
def test_miss_names_least_for_greatest(slot, lo, hi):
    """The greatest value in the least slot is named max for min, the least
    in the greatest slot min for max."""
    r = compare.Result()
    if slot == "min":
        r.value("c", "pin A rise_capacitance_range min", hi, lo, "F", "capacitance",
                (("rise_capacitance_range max", hi, "the greatest value written where the "
                  "least belongs (max for min)"),))
        want = "(max for min)"
    else:
        r.value("c", "pin A rise_capacitance_range max", lo, hi, "F", "capacitance",
                (("rise_capacitance_range min", lo, "the least value written where the "
                  "greatest belongs (min for max)"),))
        want = "(min for max)"
    (m,) = r.misses
    assert m.startswith(f"c: pin A rise_capacitance_range {slot}: ") and want in m, m


@pytest.mark.parametrize("factor,text", [(2.0, "a factor of 2"), (0.5, "a factor of 1/2")])
@pytest.mark.parametrize("kind", sorted(compare.TOL))
def test_miss_names_a_factor_of_two(kind, factor, text):
    r = compare.Result()
    r.value("c", "x", 2.5e-9 * factor, 2.5e-9, "s", kind, SWAP)
    (m,) = r.misses
    assert text in m and "swapped" not in m, m


def test_value_missing_or_zero_fails():
    for lib, bench in ((None, 1.0), (1.0, None), (0.0, 0.0), (float("nan"), 1.0)):
        r = compare.Result()
        r.value("c", "x", lib, bench, "s", "timing")
        assert not r.passed


def test_negative_values_compare_by_magnitude():
    r = compare.Result()
    r.value("c", "x", -0.0430e-15, -0.0426e-15, "J", "energy")
    assert r.passed
    r.value("c", "y", -0.0852e-15, -0.0426e-15, "J", "energy")     # times 2
    assert not r.passed


# ------------------------------------------------------------------- when
def test_when_eval():
    env = {"A": 1, "B": 0, "Q": 1}
    assert compare.when_eval("A&!B&Q", env) == 1
    assert compare.when_eval("!A&!B&!Q", env) == 0
    assert compare.when_eval("(A|B)&!(B)", env) == 1
    with pytest.raises(ValueError, match=r"unknown name 'C' in 'A&C'"):
        compare.when_eval("A&C", env)
    with pytest.raises(ValueError, match=r"unbalanced parentheses in 'A&\(B'"):
        compare.when_eval("A&(B", env)


# ------------------------------------------------- ngspice's verdict, faked
def _fake_ngspice(tmp_path, monkeypatch, out: str, code: int = 0) -> None:
    # Deliberate test bug: a stand-in ngspice that prints `out` and exits `code`.
    exe = tmp_path / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat <<'EOF'\n{out}\nEOF\nexit {code}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(exe))


@pytest.mark.parametrize("out,code,expect", [
    ("Warning: source stepping failed\nNote: Transient op finished successfully\nx = 1\n", 0,
     "source stepping failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation(s) aborted\n", 0,
     "Timestep too small"),
    ("ERROR: More than 99 function calls to par()\n", 0, "More than 99 function calls"),
    ("x = 1\n", 3, "exit 3"),
], ids=["op_fallback", "timestep", "par_calls", "exit_code"])
def test_ngspice_failure_is_a_miss(tmp_path, monkeypatch, out, code, expect):
    _fake_ngspice(tmp_path, monkeypatch, out, code)
    with pytest.raises(BenchError, match=expect):
        spice.run("* deck\n.end\n", tmp_path / "run", "t")


def test_ngspice_output_read(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "x                   =  1.5e-09\n")
    assert spice.run_deck("* deck\n.end\n", tmp_path / "run", ["x"], "t") == {"x": 1.5e-09}
    assert (tmp_path / "run" / ".spiceinit").read_text() == spice.SPICEINIT
