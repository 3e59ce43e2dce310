"""The independent bench's parts, without ngspice: the Liberty and datasheet
readers, the deck filler and result reader, the least/greatest/mean
reductions, the tolerance test at its limits, the rise/fall separation rule
and the `when` evaluator (bench/; quorumcells library specification, §12).

Fixtures: tests/fixtures/bench/mini.lib and datasheet_ok.md (synthetic
numbers). Garbled copies are written inside each test's tmp folder.
"""
from pathlib import Path

import pytest

from bench import compare, dsread, libread, measure, spice
from bench.cells import CELLS, INV_1, C2_VANBERKEL_1
from bench.spice import BenchError

FIX = Path(__file__).resolve().parent / "fixtures" / "bench"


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


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        libread.read(tmp_path / "nothing.lib")


@pytest.mark.parametrize("garble", [
    lambda s: s[: len(s) // 2],                                      # cut short
    lambda s: s.replace('values ("20, 27"', 'values ("20, x27"'),   # a word in a table
    lambda s: s.replace('values ("20, 27", \\\n                            "24, 31")',
                        'values ("20, 27")'),                       # a row missing
    lambda s: s.replace('time_unit : "1ns"', 'time_unit : "1 fortnight"'),
    lambda s: s.replace('variable_1 : "input_net_transition";\n        variable_2 : '
                        '"total_output_net_capacitance";',
                        'variable_1 : "total_output_net_capacitance";\n        variable_2 : '
                        '"input_net_transition";'),                 # indices swapped
    lambda s: s.replace("rise_capacitance_range (0.0017, 0.0019);",
                        "rise_capacitance_range (0.0017);"),
    lambda s: s.replace('index_1 ("5, 12");', 'index_1 ("12, 5");', 1),
    lambda s: "\x00\x01 not a liberty",
], ids=["truncated", "word_in_table", "row_missing", "unit", "template_variables",
        "range_one_value", "index_decreasing", "binary"])
def test_liberty_garbled_fails(tmp_path, garble):
    text = (FIX / "mini.lib").read_text()
    bad = garble(text)
    assert bad != text
    p = tmp_path / "garbled.lib"
    p.write_text(bad)
    with pytest.raises(BenchError):
        libread.read(p)


# ----------------------------------------------------------- datasheet reader
def test_datasheet_reader_reads_fixture():
    rows = dsread.parse_markdown(FIX / "datasheet_ok.md")
    r = rows[("inv_1", "tt_025C_0v50")]
    assert r["delay_s"] == pytest.approx(76.37e-9)
    assert r["energy_j"] == pytest.approx(1.093e-15)
    assert r["leakage_w"] == pytest.approx(2.161e-12)
    assert r["area_um2"] == pytest.approx(5.63)
    assert ("sky130_fd_sc_hd__inv_1", "tt_025C_0v50") in rows
    assert len(rows) == 3                  # the Vmin by corner table is not read


def test_datasheet_row_missing_fails_the_gate_lookup(tmp_path):
    """A cell's row gone from the figures table: the rows read no longer
    have it (the gate then reports 0 rows for that cell)."""
    text = (FIX / "datasheet_ok.md").read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| inv_1 | tt_025C")][0]
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(row + "\n", ""))
    assert ("inv_1", "tt_025C_0v50") not in dsread.parse_markdown(p)


@pytest.mark.parametrize("old,new", [
    ("| 76.370 |", "| 76.3x0 |"),                                  # unparsable number
    ("| 1.093 | 2.161 | R2 |", "| 1.093 | R2 |"),                    # a column missing
    ("| energy (fJ) | leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2",
     "| energy (fJ) | leakage (pW) | run |\n| c2"),                    # separator missing
    ("| delay (ns) |", "| delay (us) |"),                             # header changed
    ("| energy (fJ) | leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2",
     "| leakage (pW) | run |\n|---|---|---|---|---|---|---|---|\n| c2"),  # header column gone
    ("| 0.12 |", "| low |"),                                         # Vmin garbled
    ("| 1.971 |", "| nan |"),                                        # not finite
    ("| 5.630 |", "|  |"),                                           # empty number
], ids=["word", "column_missing", "separator_missing", "header", "header_column_missing",
        "vmin", "nan", "empty"])
def test_datasheet_garbled_fails(tmp_path, old, new):
    text = (FIX / "datasheet_ok.md").read_text()
    assert old in text
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        dsread.parse_markdown(p)


def test_datasheet_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        dsread.parse_markdown(tmp_path / "datasheet.md")


def test_datasheet_row_twice_fails(tmp_path):
    text = (FIX / "datasheet_ok.md").read_text()
    row = [ln for ln in text.splitlines() if ln.startswith("| inv_1 ")][0]
    p = tmp_path / "datasheet.md"
    p.write_text(text.replace(row, row + "\n" + row))
    with pytest.raises(BenchError, match="second row"):
        dsread.parse_markdown(p)


def test_char_json_datasheet_garbled_fails(tmp_path):
    p = tmp_path / "tt_025C_0v50.json"
    p.write_text('{"corner": "tt_025C_0v50", "datasheet": {"area_um2": 5.6, "delay_s": "fast", '
                 '"energy_j": 1e-15, "leakage_w": 2e-12}}')
    with pytest.raises(BenchError, match="delay_s"):
        dsread.from_char_json(p, "tt_025C_0v50")
    p.write_text("{not json")
    with pytest.raises(BenchError, match="not JSON"):
        dsread.from_char_json(p, "tt_025C_0v50")
    with pytest.raises(BenchError, match="missing"):
        dsread.from_char_json(tmp_path / "none.json", "tt_025C_0v50")


