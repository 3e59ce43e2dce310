"""The independent bench's gate on the real Liberty files (build/lib/qc12t__<corner>.lib,
or the folder QC_BENCH_LIBS names), the real extracted netlists, cards and
datasheet, and the faults of the quorumcells library specification, §12 that
belong to it, each planted by a patch (tests/cases/bench/libpatch.py,
every one a deliberate test bug) in a copy inside the test's tmp folder, at
tt_025C_0v50 and at ss_n40C_0v50.

ngspice runs once per distinct deck: the fault tests share one set of
measurements through a runner that remembers the output of each deck (keyed
by the deck's text and the contents of every file it includes); the real
Liberty's tests run the command line itself, with their own ngspice
sessions.
"""
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "bench"))
import libpatch  # noqa: E402

from bench import compare, deck as bench_deck, run as bench_run, shape, spice  # noqa: E402
from bench.cells import read_card  # noqa: E402
from bench.families import family  # noqa: E402
from quorumcells import cards, config  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
PY = sys.executable
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50"]
LIB_DIR = Path(os.environ.get("QC_BENCH_LIBS") or config.views_dir())
DATASHEET = config.DOCS_DIR / "datasheet.md"
CELLS = sorted(c.cell for c in cards.cards() if c.characterise)   # the characterised cells
ARCS = [("inv_1", "Y", "A"), ("c2_vanberkel_1", "Q", "A"), ("c2_vanberkel_1", "Q", "B")]


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"qc12t__{corner}.lib"


def lib_text(corner: str) -> str:
    p = lib_path(corner)
    assert p.is_file(), f"the real Liberty {p} is missing (make views)"
    return p.read_text()


def _in_cell(text: str, cell: str, fn) -> str:
    """`fn` applied to one cell's group of a Liberty text alone (from its
    cell ("qc12t__<cell>") line to the next cell's), whatever cells lie
    before it."""
    a = text.index(f'cell ("{config.full_name(cell)}")')
    b = text.find("\n    cell (", a + 1)
    b = len(text) if b < 0 else b
    return text[:a] + fn(text[a:b]) + text[b:]


def _deck_key(text: str) -> str:
    """The deck's text with its include paths taken out (they differ between
    build copies), and the contents of every file it includes."""
    h = hashlib.sha256(re.sub(r"^\.include\s+\S+", ".include", text, flags=re.M).encode())
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M):
        h.update(bench_run.file_key(Path(inc)).encode())
    return h.hexdigest()


@pytest.fixture(scope="session")
def runner(tmp_path_factory):
    """spice.run, remembering the output of each distinct deck."""
    cache = {}
    root = tmp_path_factory.mktemp("bench_runs")

    def run(text, run_dir, where):
        key = _deck_key(text)
        if key not in cache:
            # a folder per distinct deck: the gate runs two decks at once
            cache[key] = spice.run(text, root / key[:16], where)
        return cache[key]
    return run


def evaluate(tmp_path, corner, text=None, datasheet=None, runner=None, name="copy.lib"):
    p = tmp_path / name
    p.write_text(lib_text(corner) if text is None else text)
    res, report = bench_run.evaluate(p, datasheet, corner, run_root=tmp_path / "runs",
                                     runner=runner or bench_run.run_deck)
    (tmp_path / f"report.{name}.txt").write_text(report)
    return res, report


@pytest.fixture(scope="session")
def baselines(runner, tmp_path_factory):
    """The gate on an unchanged copy of each corner's real Liberty."""
    return {k: evaluate(tmp_path_factory.mktemp(f"baseline_{k}"), k, runner=runner)[0]
            for k in CORNERS}


@pytest.fixture(scope="session")
def bench_shapes(runner, tmp_path_factory):
    """The bench's own edge shape per corner (the same deck the gate runs)."""
    out = {}
    inv = family("inv")
    for k in CORNERS:
        c = config.corner(k)
        ctx = shape.context(c, str(config.models_lib()), str(bench_run.netlist_path("inv_1")),
                            inv, "qc12t__inv_1", float(c["vdd_v"]))
        out[k] = shape.derive(k, bench_deck.render("inv", "shape", ctx),
                              tmp_path_factory.mktemp(f"shape_{k}"), float(c["vdd_v"]), runner)
    return out


def _plain(m: str) -> str:
    """A miss without the run folder of its log (each evaluation has its own)."""
    return re.sub(r"\(log [^)]*\)|log /\S+\)", "(log)", m)


def new_misses(res, baseline):
    old = {_plain(m) for m in baseline.misses}
    return [m for m in res.misses if _plain(m) not in old]


def bench_row(res, cell, what_prefix):
    rows = [r for r in res.rows if r.cell == cell and r.what.startswith(what_prefix)]
    assert len(rows) == 1, [r.what for r in rows]
    return rows[0]


