"""The library's views as the build wrote them into its run folder,
build/lib/ (`make`, i.e. `python -m quorumcells.views all`; the committed
lib/ is compared with them by tests/test_views_committed.py): they match
what the writers make from build/ now, pass their gates and every
read-back, and the faults of the quorumcells library specification, §12
planted in copies of them are caught.

These tests read build/ as `make` left it; a view that is not there fails
its tests (`make test` builds first).
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import cards, config, tools  # noqa: E402
from quorumcells.views import cdllib, lef, lefcheck, libcheck, liberty, readback, verilog  # noqa: E402
from quorumcells.cards import family_of  # noqa: E402

CORNER = "tt_025C_0v50"
CELLS = cards.cells()
NAMES = [config.full_name(c) for c in CELLS]
VIEWS = config.views_dir()          # build/lib/: the views of this build
LEF = VIEWS / "qc12t.lef"
LIB = VIEWS / f"qc12t__{CORNER}.lib"
V = VIEWS / "qc12t.v"
CDL = VIEWS / "qc12t.cdl"
SIGNAL_CELLS = [c for c in CELLS if family_of(c).kind != "tap"]


def text_of(p: Path) -> str:
    assert p.is_file(), f"{p} not written (run make)"
    return p.read_text()


def first_celement(lib: Path) -> tuple[str, int]:
    """The name of the first C-element's cell group of a Liberty file and
    where that group starts, whatever cells come before it."""
    text = text_of(lib)
    for m in re.finditer(r'^\s*cell \("([^"]+)"\)', text, re.M):
        if family_of(m[1].split("__", 1)[1]).kind == "celement":
            return m[1], m.start()
    raise AssertionError(f"{lib}: no C-element's cell group")


def nth_in_first_celement(lib: Path, head: str) -> int:
    """The index (nth) of the first group headed `head` inside the first
    C-element's cell group, counted over the whole file."""
    text = text_of(lib)
    return text[:first_celement(lib)[1]].count(head)


def copy_with(tmp_path, src: Path, fn, name=None) -> Path:
    """Deliberate test bug: `fn` changes a copy of the view in the tmp folder."""
    dst = tmp_path / (name or src.name)
    dst.write_text(fn(text_of(src)))
    return dst


# ------------------------------------------------------------- the views as built

def test_cells_registered():
    assert {"inv_1", "tap_1", "c2_vanberkel_1"} <= set(CELLS)


@pytest.mark.parametrize("view", ["lef", "liberty", "verilog", "cdl"])
def test_lib_view_is_what_the_writer_makes_now(view, tmp_path):
    out = tmp_path / "v"
    if view == "lef":
        p, _ = lef.write(CELLS, out)
        src = LEF
    elif view == "liberty":
        p, src = liberty.write(CORNER, CELLS, out), LIB
    elif view == "verilog":
        p, src = verilog.write(CELLS, out, lib_dir=VIEWS), V
    else:
        p, src = cdllib.write(CELLS, out), CDL
    assert p.read_text() == text_of(src), f"{src} is stale: rerun python -m quorumcells.views all"


def test_lef_gate_passes():
    text_of(LEF)
    assert lefcheck.check(LEF, NAMES) == []


@pytest.mark.parametrize("corner", cards.liberty_corners())
def test_liberty_gate_passes(corner):
    """Every corner's Liberty as built passes the structural gate, every delay
    and transition row increasing with load among its checks."""
    p = VIEWS / f"qc12t__{corner}.lib"
    text_of(p)
    assert libcheck.check(p, NAMES) == []


@pytest.mark.fault("liberty", "row_not_increasing_with_load")
def test_one_row_of_one_corner_not_increasing_with_load(tmp_path):
    """Deliberate test bug in copies of the four built Liberty files: in one
    corner's file, one entry of one table (inv_1, A -> Y, cell_fall, row 4)
    is set 1 % below its left neighbour. That file alone fails, with one
    problem naming cell, pin, related pin, table, row and column; the other
    corners, and the same entry 1 % above its left neighbour, pass."""
    corners = cards.liberty_corners()
    broken = corners[1]
    name = config.full_name("inv_1")

    def put(factor):
        def edit(group):
            m = re.search(r'values \(((?:"[^"]*",? *\\?\s*)+)\);', group)
            rows = re.findall(r'"([^"]*)"', m[1])
            r = [float(x) for x in rows[3].split(",")]
            r[2] = r[1] * factor
            rows[3] = ", ".join(f"{x:.7g}" for x in r)
            body = ", \\\n".join(f'"{x}"' for x in rows)
            return group[:m.start(1)] + body + group[m.end(1):]
        return edit

    for factor, ok in ((0.99, False), (1.01, True)):
        results = {}
        for k in corners:
            src = VIEWS / f"qc12t__{k}.lib"
            if k == broken:
                t = text_of(src)
                a = t.index(f'cell ("{name}")')
                head = t[:a]
                t2 = viewfix.edit_group(t[a:], "cell_fall (", put(factor), nth=0)
                p = tmp_path / f"{factor}" / src.name
                p.parent.mkdir(exist_ok=True)
                p.write_text(head + t2)
            else:
                p = src
            results[k] = libcheck.check(p, NAMES)
        for k in corners:
            if k != broken or ok:
                assert results[k] == [], (k, factor, results[k])
        if not ok:
            probs = results[broken]
            assert len(probs) == 1, probs
            assert probs[0].startswith(f"{name} pin Y: arc A->Y cell_fall: row 4 ") and \
                "does not increase with load: column 3" in probs[0], probs


