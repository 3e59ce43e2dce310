"""The §11 report (python -m quorumcells.report): the three 2-input
C-element topologies side by side and the kit's maj3_1 in its two
environments, from the run folders (quorumcells library specification, §11,
reported, not gated; §12 every gate: its input missing or garbled fails
naming the file).

The run folders, cards and kit list here are synthetic ones in the test's
tmp folders (QC_BUILD, CELLS_DIR, DOCS_DIR); every fault is a deliberate
test bug in them. No simulator runs.
"""
import json
import shutil

import pytest

from quorumcells import config, datasheet, report

SPEC = config.spec()
VP = SPEC["vmin"]
TARGET = VP["target_corner"]
VCORNERS = [TARGET] + list(VP["listed_corners"])
TRIO = ("c2_vanberkel_1", "c2_sutherland_1", "c2_martin_1")
KIT_MAJ = "sky130_fd_sc_hd__maj3_1"
KIT_INV = "sky130_fd_sc_hd__inv_1"

# three cells' figures, none equal, so that a swapped numerator and
# denominator, or min for max, gives another value and another best:
# P: speed 10 MTPS, speed/EPT 5, speed/LKP 2.5, speed/area 1
# Q: speed 5 MTPS,  speed/EPT 10, speed/LKP 5,  speed/area 0.125
# R: speed 4 MTPS,  speed/EPT 1,  speed/LKP 0.4, speed/area 0.2
P = {"delay_s": 100e-9, "energy_j": 2e-15, "leakage_w": 4e-12, "area_um2": 10.0,
     "vmin": {VCORNERS[0]: 0.20, VCORNERS[1]: 0.35, VCORNERS[2]: 0.30}}
Q = {"delay_s": 200e-9, "energy_j": 0.5e-15, "leakage_w": 1e-12, "area_um2": 40.0,
     "vmin": {VCORNERS[0]: 0.25, VCORNERS[1]: 0.30, VCORNERS[2]: 0.40}}
R = {"delay_s": 250e-9, "energy_j": 4e-15, "leakage_w": 10e-12, "area_um2": 20.0,
     "vmin": {VCORNERS[0]: 0.22, VCORNERS[1]: 0.33, VCORNERS[2]: 0.31}}


def _char(corner, f, what="char"):
    return {"corner": corner, "run": {"command": f"{what} {corner}", "commit": "c0ffee"},
            "datasheet": {k: f[k] for k in ("delay_s", "energy_j", "leakage_w", "area_um2")}}


def _vmin(corner, v, what="vmin", agree=True):
    return {"corner": corner, "agree": agree, "stepped": {"vmin_v": v},
            "bisection": {"vmin_v": v}, "run": {"command": f"{what} {corner}",
                                                "commit": "c0ffee"}}


def _put(p, data):
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return p


def put_cell(b, cell, f):
    folder = b / "cells" / cell
    _put(folder / "char" / f"{TARGET}.json", _char(TARGET, f, f"char {cell}"))
    for k in VCORNERS:
        _put(datasheet.vmin_path(folder, k), _vmin(k, f["vmin"][k], f"vmin {cell}"))


