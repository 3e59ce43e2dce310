"""The datasheet's gate (python -m quorumcells.datasheet): its inputs are the
run folders' results (each characterised cell's char/<corner>.json at every
Liberty corner, its Vmin results, the kit cells' results), the cards and
compare/kit_cells.yaml. A missing or garbled input fails by name (the file,
the field, the corner) and leaves the old datasheet as it was; the Vmin
printed is the stepped result, not the least or greatest of the two
searches (quorumcells library specification, §4, §5.1, §12 every gate).

The run folders here are synthetic ones written into the test's tmp build
folder (QC_BUILD); every fault is a deliberate test bug in them.
"""
import json
import shutil
from pathlib import Path

import pytest

from quorumcells import cards, config, datasheet
from quorumcells.char import judge as J

SPEC = config.spec()
VP = SPEC["vmin"]
TARGET = VP["target_corner"]
VMIN_CORNERS = [TARGET] + list(VP["listed_corners"])


def _char(corner, k):
    """A characterisation result's datasheet part: figures that differ by
    cell (k) and corner."""
    n = cards.liberty_corners().index(corner) + 1
    return {"corner": corner, "run": {"command": f"char {corner}", "commit": "c0ffee"},
            "datasheet": {"area_um2": 5.6304 * k, "delay_s": 7.6371e-8 * n * k,
                          "energy_j": 1.0931e-15 * k, "leakage_w": 2.1612e-12 * n,
                          "source_10_90_s": list(_source(corner))}}


def _source(corner):
    """The source edges before the drivers at a corner (rising, falling), the
    same for every cell there; unequal, and unequal across corners."""
    n = cards.liberty_corners().index(corner) + 1
    return (3.1934e-8 * n, 2.9671e-8 * n)


def _vmin(corner, stepped=0.31, bisection=0.31, agree=True, fail=None):
    """A Vmin result with its stepped scan from 1.80 V down to 0.10 V by
    0.01 V: fail(v) names the failing arc at supply v (default: every
    supply below `stepped` fails), and the windows of that scan."""
    fail = fail or (lambda v: "A rise, AY 01->10" if v < stepped - 1e-9 else None)
    pts = [(round(k * 0.01, 6), fail(round(k * 0.01, 6))) for k in range(180, 9, -1)]
    return {"corner": corner, "agree": agree,
            "stepped": {"vmin_v": stepped,
                        "points": [{"vdd_v": v, "pass": a is None,
                                    **({"failed_arc": a} if a else {})} for v, a in pts],
                        "windows": [{"lo_v": lo, "hi_v": hi}
                                    for lo, hi in J.windows(pts, VP["step_v"])]},
            "bisection": {"vmin_v": bisection}, "run": {"command": f"vmin {corner}",
                                                        "commit": "c0ffee"}}