# ------------------------------------------------------- decks and their output
def test_every_deck_is_there_and_fills():
    for cell in CELLS.values():
        for kind in ("timing", "cap", "energy", "leak", "datasheet"):
            text = spice.read_deck(cell.name, kind)
            assert tuple(spice.deck_ports(text)) == cell.ports
            spice.check_corner_lines(text, kind, "tt", 25, (0.5, 0.1, 0.9))
            vals = {"NETLIST": "/x/n.spice", "VDD": "0.5"}
            if kind in ("timing", "cap", "energy"):
                vals.update(SLEW="1e-08", LOAD="1e-15")
            if kind == "datasheet":
                vals.update(SLEW="8e-10", **{k: "/x/o.spice" for k in cell.other_netlists})
            out = spice.fill(text, vals, kind)
            assert "@" not in "\n".join(ln for ln in out.splitlines() if not ln.startswith("*"))


def test_deck_corner_lines_checked():
    text = spice.read_deck("inv_1", "timing")
    with pytest.raises(BenchError, match="section"):
        spice.check_corner_lines(text, "t", "ss", 25, (0.5, 0.1, 0.9))
    with pytest.raises(BenchError, match="temp"):
        spice.check_corner_lines(text, "t", "tt", -40, (0.5, 0.1, 0.9))
    with pytest.raises(BenchError, match="thresholds"):
        spice.check_corner_lines(text, "t", "tt", 25, (0.5, 0.2, 0.8))


def test_fill_needs_every_placeholder_and_no_other():
    text = spice.read_deck("inv_1", "timing")
    full = {"NETLIST": "/x", "VDD": "0.5", "SLEW": "1e-08", "LOAD": "1e-15"}
    with pytest.raises(BenchError):
        spice.fill(text, {k: v for k, v in full.items() if k != "LOAD"}, "t")
    with pytest.raises(BenchError):
        spice.fill(text, {**full, "EXTRA": "1"}, "t")
    with pytest.raises(BenchError):
        spice.fill(text, {**full, "NETLIST": "/a path/with space"}, "t")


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
    with pytest.raises(BenchError):
        spice.parse_results("dly_a = nan\n", ["dly_a"], "t")


def test_subckt_ports_read_and_checked(tmp_path):
    n = tmp_path / "n.spice"
    n.write_text("* x\n.subckt qc12t__inv_1 A Y VPWR\n+ VGND VPB VNB\nX0 Y A VPWR VPB p\n.ends\n")
    assert spice.subckt_ports(n, "qc12t__inv_1") == list(INV_1.ports)
    n.write_text("* x\n.subckt qc12t__inv_1 A Y VPWR VGND VPB VNB\n")
    with pytest.raises(BenchError, match=".ends"):
        spice.subckt_ports(n, "qc12t__inv_1")
    with pytest.raises(BenchError, match="missing"):
        spice.subckt_ports(tmp_path / "none.spice", "qc12t__inv_1")


# ------------------------------------------------ least, greatest: both orders
@pytest.mark.parametrize("xs", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_least_greatest_both_orders(xs):
    assert measure.least(xs) == 1.0
    assert measure.greatest(xs) == 3.0
    assert measure.least(list(reversed(xs))) == 1.0
    assert measure.greatest(list(reversed(xs))) == 3.0


def test_capacitance_range_both_orders():
    """The range's min slot gets the least state's capacitance and the max
    slot the greatest, whichever order the deck's edges come in."""
    cell = C2_VANBERKEL_1
    names = [e.name for e in cell.cap_edges]
    base = {n: 3.0e-15 + 0.01e-15 * k for k, n in enumerate(names)}
    for order in (names, list(reversed(names))):
        caps = {n: base[n] for n in order}
        # make A's rising edges unequal and in opposite orders
        ar = [n for n in order if n.startswith("ar_")]
        for k, n in enumerate(ar):
            caps[n] = (3.0 + 0.4 * k) * 1e-15
        figs = measure.pin_figures(cell, caps)
        lo, hi = figs["A"]["rise_capacitance_range"]
        assert lo == pytest.approx(3.0e-15) and hi == pytest.approx((3.0 + 0.4 * (len(ar) - 1)) * 1e-15)
        assert figs["A"]["rise_capacitance"] == pytest.approx(
            sum(caps[n] for n in ar) / len(ar))
        assert figs["A"]["capacitance"] == pytest.approx(
            (figs["A"]["rise_capacitance"] + figs["A"]["fall_capacitance"]) / 2)


def test_energy_figures_pick_edges_by_direction():
    cell = C2_VANBERKEL_1
    switched = {e.name: e.before["Q"] != e.after["Q"] for e in cell.cap_edges}
    energies = {e.name: (10.0 if switched[e.name] else 1.0) * (2 if e.after["Q"] else 3) * 1e-16
                for e in cell.cap_edges}
    f = measure.energy_figures(cell, energies, switched)
    assert f["arcs"][("Q", "A")]["rise_power"] == pytest.approx(20e-16)
    assert f["arcs"][("Q", "A")]["fall_power"] == pytest.approx(30e-16)
    # quiet A rises: from A=B=Q=0 (Q stays 0) and from A=0 B=1 Q=1 (Q stays 1)
    assert f["pins"]["A"]["rise_power"] == pytest.approx((3e-16 + 2e-16) / 2)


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


# ----------------------------------------------- the tolerance at its two limits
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
    with pytest.raises(ValueError):
        compare.when_eval("A&C", env)
    with pytest.raises(ValueError):
        compare.when_eval("A&(B", env)
