"""The committed-views gate (quorumcells library specification, §8, committed
views; §12, committed views): lib/ against the views the build regenerated
in build/lib/.

The fault cases work on two copies of the build's views (build/lib/) in the
test's tmp folder, one standing for the committed views and one for the
regenerated ones; each fault is a deliberate test bug planted in a copy,
never in lib/ or build/lib/. The real lib/ against the real build/lib/ is
the first test.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import cards, config
from quorumcells.views import committed

VIEWS = config.views_dir()              # build/lib/: this build's views
SITE = "qc12t"
CORNERS = cards.liberty_corners()


def lib_name(corner: str) -> str:
    return f"{SITE}__{corner}.lib"


@pytest.fixture
def pair(tmp_path):
    """(committed, regenerated): two copies of the build's views."""
    assert all((VIEWS / n).is_file() for n in committed.view_names()), f"{VIEWS}: run make views"
    out = []
    for side in ("committed", "regenerated"):
        d = tmp_path / side
        d.mkdir()
        for n in committed.view_names():
            shutil.copy(VIEWS / n, d / n)
        out.append(d)
    return tuple(out)


def plant(path: Path, fn) -> None:
    """Deliberate test bug: `fn` changes the text of this copy of a view."""
    old = path.read_text()
    new = fn(old)
    assert new != old, f"the planted change left {path.name} as it was"
    path.write_text(new)


# ------------------------------------------------------------- Liberty text helpers

def span(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """Start and end (after its closing brace) of the first group whose header
    begins with `head` in text[start:end]."""
    end = len(text) if end is None else end
    pos = text.index(head, start, end)
    return pos, viewfix.brace_end(text, pos)


def table_span(text: str, cell: str, pin: str, related: str, table: str) -> tuple[int, int]:
    a, b = span(text, f'cell ("{config.full_name(cell)}")')
    a, b = span(text, f'pin ("{pin}")', a, b)
    pos = a
    while True:
        ta, tb = span(text, "timing ()", pos, b)
        if f'related_pin : "{related}";' in text[ta:tb]:
            return span(text, f"{table} (", ta, tb)
        pos = tb


def edit_number(text: str, a: int, b: int, key: str, i: int, j: int, fn) -> tuple[str, float, str]:
    """Replace item j of quoted row i of attribute `key` inside text[a:b] by fn(old)
    (a string); returns (new text, old value, new string)."""
    m = re.compile(rf'{key} \(((?:"[^"]*",? *\\?\s*)+)\);').search(text, a, b)
    rows = list(re.finditer(r'"([^"]*)"', m[1]))
    r = rows[i]
    items = r[1].split(", ")
    old = float(items[j])
    items[j] = fn(old)
    s0 = m.start(1) + r.start(1)
    s1 = m.start(1) + r.end(1)
    return text[:s0] + ", ".join(items) + text[s1:], old, items[j]


def unvisited_point(cell: str, corner: str) -> tuple[int, int]:
    """A table point the bench does not re-simulate: neither its index_1 nor its
    index_2 position is the card's."""
    i, j = cards.read(cell).bench[corner]
    rows, cols = config.spec()["liberty"]["table_size"]
    p = ((i + 3) % rows, (j + 2) % cols)
    assert p[0] != i and p[1] != j
    return p


def verdict(c: Path, r: Path) -> committed.Verdict:
    return committed.check(c, r)


# ------------------------------------------------------------- the real views

def test_committed_lib_is_the_build(tmp_path):
    """The committed lib/ against this build's build/lib/: `make lib` copies the
    one into the other; any difference found here fails `make all`."""
    v = verdict(config.LIB_DIR, VIEWS)
    assert v.errors == [] and v.misses == [], "\n".join(v.errors + v.misses)
    assert v.compared == committed.view_names()


def test_copies_of_the_build_pass(pair):
    v = verdict(*pair)
    assert (v.status, v.misses, v.errors) == (0, [], [])
    assert sorted(v.compared) == sorted(committed.view_names())


def test_no_provenance_outside_comments():
    """The build's views carry the commit they were built from in comments only."""
    for n in committed.view_names():
        found: list[str] = []
        if n.endswith(".lib"):
            committed._liberty_provenance(n, "built", committed.read_liberty(VIEWS / n), found)
        else:
            lines = committed.READERS[Path(n).suffix]((VIEWS / n).read_text())
            committed._provenance(n, lines, "built", found)
        assert found == [], found


def test_provenance_outside_a_comment_is_named(pair):
    """Deliberate test bug: the commit written into a Liberty attribute, in both
    copies (so that only the provenance rule can see it)."""
    c, r = pair
    for d in (c, r):
        plant(d / lib_name(CORNERS[0]), lambda t: t.replace(
            '    technology (cmos);', '    technology (cmos);\n    comment : "commit 003285b8a3f8";', 1))
    v = verdict(c, r)
    assert v.status == 1
    assert any(m.startswith(f"{lib_name(CORNERS[0])}: committed line ") and "comment" in m
               and "provenance (commit) outside a comment" in m for m in v.misses), v.misses


# ------------------------------------------------------------- Liberty faults (§12)

@pytest.mark.fault("views", "liberty_delay_halved_unvisited_point")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,related,table", [
    ("inv_1", "Y", "A", "cell_rise"), ("c2_vanberkel_1", "Q", "B", "cell_fall")])