def put_kit(b, kc, env_sub, f):
    folder = b / "kit" / kc / env_sub if env_sub else b / "kit" / kc
    _put(folder / "char" / f"{TARGET}.json", _char(TARGET, f, f"kit {env_sub or 'equal'}"))
    _put(datasheet.vmin_path(folder, TARGET), _vmin(TARGET, f["vmin"][TARGET],
                                                    f"kit {env_sub or 'equal'}"))


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A synthetic build with the three topologies (cards copied from
    c2_vanberkel_1's under each name), the kit's maj3_1 in both
    environments, DOCS_DIR a tmp folder holding an old report."""
    b = tmp_path / "build"
    monkeypatch.setenv("QC_BUILD", str(b))
    cells = tmp_path / "cells"
    src = config.CELLS_DIR / "c2_vanberkel_1"
    for c in TRIO:
        d = cells / c
        d.mkdir(parents=True)
        shutil.copy(src / "cell.yaml", d / "cell.yaml")
        for ext in ("py", "stick"):
            shutil.copy(src / f"c2_vanberkel_1.{ext}", d / f"{c}.{ext}")
    monkeypatch.setattr(config, "CELLS_DIR", cells)
    docs = tmp_path / "docs"
    docs.mkdir()
    (docs / "c2-report.md").write_text("old report\n")
    monkeypatch.setattr(config, "DOCS_DIR", docs)
    for c, f in zip(TRIO, (P, Q, R)):
        put_cell(b, c, f)
    put_kit(b, KIT_MAJ, "", R)
    put_kit(b, KIT_MAJ, "own_env", Q)
    return b


def run(capsys):
    rc = report.main([])
    out = capsys.readouterr()
    js = report.trio_json_path()
    return (rc, out.out + out.err, (config.DOCS_DIR / "c2-report.md").read_text(),
            json.loads(js.read_text()) if js.is_file() else None)


def table_row(text, label):
    """The cells of the side-by-side table's row whose first cell is `label`."""
    ln = next(x for x in text.splitlines() if x.startswith(f"| {label} |"))
    return [c.strip() for c in ln.strip().strip("|").split("|")][1:]


def test_three_topologies_side_by_side(build, capsys):
    rc, msg, text, js = run(capsys)
    assert rc == 0, msg
    assert "| figure | c2_vanberkel_1 | c2_sutherland_1 | c2_martin_1 | best |" in text
    assert table_row(text, "speed (MTPS)")[:3] == ["10", "5", "4"]
    assert table_row(text, "area (um^2)")[:3] == ["10.000", "40.000", "20.000"]
    for k in VCORNERS:
        row = [r for r in text.splitlines() if r.startswith(f"| Vmin at {k} ")]
        assert len(row) == 1, text
    # unmet's reading: every topology has its figures
    assert all(t in js["figures"] for t in TRIO) and js["not_built"] == []
    assert js["figures"]["c2_sutherland_1"]["vmin_v"] == Q["vmin"]
    # each figure names its run
    assert "- R1: c2_vanberkel_1 figures: `char c2_vanberkel_1 " in text
    assert f"`vmin c2_martin_1 {VCORNERS[2]}` at {VCORNERS[2]}, commit c0ffee" in text
    assert "| run | R1 | R2 | R3 | |" in text
    # the kit's two labelled rows, figures of their own folders
    eq = next(x for x in text.splitlines() if x.startswith(f"| {KIT_MAJ} | at equal load |"))
    own = next(x for x in text.splitlines()
               if x.startswith(f"| {KIT_MAJ} | in the kit's own environment |"))
    assert "| 250 | 4 |" in eq and "| 200 | 5 |" in own
    assert set(js["kit"][KIT_MAJ]) == {"equal_load", "own_env"}
    assert "`kit own_env " in text and "`kit equal " in text
    for f in ("speed", "speed_energy", "speed_leakage", "speed_area"):
        assert report.DEFINITIONS[f] in text


def test_the_json_holds_what_unmet_reads(build, capsys):
    """quorumcells.unmet drops the §11 row when c2_trio.json's figures hold
    all three (its own test reads the same file)."""
    rc, msg, _, js = run(capsys)
    assert rc == 0, msg
    assert report.trio_json_path() == config.build_dir() / "report" / "c2_trio.json"
    assert set(js["figures"]) == set(TRIO)


@pytest.mark.parametrize("missing", ["c2_martin_1", "c2_sutherland_1"])
def test_a_topology_not_built_says_so_and_has_no_entry(build, capsys, missing):
    shutil.rmtree(config.CELLS_DIR / missing)
    shutil.rmtree(build / "cells" / missing)
    rc, msg, text, js = run(capsys)
    assert rc == 0, msg
    i = TRIO.index(missing)
    rows = [ln for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith(
        ("| figure", "| kit cell", f"| {KIT_MAJ}"))]
    assert len(rows) == len(VCORNERS) + 10
    for ln in rows:
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        assert cols[1 + i] == "not built", ln
    assert missing not in js["figures"] and js["not_built"] == [missing]
    assert set(js["figures"]) == set(TRIO) - {missing}
    assert f"{missing} figures" not in text


def test_no_topology_built_still_writes_the_report(build, capsys):
    for c in TRIO:
        shutil.rmtree(config.CELLS_DIR / c)
    rc, msg, text, js = run(capsys)
    assert rc == 0, msg
    assert js["figures"] == {} and js["not_built"] == list(TRIO)
    assert table_row(text, "speed (MTPS)") == ["not built"] * 3 + ["n/a: 0 of 3 with figures"]


# ------------------------------------------------- ratios and best: both orders

def test_ratios_numerator_over_denominator():
    r = report.ratios(100e-9, 2e-15, 4e-12, 10.0)
    assert r["speed_tps"] == pytest.approx(1e7)
    assert r["speed_energy_tps_per_j"] == pytest.approx(1e7 / 2e-15)
    assert r["speed_leakage_tps_per_w"] == pytest.approx(1e7 / 4e-12)
    assert r["speed_area_tps_per_um2"] == pytest.approx(1e6)
    # the other order of unequal inputs: a swapped ratio would not change with them so
    q = report.ratios(200e-9, 0.5e-15, 1e-12, 40.0)
    assert q["speed_energy_tps_per_j"] == pytest.approx(2 * r["speed_energy_tps_per_j"])
    assert q["speed_leakage_tps_per_w"] == pytest.approx(2 * r["speed_leakage_tps_per_w"])
    assert q["speed_area_tps_per_um2"] == pytest.approx(r["speed_area_tps_per_um2"] / 8)


@pytest.mark.parametrize("higher", [True, False])
def test_best_is_max_or_min_in_both_orders(higher):
    for vals in ({"a": 1.0, "b": 3.0, "c": 2.0}, {"a": 3.0, "b": 1.0, "c": 2.0}):
        want = max(vals, key=vals.get) if higher else min(vals, key=vals.get)
        assert report.best(vals, higher) == [want]
    assert report.best({"a": 2.0, "b": 2.0}, higher) == ["a", "b"]


@pytest.mark.parametrize("order", ["PQ", "QP"])
def test_report_ratios_and_best_in_both_orders(build, capsys, order):
    """P and Q swapped between c2_vanberkel_1 and c2_sutherland_1: every
    ratio's value and every best follows its figures."""
    fa, fb = (P, Q) if order == "PQ" else (Q, P)
    put_cell(build, "c2_vanberkel_1", fa)
    put_cell(build, "c2_sutherland_1", fb)
    rc, msg, text, js = run(capsys)
    assert rc == 0, msg
    name = {id(P): "c2_vanberkel_1" if order == "PQ" else "c2_sutherland_1",
            id(Q): "c2_sutherland_1" if order == "PQ" else "c2_vanberkel_1"}
    p, q = name[id(P)], name[id(Q)]
    exp = {  # label: (P's value, Q's value, R's value, best)
        "speed (MTPS)": ("10", "5", "4", f"{p} (highest)"),
        "speed-energy (MTPS/fJ)": ("5", "10", "1", f"{q} (highest)"),
        "speed-leakage (MTPS/pW)": ("2.5", "5", "0.4", f"{q} (highest)"),
        "speed-area (MTPS/um^2)": ("1", "0.125", "0.2", f"{p} (highest)"),
        "delay per transition (ns)": ("100", "200", "250", f"{p} (lowest)"),
        "energy per transition, EPT (fJ)": ("2", "0.5", "4", f"{q} (lowest)"),
        "leakage, LKP (pW)": ("4", "1", "10", f"{q} (lowest)"),
        "area (um^2)": ("10.000", "40.000", "20.000", f"{p} (lowest)"),
        f"Vmin at {VCORNERS[0]} (tt, 25 C) (V)": ("0.20", "0.25", "0.22", f"{p} (lowest)"),
        f"Vmin at {VCORNERS[1]} (ss, -40 C) (V)": ("0.35", "0.30", "0.33", f"{q} (lowest)"),
        f"Vmin at {VCORNERS[2]} (ss, 125 C) (V)": ("0.30", "0.40", "0.31", f"{p} (lowest)"),
        # the highest of the three corners per cell (P 0.35, Q 0.40, R 0.33), least of those
        "Vmin, the highest of those corners (V)": ("0.35", "0.40", "0.33",
                                                    "c2_martin_1 (lowest)"),
    }
    for label, (vp, vq, vr, b) in exp.items():
        got = table_row(text, label)
        want = {p: vp, q: vq, "c2_martin_1": vr}
        assert got == [want[c] for c in TRIO] + [b], (label, got)
    fp = js["figures"][p]
    assert fp["speed_energy_tps_per_j"] == pytest.approx(1e7 / 2e-15)
    assert fp["vmin_highest_v"] == pytest.approx(0.35)


def test_kit_rows_ratios_follow_their_own_figures(build, capsys):
    rc, msg, text, js = run(capsys)
    assert rc == 0, msg
    own = js["kit"][KIT_MAJ]["own_env"]
    eq = js["kit"][KIT_MAJ]["equal_load"]
    assert own["speed_tps"] == pytest.approx(5e6) and eq["speed_tps"] == pytest.approx(4e6)
    assert own["speed_leakage_tps_per_w"] == pytest.approx(5e6 / 1e-12)
    assert eq["speed_area_tps_per_um2"] == pytest.approx(4e6 / 20.0)


# ---------------------------------------------------------------- input missing

@pytest.mark.fault("report", "input_missing")
@pytest.mark.parametrize("rel", [f"cells/c2_sutherland_1/char/{TARGET}.json",
                                 "cells/c2_martin_1/vmin/vmin.ss_125C_0v50.json",
                                 f"kit/{KIT_MAJ}/own_env/char/{TARGET}.json",
                                 f"kit/{KIT_MAJ}/vmin/vmin.json"],
                         ids=["char", "vmin", "kit_own_env", "kit_equal_load_vmin"])
def test_input_missing_fails_naming_the_file(build, capsys, rel):
    run(capsys)                     # a c2_trio.json of an earlier run
    assert report.trio_json_path().is_file()
    (config.DOCS_DIR / "c2-report.md").write_text("old report\n")
    (build / rel).unlink()
    rc, msg, text, js = run(capsys)
    assert rc == 1
    assert f"report: missing result {build / rel}" in msg, msg
    assert text == "old report\n" and js is None      # no stale figures left


@pytest.mark.fault("report", "input_missing")
def test_kit_list_missing_fails_naming_it(build, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    monkeypatch.setattr(config, "REPO", tmp_path)
    config._load_yaml.cache_clear()
    try:
        rc, msg, text, js = run(capsys)
    finally:
        config._load_yaml.cache_clear()
    assert rc == 1
    p = tmp_path / "compare" / "kit_cells.yaml"
    assert f"report: {p}: missing file: {p}" in msg, msg
    assert text == "old report\n" and js is None


# ---------------------------------------------------------------- input garbled

@pytest.mark.fault("report", "input_garbled")
def test_result_cut_short_fails_naming_the_file(build, capsys):
    p = build / "cells" / "c2_vanberkel_1" / "char" / f"{TARGET}.json"
    p.write_text(p.read_text()[:40])
    rc, msg, text, js = run(capsys)
    assert rc == 1
    assert f"report: unreadable result {p}: " in msg and "line 1 column" in msg, msg
    assert text == "old report\n" and js is None


@pytest.mark.fault("report", "input_garbled")
@pytest.mark.parametrize("key,value,why", [
    ("delay_s", "fast", "no number for 'delay_s' (got 'fast')"),
    ("energy_j", None, "no number for 'energy_j' (got None)"),
    ("leakage_w", 0.0, "'leakage_w' is 0.0, not a number above 0"),
    ("area_um2", -18.768, "'area_um2' is -18.768, not a number above 0"),
    ("delay_s", float("nan"), "no number for 'delay_s' (got nan)")])
def test_figure_not_a_usable_number_fails_naming_file_and_field(build, capsys, key, value, why):
    p = build / "cells" / "c2_martin_1" / "char" / f"{TARGET}.json"
    d = json.loads(p.read_text())
    d["datasheet"][key] = value
    p.write_text(json.dumps(d))
    rc, msg, text, js = run(capsys)
    assert rc == 1
    assert f"report: {p}: {why}" in msg, msg
    assert text == "old report\n" and js is None


@pytest.mark.fault("report", "input_garbled")
def test_result_of_another_corner_fails_naming_both(build, capsys):
    p = build / "kit" / KIT_MAJ / "own_env" / "char" / f"{TARGET}.json"
    p.write_text(json.dumps(_char("ss_n40C_0v50", P)))
    rc, msg, _, js = run(capsys)
    assert rc == 1
    assert f"report: {p}: corner 'ss_n40C_0v50', not {TARGET}" in msg, msg
    assert js is None


@pytest.mark.fault("report", "input_garbled")
@pytest.mark.parametrize("corner", VCORNERS)
def test_vmin_not_agreed_fails_naming_file_and_corner(build, capsys, corner):
    p = datasheet.vmin_path(build / "cells" / "c2_sutherland_1", corner)
    p.write_text(json.dumps(_vmin(corner, 0.31, agree=False)))
    rc, msg, _, js = run(capsys)
    assert rc == 1
    assert f"report: {p}: not an agreed Vmin at {corner}" in msg, msg
    assert js is None


@pytest.mark.fault("report", "input_garbled")
def test_vmin_without_a_number_fails_naming_the_field(build, capsys):
    p = datasheet.vmin_path(build / "cells" / "c2_vanberkel_1", VCORNERS[1])
    d = json.loads(p.read_text())
    d["stepped"]["vmin_v"] = "low"
    p.write_text(json.dumps(d))
    rc, msg, _, js = run(capsys)
    assert rc == 1
    assert f"report: {p}: no number for 'vmin_v' (got 'low')" in msg, msg


@pytest.mark.fault("report", "input_garbled")
def test_card_garbled_fails_naming_file_and_field(build, capsys):
    card = config.CELLS_DIR / "c2_martin_1" / "cell.yaml"
    card.write_text(card.read_text().replace("family: c2", "family: nokit_c2"))
    rc, msg, text, js = run(capsys)
    assert rc == 1
    assert f"report: {card}: field 'family': " in msg, msg
    assert text == "old report\n" and js is None


@pytest.mark.fault("report", "input_garbled")
def test_kit_list_garbled_fails_naming_file_cell_and_field(build, capsys, tmp_path,
                                                           monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    src = (config.REPO / "compare" / "kit_cells.yaml").read_text()
    p = tmp_path / "compare" / "kit_cells.yaml"
    p.parent.mkdir()
    # deliberate test bug: the maj3_1's own inverter is the maj3_1 itself
    bad = src.replace("  own_inv: sky130_fd_sc_hd__inv_1\n", f"  own_inv: {KIT_MAJ}\n", 2)
    bad = bad.replace(f"  own_inv: {KIT_MAJ}\n", "  own_inv: sky130_fd_sc_hd__inv_1\n", 1)
    assert bad != src
    p.write_text(bad)
    monkeypatch.setattr(config, "REPO", tmp_path)
    config._load_yaml.cache_clear()
    try:
        rc, msg, text, js = run(capsys)
    finally:
        config._load_yaml.cache_clear()
    assert rc == 1
    assert (f"report: {p}: {KIT_MAJ}: field 'own_inv': '{KIT_MAJ}' is not an inverter "
            f"(family inv) of this list") in msg, msg
    assert text == "old report\n" and js is None


@pytest.mark.parametrize("missing", [None, "c2_martin_1"])
def test_unmet_reads_the_json_the_report_writes(build, capsys, missing):
    """The list of unmet figures drops its §11 row when the report's
    c2_trio.json holds all three topologies, and keeps it, naming the
    topology not built, when one is not."""
    from quorumcells import unmet
    if missing:
        shutil.rmtree(config.CELLS_DIR / missing)
    rc, msg, _, js = run(capsys)
    assert rc == 0, msg
    rows = [f"[{r['section']}] {r['item']}: {r['reason']}" for r in unmet.collect()]
    s11 = [r for r in rows if r.startswith("[§11]")]
    if missing:
        assert s11 == ["[§11] three 2-input C-element topologies side by side: no figures in "
                       f"this build ({missing} not built)"], s11
    else:
        assert s11 == [], s11


def _md_rows(text: str, header_start: str) -> list[list[str]]:
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(header_start))
    out = [[c.strip() for c in lines[i].strip()[1:-1].split("|")]]
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        out.append([c.strip() for c in ln.strip()[1:-1].split("|")])
    return out


def test_real_report_figures_are_the_datasheets():
    """docs/c2-report.md prints the datasheet's own figures (its kit rows
    and its built topologies), so the independent bench's checks of the
    datasheet (bench/run.py, bench/vmin.py) hold for the report too: every
    figure the report reads from the results equals the datasheet's, as
    printed."""
    rep = (config.DOCS_DIR / "c2-report.md").read_text()
    ds = (config.DOCS_DIR / "datasheet.md").read_text()
    fig = {}
    # every figure table of the datasheet (one per corner, and the kit's)
    for block in ds.split("\n\n"):
        if block.startswith("| cell | corner | area (um^2) |"):
            for r in _md_rows(block, "| cell | corner | area (um^2) |")[1:]:
                fig[(r[0], r[1])] = r
    by = {r[0]: r for r in _md_rows(ds, "| cell | " + VCORNERS[0] + " (V) |")[1:]}
    top = _md_rows(rep, "| figure | ")
    cols = top[0]
    checked = 0
    for j, cell in enumerate(cols[1:-1], start=1):
        vals = {r[0]: r[j] for r in top[1:]}
        if vals["delay per transition (ns)"] == "not built":
            continue
        r = fig[(cell, TARGET)]
        assert vals["delay per transition (ns)"] == r[4]
        assert vals["energy per transition, EPT (fJ)"] == r[5]
        assert vals["leakage, LKP (pW)"] == r[6]
        assert vals["area (um^2)"] == r[2]
        for k, v in zip(VCORNERS, by[cell][1:-1]):
            row = next(x for x in vals if x.startswith(f"Vmin at {k} "))
            assert vals[row] == v, (cell, k)
        checked += 1
    kit = _md_rows(rep, "| kit cell | environment |")
    h = kit[0]
    for r in kit[1:]:
        d = dict(zip(h, r))
        ds_row = fig[(f"{d['kit cell']}, {d['environment']}", TARGET)]
        assert (d["Vmin (V)"], d["delay (ns)"], d["EPT (fJ)"], d["LKP (pW)"],
                d["area (um^2)"]) == (ds_row[3], ds_row[4], ds_row[5], ds_row[6], ds_row[2])
        checked += 1
    assert checked >= 3, checked
