"""The stick compiler: every cell's stick file compiles; a malformed stick
file gives an error naming file, line and column and leaves no output behind
(quorumcells library specification, §12: ragged row, unknown symbol, a
contact on no diffusion or poly, an empty file; and the file missing)."""
import json
import re
from pathlib import Path

import pytest

from quorumcells import cards, config
from quorumcells.stick import StickError, build, parse

CELLS = cards.cells()


@pytest.mark.parametrize("cell", CELLS)
def test_cell_compiles(cell, tmp_path):
    gds = build(cell, out_dir=tmp_path)
    side = json.loads((tmp_path / f"{config.full_name(cell)}.pins.json").read_text())
    assert gds.is_file() and gds.stat().st_size > 0
    assert side["width_um"] == pytest.approx(side["sites"] * config.template()["site"]["width_um"])
    assert set(side["ports"]) >= {"VPWR", "VGND", "VPB", "VNB"}
    cont = json.loads((tmp_path / f"{config.full_name(cell)}.contacts.json").read_text())
    assert cont["name"] == config.full_name(cell) and cont["rails"]


def _copy(cell, tmp_path, edit):
    """Deliberate test bug: `edit` damages a copy of the cell's stick file."""
    src = config.cell_src(cell) / f"{cell}.stick"
    dst = tmp_path / f"{cell}.stick"
    dst.write_text(edit(src.read_text()))
    return dst


def _line_of(text, needle):
    for i, ln in enumerate(text.splitlines(), 1):
        if needle in ln:
            return i
    raise AssertionError(needle)


def _fails(cell, tmp_path, edit, message, line_needle=None, col=None):
    """The compile of the damaged copy fails with `message`, at the line
    holding `line_needle` and (1-based text) column `col` where given, and
    leaves no output behind."""
    bad = _copy(cell, tmp_path, edit)
    out = tmp_path / "out"
    out.mkdir()
    # outputs of an earlier good run stand in the folder: they must go too
    build(cell, out_dir=out)
    assert list(out.iterdir())
    with pytest.raises(StickError) as ei:
        build(cell, stick_path=bad, out_dir=out)
    err = ei.value
    assert str(bad) in str(err)
    assert re.search(message, str(err)), str(err)
    assert err.line >= 1 and err.col >= 1
    if line_needle:
        assert err.line == _line_of(bad.read_text(), line_needle), str(err)
    if col is not None:
        assert err.col == col, str(err)
    assert list(out.iterdir()) == [], "a failed compile left output behind"
    return err


@pytest.mark.fault("stick", "ragged_row")
def test_ragged_row(tmp_path):
    # deliberate test bug: one grid row one column short
    err = _fails("inv_1", tmp_path, lambda s: s.replace("t4     | .--.+-.", "t4     | .--.+-", 1),
                 r"ragged row t4", "t4     | .--.+-")
    assert err.col == len("t4     | .--.+-") + 1


@pytest.mark.fault("stick", "unknown_symbol")
def test_unknown_symbol(tmp_path):
    # deliberate test bug: a symbol the device plane does not know
    err = _fails("inv_1", tmp_path, lambda s: s.replace("P 1.00 | ..c|c..", "P 1.00 | ..c?c..", 1),
                 r"unknown symbol '\?'", "P 1.00 | ..c?c..")
    assert err.col == len("P 1.00 | ..c") + 1


@pytest.mark.fault("stick", "floating_contact")
def test_contact_on_no_diffusion(tmp_path):
    # deliberate test bug: a diffusion contact in a route row
    _fails("inv_1", tmp_path, lambda s: s.replace("t4     | ..o+...", "t4     | ..o+c..", 1),
           r"plane device, row t4, column 4 \('c'\): contact on no diffusion or poly",
           "t4     | ..o+c..", col=len("t4     | ..o+") + 1)


@pytest.mark.fault("stick", "floating_contact")
def test_poly_contact_on_no_gate(tmp_path):
    # deliberate test bug: the poly contact cut off from the gate column
    _fails("inv_1", tmp_path, lambda s: s.replace("t4     | ..o+...", "t4     | o..|...", 1),
           r"plane device, row t4, column 0 \('o'\): .*reaches no gate", "t4     | o..|...",
           col=len("t4     | ") + 1)


@pytest.mark.fault("stick", "floating_contact")
def test_mcon_on_no_li1(tmp_path):
    # deliberate test bug: an mcon where no li1 lies
    def edit(s):
        return s.replace("t5       | ....+-----------x....", "t5       | ....+----------x-....", 1)
    _fails("c2_vanberkel_1", tmp_path, edit, r"plane met1, row t5, column 15 \('x'\): contact on no li1",
           "t5       | ....+----------x-....", col=len("t5       | ....+----------") + 1)


@pytest.mark.fault("stick", "empty_file")
def test_empty_file(tmp_path):
    # deliberate test bug: the stick file emptied
    err = _fails("inv_1", tmp_path, lambda s: "", r"empty stick file")
    assert (err.line, err.col) == (1, 1)


@pytest.mark.fault("stick", "input_missing")
def test_missing_file(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(StickError, match="no such stick file") as ei:
        build("inv_1", stick_path=tmp_path / "inv_1.stick", out_dir=out)
    assert str(tmp_path / "inv_1.stick") in str(ei.value)
    assert list(out.iterdir()) == []


@pytest.mark.fault("stick", "input_garbled")
def test_garbled_header(tmp_path):
    # deliberate test bug: a keyword the format does not have
    _fails("inv_1", tmp_path, lambda s: s.replace("sites 3", "sitez 3", 1), r"unknown keyword 'sitez'", "sitez 3",
           col=1)


def test_pin_off_li1(tmp_path):
    # deliberate test bug: a pin placed where no li1 lies
    _fails("inv_1", tmp_path, lambda s: s.replace("pin   Y t4 5 output", "pin   Y t4 6 output", 1),
           r"pin Y: no li1", "pin   Y t4 6 output")


def test_error_is_not_output(tmp_path, capsys):
    """The CLI exits non-zero on a bad stick file, naming file and fault."""
    from quorumcells.stick.__main__ import main
    bad = _copy("inv_1", tmp_path, lambda s: "")
    assert main(["inv_1", "--stick", str(bad), "--out", str(tmp_path / "o")]) == 1
    assert f"{bad}:1:1: empty stick file" in capsys.readouterr().err