def test_opensta_reads_the_liberty(tmp_path):
    res = readback.sta_liberty(LIB, tmp_path / "sta")
    assert res["lib_cells"] == sorted(NAMES)
    assert config.full_name("c2_vanberkel_1") in res


def test_yosys_reads_the_liberty(tmp_path):
    assert sorted(readback.yosys_liberty(LIB, tmp_path / "ys")) == sorted(NAMES)


def test_openroad_reads_the_lef(tmp_path):
    assert sorted(readback.openroad_lef(LEF, tmp_path / "or")["masters"]) == sorted(NAMES)


def test_icarus_simulates_the_models(tmp_path):
    assert readback.icarus_verilog(V, tmp_path / "iv")["cells"] == sorted(CELLS)


def test_yosys_reads_the_models(tmp_path):
    assert readback.yosys_verilog(V, tmp_path / "ys")["plain"] == sorted(NAMES)


# ------------------------------------------------------------- LEF faults (§12)

def _grid_square(macro_text: str, pin: str, dx_nm=0, dy_nm=0):
    """A 0.17 um square on the grid point nearest the pin's first rectangle, moved by dx, dy."""
    x1, y1, x2, y2 = viewfix.lef_pin_rects(macro_text, pin)[0]
    i = max(0, round(((x1 + x2) / 2 - 0.23) / 0.46))
    j = max(0, round(((y1 + y2) / 2 - 0.17) / 0.34))
    x, y = 0.23 + 0.46 * i + dx_nm / 1000, 0.17 + 0.34 * j + dy_nm / 1000
    return [(x - 0.085, y - 0.085, x + 0.085, y + 0.085)]


@pytest.mark.fault("lef", "pin_off_grid")
@pytest.mark.parametrize("cell", SIGNAL_CELLS)
def test_fault_pin_off_grid(cell, tmp_path):
    name = config.full_name(cell)
    pin = family_of(cell).inputs[0]

    def put(dx, dy):
        return lambda t: viewfix.lef_edit_macro(t, name, lambda m: viewfix.lef_set_pin_rects(
            m, pin, "li1", _grid_square(m, pin, dx, dy)))
    assert lefcheck.check(copy_with(tmp_path, LEF, put(0, 0), "on.lef"), NAMES) == []
    for dx, dy in ((5, 0), (-5, 0), (0, 5), (0, -5)):
        probs = lefcheck.check(copy_with(tmp_path, LEF, put(dx, dy), "off.lef"), NAMES)
        assert len(probs) == 1 and f"{name}: pin {pin}" in probs[0], (dx, dy, probs)


@pytest.mark.fault("lef", "size_not_sites")
@pytest.mark.parametrize("cell", CELLS)
def test_fault_size_not_sites(cell, tmp_path):
    name = config.full_name(cell)
    m = re.search(rf"MACRO {name}\n(?:.*\n)*?  SIZE ([\d.]+) BY", text_of(LEF))
    w = float(m[1])
    for dw, ok in ((0.0, True), (0.005, False), (-0.005, False)):
        p = copy_with(tmp_path, LEF, lambda t: viewfix.lef_edit_macro(
            t, name, lambda mm: mm.replace(f"SIZE {w:.3f} BY", f"SIZE {w + dw:.3f} BY")))
        probs = lefcheck.check(p, NAMES)
        assert (not any(x.startswith(f"{name}: SIZE width") and "whole number" in x
                        for x in probs)) == ok, (dw, probs)


@pytest.mark.fault("lef", "wrong_site")
def test_fault_wrong_site(tmp_path):
    p = copy_with(tmp_path, LEF, lambda t: t.replace("  SITE qc12t ;", "  SITE unithd ;", 1))
    probs = lefcheck.check(p, NAMES)
    assert len(probs) == 1 and "SITE 'unithd'" in probs[0]