# ---------------------------------------------------------------- the real ones
@pytest.mark.parametrize("corner", CORNERS + ["ff_125C_0v50", "tt_025C_1v80"])
def test_real_liberty_passed_in_this_build(corner):
    """The build ran `python -m bench <build/lib Liberty> --corner K --datasheet
    docs/datasheet.md --report build/bench/report.K.txt` at each Liberty corner
    (the Makefile's bench rule, which fails the build on a non-zero exit): its
    report is there, names this build's Liberty and says PASS with entries
    compared. Not run again here: the command and its exit are the build's."""
    rep = config.build_dir() / "bench" / f"report.{corner}.txt"
    assert rep.is_file(), f"{rep} missing: the build's bench did not run at {corner}"
    text = rep.read_text()
    m = re.search(r"^RESULT: PASS \((\d+) entries compared, 0 misses\) at corner (\S+), (\S+)$",
                  text, re.M)
    assert m, f"{rep}: no passing RESULT line"
    assert int(m[1]) > 0 and m[2] == corner
    assert Path(m[3]).name == lib_path(corner).name


def test_script_form_runs(tmp_path):
    """python bench/run.py works from the repo root too (here on a missing
    Liberty: it must run, and fail)."""
    cp = subprocess.run([PY, "bench/run.py", str(tmp_path / "none.lib"), "--corner",
                         "tt_025C_0v50", "--report", str(tmp_path / "r.txt")], cwd=REPO,
                        capture_output=True, text=True)
    assert cp.returncode == 1
    assert "Liberty missing" in cp.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_roundtrip_copy_matches_original(baselines, runner, tmp_path, corner):
    """The patches write the Liberty back with liberty-parser (and its leading
    comment): an unchanged round trip must judge exactly as the original."""
    from liberty.parser import parse_liberty
    text = lib_text(corner)
    res, _ = evaluate(tmp_path, corner, libpatch.header(text) + str(parse_liberty(text)),
                      runner=runner)
    assert [_plain(m) for m in res.misses] == [_plain(m) for m in baselines[corner].misses]
    assert [(r.what, r.lib, r.ok) for r in res.rows] == [(r.what, r.lib, r.ok)
                                                        for r in baselines[corner].rows]


# ---------------------------------------------------------------- Liberty faults
@pytest.mark.fault("liberty", "rise_fall_swapped")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,rel", ARCS)
@pytest.mark.parametrize("a,b", [("cell_rise", "cell_fall"),
                                 ("rise_transition", "fall_transition")])
def test_rise_fall_swapped_fails(baselines, runner, tmp_path, corner, cell, pin, rel, a, b):
    text = libpatch.swap_tables(lib_text(corner), f"qc12t__{cell}", pin, rel, a, b)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    hits = [m for m in new_misses(res, baselines[corner])
            if m.startswith(f"{cell}: {rel}->{pin} ") and (f" {a}[" in m or f" {b}[" in m)
            and "swapped (rise and fall)" in m]
    assert hits, report
    assert f"RESULT: FAIL ({len(res.misses)} misses) at corner {corner}, " in report


@pytest.mark.fault("liberty", "table_times_two")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition", "rise_power", "fall_power"])
@pytest.mark.parametrize("cell,pin,rel", [ARCS[0], ARCS[2]])
def test_table_times_two_fails(baselines, runner, tmp_path, corner, cell, pin, rel, table):
    text = libpatch.scale_table(lib_text(corner), f"qc12t__{cell}", pin, rel, table, 2.0)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    assert any(m.startswith(f"{cell}: {rel}->{pin} ") and f"{table}[" in m
               and "a factor of 2" in m for m in new_misses(res, baselines[corner])), report
    assert f"RESULT: FAIL ({len(res.misses)} misses) at corner {corner}, " in report


@pytest.mark.fault("liberty", "table_times_two")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("patch,cell,what", [
    (lambda t: libpatch.scale_pin_attr(t, "qc12t__c2_vanberkel_1", "B", "rise_capacitance", 2),
     "c2_vanberkel_1", "pin B rise_capacitance"),
    (lambda t: libpatch.scale_pin_attr(t, "qc12t__inv_1", "A", "capacitance", 2),
     "inv_1", "pin A capacitance"),
    (lambda t: libpatch.scale_leakage(t, "qc12t__c2_vanberkel_1", "A&B&Q", 2),
     "c2_vanberkel_1", "leakage_power when A&B&Q"),
    (lambda t: libpatch.scale_cell_attr(t, "qc12t__inv_1", "cell_leakage_power", 2),
     "inv_1", "cell_leakage_power"),
    (lambda t: libpatch.scale_cell_attr(t, "qc12t__tap_1", "area", 2), "tap_1", "area"),
], ids=["rise_capacitance", "capacitance", "leakage_state", "cell_leakage", "area"])
def test_scalar_times_two_fails(baselines, runner, tmp_path, corner, patch, cell, what):
    res, report = evaluate(tmp_path, corner, patch(lib_text(corner)), runner=runner)
    assert not res.passed
    assert any(m.startswith(f"{cell}: {what}") and "a factor of 2" in m
               for m in new_misses(res, baselines[corner])), report


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin,key", [("A", "rise_capacitance_range"),
                                     ("A", "fall_capacitance_range"),
                                     ("B", "rise_capacitance_range"),
                                     ("B", "fall_capacitance_range")])
