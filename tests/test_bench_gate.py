"""The independent bench's gate on the real Liberty (lib/qc12t__tt_025C_0v50.lib),
the real extracted netlists and the real datasheet (docs/datasheet.md, or,
for the fallback, build/cells/<cell>/char/tt_025C_0v50.json), and the faults
of the quorumcells library specification, §12 that belong to it, each
planted by a patch (tests/fixtures/bench/libpatch.py, every one a deliberate
test bug) in a copy inside the test's tmp folder.

ngspice runs once per deck and input: the fault tests share one set of
measurements through a runner that remembers runs of identical decks
(same cell, kind, netlist contents, supply, slew and load); the real
Liberty's test runs the command line itself, with its own ngspice sessions.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "fixtures" / "bench"))
import libpatch  # noqa: E402

from bench import run as bench_run  # noqa: E402
from bench.cells import CELLS  # noqa: E402
from quorumcells import config  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
PY = sys.executable
CORNER = "tt_025C_0v50"
LIB = config.LIB_DIR / f"qc12t__{CORNER}.lib"
DATASHEET = config.DOCS_DIR / "datasheet.md"
ARCS = [("inv_1", "Y", "A"), ("c2_vanberkel_1", "Q", "A"), ("c2_vanberkel_1", "Q", "B")]


@pytest.fixture(scope="session")
def runner(tmp_path_factory):
    """run_kind, remembering each distinct deck run (keyed by contents)."""
    cache = {}
    root = tmp_path_factory.mktemp("bench_runs")

    def run(cell, kind, p, run_dir):
        key = (cell.name, kind, bench_run.file_key(Path(p["netlist"])),
               tuple(sorted((k, bench_run.file_key(Path(v))) for k, v in p["others"].items())),
               p["vdd"], p["slew"], p["load"])
        if key not in cache:
            cache[key] = bench_run.run_kind(cell, kind, p, root / f"{len(cache)}_{cell.name}_{kind}")
        return cache[key]
    return run


def lib_text() -> str:
    assert LIB.is_file(), f"the real Liberty {LIB} is missing (make views)"
    return LIB.read_text()


def evaluate(tmp_path, text=None, datasheet=None, runner=None, name="copy.lib"):
    p = tmp_path / name
    p.write_text(lib_text() if text is None else text)
    res, report = bench_run.evaluate(p, datasheet, CORNER, run_root=tmp_path / "runs",
                                     runner=runner or bench_run.run_kind)
    (tmp_path / "report.txt").write_text(report)
    return res, report


@pytest.fixture(scope="session")
def baseline(runner, tmp_path_factory):
    """The gate on an unchanged copy of the real Liberty: its rows and misses."""
    res, _ = evaluate(tmp_path_factory.mktemp("baseline"), runner=runner)
    return res


def new_misses(res, baseline):
    return [m for m in res.misses if m not in baseline.misses]


def bench_value(baseline, cell, what_prefix):
    rows = [r for r in baseline.rows if r.cell == cell and r.what.startswith(what_prefix)]
    assert len(rows) == 1, [r.what for r in rows]
    return rows[0]


# ---------------------------------------------------------------- the real one
def test_real_liberty_passes_command_line():
    """python -m bench <liberty> from the repo root: exit 0, report PASS."""
    assert LIB.is_file(), f"{LIB} missing"
    cp = subprocess.run([PY, "-m", "bench", str(LIB.relative_to(REPO))], cwd=REPO,
                        capture_output=True, text=True)
    report = config.build_dir() / "bench" / "report.txt"
    assert report.is_file()
    assert cp.returncode == 0, cp.stdout[-3000:] + cp.stderr[-2000:]
    assert "RESULT: PASS" in cp.stdout


def test_script_form_runs(tmp_path):
    """python bench/run.py works from the repo root too (here on a missing
    Liberty: it must run, and fail)."""
    cp = subprocess.run([PY, "bench/run.py", str(tmp_path / "none.lib"), "--report",
                         str(tmp_path / "r.txt")], cwd=REPO, capture_output=True, text=True)
    assert cp.returncode == 1
    assert "Liberty missing" in cp.stdout


def test_roundtrip_copy_matches_original(baseline, runner, tmp_path):
    """The patches write the Liberty back with liberty-parser: an unchanged
    round trip must judge exactly as the original does."""
    from liberty.parser import parse_liberty
    res, _ = evaluate(tmp_path, str(parse_liberty(lib_text())), runner=runner)
    assert res.misses == baseline.misses
    assert [(r.what, r.lib, r.ok) for r in res.rows] == [(r.what, r.lib, r.ok)
                                                        for r in baseline.rows]


# ---------------------------------------------------------------- Liberty faults
@pytest.mark.fault("liberty", "rise_fall_swapped")
@pytest.mark.parametrize("cell,pin,rel", ARCS)
@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"),
                                 ("rise_transition", "fall_transition")])
def test_rise_fall_swapped_fails(baseline, runner, tmp_path, cell, pin, rel, a, b):
    text = libpatch.swap_tables(lib_text(), f"qc12t__{cell}", pin, rel, a, b)
    res, report = evaluate(tmp_path, text, runner=runner)
    assert not res.passed
    hits = [m for m in new_misses(res, baseline) if m.startswith(f"{cell}: {rel}->{pin} ")
            and (f" {a}[" in m or f" {b}[" in m)]
    assert hits, report


@pytest.mark.fault("liberty", "table_times_two")
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition", "rise_power", "fall_power"])
@pytest.mark.parametrize("cell,pin,rel", [ARCS[0], ARCS[2]])
def test_table_times_two_fails(baseline, runner, tmp_path, cell, pin, rel, table):
    text = libpatch.scale_table(lib_text(), f"qc12t__{cell}", pin, rel, table, 2.0)
    res, report = evaluate(tmp_path, text, runner=runner)
    assert not res.passed
    assert any(f"{rel}->{pin} " in m and f"{table}[" in m for m in new_misses(res, baseline)), report


@pytest.mark.fault("liberty", "table_times_two")
@pytest.mark.parametrize("patch,what", [
    (lambda t: libpatch.scale_pin_attr(t, "qc12t__c2_vanberkel_1", "B", "rise_capacitance", 2),
     "pin B rise_capacitance"),
    (lambda t: libpatch.scale_pin_attr(t, "qc12t__inv_1", "A", "capacitance", 2),
     "pin A capacitance"),
    (lambda t: libpatch.scale_leakage(t, "qc12t__c2_vanberkel_1", "A&B&Q", 2),
     "leakage_power when A&B&Q"),
    (lambda t: libpatch.scale_cell_attr(t, "qc12t__inv_1", "cell_leakage_power", 2),
     "cell_leakage_power"),
    (lambda t: libpatch.scale_cell_attr(t, "qc12t__tap_1", "area", 2), "area"),
], ids=["rise_capacitance", "capacitance", "leakage_state", "cell_leakage", "area"])
def test_scalar_times_two_fails(baseline, runner, tmp_path, patch, what):
    res, report = evaluate(tmp_path, patch(lib_text()), runner=runner)
    assert not res.passed
    assert any(f": {what}" in m for m in new_misses(res, baseline)), report


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("key,slots", [("rise_capacitance_range", "max_in_min"),
                                       ("rise_capacitance_range", "min_max_swapped"),
                                       ("fall_capacitance_range", "min_max_swapped")])
def test_worst_for_least_fails(baseline, runner, tmp_path, key, slots):
    """The C-element's pin A: the greatest capacitance written in the range's
    least slot, or the two slots exchanged (the other ranges: the test
    below)."""
    text = lib_text()
    lo, hi = libpatch.get_range(text, "qc12t__c2_vanberkel_1", "A", key)
    assert hi > lo
    new = (hi, hi) if slots == "max_in_min" else (hi, lo)
    text = libpatch.set_range(text, "qc12t__c2_vanberkel_1", "A", key, new)
    res, report = evaluate(tmp_path, text, runner=runner)
    assert not res.passed
    assert any(m.startswith(f"c2_vanberkel_1: pin A {key} m") for m in new_misses(res, baseline)), \
        report


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("pin,key", [("A", "fall_capacitance_range"), ("B", "rise_capacitance_range"),
                                     ("B", "fall_capacitance_range")])
def test_worst_for_least_in_narrow_ranges(baseline, runner, tmp_path, pin, key):
    """The greatest capacitance written in the least slot of each other range
    of the C-element's pins. These ranges span fewer than two of the bench's
    capacitance tolerances (the report prints each span), yet more than one:
    the greatest value in the least slot lies outside the tolerance."""
    text = lib_text()
    lo, hi = libpatch.get_range(text, "qc12t__c2_vanberkel_1", pin, key)
    assert hi > lo
    text = libpatch.set_range(text, "qc12t__c2_vanberkel_1", pin, key, (hi, hi))
    res, report = evaluate(tmp_path, text, runner=runner)
    assert not res.passed, report
    assert any(m.startswith(f"c2_vanberkel_1: pin {pin} {key} m") for m in new_misses(res, baseline)), \
        report


@pytest.mark.fault("liberty", "timing_sense_flipped")
@pytest.mark.parametrize("cell,pin,rel", ARCS)
def test_timing_sense_flipped_fails(baseline, runner, tmp_path, cell, pin, rel):
    text = libpatch.flip_sense(lib_text(), f"qc12t__{cell}", pin, rel)
    res, report = evaluate(tmp_path, text, runner=runner)
    assert not res.passed
    assert any(f"{rel}->{pin} timing_sense" in m for m in new_misses(res, baseline)), report


# ----------------------------------------------- the tolerance at its two limits
@pytest.mark.parametrize("sign", [+1, -1])
def test_entry_at_tolerance_limits(baseline, runner, tmp_path, sign):
    """c2_vanberkel_1 A->Q cell_rise at the point, rewritten to the bench's
    value times (1 +- (tol - step)) passes its row and (1 +- (tol + step))
    misses it; the step is 1 % of the tolerance."""
    cell = CELLS["c2_vanberkel_1"]
    i, j = cell.point
    row = bench_value(baseline, "c2_vanberkel_1", f"A->Q cell_rise[{i}][{j}]")
    tol = row.tol
    step = 0.01 * tol
    for frac, ok in ((tol - step, True), (tol + step, False)):
        v_ns = row.bench * (1 + sign * frac) / 1e-9
        text = libpatch.set_table_value(lib_text(), "qc12t__c2_vanberkel_1", "Q", "A",
                                        "cell_rise", i, j, v_ns)
        res, report = evaluate(tmp_path, text, runner=runner, name=f"lim_{ok}.lib")
        r = bench_value(res, "c2_vanberkel_1", f"A->Q cell_rise[{i}][{j}]")
        assert r.ok is ok, report
        assert (new_misses(res, baseline) == []) is ok, report


# ---------------------------------------------------------------- datasheet
@pytest.mark.fault("bench", "datasheet_times_two")
@pytest.mark.parametrize("column,what", [("delay (ns)", "delay"), ("energy (fJ)", "energy"),
                                         ("leakage (pW)", "leakage"),
                                         ("area (um^2)", "area")])
def test_datasheet_figure_times_two_fails(baseline, runner, tmp_path, column, what):
    assert DATASHEET.is_file(), f"{DATASHEET} missing (make datasheet)"
    ds = tmp_path / "datasheet.md"
    ds.write_text(libpatch.scale_datasheet(DATASHEET.read_text(), "c2_vanberkel_1", column, 2.0))
    res, report = evaluate(tmp_path, datasheet=ds, runner=runner)
    assert not res.passed
    assert any(m.startswith(f"c2_vanberkel_1: datasheet {what} ") for m in res.misses), report


def _markdown_from_char(tmp_path) -> Path:
    """A datasheet in docs/datasheet.md's layout, its figures taken from the
    characterisation results (as the datasheet writer takes them)."""
    import json
    from bench.dsread import HEADER
    lines = ["# datasheet (test copy)", "", "| " + " | ".join(HEADER) + " |",
             "|" + "---|" * len(HEADER)]
    for c in CELLS:
        d = json.loads((config.build_dir() / "cells" / c / "char" / f"{CORNER}.json").read_text())
        ds = d["datasheet"]
        lines.append(f"| {c} | {CORNER} | {ds['area_um2']:.3f} | 0.20 | {ds['delay_s'] * 1e9:.3f} | "
                     f"{ds['energy_j'] * 1e15:.3f} | {ds['leakage_w'] * 1e12:.3f} | R1 |")
    p = tmp_path / "datasheet.md"
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.fault("bench", "datasheet_times_two")
@pytest.mark.parametrize("column,what", [(None, None), ("energy (fJ)", "energy"),
                                         ("delay (ns)", "delay"), ("row", "rows for inv_1")])
def test_markdown_datasheet_from_char_results(baseline, runner, tmp_path, column, what):
    """The markdown path on figures in the writer's layout: unchanged, no
    datasheet row misses; one figure times 2, that row misses; a row gone,
    that cell misses."""
    ds = _markdown_from_char(tmp_path)
    if column == "row":
        # Deliberate test bug: inv_1's row taken out of a copy of the datasheet.
        ds.write_text("\n".join(ln for ln in ds.read_text().splitlines()
                                if not ln.startswith("| inv_1 ")) + "\n")
    elif column:
        ds.write_text(libpatch.scale_datasheet(ds.read_text(), "inv_1", column, 2.0))
    res, report = evaluate(tmp_path, datasheet=ds, runner=runner)
    ds_misses = [m for m in res.misses if " datasheet " in m]
    if column is None:
        assert ds_misses == [], report
    elif column == "row":
        assert any(m.startswith("inv_1: datasheet ") and what in m for m in ds_misses), report
    else:
        assert any(m.startswith(f"inv_1: datasheet {what} ") for m in ds_misses), report


def _tmp_build(tmp_path, drop=None, edit=None):
    """A copy of the build folders the gate reads (netlists, GDS, char JSONs)."""
    b = tmp_path / "build"
    for c in list(CELLS) + ["tap_1"]:
        src = config.build_dir() / "cells" / c
        dst = b / "cells" / c
        for rel in (f"pex/qc12t__{c}.pex.spice", f"qc12t__{c}.gds", f"char/{CORNER}.json"):
            if (src / rel).is_file():
                (dst / rel).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(src / rel, dst / rel)
    if drop:
        (b / drop).unlink()
    if edit:
        p = b / edit[0]
        p.write_text(edit[1](p.read_text()))
    return b


def _scale_char_datasheet(key):
    def f(text):
        # Deliberate test bug: doubles one datasheet figure in a copy of a
        # characterisation result.
        import json
        d = json.loads(text)
        d["datasheet"][key] *= 2
        return json.dumps(d)
    return f


@pytest.mark.fault("bench", "datasheet_times_two")
@pytest.mark.parametrize("key,what", [("delay_s", "delay"), ("energy_j", "energy")])
def test_char_json_datasheet_times_two_fails(baseline, runner, tmp_path, monkeypatch, key, what):
    b = _tmp_build(tmp_path, edit=(f"cells/inv_1/char/{CORNER}.json", _scale_char_datasheet(key)))
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = evaluate(tmp_path, datasheet="char", runner=runner)
    assert any(m.startswith(f"inv_1: datasheet {what} (char json)") for m in res.misses), report


@pytest.mark.fault("bench", "input_missing")
def test_datasheet_missing_fails(runner, tmp_path):
    res, report = evaluate(tmp_path, datasheet=tmp_path / "none.md", runner=runner)
    assert not res.passed
    assert any("datasheet missing" in m for m in res.misses), report


@pytest.mark.fault("bench", "input_garbled")
def test_datasheet_garbled_fails(runner, tmp_path):
    ds = tmp_path / "datasheet.md"
    ds.write_text((Path(__file__).parent / "fixtures" / "bench" / "datasheet_ok.md")
                  .read_text().replace("| 76.370 |", "| 76,370 |"))
    res, report = evaluate(tmp_path, datasheet=ds, runner=runner)
    assert not res.passed
    assert any("not a number" in m for m in res.misses), report


# ---------------------------------------------------------------- every gate
@pytest.mark.fault("bench", "input_missing")
def test_liberty_missing_fails(tmp_path):
    cp = subprocess.run([PY, "-m", "bench", str(tmp_path / "none.lib"), "--report",
                         str(tmp_path / "r.txt")], cwd=REPO, capture_output=True, text=True)
    assert cp.returncode == 1
    assert "Liberty missing" in cp.stdout
    assert "RESULT: FAIL" in (tmp_path / "r.txt").read_text()


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble", [lambda s: s[: len(s) // 3],
                                    lambda s: s.replace("cell_rise (", "cell_rise ((", 1),
                                    lambda s: s.replace("values (\"", "values (\"x", 1)],
                         ids=["truncated", "syntax", "word_in_table"])
def test_liberty_garbled_fails(tmp_path, garble):
    p = tmp_path / "garbled.lib"
    p.write_text(garble(lib_text()))
    cp = subprocess.run([PY, "-m", "bench", str(p), "--report", str(tmp_path / "r.txt")],
                        cwd=REPO, capture_output=True, text=True)
    assert cp.returncode == 1, cp.stdout[-2000:]
    assert "RESULT: FAIL" in cp.stdout


@pytest.mark.fault("bench", "input_missing")
def test_netlist_missing_fails(runner, tmp_path, monkeypatch):
    b = _tmp_build(tmp_path, drop="cells/c2_vanberkel_1/pex/qc12t__c2_vanberkel_1.pex.spice")
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = evaluate(tmp_path, runner=runner)
    assert not res.passed
    assert any(m.startswith("c2_vanberkel_1: netlist missing") for m in res.misses), report


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("edit,expect", [
    (lambda s: s.replace(".subckt qc12t__inv_1 A Y ", ".subckt qc12t__inv_1 Y A "), ".subckt ports"),
    (lambda s: s.replace(".ends", ""), "no .ends"),
    (lambda s: s.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"), "inv_1"),
], ids=["ports_swapped", "truncated", "unknown_device"])
def test_netlist_garbled_fails(runner, tmp_path, monkeypatch, edit, expect):
    b = _tmp_build(tmp_path, edit=("cells/inv_1/pex/qc12t__inv_1.pex.spice", edit))
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = evaluate(tmp_path, runner=runner)
    assert not res.passed
    assert any(m.startswith("inv_1: ") and expect in m for m in res.misses), report


@pytest.mark.fault("bench", "tool_missing")
def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "/nonexistent/ngspice")
    res, report = evaluate(tmp_path)                  # the real runner, no remembered runs
    assert not res.passed
    for c in CELLS:
        assert any(m.startswith(f"{c}: ") and "tool not found: ngspice" in m
                   for m in res.misses), report
    cp = subprocess.run([PY, "-m", "bench", str(LIB), "--report", str(tmp_path / "r.txt")],
                        cwd=REPO, capture_output=True, text=True,
                        env={**os.environ, "NGSPICE": "/nonexistent/ngspice"})
    assert cp.returncode == 1