@pytest.mark.fault("lef", "rail_width")
@pytest.mark.parametrize("rail", ["VPWR", "VGND"])
def test_fault_rail_width(rail, tmp_path):
    name = NAMES[0]

    def widen(dy1, dy2):
        def fn(t):
            def mac(m):
                x1, y1, x2, y2 = viewfix.lef_pin_rects(m, rail)[0]
                return viewfix.lef_set_pin_rects(m, rail, "met1", [(x1, y1 + dy1, x2, y2 + dy2)])
            return viewfix.lef_edit_macro(t, name, mac)
        return fn
    assert lefcheck.check(copy_with(tmp_path, LEF, widen(0, 0)), NAMES) == []
    for dy1, dy2 in ((-0.005, 0), (0.005, 0), (0, 0.005), (0, -0.005)):
        probs = lefcheck.check(copy_with(tmp_path, LEF, widen(dy1, dy2)), NAMES)
        assert len(probs) == 1 and f"{rail}: no met1 rail" in probs[0], (dy1, dy2, probs)


@pytest.mark.fault("lef", "input_missing")
def test_fault_lef_missing(tmp_path):
    assert lefcheck.check(tmp_path / "qc12t.lef", NAMES)[0].startswith("LEF missing")
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.openroad_lef(tmp_path / "qc12t.lef", tmp_path / "or")