@pytest.mark.parametrize("slots", ["max_in_min", "min_in_max"])
def test_least_for_greatest_fails(baselines, runner, tmp_path, corner, pin, key, slots):
    """The C-element's capacitance ranges: the greatest value written in the
    least slot, or the least in the greatest slot."""
    text = lib_text(corner)
    lo, hi = libpatch.get_range(text, "qc12t__c2_vanberkel_1", pin, key)
    assert hi > lo
    new = (hi, hi) if slots == "max_in_min" else (lo, lo)
    text = libpatch.set_range(text, "qc12t__c2_vanberkel_1", pin, key, new)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed, report
    slot = "min" if slots == "max_in_min" else "max"
    meaning = "(max for min)" if slots == "max_in_min" else "(min for max)"
    assert any(m.startswith(f"c2_vanberkel_1: pin {pin} {key} {slot}") and meaning in m
               for m in new_misses(res, baselines[corner])), report


# the pins' limits: max_transition (an input) and max_capacitance (an output)
LIMITS = [("c2_vanberkel_1", "B", "max_transition", ("Q", "B", "index_1"), 1e-9, "s"),
          ("inv_1", "Y", "max_capacitance", ("Y", "A", "index_2"), 1e-12, "F")]


@pytest.mark.fault("liberty", "max_for_min")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,key,tab,unit,_u", LIMITS)
def test_limit_least_for_greatest_fails(baselines, runner, tmp_path, corner, cell, pin, key,
                                        tab, unit, _u):
    """One pin's limit written as the least index of its tables (the
    writer's first index for its last): the bench names it min for max in
    the limit's row, and finds the library's own simulated edge (or the
    datasheet's FO4 load) beyond it."""
    text = lib_text(corner)
    idx = libpatch.table_index(text, f"qc12t__{cell}", tab[0], tab[1], "cell_rise", tab[2])
    assert libpatch.get_pin_attr(text, f"qc12t__{cell}", pin, key) == idx[-1] > idx[0]
    text = libpatch.set_pin_attr(text, f"qc12t__{cell}", pin, key, idx[0])
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    new = new_misses(res, baselines[corner])
    assert any(m.startswith(f"{cell}: pin {pin} {key}: ") and "(min for max)" in m
               for m in new), report
    bound = ("output transition the bench simulated" if key == "max_transition"
             else "below the datasheet's FO4 load")
    assert any(m.startswith(f"{cell}: pin {pin} {key} ") and bound in m for m in new), report
    assert all(m.startswith(f"{cell}: pin {pin} {key}") for m in new), new


@pytest.mark.fault("liberty", "table_times_two")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,key,tab,unit,_u", LIMITS)
@pytest.mark.parametrize("factor,words", [(2.0, "a factor of 2"), (0.5, "a factor of 1/2")])
def test_limit_times_two_fails(baselines, runner, tmp_path, corner, cell, pin, key, tab, unit,
                               _u, factor, words):
    text = lib_text(corner)
    v = libpatch.get_pin_attr(text, f"qc12t__{cell}", pin, key)
    text = libpatch.set_pin_attr(text, f"qc12t__{cell}", pin, key, v * factor)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert any(m.startswith(f"{cell}: pin {pin} {key}: ") and words in m
               for m in new_misses(res, baselines[corner])), report


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,key,tab,unit,_u", LIMITS)
@pytest.mark.parametrize("frac,ok", [(2e-6, False), (-2e-6, False), (5e-7, True), (-5e-7, True)])
def test_limit_at_its_tolerance(baselines, runner, tmp_path, corner, cell, pin, key, tab, unit,
                                _u, frac, ok):
    """The limit's row at 1e-6: 2e-6 either way misses it, 5e-7 passes."""
    text = lib_text(corner)
    v = libpatch.get_pin_attr(text, f"qc12t__{cell}", pin, key)
    text = libpatch.set_pin_attr(text, f"qc12t__{cell}", pin, key, v * (1 + frac))
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    rows = [r for r in res.rows if r.cell == cell and r.what == f"pin {pin} {key}"]
    assert len(rows) == 1 and rows[0].ok is ok, report
    assert any(m.startswith(f"{cell}: pin {pin} {key}: ") for m in res.misses) is not ok


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("cell,pin,key,tab,unit,_u", LIMITS)
def test_limit_missing_fails_by_name(runner, tmp_path, cell, pin, key, tab, unit, _u):
    """A copy of the Liberty with one pin's limit line taken out (a
    deliberate test bug): the bench cannot read it and fails, naming the
    cell, pin and attribute."""
    text = lib_text("tt_025C_0v50")
    a = text.index(f'cell ("qc12t__{cell}")')
    p = text.index(f'pin ("{pin}")', a)
    m = re.compile(rf"\n\s*{key} : [^;]*;").search(text, p)
    res, report = evaluate(tmp_path, "tt_025C_0v50", text[:m.start()] + text[m.end():],
                           runner=runner)
    assert not res.passed
    assert any(m.startswith(f"Liberty: copy.lib cell qc12t__{cell} pin {pin}: attribute {key} "
                            f"missing") for m in res.misses), report


MT_PATCH = REPO / "tests" / "cases" / "patches" / "max_transition_least_index.patch"


