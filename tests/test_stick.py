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


# stick files of tests/cases/: the Martin C2's, whose P row holds pfet_01v8_lvt
# gates of its own L and W (a copy of cells/c2_martin_1's stick file as built
# in issue 7, a test input of the `fet` line while that cell is not landed)
CASE_STICKS = {"c2_martin_1": Path(__file__).resolve().parent / "cases" / "pfet_lvt"
               / "c2_martin_1.stick"}


def _src(cell) -> Path:
    return CASE_STICKS.get(cell) or config.cell_src(cell) / f"{cell}.stick"


def _copy(cell, tmp_path, edit):
    """Deliberate test bug: `edit` damages a copy of the cell's stick file."""
    src = _src(cell)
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
    build(cell, stick_path=_src(cell), out_dir=out)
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


# ---------------------------------------------------------------- fet lines

def _shapes(gds: Path) -> dict:
    """Polygons (layer, datatype, points) and labels of every cell of a GDS."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    return {c.name: (sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(5).tolist())))
                            for p in c.polygons),
                     sorted((lb.layer, lb.texttype, lb.text, tuple(lb.origin)) for lb in c.labels))
            for c in lib.cells}


@pytest.mark.parametrize("cell", ["inv_1", "c2_vanberkel_1"])
def test_fet_lines_naming_the_defaults_change_nothing(cell, tmp_path):
    """`fet` lines that name each row's own device (N: nfet, P: pfet, at the
    spec's L and the row's W) give the same polygons and sidecars as the
    file without them: a stick file without `fet` lines compiles as before."""
    src = config.cell_src(cell) / f"{cell}.stick"
    text = src.read_text()
    w = {m.group(1): m.group(2) for m in re.finditer(r"^(N|P) +([0-9.]+) +\|", text, re.M)}
    named = text.replace("\nlayer device", f"\nfet N * nfet 0.15 {w['N']}\n"
                                           f"fet P * pfet 0.15\n\nlayer device", 1)
    alt = tmp_path / "named" / f"{cell}.stick"
    alt.parent.mkdir()
    alt.write_text(named)
    a = build(cell, out_dir=tmp_path / "a")
    b = build(cell, stick_path=alt, out_dir=tmp_path / "b")
    assert _shapes(a) == _shapes(b)
    name = config.full_name(cell)
    ca = json.loads((tmp_path / "a" / f"{name}.contacts.json").read_text())
    cb = json.loads((tmp_path / "b" / f"{name}.contacts.json").read_text())
    ca.pop("stick"), cb.pop("stick")
    for c in ca["contacts"] + cb["contacts"]:
        c.pop("stick_line")          # the two `fet` lines move the grid down two lines
    assert ca == cb


def test_fet_line_lvt_gate_and_run_widths(tmp_path):
    """c2_martin_1's P run: two pfet_01v8_lvt gates at L 0.45, W 1.26, the
    keeper's pfets at W 0.42 and the output pfet at the row's W 0.84; the
    run hangs lvtn.2 / 2 + lvtn.4b below the top edge; each contact means
    the licons its own W gives."""
    build("c2_martin_1", stick_path=_src("c2_martin_1"), out_dir=tmp_path)
    name = config.full_name("c2_martin_1")
    side = json.loads((tmp_path / f"{name}.pins.json").read_text())
    (p,) = [d for d in side["devices"] if d["row"] == "P"]
    assert [(g["column"], g["model"], g["l"], g["w"]) for g in p["gates"]] == [
        (4, "sky130_fd_pr__pfet_01v8_lvt", 0.45, 1.26), (7, "sky130_fd_pr__pfet_01v8_lvt", 0.45, 1.26),
        (11, "sky130_fd_pr__pfet_01v8", 0.15, 0.42), (13, "sky130_fd_pr__pfet_01v8", 0.15, 0.42),
        (16, "sky130_fd_pr__pfet_01v8", 0.15, 0.84)]
    cont = json.loads((tmp_path / f"{name}.contacts.json").read_text())
    lic = {c["id"]: c["licons"] for c in cont["contacts"] if c["kind"] == "diffusion"}
    # c9 keeps 1.26 (poly.7 beyond B), c14 takes 0.42
    assert (lic["P:c2"], lic["P:c9"], lic["P:c14"], lic["P:c17"]) == (3, 3, 1, 2)
    top = 4.08 - config.rule("lvtn_spacing") / 2 - config.rule("lvtn_encl_gate")
    assert max(c["region_um"][3] for c in cont["contacts"] if c["row"] == "P") == pytest.approx(top)


@pytest.mark.parametrize("edit,match", [
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   P 4,7 pfet_lvt 0.45 1.26 9"),
     r"fet takes"),
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   P 4,7 pfet_lvt 0.45 wide"),
     r"W 'wide' is not a number"),
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   P 4,7 pfet_lvt 0.45 1.26\nfet   P 7 pfet 0.15"),
     r"also given on line"),
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   P 4,99 pfet_lvt 0.45 1.26"),
     r"column 99 outside"),
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   t3 4,7 pfet_lvt 0.45 1.26"),
     r"not a diffusion row"),
    (lambda s: s.replace("fet   P 11,13 pfet 0.15 0.42", "fet   P 11 pfet 0.15 0.42"),
     r"one W between two contacts"),
    (lambda s: s.replace("fet   P 4,7 pfet_lvt 0.45 1.26", "fet   P 4,7 pfet_lvt 0.45 1.68"),
     r"row t6 lies on diffusion row P"),
])
def test_fet_line_errors(edit, match, tmp_path):
    """A `fet` line the compiler cannot honour fails naming the file and line
    (or the rule), leaving no output behind."""
    _fails("c2_martin_1", tmp_path, edit, match)


LVTN_CELL = """# deliberate test input: a p-run of pfet_01v8_lvt so wide that its lvtn
# comes within lvtn.2 of the template's lvtn band over the nfet row
cell  tst_lvtn
sites 4
ports VPWR VGND VPB VNB
fet   P 4 pfet_lvt 0.35 {w}

layer device
VPWR   | .........
P 0.84 | ..c-|-c..
t4     | .........
N 0.42 | ...c|c...
VGND   | .........
"""


@pytest.mark.parametrize("w,ok", [(1.45, True), (1.455, False)])
def test_lvt_run_lvtn_spacing(w, ok, tmp_path):
    """The p-run's lvtn (0.18 below its diffusion) against the nfet rows'
    lvtn band (top at 1.70): 0.38 apart passes, 5 nm closer fails naming
    lvtn.2 (the run's top edge at 3.71: W 1.45 leaves 3.71 - 1.45 - 0.18 - 1.70
    = 0.38)."""
    p = tmp_path / "tst_lvtn.stick"
    p.write_text(LVTN_CELL.format(w=w))
    if ok:
        assert build("tst_lvtn", stick_path=p, out_dir=tmp_path / "out").is_file()
    else:
        with pytest.raises(StickError, match=r"0\.375 um apart \(lvtn\.2, 0\.38\)"):
            build("tst_lvtn", stick_path=p, out_dir=tmp_path / "out")
