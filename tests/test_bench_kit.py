"""The independent bench's re-measurement of the datasheet's kit rows
(bench/kitrows.py, run by `python -m bench` at the corner of the rows): on
the real Liberty of tt_025C_0v50, the real extracted netlists (the library's
and the kit's, build/kit/) and docs/datasheet.md, and on copies of the
datasheet, the kit list and the build, each with a planted fault in the
test's tmp folder.

ngspice runs once per distinct deck: every test shares one set of
measurements through a runner that remembers the output of each deck (keyed
by the deck's text and the contents of every file it includes, as
tests/test_bench_gate.py does).
"""
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from bench import deck as bench_deck, kitcells, kitrows, measure, run as bench_run, spice
from bench.families import family
from quorumcells import cards, config

CORNER = "tt_025C_0v50"
DATASHEET = config.DOCS_DIR / "datasheet.md"
LIB = config.views_dir() / f"qc12t__{CORNER}.lib"
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__maj3_1"]
LABELS = [f"{k}, {env}" for k in KIT for env in kitcells.ENVIRONMENTS]
ROW = "sky130_fd_sc_hd__maj3_1, in the kit's own environment"
# the datasheet's columns, the bench's entry names and their tolerance kinds
FIGURES = [("area (um^2)", "area", 1.0), ("delay (ns)", "delay", 1e-9),
           ("energy (fJ)", "energy", 1e-15), ("leakage (pW)", "leakage", 1e-12)]


def _deck_key(text: str) -> str:
    """The deck's text without its include paths, and the contents of each
    file it includes: the paths differ between run folders (a kit cell's
    wrapper is written into each) and build copies; their contents decide."""
    h = hashlib.sha256()
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M):
        h.update(bench_run.file_key(Path(inc)).encode())
    return hashlib.sha256(re.sub(r"^\.include\s+\S+", ".include", text, flags=re.M).encode()
                          + h.hexdigest().encode()).hexdigest()


@pytest.fixture(scope="session")
def runner(tmp_path_factory):
    """spice.run, remembering the output of each distinct deck; runner.asked
    lists the `* bench:` line of every deck asked for."""
    cache = {}
    root = tmp_path_factory.mktemp("bench_kit_runs")

    def run(text, run_dir, where):
        m = re.search(r"^\* bench: (.*)$", text, re.M)
        run.asked.append(m.group(1) if m else "?")
        key = _deck_key(text)
        if key not in cache:
            cache[key] = spice.run(text, root / key[:16], where)
        return cache[key]
    run.asked = []
    return run


def gate(tmp_path, runner, datasheet=None):
    """bench/run.py's evaluate() on the real Liberty at tt_025C_0v50."""
    assert LIB.is_file(), f"the real Liberty {LIB} is missing (make views)"
    res, report = bench_run.evaluate(LIB, datasheet, CORNER, run_root=tmp_path / "runs",
                                     runner=runner)
    (tmp_path / "report.txt").write_text(report)
    return res, report


@pytest.fixture(scope="session")
def baseline(runner, tmp_path_factory):
    """The gate on the real datasheet."""
    return gate(tmp_path_factory.mktemp("kit_baseline"), runner)


def kit_row(res, label, what):
    rows = [r for r in res.rows if r.cell == label and r.what.startswith(f"datasheet {what} (")]
    assert len(rows) == 1, [(r.cell, r.what) for r in res.rows if r.cell == label]
    return rows[0]


def kit_misses(res):
    return [m for m in res.misses if any(m.startswith(f"{k}, ") or m.startswith(k + ":")
                                         for k in KIT) or m.startswith("kit rows:")]


def set_figure(text: str, label: str, column: str, value=None, factor=None) -> str:
    # Deliberate test bug: one figure of one row of a copy of docs/datasheet.md
    # set to `value` or multiplied by `factor` (written with 9 significant
    # digits, so that a value near a tolerance's limit stays there).
    lines = text.splitlines()
    done = 0
    head = None
    for i, ln in enumerate(lines):
        cells = [c.strip() for c in ln.strip()[1:-1].split("|")] if ln.strip().startswith("|") \
            else []
        if cells and cells[0] == "cell":
            head = cells
        elif cells and head and cells[0] == label and cells[1] == CORNER:
            col = head.index(column)
            x = float(cells[col]) * factor if factor is not None else value
            cells[col] = f"{x:.9g}"
            lines[i] = "| " + " | ".join(cells) + " |"
            done += 1
    assert done == 1, f"{done} rows for {label}"
    return "\n".join(lines) + "\n"