@pytest.mark.fault("liberty", "max_for_min")
def test_a_writer_taking_the_least_index_is_caught(baselines, runner, tmp_path, patched_copy):
    """The issue's input: a copy of the project whose Liberty writer takes the
    least index_1 as each input pin's max_transition (the deliberate test
    bug of tests/cases/patches/max_transition_least_index.patch). The copy
    writes each corner's Liberty from this build's characterisation; the
    project's Liberty gate fails every one, naming the file and each cell,
    pin and value, and the bench fails it at its corners, naming min for max."""
    work = patched_copy("quorumcells/views/liberty.py", MT_PATCH)
    env = dict(os.environ, PYTHONPATH=str(work), QC_BUILD=str(config.build_dir()),
               QC_SHARED=str(config.shared_dir()))
    pins = [(c.cell, n) for c in cards.cards() if c.characterise for n in c.family.inputs]
    assert pins
    for corner in cards.liberty_corners():
        out = tmp_path / f"qc12t__{corner}.lib"
        cp = subprocess.run([PY, "-m", "quorumcells.views", "liberty", "--corner", corner,
                             "--out", str(out)], cwd=work, env=env, capture_output=True,
                            text=True, timeout=300)
        assert cp.returncode == 0, cp.stdout + cp.stderr
        idx = libpatch.table_index(lib_text(corner), "qc12t__inv_1", "Y", "A", "cell_rise",
                                   "index_1")
        cp = subprocess.run([PY, "-m", "quorumcells.views", "check-liberty", str(out)],
                            cwd=REPO, capture_output=True, text=True, timeout=300)
        assert cp.returncode == 1, cp.stdout + cp.stderr
        assert f"Liberty gate {out}: FAIL, {len(pins)} problem(s)" in cp.stdout, cp.stdout
        for cell, pin in pins:
            assert (f"qc12t__{cell} pin {pin}: max_transition {idx[0]:g} is not the greatest "
                    f"index_1 of its arcs' tables, {idx[-1]:g}: the least index_1 written "
                    f"where the greatest belongs (min for max)") in cp.stdout, cp.stdout
        if corner in CORNERS:
            res, report = bench_run.evaluate(out, None, corner, run_root=tmp_path / "runs",
                                             runner=runner)
            new = new_misses(res, baselines[corner])
            for cell, pin in pins:
                assert any(m.startswith(f"{cell}: pin {pin} max_transition: ")
                           and "(min for max)" in m for m in new), report


def _limits_case(slow_order, max_tr, max_cap, fo4_cap):
    """Synthetic inputs of bench.run._limits_hold: two cells' simulated output
    transitions (1 ns and 5 ns, in slow_order), inv_1's pin A capacitance,
    and one library cell whose pin A and output Y carry the given limits."""
    from bench import libread
    t1, t2 = slow_order
    measured = {"inv_1": {"arcs": {("Y", "A"): {"rise_transition": t1, "fall_transition": t1}},
                          "pins": {"A": {"capacitance": fo4_cap / 4}}},
                "c2_vanberkel_1": {"arcs": {("Q", "A"): {"rise_transition": t2,
                                                         "fall_transition": t2}},
                                   "pins": {}}}
    lc = libread.LibCell(name="qc12t__inv_1", area=1.0,
                         pins={"A": {"max_transition": max_tr}},
                         outputs={"Y": {"max_capacitance": max_cap}})
    lib = libread.Library(path=Path("x.lib"), name="x", units={}, thresholds={},
                          nom_voltage=0.5, nom_temperature=25.0, cells={"qc12t__inv_1": lc})
    res = compare.Result()
    bench_run._limits_hold(res, lib, {"inv_1": read_card("inv_1")}, measured)
    return res


@pytest.mark.parametrize("slow_order", [(1e-9, 5e-9), (5e-9, 1e-9)])
@pytest.mark.parametrize("max_tr,ok", [(3e-9, False), (6e-9, True)])
def test_limits_hold_against_the_slowest_edge_in_either_order(slow_order, max_tr, ok):
    """Unequal simulated edges in both orders: a max_transition between them
    fails (the slowest, not the fastest, is held against it); one above
    both passes."""
    res = _limits_case(slow_order, max_tr, 1e-13, 8e-15)
    assert res.passed is ok, res.misses
    if not ok:
        slow = "c2_vanberkel_1 A->Q" if slow_order[1] > slow_order[0] else "inv_1 A->Y"
        assert any("pin A max_transition 3 ns is below the 5 ns output transition the bench "
                   f"simulated ({slow} " in m for m in res.misses), res.misses


@pytest.mark.parametrize("max_cap,ok", [(7.9e-15, False), (8.1e-15, True)])
def test_limits_hold_against_the_fo4_load(max_cap, ok):
    res = _limits_case((1e-9, 5e-9), 6e-9, max_cap, 8e-15)
    assert res.passed is ok, res.misses
    if not ok:
        assert any("pin Y max_capacitance 7.9 fF is below the datasheet's FO4 load, 8 fF"
                   in m for m in res.misses), res.misses


@pytest.mark.fault("liberty", "timing_sense_flipped")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,rel", ARCS)
def test_timing_sense_flipped_fails(baselines, runner, tmp_path, corner, cell, pin, rel):
    text = libpatch.flip_sense(lib_text(corner), f"qc12t__{cell}", pin, rel)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    assert any(m.startswith(f"{cell}: {rel}->{pin} timing_sense")
               for m in new_misses(res, baselines[corner])), report