def _put(p: Path, data) -> Path:
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return p


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A synthetic build folder with every result the datasheet reads, and
    DOCS_DIR a tmp folder holding an old datasheet."""
    b = tmp_path / "build"
    monkeypatch.setenv("QC_BUILD", str(b))
    docs = tmp_path / "docs"
    docs.mkdir()
    (docs / "datasheet.md").write_text("old datasheet\n")
    monkeypatch.setattr(config, "DOCS_DIR", docs)
    cs = cards.cards()
    for k, c in enumerate([c for c in cs if c.characterise], 1):
        for corner in cards.liberty_corners():
            _put(b / "cells" / c.cell / "char" / f"{corner}.json", _char(corner, k))
        if c.vmin:
            for corner in VMIN_CORNERS:
                _put(datasheet.vmin_path(b / "cells" / c.cell, corner), _vmin(corner))
    for kc in config.kit_compare():
        _put(b / "kit" / kc / "char" / f"{TARGET}.json", _char(TARGET, 3))
        _put(datasheet.vmin_path(b / "kit" / kc, TARGET), _vmin(TARGET))
        _put(b / "kit" / kc / "own_env" / "char" / f"{TARGET}.json", _char(TARGET, 4))
        _put(datasheet.vmin_path(b / "kit" / kc / "own_env", TARGET), _vmin(TARGET, 0.33, 0.33))
    _put(b / "lib" / "qc12t.lef", _lef(cards.cells()))
    return b


def _lef(cells, width_nm=None, obs=None):
    """A cell LEF of the cells (the subset quorumcells.views.lefcheck
    parses): cell k (1-based) is k + 1 sites wide (or width_nm[cell]) and
    has k met1 OBS rectangles (or obs[cell]) beside two on li1."""
    out = ["VERSION 5.7 ;", "SITE qc12t", "  CLASS CORE ;", "  SYMMETRY Y ;",
           "  SIZE 0.460 BY 4.080 ;", "END qc12t"]
    for k, c in enumerate(cells, 1):
        w = (width_nm or {}).get(c, 460 * (k + 1))
        n = (obs or {}).get(c, k)
        out += [f"MACRO qc12t__{c}", "  CLASS CORE ;", f"  SIZE {w / 1000:.3f} BY 4.080 ;",
                "  SITE qc12t ;", "  OBS", "    LAYER li1 ;", "      RECT 0.000 0.000 0.170 0.170 ;",
                "      RECT 0.000 1.000 0.170 1.170 ;", "    LAYER met1 ;"]
        out += [f"      RECT 0.000 {j * 0.5:.3f} 0.140 {j * 0.5 + 0.3:.3f} ;" for j in range(n)]
        out += ["  END", f"END qc12t__{c}"]
    return "\n".join(out + ["END LIBRARY", ""])


def run_gate(capsys):
    rc = datasheet.main()
    out = capsys.readouterr()
    return rc, out.out + out.err, (config.DOCS_DIR / "datasheet.md").read_text()


def test_a_whole_build_writes_the_datasheet(build, capsys):
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    assert "| inv_1 | tt_025C_0v50 | " in text and "| c2_vanberkel_1 | ss_n40C_0v50 | " in text
    assert "## Vmin by corner" in text and "sky130_fd_sc_hd__maj3_1" in text


# ---------------------------------------------------------------- the Vmin printed

@pytest.mark.parametrize("stepped,bisection", [(0.31, 0.30), (0.30, 0.31)])
def test_vmin_printed_is_the_stepped_result_in_both_orders(build, capsys, stepped, bisection):
    """The two searches one step apart (they agree): the datasheet prints
    the stepped Vmin (§5.1 item 4), whichever of the two is the lower."""
    for corner in VMIN_CORNERS:
        _put(datasheet.vmin_path(build / "cells" / "inv_1", corner),
             _vmin(corner, stepped, bisection))
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| inv_1 | {TARGET} | "))
    assert row.split(" | ")[3] == f"{stepped:.2f}", row
    vrow = next(ln for ln in text.splitlines()
                if ln.startswith("| inv_1 | ") and ln.count("|") == len(VMIN_CORNERS) + 3)
    assert vrow.split(" | ")[1:1 + len(VMIN_CORNERS)] == [f"{stepped:.2f}"] * len(VMIN_CORNERS)


# ---------------------------------------------------------------- input missing

@pytest.mark.fault("datasheet", "input_missing")
@pytest.mark.parametrize("rel", ["cells/inv_1/char/ff_125C_0v50.json",
                                 "cells/c2_vanberkel_1/vmin/vmin.ss_n40C_0v50.json",
                                 f"kit/sky130_fd_sc_hd__maj3_1/char/{TARGET}.json"],
                         ids=["char", "vmin", "kit"])
def test_result_missing_fails_naming_it(build, capsys, rel):
    (build / rel).unlink()
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: missing result {build / rel}" in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_missing")
def test_kit_list_missing_fails_naming_it(build, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    monkeypatch.setattr(config, "REPO", tmp_path)
    config._load_yaml.cache_clear()
    try:
        rc, msg, text = run_gate(capsys)
    finally:
        config._load_yaml.cache_clear()
    assert rc == 1
    p = tmp_path / "compare" / "kit_cells.yaml"
    assert f"datasheet: missing file: {p}" in msg, msg
    assert text == "old datasheet\n"


# ---------------------------------------------------------------- input garbled

@pytest.mark.fault("datasheet", "input_garbled")
def test_result_cut_short_fails_naming_file_and_place(build, capsys):
    p = build / "cells" / "inv_1" / "char" / "tt_025C_0v50.json"
    p.write_text(p.read_text()[:40])
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: unreadable result {p}: " in msg and "line 1 column" in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("key,value", [("delay_s", "fast"), ("energy_j", None),
                                       ("leakage_w", float("nan")), ("area_um2", True)])
def test_figure_not_a_number_fails_naming_the_field(build, capsys, key, value):
    p = build / "cells" / "c2_vanberkel_1" / "char" / "ss_n40C_0v50.json"
    d = json.loads(p.read_text())
    d["datasheet"][key] = value
    p.write_text(json.dumps(d))
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {p}: no number for {key!r} (got {value!r})" in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_garbled")
def test_result_of_another_corner_fails_naming_both(build, capsys):
    p = build / "cells" / "inv_1" / "char" / "ff_125C_0v50.json"
    p.write_text(json.dumps(_char("tt_025C_1v80", 1)))
    rc, msg, _ = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {p}: corner 'tt_025C_1v80', not ff_125C_0v50" in msg, msg


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("corner", [TARGET, "ss_125C_0v50"])
def test_vmin_not_agreed_fails_naming_file_and_corner(build, capsys, corner):
    p = datasheet.vmin_path(build / "cells" / "inv_1", corner)
    p.write_text(json.dumps(_vmin(corner, 0.31, 0.33, agree=False)))
    rc, msg, _ = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {p}: not an agreed Vmin at {corner}" in msg, msg


@pytest.mark.fault("datasheet", "input_garbled")
def test_card_garbled_fails_naming_file_and_field(build, capsys, tmp_path, monkeypatch):
    d = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, d, ignore=shutil.ignore_patterns("__pycache__"))
    card = d / "inv_1" / "cell.yaml"
    card.write_text(card.read_text().replace("family: inv", "family: nokit_inv"))
    monkeypatch.setattr(config, "CELLS_DIR", d)
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {card}: field 'family': " in msg, msg
    assert text == "old datasheet\n"


def _gate_on_kit_list(capsys, tmp_path, monkeypatch, edit):
    """The datasheet gate with a copy of compare/kit_cells.yaml changed by
    `edit` (a deliberate test bug); returns (rc, message, datasheet text, path)."""
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    src = (config.REPO / "compare" / "kit_cells.yaml").read_text()
    p = tmp_path / "compare" / "kit_cells.yaml"
    p.parent.mkdir()
    p.write_text(edit(src))
    monkeypatch.setattr(config, "REPO", tmp_path)
    config._load_yaml.cache_clear()
    try:
        rc, msg, text = run_gate(capsys)
    finally:
        config._load_yaml.cache_clear()
    return rc, msg, text, p


@pytest.mark.fault("datasheet", "input_garbled")
def test_kit_list_without_a_note_fails_naming_the_field(build, capsys, tmp_path, monkeypatch):
    rc, msg, text, p = _gate_on_kit_list(
        capsys, tmp_path, monkeypatch, lambda src: src.replace("  note: \"the kit's inv_1\"\n", ""))
    assert rc == 1
    assert f"datasheet: {p}: sky130_fd_sc_hd__inv_1: field 'note' missing" in msg, msg
    assert text == "old datasheet\n"


# ---------------------------------------------------------------- supply windows (issue 7 item 2)

def _middle(v):
    """A cell failing from 0.58 to 1.04 V, passing above and below."""
    return "A rise, ABQ 001->101" if 0.575 < v < 1.045 else None


def _window_row(text, cell, corner):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} | {corner} | ")
                and ln.count("|") == 8)


@pytest.mark.parametrize("order", ["scan", "reversed"])
def test_windows_printed_per_cell_and_corner_with_their_run(build, capsys, order):
    """Vmin by the rule (1.05 V) and the windows, each edge the least or
    greatest supply of its window whichever order the scan's points are
    stored in, with the run of the Vmin row."""
    for corner in VMIN_CORNERS:
        d = _vmin(corner, 1.05, 1.05, fail=_middle)
        if order == "reversed":
            d["stepped"]["points"].reverse()
        _put(datasheet.vmin_path(build / "cells" / "c2_vanberkel_1", corner), d)
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    assert "## Supply windows (§5.1)" in text
    vrow = next(ln for ln in text.splitlines()
                if ln.startswith("| c2_vanberkel_1 | ") and ln.count("|") == len(VMIN_CORNERS) + 3)
    r = vrow.split(" | ")[-1].rstrip(" |")
    for corner in VMIN_CORNERS:
        assert _window_row(text, "c2_vanberkel_1", corner) == (
            f"| c2_vanberkel_1 | {corner} | 1.05 | 0.10-1.80 | 0.10-0.57 V, 1.05-1.80 V | "
            f"0.58-1.04 V | {r} |")
        assert _window_row(text, "inv_1", corner).startswith(
            f"| inv_1 | {corner} | 0.31 | 0.10-1.80 | 0.31-1.80 V | 0.10-0.30 V | R")
    runs = next(ln for ln in text.splitlines() if ln.startswith(f"- {r}: "))
    assert runs.startswith(f"- {r}: c2_vanberkel_1 Vmin: `vmin {TARGET}` at {TARGET}, "
                           "commit c0ffee"), runs


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("lo,hi", [(1.06, 1.80), (1.04, 1.80), (1.05, 1.79)])
def test_windows_not_those_of_the_scan_fail_naming_both(build, capsys, lo, hi):
    """A recorded window one step off its scan's (either edge, either way)
    fails, naming the file, the field and both windows."""
    p = datasheet.vmin_path(build / "cells" / "c2_vanberkel_1", "ss_125C_0v50")
    d = _vmin("ss_125C_0v50", 1.05, 1.05, fail=_middle)
    d["stepped"]["windows"][1] = {"lo_v": lo, "hi_v": hi}
    _put(p, d)
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert (f"datasheet: {p}: 'stepped.windows' 0.10-0.57 V, {lo:.2f}-{hi:.2f} V are not the "
            f"windows of its scan (0.10-0.57 V, 1.05-1.80 V)") in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("field", ["windows", "points"])
def test_windows_or_scan_missing_fails_naming_the_field(build, capsys, field):
    """A Vmin result without its scan or windows (the scan that stopped at
    its first failure wrote neither) fails by file and field."""
    p = datasheet.vmin_path(build / "cells" / "inv_1", TARGET)
    d = _vmin(TARGET)
    del d["stepped"][field]
    _put(p, d)
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {p}: no supply windows and scan in 'stepped' ('windows', 'points')" \
        in msg, msg
    assert text == "old datasheet\n"


# ------------------------------------------- sites and met1 OBS; the kit's two rows (issue 7)

REAL_BUILD = config.build_dir()        # read before any test points QC_BUILD elsewhere


def _sites_rows(text):
    i = text.splitlines().index("| cell | SITE | width (um) | height (um) | sites | "
                                "met1 OBS rectangles |")
    out = {}
    for ln in text.splitlines()[i + 2:]:
        if not ln.startswith("| "):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        out[c[0]] = c[1:]
    return out


def test_sites_and_met1_obs_of_every_cell(build, capsys):
    """Sites = width / 0.46 um and the met1 OBS rectangles (not the li1 ones)
    of each cell's MACRO in the build's LEF."""
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    rows = _sites_rows(text)
    assert list(rows) == cards.cells()
    for k, c in enumerate(cards.cells(), 1):
        assert rows[c] == ["qc12t", f"{0.46 * (k + 1):.3f}", "4.080", str(k + 1), str(k)], c
    assert "From the build's LEF, build/lib/qc12t.lef" in text


def test_sites_read_from_the_real_lef():
    """The build's own LEF, as make left it: c2_vanberkel_1 is 10 sites
    wide with 17 met1 OBS rectangles, inv_1 3 sites and none."""
    lef = REAL_BUILD / "lib" / "qc12t.lef"
    assert lef.is_file(), f"{lef} not built (make views)"
    s = datasheet.lef_sites(["c2_vanberkel_1", "inv_1", "tap_1"], lef)
    assert (s["c2_vanberkel_1"]["sites"], s["c2_vanberkel_1"]["met1_obs"]) == (10, 17)
    assert (s["inv_1"]["sites"], s["inv_1"]["met1_obs"]) == (3, 0)
    assert (s["tap_1"]["sites"], s["tap_1"]["met1_obs"]) == (1, 0)


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("step_nm", [5, -5, 0], ids=["past", "short", "whole"])
def test_width_one_grid_step_off_whole_sites_fails(build, capsys, step_nm):
    """A width one 5 nm grid step more or less than a whole number of sites
    fails naming the LEF and the macro; the whole number passes."""
    w = 460 * 4 + step_nm
    lef = _put(build / "lib" / "qc12t.lef", _lef(cards.cells(), width_nm={"inv_1": w}))
    rc, msg, text = run_gate(capsys)
    if step_nm == 0:
        assert rc == 0, msg
        assert _sites_rows(text)["inv_1"][3] == "4"
    else:
        assert rc == 1
        assert (f"datasheet: {lef}: MACRO qc12t__inv_1: width {w / 1000:.3f} um is not a "
                f"whole number of 0.46 um sites") in msg, msg
        assert text == "old datasheet\n"


@pytest.mark.parametrize("n", [0, 1, 7])
def test_met1_obs_count_is_the_number_of_met1_rectangles(build, capsys, n):
    _put(build / "lib" / "qc12t.lef", _lef(cards.cells(), obs={"c2_vanberkel_1": n}))
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    assert _sites_rows(text)["c2_vanberkel_1"][4] == str(n)


@pytest.mark.fault("datasheet", "input_missing")
def test_lef_missing_fails_naming_it(build, capsys):
    lef = build / "lib" / "qc12t.lef"
    lef.unlink()
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {lef}: LEF missing: {lef}" in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("garble,why", [
    (lambda t: t[:len(t) // 2], "LEF does not parse: "),
    (lambda t: t.replace("MACRO qc12t__inv_1\n", "MACRO qc12t__nokit_inv_1\n").replace(
        "END qc12t__inv_1\n", "END qc12t__nokit_inv_1\n"), "no MACRO qc12t__inv_1"),
    (lambda t: t.replace("  SIZE 0.920 BY 4.080 ;\n", "", 1),
     f"MACRO qc12t__{cards.cells()[0]} has no SIZE"),
], ids=["cut_short", "macro_missing", "size_missing"])
def test_lef_garbled_fails_naming_it(build, capsys, garble, why):
    lef = build / "lib" / "qc12t.lef"
    t = lef.read_text()
    assert garble(t) != t
    lef.write_text(garble(t))
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: {lef}: {why}" in msg, msg
    assert text == "old datasheet\n"


def test_kit_cells_in_two_labelled_rows(build, capsys):
    """Each kit cell at equal load and in the kit's own environment, each
    row its own folder's figures and run; the independent bench's reader
    reads the datasheet with them."""
    from bench import dsread
    rc, msg, text = run_gate(capsys)
    assert rc == 0, msg
    for kc in config.kit_compare():
        eq = f"| {kc}, at equal load | {TARGET} | "
        own = f"| {kc}, in the kit's own environment | {TARGET} | "
        (e,) = [ln for ln in text.splitlines() if ln.startswith(eq)]
        (o,) = [ln for ln in text.splitlines() if ln.startswith(own)]
        assert e.split(" | ")[3] == "0.31" and o.split(" | ")[3] == "0.33"
        assert e.split(" | ")[2] == f"{5.6304 * 3:.3f}" and o.split(" | ")[2] == f"{5.6304 * 4:.3f}"
    rows = dsread.parse_markdown(config.DOCS_DIR / "datasheet.md")
    assert ("sky130_fd_sc_hd__maj3_1, in the kit's own environment", TARGET) in rows


@pytest.mark.fault("datasheet", "input_missing")
@pytest.mark.parametrize("rel", ["char/tt_025C_0v50.json", "vmin/vmin.json"])
def test_kit_own_environment_result_missing_fails_naming_it(build, capsys, rel):
    p = build / "kit" / "sky130_fd_sc_hd__maj3_1" / "own_env" / rel
    p.unlink()
    rc, msg, text = run_gate(capsys)
    assert rc == 1
    assert f"datasheet: missing result {p}" in msg, msg
    assert text == "old datasheet\n"


@pytest.mark.fault("datasheet", "input_garbled")
def test_kit_list_without_own_inv_fails_naming_the_field(build, capsys, tmp_path, monkeypatch):
    def edit(src):
        # deliberate test bug: the maj3_1's own_inv line removed
        i = src.rindex("  own_inv: ")
        return src[:i] + src[i:].split("\n", 1)[1]
    rc, msg, text, p = _gate_on_kit_list(capsys, tmp_path, monkeypatch, edit)
    assert rc == 1
    assert f"datasheet: {p}: sky130_fd_sc_hd__maj3_1: field 'own_inv' missing" in msg, msg
    assert text == "old datasheet\n"


# ------------------------------------------------ the drivers' source edges (issue 18)
def _joined(text: str) -> str:
    return " ".join(text.split())


def test_source_edges_stated_under_each_table(build, capsys):
    """Under each corner's table (and the kit's), the source edges before the
    drivers: the library's shape and the 10-90 % times the results ran with,
    rising and falling in their places (unequal, so a swap shows)."""
    assert datasheet.main() == 0
    text = _joined((config.DOCS_DIR / "datasheet.md").read_text())
    for k in cards.liberty_corners():
        r, f = _source(k)
        want = (f"Source edges before the drivers at {k}: the library's input-edge shape (the "
                f"edge_rise_tau and edge_fall_tau lines in the header of qc12t__{k}.lib), "
                f"10-90 % {datasheet.time_text(r)} rising and {datasheet.time_text(f)} falling")
        assert want in text, want
    r, f = _source(TARGET)
    assert (f"Source edges before the drivers of the kit's rows at {TARGET}: the library's "
            f"input-edge shape") in text
    assert datasheet.time_text(3.1934e-8) == "31.93 ns"
    assert datasheet.time_text(3.5666e-11) == "35.67 ps"
    assert datasheet.time_text(7.884e-6) == "7.884 us"


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("k, fails", [(1.01, True), (1 + 2e-6, True), (1 + 0.5e-6, False)],
                         ids=["1_percent", "just_past", "just_inside"])
def test_cells_run_with_different_source_edges_fail_naming_both(build, capsys, k, fails):
    """One datasheet line states the source edges of a corner: results that
    ran with falling edges apart by more than 1e-6 (relative) fail, naming
    both files; just inside, one line stands for both."""
    cs = [c.cell for c in cards.cards() if c.characterise]
    p = build / "cells" / cs[-1] / "char" / "tt_025C_1v80.json"
    d = json.loads(p.read_text())
    d["datasheet"]["source_10_90_s"][1] *= k
    p.write_text(json.dumps(d))
    assert datasheet.main() == (1 if fails else 0)
    err = capsys.readouterr().err
    if fails:
        assert "source edges at tt_025C_1v80 differ" in err and str(p) in err, err


@pytest.mark.fault("datasheet", "input_garbled")
@pytest.mark.parametrize("value", [None, [1e-9], [1e-9, -1e-9], "1 ns"])
def test_source_edges_missing_or_garbled_fail_naming_the_file(build, capsys, value):
    cs = [c.cell for c in cards.cards() if c.characterise]
    p = build / "cells" / cs[0] / "char" / "ss_n40C_0v50.json"
    d = json.loads(p.read_text())
    if value is None:
        del d["datasheet"]["source_10_90_s"]
    else:
        d["datasheet"]["source_10_90_s"] = value
    p.write_text(json.dumps(d))
    assert datasheet.main() == 1
    err = capsys.readouterr().err
    assert f"{p}: no source edge in 'datasheet'" in err, err


# ----------------------------------------------------------- cells of this build (issue 19)
def _read_cells_section(text: str) -> tuple[dict, dict]:
    """The "Cells of this build" section read back by its parts, never by a
    substring of the whole: the table's rows (family -> its cells) and the
    not-built sentence (§9 or §10 -> the names it gives). A line of the
    section that is neither fails by name."""
    sec = text.split("## Cells of this build", 1)[1].split("\n## ", 1)[0]
    table: dict[str, list[str]] = {}
    prose: list[str] = []
    for ln in sec.splitlines():
        if not ln.strip():
            continue
        if ln.startswith("|"):
            cols = [x.strip() for x in ln.strip().strip("|").split("|")]
            assert len(cols) == 2, f"a table row of two columns, got {ln!r}"
            if cols == ["family", "cells"] or set(cols[0]) == {"-"}:
                continue
            assert cols[0] not in table, f"family {cols[0]} has two rows"
            table[cols[0]] = cols[1].split(", ")
        else:
            prose.append(ln)
    flat = " ".join(" ".join(prose).split())
    head = "From the cells' cards (cells/<cell>/cell.yaml): the cells `make` built, by family."
    assert flat.startswith(head), flat
    rest = flat[len(head):].strip()
    missing: dict[str, list[str]] = {}
    if rest == "Every cell and the block of §9 and §10 are built.":
        return table, missing
    lead = "Not built yet (each a row of the list of unmet figures, `make unmet`): "
    assert rest.startswith(lead) and rest.endswith("."), rest
    for part in rest[len(lead):-1].split("; "):
        sec_name, _, names = part.partition(", ")
        assert sec_name in ("of §9", "of §10") and names, part
        missing[sec_name[3:]] = names.split(", ")
    return table, missing


def test_cells_of_this_build_from_the_cards(build, capsys, monkeypatch):
    """The datasheet says which cells the build holds (every card, under its
    family) and names every cell and the block of §9 and §10 that it does
    not hold; with a §9 cell's card in place, that cell moves from one to
    the other. The section is read back by its table rows and its sentence,
    so any set of cells of the known families (a name that holds another's,
    a cell of §10's list) reads right."""
    assert datasheet.main() == 0
    text = (config.DOCS_DIR / "datasheet.md").read_text()
    table, missing = _read_cells_section(text)
    want: dict[str, list[str]] = {}
    for c in cards.cards():
        want.setdefault(c.family.name, []).append(c.cell)
    assert table == {f: sorted(v) for f, v in want.items()}
    built = set(cards.cells())
    want_missing = {}
    for sec, key in (("§9", "first_release"), ("§10", "phase2")):
        names = [c for c in SPEC[key]["cells"] if c not in built]
        if key == "first_release":
            names.append(f"the block {SPEC['first_release']['block']['name']}")
        if names:
            want_missing[sec] = names
    assert missing == want_missing
    assert "the block pipeline4" in missing["§9"]
    spec = dict(SPEC, first_release=dict(SPEC["first_release"],
                                         cells=[c for c in SPEC["first_release"]["cells"]
                                                if c != "c2_martin_1"]))
    table, missing = _read_cells_section("\n".join(datasheet.cells_section(spec)))
    assert "c2_martin_1" not in missing.get("§9", []) + missing.get("§10", [])


@pytest.mark.parametrize("extra", [
    {"inv_1w": "inv_1", "c2_vbk_1": "c2_vanberkel_1"},     # names that hold a built one's
    {"inv_2": "inv_1", "c2_martin_1": "c2_vanberkel_1"},   # names of §10's and §9's lists
    {"inv_10": "inv_1", "c2_vanberkel_12": "c2_vanberkel_1", "inv_2": "inv_1"},
])
def test_cells_of_this_build_any_set_of_cells(tmp_path, monkeypatch, extra):
    """The section holds for any set of cells of the known families: a copy
    of cells/ with new cells, each a built cell's three files under a new
    name, reads back with every card under its family and every §9 and §10
    name not built, and no other."""
    d = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, d, ignore=shutil.ignore_patterns("__pycache__"))
    for new, old in extra.items():
        if (d / new).exists():                          # already a cell of this build
            continue
        (d / new).mkdir()
        for f in (config.CELLS_DIR / old).iterdir():
            if f.is_file():
                (d / new / f.name.replace(old, new)).write_text(f.read_text().replace(old, new))
    monkeypatch.setattr(config, "CELLS_DIR", d)
    assert set(extra) <= set(cards.cells())
    table, missing = _read_cells_section("\n".join(datasheet.cells_section(SPEC)))
    want: dict[str, list[str]] = {}
    for c in cards.cards():
        want.setdefault(c.family.name, []).append(c.cell)
    assert table == {f: sorted(v) for f, v in want.items()}
    named = missing.get("§9", []) + missing.get("§10", [])
    for key in ("first_release", "phase2"):
        for c in SPEC[key]["cells"]:
            assert (c in cards.cells()) != (c in named), c
    assert sorted(named) == sorted(
        [c for k in ("first_release", "phase2") for c in SPEC[k]["cells"] if c not in cards.cells()]
        + [f"the block {SPEC['first_release']['block']['name']}"])