@pytest.mark.fault("lef", "input_garbled")
def test_fault_lef_garbled(tmp_path):
    p = copy_with(tmp_path, LEF, lambda t: t[: len(t) // 2])
    assert "does not parse" in lefcheck.check(p, NAMES)[0]
    with pytest.raises(readback.ReadbackError, match="LEF does not parse: unexpected end of file"):
        readback.openroad_lef(p, tmp_path / "or")
    q = copy_with(tmp_path, LEF, lambda t: t.replace("LAYER li1 ;", "LAYER li9 ;", 1), "q.lef")
    with pytest.raises(readback.ReadbackError, match="OpenROAD"):
        readback.openroad_lef(q, tmp_path / "or")


@pytest.mark.fault("lef", "tool_missing")
def test_fault_lef_tool_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("OPENROAD", str(tmp_path / "no" / "openroad"))
    with pytest.raises(tools.ToolMissing, match="tool not found: openroad"):
        readback.openroad_lef(LEF, tmp_path / "or")


# ------------------------------------------------------------- Liberty faults (§12)

@pytest.mark.fault("liberty", "table_missing")
@pytest.mark.parametrize("table", ["cell_rise (", "cell_fall (", "rise_transition (", "fall_transition (",
                                   'rise_power ("qc12t_pwr_7x7")', 'fall_power ("qc12t_pwr_7x7")'])
def test_fault_table_missing(table, tmp_path):
    nth = nth_in_first_celement(LIB, table)
    p = copy_with(tmp_path, LIB, lambda t: viewfix.drop_group(t, table, nth=nth))
    probs = libcheck.check(p, NAMES)
    # the first C-element's first arc is A->Q
    kind = table.split(" (")[0]
    group = "internal_power A->Q" if kind.endswith("_power") else "arc A->Q"
    want = f"{first_celement(LIB)[0]} pin Q: {group}: 0 {kind} tables"
    assert len(probs) == 1 and want in probs[0], probs


@pytest.mark.fault("liberty", "index_not_increasing")
@pytest.mark.parametrize("key", ["index_1", "index_2"])
def test_fault_index_not_increasing(key, tmp_path):
    def edit(group):
        m = re.search(rf'{key} \("([^"]*)"\)', group)
        v = m[1].split(", ")
        v[4], v[5] = v[5], v[4]
        return group[:m.start(1)] + ", ".join(v) + group[m.end(1):]
    p = copy_with(tmp_path, LIB, lambda t: viewfix.edit_group(t, "cell_fall (", edit, nth=0))
    probs = libcheck.check(p, NAMES)
    assert len(probs) == 1 and f"{key} not strictly increasing" in probs[0], probs


@pytest.mark.fault("liberty", "nan")
def test_fault_nan(tmp_path):
    def edit(group):
        m = re.search(r'values \("([^,"]*),', group)
        return group[:m.start(1)] + "nan" + group[m.end(1):]
    nth = nth_in_first_celement(LIB, "fall_transition (")
    p = copy_with(tmp_path, LIB, lambda t: viewfix.edit_group(t, "fall_transition (", edit, nth=nth))
    probs = libcheck.check(p, NAMES)
    want = f"{first_celement(LIB)[0]} pin Q: arc A->Q fall_transition row 0: NaN"
    assert len(probs) == 1 and want in probs[0], probs


@pytest.mark.fault("liberty", "input_missing")
def test_fault_liberty_missing(tmp_path):
    assert libcheck.check(tmp_path / LIB.name, NAMES)[0].startswith("Liberty missing")
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.sta_liberty(tmp_path / LIB.name, tmp_path / "sta")


@pytest.mark.fault("liberty", "input_garbled")
def test_fault_liberty_garbled(tmp_path):
    p = copy_with(tmp_path, LIB, lambda t: t[: len(t) // 2])
    assert "does not parse" in libcheck.check(p, NAMES)[0]
    for fn in (readback.sta_liberty, readback.yosys_liberty):
        with pytest.raises(readback.ReadbackError, match=rf"{re.escape(str(p))}: .*Error on line \d+"):
            fn(p, tmp_path / fn.__name__)


@pytest.mark.fault("liberty", "tool_missing")
@pytest.mark.parametrize("var", ["STA", "YOSYS"])
def test_fault_liberty_tool_missing(var, tmp_path, monkeypatch):
    monkeypatch.setenv(var, str(tmp_path / "no" / var.lower()))
    with pytest.raises(tools.ToolMissing, match=f"tool not found: {var.lower()}"):
        (readback.sta_liberty if var == "STA" else readback.yosys_liberty)(LIB, tmp_path / "rb")


def test_liberty_parser_missing(monkeypatch):
    monkeypatch.setitem(sys.modules, "liberty.parser", None)
    assert "cannot be loaded" in libcheck.check(LIB, NAMES)[0]


# ------------------------------------------------------------- Verilog faults

@pytest.mark.fault("verilog", "input_missing")
def test_fault_verilog_missing(tmp_path):
    for fn in (readback.icarus_verilog, readback.yosys_verilog):
        with pytest.raises(readback.ReadbackError, match="missing"):
            fn(tmp_path / "qc12t.v", tmp_path / "rb")


@pytest.mark.fault("verilog", "input_garbled")
def test_fault_verilog_garbled(tmp_path):
    p = copy_with(tmp_path, V, lambda t: t.replace("endmodule", "endmodle", 1))
    for fn in (readback.icarus_verilog, readback.yosys_verilog):
        with pytest.raises(readback.ReadbackError, match=rf"{re.escape(str(p))}:\d+: (syntax error|ERROR: syntax error)"):
            fn(p, tmp_path / "rb")


@pytest.mark.fault("verilog", "tool_missing")
@pytest.mark.parametrize("var", ["IVERILOG", "VVP", "YOSYS"])
def test_fault_verilog_tool_missing(var, tmp_path, monkeypatch):
    monkeypatch.setenv(var, str(tmp_path / "no" / var.lower()))
    with pytest.raises(tools.ToolMissing, match=f"tool not found: {var.lower()}"):
        (readback.yosys_verilog if var == "YOSYS" else readback.icarus_verilog)(V, tmp_path / "rb")


# ------------------------------------------------------------- the pins' limits
LIMIT_CASES = [("c2_vanberkel_1", "B", "max_transition", "index_1"),
               ("inv_1", "Y", "max_capacitance", "index_2")]


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    a = text.index(f'cell ("{config.full_name(cell)}")')
    b = text.find("\n    cell (", a + 1)
    return a, len(text) if b < 0 else b


def _limit_and_index(text: str, cell: str, pin: str, key: str, index: str):
    """(the pin's limit as written, the first table index of that kind in the
    cell) read from a Liberty's text."""
    a, b = _cell_span(text, cell)
    p = text.index(f'pin ("{pin}")', a, b)
    m = re.compile(rf"{key} : ([^;]*);").search(text, p, b)
    ix = re.compile(rf'{index} \("([^"]*)"\)').search(text, a, b)
    return float(m[1]), [float(x) for x in ix[1].split(",")]


def _set_limit(text: str, cell: str, pin: str, key: str, value: str | None) -> str:
    """Deliberate test bug: one pin's limit rewritten (None: its line taken
    out) in a copy of the Liberty; every other pin keeps its own."""
    a, b = _cell_span(text, cell)
    p = text.index(f'pin ("{pin}")', a, b)
    m = re.compile(rf"\n\s*{key} : [^;]*;").search(text, p, b)
    line = "" if value is None else m[0].split(":")[0] + f": {value};"
    return text[:m.start()] + line + text[m.end():]


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("corner", cards.liberty_corners())
@pytest.mark.parametrize("cell,pin,key,index", LIMIT_CASES)
@pytest.mark.parametrize("case", ["least", "next_down", "just_above", "just_below",
                                  "inside_above", "inside_below", "as_written", "missing",
                                  "garbled"])
def test_pin_limit_is_the_greatest_index(tmp_path, corner, cell, pin, key, index, case):
    """One pin's max_transition (an input of the C-element) or max_capacitance
    (the inverter's output) in a copy of the build's Liberty at each corner:
    the least index (min for max), the next index down, and the greatest
    2e-6 above or below it fail, naming that cell, pin and value alone
    while every other pin passes; 5e-7 either way, and the value as
    written, pass; the line taken out, or a word in place of the number,
    fails naming the pin."""
    src = VIEWS / f"qc12t__{corner}.lib"
    text = text_of(src)
    have, idx = _limit_and_index(text, cell, pin, key, index)
    hi, lo = idx[-1], idx[0]
    assert have == hi and lo < idx[-2] < hi
    value = {"least": lo, "next_down": idx[-2], "just_above": hi * (1 + 2e-6),
             "just_below": hi * (1 - 2e-6), "inside_above": hi * (1 + 5e-7),
             "inside_below": hi * (1 - 5e-7), "as_written": hi, "missing": None,
             "garbled": "fast"}[case]
    p = copy_with(tmp_path, src, lambda t: _set_limit(
        t, cell, pin, key, value if value is None or isinstance(value, str) else f"{value:.12g}"))
    probs = libcheck.check(p, NAMES)
    who = f"{config.full_name(cell)} pin {pin}"
    if case in ("inside_above", "inside_below", "as_written"):
        assert probs == [], probs
    elif case == "missing":
        assert probs == [f"{who}: 0 '{key}' attributes, expected one"], probs
    elif case == "garbled":
        assert len(probs) == 1 and probs[0].startswith(f"{who} {key}: not a number: "), probs
    else:
        assert len(probs) == 1 and probs[0].startswith(
            f"{who}: {key} {value:g} is not the greatest {index} of its arcs' tables, "
            f"{hi:g}"), probs
        assert ("(min for max)" in probs[0]) == (case == "least"), probs


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("corner", cards.liberty_corners())
def test_max_transition_least_index_fails_the_gate_naming_file_cell_pin_value(tmp_path, corner):
    """Every input pin's max_transition set to the least index_1 (what the
    writer gave when it took the first index): `python -m quorumcells.views
    check-liberty FILE` exits 1 naming the file and, for each cell and pin,
    the value written and the greatest index_1."""
    src = VIEWS / f"qc12t__{corner}.lib"
    text = text_of(src)
    pins = [(c, n) for c in cards.cells() if family_of(c).kind != "tap"
            for n in family_of(c).inputs]
    _, idx = _limit_and_index(text, pins[0][0], pins[0][1], "max_transition", "index_1")
    t = text
    for c, n in pins:
        t = _set_limit(t, c, n, "max_transition", f"{idx[0]:.12g}")
    p = copy_with(tmp_path, src, lambda _: t)
    cp = tools.run([sys.executable, "-m", "quorumcells.views", "check-liberty", str(p)],
                   cwd=config.REPO, log=tmp_path / "gate.log", timeout=120)
    out = (tmp_path / "gate.log").read_text()
    assert cp.returncode == 1, out
    assert f"Liberty gate {p}: FAIL, {len(pins)} problem(s)" in out, out
    for c, n in pins:
        assert (f"{config.full_name(c)} pin {n}: max_transition {idx[0]:g} is not the greatest "
                f"index_1 of its arcs' tables, {idx[-1]:g}: the least index_1 written where "
                f"the greatest belongs (min for max)") in out, out


@pytest.mark.parametrize("tables", [[[1.0, 2.0, 3.0], [1.0, 2.0, 5.0]],
                                    [[1.0, 2.0, 5.0], [1.0, 2.0, 3.0]]])
@pytest.mark.parametrize("value,ok,min_for_max", [(5.0, True, False), (3.0, False, False),
                                                  (1.0, False, True)])
def test_limit_against_tables_of_unequal_indices_in_either_order(tables, value, ok, min_for_max):
    """Two tables of a pin whose greatest indices differ, in both orders: the
    limit must be the greater of the two; the lesser fails, the least of
    all is named min for max."""
    probs: list[str] = []
    libcheck._check_limit(value, tables, "max_transition", "index_1", "c pin A", probs)
    assert (probs == []) is ok, probs
    if not ok:
        assert probs[0].startswith(f"c pin A: max_transition {value:g} is not the greatest "
                                   f"index_1 of its arcs' tables, 5"), probs
        assert ("(min for max)" in probs[0]) is min_for_max, probs