@pytest.mark.fault("liberty", "table_missing")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", ["cell_fall", "fall_power"])
def test_table_missing_fails(runner, tmp_path, corner, table):
    text = libpatch.drop_table(lib_text(corner), "qc12t__c2_vanberkel_1", "Q", "B", table)
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    where = "timing(B)" if table.startswith("cell") else "internal_power(B)"
    assert any(m.startswith(f"Liberty: copy.lib cell qc12t__c2_vanberkel_1 pin Q {where}: "
                            f"group {table} missing") for m in res.misses), report


@pytest.mark.fault("liberty", "nan")
@pytest.mark.parametrize("corner", CORNERS)
def test_nan_fails(runner, tmp_path, corner):
    text = libpatch.set_table_value(lib_text(corner), "qc12t__inv_1", "Y", "A",
                                    "rise_transition", 3, 2, float("nan"))
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    assert any(m.startswith("Liberty: copy.lib cell qc12t__inv_1 pin Y timing(A) "
                            "rise_transition values: not finite: ") for m in res.misses), report


@pytest.mark.fault("liberty", "index_not_increasing")
@pytest.mark.parametrize("corner", CORNERS)
def test_index_not_increasing_fails(runner, tmp_path, corner):
    text = libpatch.swap_index_1(lib_text(corner), "qc12t__c2_vanberkel_1", "Q", "A",
                                 "cell_rise")
    res, report = evaluate(tmp_path, corner, text, runner=runner)
    assert not res.passed
    assert any(m.startswith("Liberty: copy.lib cell qc12t__c2_vanberkel_1 pin Q timing(A) "
                            "cell_rise: index_1 not positive and increasing") for m in res.misses), \
        report


# ----------------------------------------------- the tolerance at its two limits
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_entry_at_tolerance_limits(baselines, runner, tmp_path, corner, sign):
    """c2_vanberkel_1 A->Q cell_rise at its point, rewritten to the bench's
    value times (1 +- (tol - step)) passes its row and (1 +- (tol + step))
    misses it; the step is 1 % of the tolerance."""
    i, j = read_card("c2_vanberkel_1").point(corner)
    row = bench_row(baselines[corner], "c2_vanberkel_1", f"A->Q cell_rise[{i}][{j}]")
    tol, step = row.tol, 0.01 * row.tol
    t_unit = 1e-9                                # the Liberty's time_unit
    for frac, ok in ((tol - step, True), (tol + step, False)):
        text = libpatch.set_table_value(lib_text(corner), "qc12t__c2_vanberkel_1", "Q", "A",
                                        "cell_rise", i, j, row.bench * (1 + sign * frac) / t_unit)
        res, report = evaluate(tmp_path, corner, text, runner=runner, name=f"lim_{ok}.lib")
        r = bench_row(res, "c2_vanberkel_1", f"A->Q cell_rise[{i}][{j}]")
        assert r.ok is ok, report
        assert any(m.startswith("c2_vanberkel_1: A->Q cell_rise[") for m in res.misses) is not ok


# ---------------------------------------------------------------- edge shape
def _with_shape(text, shp, rise=None, fall=None):
    # Deliberate test bug (when rise or fall is given): the header's edge lines
    # written from the bench's own shape, with `rise`/`fall` in their place.
    return libpatch.set_edge_lines(text, libpatch.edge_lines(
        shape.LEVELS, shp.rise if rise is None else rise, shp.fall if fall is None else fall))


@pytest.mark.parametrize("corner", CORNERS)
def test_shape_lines_of_the_bench_pass(bench_shapes, runner, tmp_path, corner):
    """A copy whose header carries the bench's own shape: no edge shape miss."""
    res, report = evaluate(tmp_path, corner, _with_shape(lib_text(corner), bench_shapes[corner]),
                           runner=runner)
    assert not [m for m in res.misses if m.startswith("edge shape:")], report
    assert len([r for r in res.rows if r.cell == "edge shape"]) == 2 * len(shape.LEVELS)


@pytest.mark.fault("bench", "edge_shape_wrong")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fault", ["rise_fall_swapped", "ramp", "one_level_past", "other_corner"])
def test_shape_lines_wrong_fail(bench_shapes, runner, tmp_path, corner, fault):
    shp = bench_shapes[corner]
    lv = shape.LEVELS
    if fault == "rise_fall_swapped":
        kw, edge, level = {"rise": shp.fall, "fall": shp.rise}, "rise", None
    elif fault == "ramp":
        ramp = tuple((L - 0.5) / 0.8 for L in lv)          # a linear ramp's taus
        kw, edge, level = {"fall": ramp}, "fall", 0.0
    elif fault == "one_level_past":
        t = list(shp.rise)
        t[lv.index(0.95)] += shape.TAU_TOL * 1.01
        kw, edge, level = {"rise": tuple(t)}, "rise", 0.95
    else:
        other = bench_shapes[[k for k in CORNERS if k != corner][0]]
        kw, edge, level = {"rise": other.rise, "fall": other.fall}, "fall", None
    res, report = evaluate(tmp_path, corner, _with_shape(lib_text(corner), shp, **kw),
                           runner=runner)
    hits = [m for m in res.misses if m.startswith(f"edge shape: {edge} edge tau at level")
            and (level is None or f"level {level:g}:" in m)]
    assert hits, report