def test_fault_liberty_delay_halved_at_an_unvisited_point(pair, corner, cell, pin, related, table):
    """Deliberate test bug: one committed delay halved at a table point the
    independent bench does not visit (the card's `bench` point is another)."""
    c, r = pair
    i, j = unvisited_point(cell, corner)
    got = {}

    def halve(t):
        a, b = table_span(t, cell, pin, related, table)
        t2, got["old"], got["new"] = edit_number(t, a, b, "values", i, j, lambda x: f"{x / 2:.7g}")
        return t2
    plant(c / lib_name(corner), halve)
    v = verdict(c, r)
    assert v.status == 1 and v.errors == [] and len(v.misses) == 1, v.misses
    want = (f"{lib_name(corner)}: cell {config.full_name(cell)} pin {pin} timing(related {related}) "
            f"{table} values[{i}][{j}]: committed {got['new']} regenerated {got['old']:.7g} (off 50 %")
    assert v.misses[0].startswith(want), (want, v.misses)


@pytest.mark.parametrize("factor,ok", [(1.0101, False), (1.0099, True), (0.9899, False),
                                       (0.9901, True)])
@pytest.mark.parametrize("what", ["rise_capacitance", "internal_power", "leakage_power", "delay"])
def test_liberty_one_percent_just_past_and_just_inside(pair, what, factor, ok):
    """Deliberate test bug: one committed number 1 % and a step (0.01 %) off the
    regenerated one fails, naming file, cell, pin and attribute or table
    position; 1 % less a step passes. The numbers: a capacitance, an energy,
    a leakage and a delay of 0.5 V (where 1 % is far above 0.5 ps)."""
    c, r = pair
    corner = "tt_025C_0v50"
    name = config.full_name("inv_1")
    where = {}

    def edit(t):
        a, b = span(t, f'cell ("{name}")')
        if what == "rise_capacitance":
            pa, pb = span(t, 'pin ("A")', a, b)
            m = re.compile(r"rise_capacitance : ([^;]+);").search(t, pa, pb)
            where["want"] = f"cell {name} pin A rise_capacitance: "
            where["old"] = float(m[1])
            return t[:m.start(1)] + f"{float(m[1]) * factor:.10g}" + t[m.end(1):]
        if what == "leakage_power":
            m = re.compile(r'when : "([^"]*)";\s*value : ([^;]+);').search(t, a, b)
            where["want"] = f"cell {name} leakage_power(when {m[1]}) value: "
            return t[:m.start(2)] + f"{float(m[2]) * factor:.10g}" + t[m.end(2):]
        if what == "internal_power":
            pa, pb = span(t, 'pin ("Y")', a, b)
            ia, ib = span(t, "internal_power ()", pa, pb)
            ta, tb = span(t, "rise_power (", ia, ib)
            t2, _, _ = edit_number(t, ta, tb, "values", 1, 2, lambda x: f"{x * factor:.10g}")
            where["want"] = f"cell {name} pin Y internal_power(related A) rise_power values[1][2]: "
            return t2
        ta, tb = table_span(t, "inv_1", "Y", "A", "cell_fall")
        t2, _, _ = edit_number(t, ta, tb, "values", 2, 5, lambda x: f"{x * factor:.10g}")
        where["want"] = f"cell {name} pin Y timing(related A) cell_fall values[2][5]: "
        return t2
    plant(c / lib_name(corner), edit)
    v = verdict(c, r)
    if ok:
        assert (v.status, v.misses) == (0, []), v.misses
    else:
        assert v.status == 1 and len(v.misses) == 1, v.misses
        assert v.misses[0].startswith(f"{lib_name(corner)}: {where['want']}"), (where, v.misses)
        assert "1.01 %" in v.misses[0], v.misses


