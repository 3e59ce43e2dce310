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
                          "energy_j": 1.0931e-15 * k, "leakage_w": 2.1612e-12 * n}}


def _vmin(corner, stepped=0.31, bisection=0.31, agree=True):
    return {"corner": corner, "agree": agree, "stepped": {"vmin_v": stepped},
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
    return b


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


@pytest.mark.fault("datasheet", "input_garbled")
def test_kit_list_without_a_note_fails_naming_the_field(build, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    src = (config.REPO / "compare" / "kit_cells.yaml").read_text()
    p = tmp_path / "compare" / "kit_cells.yaml"
    p.parent.mkdir()
    p.write_text(src.replace("  note: \"the kit's inv_1\"\n", ""))
    monkeypatch.setattr(config, "REPO", tmp_path)
    config._load_yaml.cache_clear()
    try:
        rc, msg, text = run_gate(capsys)
    finally:
        config._load_yaml.cache_clear()
    assert rc == 1
    assert f"datasheet: {p}: sky130_fd_sc_hd__inv_1: field 'note' missing" in msg, msg
    assert text == "old datasheet\n"