@pytest.mark.fault("bench", "input_missing")
@pytest.mark.parametrize("key", ["edge_rise_tau", "edge_fall_tau"])
def test_shape_line_missing_fails(bench_shapes, runner, tmp_path, key):
    text = _with_shape(lib_text("ss_n40C_0v50"), bench_shapes["ss_n40C_0v50"])
    text = "\n".join(ln for ln in text.splitlines() if f" {key}:" not in ln) + "\n"
    res, report = evaluate(tmp_path, "ss_n40C_0v50", text, runner=runner)
    edge = key.split("_")[1]
    assert any(m == f"edge shape: Liberty header line '{key}' missing: the {edge} edge's shape "
                    f"is not stated" for m in res.misses), report


# ---------------------------------------------------------------- datasheet
def _datasheet_of(baselines, corner, tmp_path) -> Path:
    """A datasheet in docs/datasheet.md's layout whose rows at `corner` hold
    the bench's own figures (a test construct: the gate's datasheet rows are
    then judged against themselves), with the real datasheet's statement of
    the source edges before the drivers at that corner (the edges the
    baseline ran with)."""
    from bench.dsread import HEADER, parse_sources
    from quorumcells.datasheet import source_line
    lines = ["# datasheet (test copy)", "", "| " + " | ".join(HEADER) + " |",
             "|" + "---|" * len(HEADER)]
    for c, f in sorted(baselines[corner].figures.items()):
        lines.append(f"| {c} | {corner} | {f['area_um2']:.6g} | 0.20 | {f['delay_s'] * 1e9:.6g}"
                     f" | {f['energy_j'] * 1e15:.6g} | {f['leakage_w'] * 1e12:.6g} | R1 |")
    lines += [""] + source_line(corner, parse_sources(DATASHEET)[("cells", corner)])
    p = tmp_path / "datasheet.md"
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.fault("bench", "datasheet_times_two")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("column,what", [(None, None), ("delay (ns)", "delay"),
                                         ("energy (fJ)", "energy"), ("leakage (pW)", "leakage"),
                                         ("area (um^2)", "area"), ("row", "rows for inv_1")])
def test_datasheet_figures(baselines, runner, tmp_path, corner, column, what):
    """Rows of the bench's own figures: no datasheet miss; one figure times 2,
    that row misses; a row gone, that cell misses; each naming the figure."""
    assert sorted(baselines[corner].figures) == CELLS, baselines[corner].misses
    ds = _datasheet_of(baselines, corner, tmp_path)
    if column == "row":
        # Deliberate test bug: inv_1's row taken out of a copy of the datasheet.
        ds.write_text("\n".join(ln for ln in ds.read_text().splitlines()
                                if not ln.startswith("| inv_1 ")) + "\n")
    elif column:
        ds.write_text(libpatch.scale_datasheet(ds.read_text(), "inv_1", column, 2.0, corner))
    res, report = evaluate(tmp_path, corner, datasheet=ds, runner=runner)
    ds_misses = [m for m in res.misses if " datasheet " in m or m.startswith("datasheet")]
    if column is None:
        assert ds_misses == [], report
    elif column == "row":
        assert any(m.startswith("inv_1: datasheet ") and what in m for m in ds_misses), report
    else:
        assert any(m.startswith(f"inv_1: datasheet {what} ") for m in ds_misses), report


@pytest.mark.fault("bench", "datasheet_times_two")
def test_real_datasheet_figure_times_two_fails(baselines, runner, tmp_path):
    """docs/datasheet.md's tt_025C_0v50 row of c2_vanberkel_1, energy times 2."""
    assert DATASHEET.is_file(), f"{DATASHEET} missing (make datasheet)"
    ds = tmp_path / "datasheet.md"
    ds.write_text(libpatch.scale_datasheet(DATASHEET.read_text(), "c2_vanberkel_1",
                                           "energy (fJ)", 2.0, "tt_025C_0v50"))
    res, report = evaluate(tmp_path, "tt_025C_0v50", datasheet=ds, runner=runner)
    assert any(m.startswith("c2_vanberkel_1: datasheet energy ") for m in res.misses), report


@pytest.mark.fault("bench", "input_missing")
def test_datasheet_missing_fails(runner, tmp_path):
    res, report = evaluate(tmp_path, "tt_025C_0v50", datasheet=tmp_path / "none.md",
                           runner=runner)
    assert f"datasheet: datasheet missing: {tmp_path / 'none.md'}" in res.misses, report


@pytest.mark.fault("bench", "input_garbled")
def test_datasheet_garbled_fails(runner, tmp_path):
    ds = tmp_path / "datasheet.md"
    ds.write_text((Path(__file__).parent / "cases" / "bench" / "datasheet_ok.md")
                  .read_text().replace("| 76.370 |", "| 76,370 |"))
    res, report = evaluate(tmp_path, "tt_025C_0v50", datasheet=ds, runner=runner)
    n = ds.read_text().splitlines().index(
        next(ln for ln in ds.read_text().splitlines() if "| 76,370 |" in ln)) + 1
    assert f"datasheet: {ds}:{n} delay: not a number: '76,370'" in res.misses, report