@pytest.mark.parametrize("step_ps,ok", [(0.501, False), (0.499, True), (-0.501, False),
                                        (-0.499, True)])
@pytest.mark.parametrize("what", ["index_1", "values"])
def test_liberty_time_half_ps_just_past_and_just_inside(pair, what, step_ps, ok):
    """Deliberate test bug: a time where 1 % is below 0.5 ps moved 0.5 ps and
    1 fs: past fails, naming the table position; 0.5 ps less 1 fs passes. The
    time is an input transition of 25 ps (tt_025C_1v80, index_1[1]), or a
    transition table entry set to 20 ps in both copies and then moved in the
    committed one."""
    c, r = pair
    corner = "tt_025C_1v80"
    name = config.full_name("inv_1")
    text = (r / lib_name(corner)).read_text()
    where = {}

    def edit(t):
        ta, tb = table_span(t, "inv_1", "Y", "A", "rise_transition")
        if what == "index_1":
            t2, old, _ = edit_number(t, ta, tb, "index_1", 0, 1, lambda x: f"{x + step_ps * 1e-3:.10g}")
            where["want"] = f"cell {name} pin Y timing(related A) rise_transition index_1[1]: "
        else:
            t2, old, _ = edit_number(t, ta, tb, "values", 0, 0, lambda x: f"{0.02 + step_ps * 1e-3:.10g}")
            old = 0.02
            where["want"] = f"cell {name} pin Y timing(related A) rise_transition values[0][0]: "
        assert 0.01 * old < 0.5e-3, f"{old} ns: 1 % is not below 0.5 ps here"
        return t2
    assert "time_unit : \"1ns\";" in text
    if what == "values":            # both copies: the regenerated entry is 20 ps
        def twenty(t):
            ta, tb = table_span(t, "inv_1", "Y", "A", "rise_transition")
            return edit_number(t, ta, tb, "values", 0, 0, lambda x: "0.02")[0]
        plant(r / lib_name(corner), twenty)
    plant(c / lib_name(corner), edit)
    v = verdict(c, r)
    if ok:
        assert (v.status, v.misses) == (0, []), v.misses
    else:
        assert v.status == 1 and len(v.misses) == 1, v.misses
        assert v.misses[0].startswith(f"{lib_name(corner)}: {where['want']}"), (where, v.misses)
        assert "0.501 ps > 0.5 ps" in v.misses[0], v.misses


def test_liberty_a_capacitance_gets_no_half_ps(pair):
    """Deliberate test bug: a load index (index_2, pF) moved by 2 % of itself,
    0.00002 pF, far below 0.0005 (what 0.5 ps would be in ns): it fails, the
    time floor being for times alone."""
    c, r = pair
    corner = "tt_025C_1v80"

    def edit(t):
        ta, tb = table_span(t, "inv_1", "Y", "A", "cell_rise")
        return edit_number(t, ta, tb, "index_2", 0, 0, lambda x: f"{x * 1.02:.10g}")[0]
    plant(c / lib_name(corner), edit)
    v = verdict(c, r)
    assert v.status == 1 and len(v.misses) == 1, v.misses
    assert "pin Y timing(related A) cell_rise index_2[0]: " in v.misses[0] and "> 1 %" in v.misses[0]