def drop_row(text: str, label: str) -> str:
    # Deliberate test bug: one kit row taken out of a copy of docs/datasheet.md.
    out = [ln for ln in text.splitlines() if not ln.startswith(f"| {label} | ")]
    assert len(out) == len(text.splitlines()) - 1, label
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the real ones
def test_real_datasheet_kit_rows_pass(baseline):
    """docs/datasheet.md's four kit rows at tt_025C_0v50: each of area, delay,
    energy and leakage re-measured and within its tolerance; the whole gate
    passes, and the report says what it re-measured."""
    res, report = baseline
    assert res.passed, report
    for label in LABELS:
        for _, what, _ in FIGURES:
            r = kit_row(res, label, what)
            assert r.ok and r.lib is not None and r.bench is not None, report
    assert "not re-measured" not in report
    assert "note: the kit's rows of the datasheet at tt_025C_0v50 (4) are re-measured by this " \
           "bench: area, delay, energy, leakage" in report
    for label in LABELS:
        assert f"\n[{label}]\n" in report and f"\n  {label}: " in report


def test_kit_decks_written(tmp_path):
    """The datasheet deck of each family: every result the measure step
    reads is made by the deck, its ports and corner lines check."""
    c = config.corner(CORNER)
    for fam in ("inv", "c2"):
        f = family(fam)
        wrap = f".subckt qcbench_x {' '.join(f.ports)}\nX0 {' '.join(f.ports)} x\n.ends qcbench_x\n"
        ctx = bench_deck.datasheet_context(
            "x", "qcbench_x", f, family("inv"), "qcbench_inv", "inv", c,
            "/k/libs.tech/combined/sky130.lib.spice", ["/n/x.spice"], [wrap], 0.5,
            (0.5, 0.1, 0.9),
            1e-7, 1e-2, lambda rise: [(1e-7, 0.0 if rise else 0.5), (1.1e-7, 0.5 if rise else 0.0)],
            8e-9, 3e-10, 5e-5, {"gmin": 1e-15, "abstol": 1e-14, "chgtol": 1e-18,
                                "reltol": 1e-5}, 7e-15)
        text = bench_deck.render(fam, "datasheet", ctx)
        assert ".include /n/x.spice\n" + wrap in text
        assert tuple(spice.deck_ports(text)) == f.ports
        assert tuple(spice.deck_ports(text, "qcbench_inv")) == family("inv").ports
        spice.check_corner_lines(text, "deck", c["section"], c["temp_c"], (0.5, 0.1, 0.9))
        for n in measure.datasheet_names(f):
            assert f" {n} " in text, n
        assert len([ln for ln in text.splitlines() if ln.startswith("Xd_")]) == 2 * len(f.arcs())


def test_lef_area(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO k_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND k_1\n"
                   "MACRO k_2\n  CLASS CORE ;\nEND k_2\n")
    assert abs(kitrows.lef_area("k_1", lef) - 1.38 * 2.72) < 1e-12
    with pytest.raises(spice.BenchError, match=rf"{re.escape(str(lef))}: MACRO k_2: 0 SIZE"):
        kitrows.lef_area("k_2", lef)
    with pytest.raises(spice.BenchError, match=rf"{re.escape(str(lef))}: no MACRO k_3"):
        kitrows.lef_area("k_3", lef)


# ---------------------------------------------------------------- datasheet faults
@pytest.mark.fault("bench", "datasheet_times_two")
@pytest.mark.parametrize("column,what,_unit", FIGURES)
def test_kit_figure_times_two_fails(baseline, runner, tmp_path, column, what, _unit):
    """One figure of the maj3_1 row in the kit's own environment times 2 in a
    copy of docs/datasheet.md: that row and figure miss, as a factor of 2."""
    ds = tmp_path / "datasheet.md"
    ds.write_text(set_figure(DATASHEET.read_text(), ROW, column, factor=2.0))
    res, report = gate(tmp_path, runner, ds)
    assert not res.passed
    hits = [m for m in res.misses if m.startswith(f"{ROW}: datasheet {what} (datasheet.md): ")]
    assert hits and "a factor of 2" in hits[0], report
    assert len(res.misses) == 1, report
    assert not kit_row(res, ROW, what).ok