# ---------------------------------------------------------------- cards
def _tmp_cells(tmp_path, monkeypatch, edit):
    """A copy of cells/ with one card edited; the gate reads it instead."""
    d = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, d)
    cell, fn = edit
    p = d / cell / "cell.yaml"
    p.write_text(fn(p.read_text()))
    monkeypatch.setattr(config, "CELLS_DIR", d)
    return p


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("edit,expect", [
    # Deliberate test bugs: one card of a copy of cells/ garbled
    (("c2_vanberkel_1", lambda s: s.replace("family: c2", "family: c9")), "field 'family'"),
    (("c2_vanberkel_1", lambda s: s.replace("  ss_n40C_0v50:", "  xx_n40C_0v50:")),
     "field 'bench' has no point for ss_n40C_0v50"),
    (("inv_1", lambda s: s.replace("bench:", "bench: [")), "card not read"),
    (("inv_1", lambda s: s.replace("  ss_n40C_0v50: [", "  ss_n40C_0v50: [9, 9, ")),
     "field 'bench' at ss_n40C_0v50"),
], ids=["unknown_family", "no_point", "not_yaml", "point_garbled"])
def test_card_garbled_fails_by_name(runner, tmp_path, monkeypatch, edit, expect):
    card = _tmp_cells(tmp_path, monkeypatch, edit)
    res, report = evaluate(tmp_path, "ss_n40C_0v50", runner=runner)
    assert any(m.startswith(f"{edit[0]}: {card}") and expect in m for m in res.misses), report


@pytest.mark.fault("bench", "input_missing")
def test_card_missing_fails_by_name(runner, tmp_path, monkeypatch):
    d = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, d)
    (d / "inv_1" / "cell.yaml").unlink()
    monkeypatch.setattr(config, "CELLS_DIR", d)
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    assert any(m.startswith("inv_1: ") and "no card for cell inv_1" in m
               for m in res.misses), report


def test_point_outside_the_table_fails_by_field(runner, tmp_path, monkeypatch):
    # Deliberate test bug: a point past the 7x7 tables in a copy of the card
    _tmp_cells(tmp_path, monkeypatch, ("c2_vanberkel_1", lambda s: re.sub(
        r"(  tt_025C_0v50: )\[\d+, \d+\]", r"\1[7, 0]", s)))
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    assert any(m.startswith("c2_vanberkel_1: ") and "field 'bench' at tt_025C_0v50" in m
               and "outside tables" in m for m in res.misses), report


def test_point_where_rise_and_fall_meet_fails(runner, tmp_path, monkeypatch):
    """A point where c2_vanberkel_1's cell_rise and cell_fall part by less
    than two timing tolerances (index_1[1], index_2[2] at tt_025C_0v50: 0.02
    tolerances in the sweep of bench/sweep.py): the gate refuses it, naming
    the pair."""
    # Deliberate test bug: c2_vanberkel_1's tt point moved in a copy of its card
    _tmp_cells(tmp_path, monkeypatch, ("c2_vanberkel_1", lambda s: re.sub(
        r"(  tt_025C_0v50: )\[\d+, \d+\]", r"\1[1, 2]", s)))
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    assert any(m.startswith("c2_vanberkel_1: ") and "rise and fall differ by" in m
               and "choose another point" in m for m in res.misses), report


# ---------------------------------------------------------------- templates
@pytest.mark.fault("bench", "input_missing")
@pytest.mark.parametrize("kind", ["cell", "shape"])
def test_template_missing_fails_by_name(runner, tmp_path, monkeypatch, kind):
    d = tmp_path / "decks"
    shutil.copytree(bench_deck.DECKS, d)
    (d / f"{kind}.sp.j2").unlink()
    monkeypatch.setattr(bench_deck, "DECKS", d)
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    who = "c2_vanberkel_1" if kind == "cell" else "edge shape"
    assert any(m.startswith(f"{who}: ") and f"no deck template for family" in m
               and f"{kind}.sp.j2" in m for m in res.misses), report


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble,expect", [
    # Deliberate test bugs: the cell template garbled in a copy of bench/decks/
    (lambda s: s.replace("{% endfor %}", "", 1), "deck template cell.sp.j2"),
    (lambda s: s.replace("* ports: {{ ports | join(\" \") }}", "* ports: A Q B"),
     "'* ports:'"),
    (lambda s: s.replace(".temp {{ corner.temp_c }}", ".temp 27"), ".temp"),
], ids=["syntax", "ports", "temp"])
def test_template_garbled_fails_by_name(runner, tmp_path, monkeypatch, garble, expect):
    d = tmp_path / "decks"
    shutil.copytree(bench_deck.DECKS, d)
    p = d / "cell.sp.j2"
    p.write_text(garble(p.read_text()))
    monkeypatch.setattr(bench_deck, "DECKS", d)
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    assert any(m.startswith("c2_vanberkel_1: ") and expect in m for m in res.misses), report