def test_liberty_text_and_structure(pair):
    """Deliberate test bugs: a `when` changed (text), a table removed and a
    values row dropped (structure): each named."""
    c, r = pair
    name = config.full_name("c2_vanberkel_1")
    k = CORNERS[2]

    def edit(t):
        a, b = span(t, f'cell ("{name}")')
        t = t[:a] + t[a:b].replace('when : "A&B&Q";', 'when : "A&B&!Q";', 1) + t[b:]
        ta, tb = table_span(t, "c2_vanberkel_1", "Q", "B", "fall_transition")
        t = t[:ta] + t[tb:]
        ta, tb = table_span(t, "c2_vanberkel_1", "Q", "A", "cell_rise")
        body = t[ta:tb]
        body2 = re.sub(r'(values \("[^"]*", \\\n\s*)"[^"]*", \\\n\s*', r"\1", body, count=1)
        assert body2 != body
        return t[:ta] + body2 + t[tb:]
    plant(c / lib_name(k), edit)
    v = verdict(c, r)
    got = "\n".join(v.misses)
    assert v.status == 1, got
    assert f"{lib_name(k)}: cell {name} leakage_power(when A&B&!Q) (committed line" in got
    assert f"{lib_name(k)}: cell {name} pin Q timing(related B) fall_transition (regenerated line" in got
    assert "is not in the committed file (structure)" in got
    assert f"{lib_name(k)}: cell {name} pin Q timing(related A) cell_rise values: committed 6 value(s)" \
        in got


@pytest.mark.fault("committed_views", "input_missing")
@pytest.mark.parametrize("side", ["committed", "regenerated"])
@pytest.mark.parametrize("view", ["lef", "lib", "v", "cdl"])
def test_fault_input_missing(pair, side, view):
    """Deliberate test bug: one view removed from one copy; the gate cannot run
    and names the file and the side."""
    c, r = pair
    n = lib_name(CORNERS[-1]) if view == "lib" else f"{SITE}.{view}"
    d = c if side == "committed" else r
    (d / n).unlink()
    v = verdict(c, r)
    assert v.status == 2
    assert v.errors == [f"{n}: {side} {d / n} missing"], v.errors


@pytest.mark.fault("committed_views", "input_missing")
def test_fault_folder_missing(tmp_path, pair):
    """Deliberate test bug: the regenerated views folder is not there."""
    c, _ = pair
    v = verdict(c, tmp_path / "nothing")
    assert v.status == 2 and "regenerated views folder missing" in v.errors[0]