@pytest.mark.parametrize("column,what,unit", FIGURES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_kit_figure_at_tolerance_limits(baseline, runner, tmp_path, column, what, unit, sign):
    """One figure of the inv_1 row at equal load written as the bench's value
    times (1 +- (tol - step)) passes and times (1 +- (tol + step)) misses,
    naming the row and the figure; the step is 2 % of the tolerance."""
    label = LABELS[0]
    r0 = kit_row(baseline[0], label, what)
    tol, step = r0.tol, 0.02 * r0.tol
    for frac, ok in ((tol - step, True), (tol + step, False)):
        ds = tmp_path / f"datasheet_{ok}.md"
        ds.write_text(set_figure(DATASHEET.read_text(), label, column,
                                 value=r0.bench * (1 + sign * frac) / unit))
        res, report = gate(tmp_path, runner, ds)
        assert kit_row(res, label, what).ok is ok, report
        hit = [m for m in res.misses if m.startswith(f"{label}: datasheet {what} (")]
        assert bool(hit) is not ok and res.passed is ok, report


@pytest.mark.fault("bench", "input_missing")
@pytest.mark.parametrize("label", LABELS)
def test_kit_row_missing_fails(baseline, runner, tmp_path, label):
    ds = tmp_path / "datasheet.md"
    ds.write_text(drop_row(DATASHEET.read_text(), label))
    res, report = gate(tmp_path, runner, ds)
    k, env = label.split(", ", 1)
    assert f"{label}: datasheet datasheet.md: no row for kit cell {k} ({env}) at {CORNER}" \
        in res.misses, report
    assert len(res.misses) == 1, report


def test_no_kit_rows_nothing_runs(baseline, runner, tmp_path):
    """A datasheet with no kit rows at the corner: no kit deck is asked for,
    no kit miss, and the report says so."""
    text = DATASHEET.read_text()
    for label in LABELS:
        text = drop_row(text, label)
    # the kit's table, now empty, goes with its header
    text = re.sub(r"\n\| cell \| corner \|[^\n]*\n\|---[^\n]*\n(?=\n)", "\n", text)
    ds = tmp_path / "datasheet.md"
    ds.write_text(text)
    n = len(runner.asked)
    res, report = gate(tmp_path, runner, ds)
    assert res.passed, report
    asked = runner.asked[n:]
    assert asked and not [a for a in asked if "sky130_fd_sc_hd" in a], asked
    assert f"note: the datasheet has no kit rows at {CORNER}: none re-measured" in report


@pytest.mark.fault("bench", "input_garbled")
def test_kit_row_of_no_kit_cell_fails(baseline, runner, tmp_path):
    # Deliberate test bug: a kit row's label names an environment that is none
    # of the list's, in a copy of docs/datasheet.md
    bad = "sky130_fd_sc_hd__inv_1, at double load"
    ds = tmp_path / "datasheet.md"
    ds.write_text(DATASHEET.read_text().replace(f"| {LABELS[0]} |", f"| {bad} |"))
    res, report = gate(tmp_path, runner, ds)
    assert any(m.startswith(f"{bad}: datasheet datasheet.md: a kit row not ") for m in
               res.misses), report
    assert any(m.startswith(f"{LABELS[0]}: datasheet datasheet.md: no row ") for m in
               res.misses), report


# ---------------------------------------------------------------- the kit list
@pytest.mark.fault("bench", "input_missing")
def test_kit_list_missing_fails(baseline, runner, tmp_path, monkeypatch):
    p = tmp_path / "kit_cells.yaml"
    monkeypatch.setattr(kitcells, "list_path", lambda: p)
    res, report = gate(tmp_path, runner)
    assert f"kit rows: kit list missing: {p}" in res.misses, report
    assert not [r for r in res.rows if r.cell in LABELS]


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble,expect", [
    # Deliberate test bugs: a copy of compare/kit_cells.yaml garbled
    (lambda s: s.replace("  family: c2", "  family: [c2"), ": kit list not read: "),
    (lambda s: s.replace("  family: c2", "  family: c7"), "sky130_fd_sc_hd__maj3_1: field "
                                                         "'family'"),
    (lambda s: s.replace("  own_inv: sky130_fd_sc_hd__inv_1\n", "", 1),
     "sky130_fd_sc_hd__inv_1: field 'own_inv' missing"),
], ids=["not_yaml", "unknown_family", "field_missing"])
def test_kit_list_garbled_fails(baseline, runner, tmp_path, monkeypatch, garble, expect):
    src = config.REPO / "compare" / "kit_cells.yaml"
    p = tmp_path / "kit_cells.yaml"
    p.write_text(garble(src.read_text()))
    assert p.read_text() != src.read_text()
    monkeypatch.setattr(kitcells, "list_path", lambda: p)
    res, report = gate(tmp_path, runner)
    assert any(m.startswith(f"kit rows: {p}") and expect in m for m in res.misses), report
    assert not [r for r in res.rows if r.cell in LABELS]


# ---------------------------------------------------------------- the kit's netlists
@pytest.mark.fault("bench", "input_missing")
def test_kit_netlist_missing_fails(baseline, runner, tmp_path, monkeypatch):
    """A copy of the build without maj3_1's extraction: both of its rows
    miss, naming the netlist's path; inv_1's rows are still compared."""
    b = tmp_path / "build"
    for c in cards.cells():
        src = config.build_dir() / "cells" / c
        for rel in (f"pex/qc12t__{c}.pex.spice", f"qc12t__{c}.gds"):
            if (src / rel).is_file():
                (b / "cells" / c / rel).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(src / rel, b / "cells" / c / rel)
    for k in KIT:
        (b / "kit" / k).mkdir(parents=True)
        shutil.copy(kitcells.netlist_path(k), b / "kit" / k / f"{k}.pex.spice")
    gone = b / "kit" / KIT[1] / f"{KIT[1]}.pex.spice"
    gone.unlink()
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = gate(tmp_path, runner)
    for label in LABELS[2:]:
        assert any(m.startswith(f"{label}: ") and f"netlist missing: {gone}" in m
                   for m in res.misses), report
    assert all(kit_row(res, label, what).ok for label in LABELS[:2] for _, what, _ in FIGURES)
    assert res.misses and all(m.startswith(f"{KIT[1]}, ") for m in res.misses), report