# ---------------------------------------------------------------- every gate
@pytest.mark.fault("bench", "input_missing")
def test_liberty_missing_fails(tmp_path):
    cp = subprocess.run([PY, "-m", "bench", str(tmp_path / "none.lib"), "--corner",
                         "ss_n40C_0v50", "--report", str(tmp_path / "r.txt")], cwd=REPO,
                        capture_output=True, text=True)
    assert cp.returncode == 1
    assert f"MISS Liberty: Liberty missing: {tmp_path / 'none.lib'}" in cp.stdout, cp.stdout
    assert "RESULT: FAIL" in (tmp_path / "r.txt").read_text()


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("garble,expect", [
    (lambda s: s[: len(s) // 3], "Liberty not parsed by liberty-parser: {p}: "),
    (lambda s: s.replace("cell_rise (", "cell_rise ((", 1),
     "Liberty not parsed by liberty-parser: {p}: "),
    (lambda s: _in_cell(s, "c2_vanberkel_1",
                        lambda t: t.replace("values (\"", "values (\"x", 1)),
     "garbled.lib cell qc12t__c2_vanberkel_1 pin A rise_power: not a number: 'x"),
], ids=["truncated", "syntax", "word_in_table"])
def test_liberty_garbled_fails(tmp_path, garble, expect):
    p = tmp_path / "garbled.lib"
    p.write_text(garble(lib_text("tt_025C_0v50")))
    cp = subprocess.run([PY, "-m", "bench", str(p), "--corner", "tt_025C_0v50", "--report",
                         str(tmp_path / "r.txt")], cwd=REPO, capture_output=True, text=True)
    assert cp.returncode == 1, cp.stdout[-2000:]
    assert "RESULT: FAIL" in cp.stdout
    assert any(ln.startswith("  MISS Liberty: ") and expect.format(p=p) in ln
               for ln in cp.stdout.splitlines()), cp.stdout[-2000:]


def test_corner_not_of_the_spec_fails(tmp_path):
    cp = subprocess.run([PY, "-m", "bench", str(lib_path("tt_025C_0v50")), "--corner",
                         "ss_125C_0v50", "--report", str(tmp_path / "r.txt")], cwd=REPO,
                        capture_output=True, text=True)
    assert cp.returncode == 1
    assert "ss_125C_0v50 is not a Liberty corner" in cp.stdout


def test_liberty_of_another_corner_fails(runner, tmp_path):
    """The tt Liberty judged as ss_n40C_0v50: its nom_temperature is named."""
    res, report = evaluate(tmp_path, "ss_n40C_0v50", lib_text("tt_025C_0v50"), runner=runner)
    assert any(m.startswith("library: nom_temperature (C)") for m in res.misses), report


def _tmp_build(tmp_path, drop=None, edit=None):
    """A copy of the build folders the gate reads (netlists, GDS)."""
    b = tmp_path / "build"
    for c in CELLS + ["tap_1"]:
        src = config.build_dir() / "cells" / c
        dst = b / "cells" / c
        for rel in (f"pex/qc12t__{c}.pex.spice", f"qc12t__{c}.gds"):
            if (src / rel).is_file():
                (dst / rel).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(src / rel, dst / rel)
    if drop:
        (b / drop).unlink()
    if edit:
        p = b / edit[0]
        p.write_text(edit[1](p.read_text()))
    return b


@pytest.mark.fault("bench", "input_missing")
def test_netlist_missing_fails(runner, tmp_path, monkeypatch):
    b = _tmp_build(tmp_path, drop="cells/c2_vanberkel_1/pex/qc12t__c2_vanberkel_1.pex.spice")
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = evaluate(tmp_path, "ss_n40C_0v50", runner=runner)
    assert any(m.startswith("c2_vanberkel_1: netlist missing") for m in res.misses), report


@pytest.mark.fault("bench", "input_garbled")
@pytest.mark.parametrize("edit,who,expect", [
    # Deliberate test bugs: the extracted inv_1 garbled in a copy of the build
    (lambda s: s.replace(".subckt qc12t__inv_1 A Y ", ".subckt qc12t__inv_1 Y A "), "inv_1",
     ".subckt ports ['Y', 'A'"),
    (lambda s: s.replace(".ends", ""), "edge shape", "no .ends"),
    (lambda s: s.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"), "edge shape",
     "ngspice"),
], ids=["ports_swapped", "truncated", "unknown_device"])
def test_netlist_garbled_fails(runner, tmp_path, monkeypatch, edit, who, expect):
    b = _tmp_build(tmp_path, edit=("cells/inv_1/pex/qc12t__inv_1.pex.spice", edit))
    monkeypatch.setenv("QC_BUILD", str(b))
    res, report = evaluate(tmp_path, "tt_025C_0v50", runner=runner)
    assert not res.passed
    assert any(m.startswith(f"{who}: ") and expect in m for m in res.misses), report


@pytest.mark.fault("bench", "tool_missing")
def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "/nonexistent/ngspice")
    res, report = evaluate(tmp_path, "ss_n40C_0v50")      # the real runner, no remembered runs
    assert any(m.startswith("edge shape: ") and "tool not found: ngspice" in m
               for m in res.misses), report
    for c in CELLS:
        assert any(m.startswith(f"{c}: not measured: no input edge shape") for m in res.misses), \
            report
    cp = subprocess.run([PY, "-m", "bench", str(lib_path("ss_n40C_0v50")), "--corner",
                         "ss_n40C_0v50", "--report", str(tmp_path / "r.txt"), "--run-dir",
                         str(tmp_path / "runs")],
                        cwd=REPO, capture_output=True, text=True,
                        env={**os.environ, "NGSPICE": "/nonexistent/ngspice"})
    assert cp.returncode == 1


def test_compare_module_tolerances_far_inside_a_factor_of_two():
    """Every tolerance catches a factor of 2 (and of 1/2)."""
    for k, t in compare.TOL.items():
        assert t < 0.5, k