@pytest.mark.fault("committed_views", "input_garbled")
@pytest.mark.parametrize("side", ["committed", "regenerated"])
@pytest.mark.parametrize("how", ["half", "brace", "junk", "comment", "empty"])
def test_fault_liberty_garbled(pair, side, how):
    """Deliberate test bug: one copy's Liberty cut in half, a group's brace
    removed, junk in an attribute, a comment never closed, or emptied; the
    gate cannot run and names the file and the line."""
    c, r = pair
    k = CORNERS[0]
    d = c if side == "committed" else r
    fn = {"half": lambda t: t[: len(t) // 2],
          "brace": lambda t: t.replace("cell_fall (\"qc12t_del_7x7\") {", "cell_fall (\"qc12t_del_7x7\")", 1),
          "junk": lambda t: t.replace("    technology (cmos);", "    technology (cmos) @@ ;", 1),
          "comment": lambda t: t + "\n/* a comment never closed\n",
          "empty": lambda t: ""}[how]
    plant(d / lib_name(k), fn)
    v = verdict(c, r)
    assert v.status == 2 and len(v.errors) == 1, v.errors
    e = v.errors[0]
    assert e.startswith(f"{lib_name(k)}: {d / lib_name(k)}: line "), e
    assert re.search(r"does not parse|cannot read|never closed", e), e


def test_stale_committed_view(pair):
    """Deliberate test bug: a committed Liberty of a corner the build does not write."""
    c, r = pair
    shutil.copy(c / lib_name(CORNERS[0]), c / f"{SITE}__ss_125C_0v50.lib")
    v = verdict(c, r)
    assert v.status == 1 and v.misses == [f"{SITE}__ss_125C_0v50.lib: committed in {c}, not a view "
                                          f"the build writes (a stale view: remove it)"]


# ------------------------------------------------------------- LEF faults (§12)

def _move_pin_rect(macro: str, pin: str, dx: float):
    def fn(t):
        a = t.index(f"MACRO {macro}\n")
        p = t.index(f"  PIN {pin}\n", a)
        m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(t, p)
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        return t[:m.start()] + f"RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;" + t[m.end():]
    return fn


@pytest.mark.parametrize("dx_um,fault", [
    pytest.param(0.1, "lef_pin_off_shape_0p1um", marks=pytest.mark.fault("views", "lef_pin_off_shape_0p1um")),
    pytest.param(0.005, "lef_pin_off_shape_5nm", marks=pytest.mark.fault("views", "lef_pin_off_shape_5nm")),
    pytest.param(-0.005, "lef_pin_off_shape_5nm", marks=pytest.mark.fault("views", "lef_pin_off_shape_5nm")),
])
@pytest.mark.parametrize("cell,pin", [("inv_1", "A"), ("c2_vanberkel_1", "Q")])
def test_fault_lef_pin_off_its_shape(pair, cell, pin, dx_um, fault):
    """Deliberate test bug: one committed LEF pin rectangle moved along x by
    0.1 um or one grid step (5 nm) off the regenerated one (its GDS shape)."""
    c, r = pair
    macro = config.full_name(cell)
    plant(c / f"{SITE}.lef", _move_pin_rect(macro, pin, dx_um))
    v = verdict(c, r)
    assert v.status == 1 and len(v.misses) == 1, v.misses
    m = v.misses[0]
    assert m.startswith(f"{SITE}.lef: macro {macro} pin {pin}: committed line "), m
    assert "'RECT " in m and f"(a corner moved by {abs(dx_um):.3f} um)" in m, m


@pytest.mark.fault("views", "body_pin_shape_moved")
@pytest.mark.parametrize("pin", ["VPB", "VNB"])
def test_fault_lef_body_pin_shape_moved(pair, pin):
    """Deliberate test bug: the first VPB (n-well) or VNB (p-well) rectangle of
    inv_1 in the committed LEF moved one grid step (5 nm) along x."""
    c, r = pair
    macro = config.full_name("inv_1")
    plant(c / f"{SITE}.lef", _move_pin_rect(macro, pin, 0.005))
    v = verdict(c, r)
    assert v.status == 1 and len(v.misses) == 1, v.misses
    assert v.misses[0].startswith(f"{SITE}.lef: macro {macro} pin {pin}: committed line "), v.misses
    assert "(a corner moved by 0.005 um)" in v.misses[0], v.misses


def test_lef_comment_line_changed_passes(pair):
    """Deliberate test bug in a comment line only: it passes."""
    c, r = pair
    plant(c / f"{SITE}.lef", lambda t: t.replace("# qc12t: cell LEF", "# qc12t: the cell LEF", 1))
    assert verdict(c, r).status == 0


# ------------------------------------------------------------- Verilog and CDL

def test_verilog_code_line_changed_fails(pair):
    """Deliberate test bug: one specify delay of the committed Verilog one ps off."""
    c, r = pair
    name = config.full_name("c2_vanberkel_1")

    def edit(t):
        a = t.index(f"module {name} (")             # this cell's module, whatever precedes it
        b = t.index("endmodule", a)
        m = re.compile(r"\(B \+=> Q\) = \((\d+):").search(t, a, b)
        return t[:m.start(1)] + str(int(m[1]) + 1) + t[m.end(1):]
    plant(c / f"{SITE}.v", edit)
    v = verdict(c, r)
    assert v.status == 1 and len(v.misses) == 1, v.misses
    assert v.misses[0].startswith(f"{SITE}.v: module {name}: committed line ") and "(B +=> Q)" in v.misses[0]


@pytest.mark.parametrize("how", ["line", "block", "trailing"])
def test_verilog_comment_changed_passes(pair, how):
    """Deliberate test bug in comments only (a // line, a /* */ block, a
    trailing //): it passes."""
    c, r = pair
    fn = {"line": lambda t: t.replace("// qc12t__inv_1:", "// qc12t__inv_1 (changed):", 1),
          "block": lambda t: t.replace("`timescale 1ps / 1ps", "/* a block\n   comment */\n`timescale 1ps / 1ps", 1),
          "trailing": lambda t: t.replace("`timescale 1ps / 1ps", "`timescale 1ps / 1ps // unit", 1)}[how]
    plant(c / f"{SITE}.v", fn)
    assert verdict(c, r).status == 0


def test_cdl_device_line_changed_fails(pair):
    """Deliberate test bug: one device's W in the committed CDL 0.01 um off."""
    c, r = pair
    name = config.full_name("inv_1")

    def edit(t):
        a = t.index(f".SUBCKT {name} ")
        m = re.compile(r"^xmp .* w=([\d.]+) ", re.M).search(t, a)
        return t[:m.start(1)] + f"{float(m[1]) + 0.01:g}" + t[m.end(1):]
    plant(c / f"{SITE}.cdl", edit)
    v = verdict(c, r)
    assert v.status == 1 and len(v.misses) == 1, v.misses
    assert v.misses[0].startswith(f"{SITE}.cdl: subckt {name}: committed line ") and "xmp " in v.misses[0]


def test_cdl_comment_line_changed_passes(pair):
    """Deliberate test bug in a `*` comment line only: it passes."""
    c, r = pair
    plant(c / f"{SITE}.cdl", lambda t: t.replace("* qc12t__inv_1: CDL written", "* qc12t__inv_1: CDL as written",
                                                 1))
    assert verdict(c, r).status == 0


# ------------------------------------------------------------- the command and make

def test_cli_exit_codes_and_verdict(pair, tmp_path):
    """Exit 0 on copies of the build, 1 with a deliberate test bug in the CDL,
    2 with the regenerated LEF removed; the verdict JSON says the same."""
    c, r = pair
    out = tmp_path / "verdict.json"
    args = ["--committed", str(c), "--regenerated", str(r), "--out", str(out)]
    assert committed.main(args) == 0
    d = json.loads(out.read_text())
    assert d["verdict"] == "pass" and d["pass"] is True
    name = config.full_name("inv_1")

    def edit(t):                                    # inv_1's pfet, whatever cells precede it
        a = t.index(f".SUBCKT {name} ")
        b = t.index(".ENDS", a)
        return t[:a] + t[a:b].replace(" w=1 ", " w=1.01 ", 1) + t[b:]
    plant(c / f"{SITE}.cdl", edit)
    assert committed.main(args) == 1
    d = json.loads(out.read_text())
    assert d["verdict"] == "miss" and d["pass"] is False and len(d["misses"]) == 1 and "subckt qc12t__inv_1" in d["misses"][0]
    (r / f"{SITE}.lef").unlink()
    assert committed.main(args) == 2
    d = json.loads(out.read_text())
    assert d["verdict"] == "error" and d["pass"] is False and d["errors"] == [f"{SITE}.lef: regenerated {r / 'qc12t.lef'} missing"]
    # the same through python -m quorumcells.views committed
    cp = subprocess.run([sys.executable, "-m", "quorumcells.views", "committed", *args],
                        cwd=config.REPO, capture_output=True, text=True, timeout=120)
    assert cp.returncode == 2 and "CANNOT RUN qc12t.lef: regenerated" in cp.stdout, cp.stdout + cp.stderr


def test_make_copies_the_views_the_gate_compares():
    """`make lib` copies exactly the views the gate compares, from build/lib/."""
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "qc_print"],
                       cwd=config.REPO, capture_output=True, text=True, timeout=600,
                       input="qc_print:\n\t@echo VIEWS_DIR=$(VIEWS_DIR)\n\t@echo VIEW_FILES=$(VIEW_FILES)\n")
    assert r.returncode == 0, r.stderr
    got = dict(ln.split("=", 1) for ln in r.stdout.splitlines() if "=" in ln)
    assert sorted(got["VIEW_FILES"].split()) == sorted(committed.view_names())
    assert (config.REPO / got["VIEWS_DIR"]).resolve() == config.views_dir()


def test_the_views_command_writes_build_lib_not_lib(tmp_path):
    """python -m quorumcells.views lef | cdl with QC_BUILD on a tmp build folder
    (the views tests' drawn cells, named with --cells: the folder holds those
    alone, whatever cells the library has) writes QC_BUILD/lib/ and leaves
    lib/ alone."""
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
    import viewfix
    drawn = sorted(viewfix.CELLS)
    b = viewfix.full_build(tmp_path / "build", drawn)
    before = {p.name: p.stat().st_mtime_ns for p in config.LIB_DIR.iterdir()}
    env = dict(os.environ, QC_BUILD=str(b))
    for cmd in ("lef", "cdl"):
        cp = subprocess.run([sys.executable, "-m", "quorumcells.views", cmd, "--cells",
                             ",".join(drawn)], cwd=config.REPO, env=env,
                            capture_output=True, text=True, timeout=300)
        assert cp.returncode == 0, cp.stdout + cp.stderr
    assert (b / "lib" / f"{SITE}.lef").is_file() and (b / "lib" / f"{SITE}.cdl").is_file()
    assert {p.name: p.stat().st_mtime_ns for p in config.LIB_DIR.iterdir()} == before
