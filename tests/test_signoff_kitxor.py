"""Not a kit cell (quorumcells library specification, §8, §12): the KLayout
XOR of diff, poly and met1 against every cell of the kit's sky130_fd_sc_*
libraries.

The planted copies are made at run time from the kit's own GDS, read where
the kit keeps it, and written into a tmp build folder under a library cell's
name (nothing of the kit is committed). A kit cell copied as it is, and the
same copy moved off the origin, must fail naming the kit cell; the copy with
one layer grown by one 5 nm grid step must pass (the step inside).
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from quorumcells import config, tools
from quorumcells.signoff import kitxor
from quorumcells.signoff.common import CheckFailed, SignoffError

CELL = "inv_1"                              # the library name the copies go under
TOP = config.full_name(CELL)
KIT_CELL = "sky130_fd_sc_hd__inv_1"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
STEP_NM = round(config.spec()["faults"]["grid_step_um"] * 1000)    # 5 nm


def kit_gds_with(cell: str) -> Path:
    """The kit GDS holding `cell`, found as the check finds the kit's GDS."""
    files, _ = kitxor.kit_gds_files()
    for f in files:
        ly = kdb.Layout()
        ly.read(str(f))
        if ly.cell(cell) is not None:
            return f
    raise AssertionError(f"no kit GDS holds {cell}: {files}")


@pytest.fixture
def build(tmp_path, monkeypatch):
    b = tmp_path / "build"
    b.mkdir()
    monkeypatch.setenv("QC_BUILD", str(b))
    return b


def plant(build: Path, kit_cell: str = KIT_CELL, shift_nm=(0, 0), grow: str | None = None,
          layers=None) -> tuple[Path, float]:
    """Copy kit_cell, flattened, with all its layers (or only `layers`, tech
    names), into build/cells/<CELL>/qc12t__<CELL>.gds as cell TOP, moved by
    shift_nm; with `grow`, that layer's largest polygon gets a strip one grid
    step wide along the right side of its box. Returns (GDS, strip area in um^2)."""
    src = kdb.Layout()
    src.read(str(kit_gds_with(kit_cell)))
    c = src.cell(kit_cell)
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell(TOP)
    step = round(STEP_NM * 0.001 / src.dbu)
    strip_um2 = 0.0
    keep = None if layers is None else {config.layer(n) for n in layers}
    for li in src.layer_indexes():
        info = src.get_info(li)
        key = (info.layer, info.datatype)
        if keep is not None and key not in keep:
            continue
        r = kdb.Region(c.begin_shapes_rec(li))
        if r.is_empty():
            continue
        r.merge()
        if grow is not None and key == config.layer(grow):
            p = max(r.each(), key=lambda q: q.area())
            b = p.bbox()
            strip = kdb.Box(b.right, b.bottom, b.right + step, b.top)
            assert (r & kdb.Region(strip)).is_empty()
            strip_um2 = strip.area() * src.dbu ** 2
            r = (r + kdb.Region(strip)).merged()
        r = r.moved(round(shift_nm[0] * 0.001 / src.dbu), round(shift_nm[1] * 0.001 / src.dbu))
        top.shapes(out.layer(info.layer, info.datatype)).insert(r)
    path = build / "cells" / CELL / f"{TOP}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(path))
    return path, strip_um2


def verdict_of(build: Path) -> dict:
    """Run the gate's CLI (in this process) on CELL and read its verdict."""
    rc = kitxor.main([CELL])
    v = json.loads((build / "cells" / CELL / "kitxor" / "kitxor.json").read_text())
    assert (rc == 0) == (v["pass"] is True)
    return v


# ------------------------------------------------------------ the library

def test_library_cells_pass():
    """Every built library cell differs from every kit cell; the verdict
    shows how many kit cells each was XORed with and the nearest one."""
    v = kitxor.check()
    assert v["pass"] is True, v["summary"]
    assert v["kit"]["cells"] > 0 and v["kit"]["libraries"]
    assert any(lib["library"] == "sky130_fd_sc_hd" for lib in v["kit"]["libraries"])
    for cell, r in v["cells"].items():
        assert r["compared"] == v["kit"]["cells"], cell
        assert r["equal"] == []
        assert r["nearest"]["kit_cell"].startswith("sky130_fd_sc_")
        assert r["nearest"]["xor_area_um2"] > 0, cell


# ------------------------------------------------------------ planted faults

@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
def test_kit_cell_under_library_name_fails(build):
    plant(build)
    v = verdict_of(build)
    assert v["pass"] is False
    assert v["cells"][CELL]["equal"], v
    hit = [e for e in v["cells"][CELL]["equal"] if e["kit_cell"] == KIT_CELL]
    assert {e["alignment"] for e in hit} == {"origin", "bbox"}
    assert any(KIT_CELL in f and TOP in f for f in v["failures"]), v["failures"]
    assert KIT_CELL in v["summary"]
    assert v["cells"][CELL]["nearest"]["xor_area_um2"] == 0


@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
def test_kit_cell_moved_off_origin_fails_by_bbox(build):
    """Moved by (1.005, 0.370) um: equal only with each layer aligned on its box."""
    plant(build, shift_nm=(1005, 370))
    v = verdict_of(build)
    assert v["pass"] is False
    hit = [e for e in v["cells"][CELL]["equal"] if e["kit_cell"] == KIT_CELL]
    assert [e["alignment"] for e in hit] == ["bbox"], v["cells"][CELL]
    assert any(KIT_CELL in f and "bbox" in f for f in v["failures"]), v["failures"]


def test_only_the_three_layers_copied_fails(build):
    """The kit cell's diff, poly and met1 alone (no other layer) under the library name."""
    plant(build, layers=kitxor.LAYERS)
    with pytest.raises(CheckFailed) as e:
        kitxor.check([CELL])
    assert any(KIT_CELL in f for f in e.value.verdict["failures"])


@pytest.mark.parametrize("layer", kitxor.LAYERS)
def test_one_layer_one_step_more_passes(build, layer):
    """The kit cell with one polygon of one layer grown by one 5 nm step is no
    longer equal to it: the check passes and names the kit cell as nearest,
    at the strip's area."""
    _, strip_um2 = plant(build, grow=layer)
    assert strip_um2 > 0
    v = kitxor.check([CELL])
    r = v["cells"][CELL]
    assert v["pass"] is True and r["equal"] == []
    assert r["nearest"]["kit_cell"] == KIT_CELL
    others = [n for n in kitxor.LAYERS if n != layer]
    assert all(r["nearest"]["by_layer_um2"][n] == 0 for n in others), r
    assert r["nearest"]["by_layer_um2"][layer] == pytest.approx(strip_um2, abs=1e-6), r


def test_one_step_more_moved_off_origin_passes(build):
    plant(build, shift_nm=(1005, 370), grow="diff")
    v = kitxor.check([CELL])
    assert v["pass"] is True
    assert v["cells"][CELL]["nearest"]["kit_cell"] == KIT_CELL
    assert v["cells"][CELL]["nearest"]["alignment"] == "bbox"


# ------------------------------------------------------------ the gate's inputs

@pytest.mark.fault("kit_xor", "input_missing")
def test_gds_missing_fails_naming_it(build):
    v = verdict_of(build)
    gds = build / "cells" / CELL / f"{TOP}.gds"
    assert v["pass"] is False
    assert "cell GDS missing" in v["error"] and str(gds) in v["error"], v


@pytest.mark.fault("kit_xor", "input_garbled")
@pytest.mark.parametrize("how", ["cut_short", "not_gds"])
def test_gds_garbled_fails_naming_it(build, how):
    gds, _ = plant(build)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2] if how == "cut_short" else b"qc12t" + data[4:])
    v = verdict_of(build)
    assert v["pass"] is False
    assert "cell GDS not readable" in v["error"] and str(gds) in v["error"], v


def test_gds_without_the_cell_fails(build):
    gds, _ = plant(build)
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell(TOP).name = "somethingelse"
    ly.write(str(gds))
    with pytest.raises(SignoffError, match=f"no cell {TOP}"):
        kitxor.check([CELL])


def test_cell_without_the_three_layers_fails(build):
    """A cell with no diff, poly or met1 has nothing to compare: no pass."""
    plant(build, layers=("li1", "mcon"))
    with pytest.raises(SignoffError, match="nothing to compare"):
        kitxor.check([CELL])


def _kit_copy(tmp_path: Path, monkeypatch) -> Path:
    """A kit folder of the configured name under a tmp PDK_ROOT, without GDS."""
    name = config.pdk_name()
    kit = tmp_path / "pdk" / name
    (kit / "libs.tech").mkdir(parents=True)
    (kit / "libs.ref" / "sky130_fd_sc_hd" / "lef").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("QC_PDK", name)
    return kit


def test_no_kit_library_gds_fails(build, tmp_path, monkeypatch):
    """No sky130_fd_sc_* GDS under the kit: the check cannot run, so it fails."""
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    v = verdict_of(build)
    assert v["pass"] is False
    assert "no sky130_fd_sc_* GDS under the kit" in v["error"] and str(kit) in v["error"], v


def test_kit_gds_garbled_fails(build, tmp_path, monkeypatch):
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    bad = kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    bad.parent.mkdir()
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    v = verdict_of(build)
    assert v["pass"] is False
    assert "kit GDS not readable" in v["error"] and str(bad) in v["error"], v


def test_every_kit_library_gds_is_read(build, tmp_path, monkeypatch):
    """Two sky130_fd_sc_* libraries under the kit: both are read (globbed, not
    named), and the planted copy is found in the second one."""
    plant(build)
    real = kit_gds_with(KIT_CELL)
    kit = _kit_copy(tmp_path, monkeypatch)
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        d = kit / "libs.ref" / lib / "gds"
        d.mkdir(parents=True)
    shutil.copy(real, kit / "libs.ref" / "sky130_fd_sc_hdll" / "gds" / "copy.gds")
    src = kdb.Layout()
    src.read(str(real))
    one = kdb.Layout()
    one.dbu = src.dbu
    c = one.create_cell("sky130_fd_sc_hd__other")
    c.shapes(one.layer(*config.layer("met1"))).insert(kdb.Box(0, 0, 460, 480))
    one.write(str(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"))
    v = verdict_of(build)
    libs = {x["library"]: x["cells"] for x in v["kit"]["libraries"]}
    assert libs["sky130_fd_sc_hd"] == 1 and libs["sky130_fd_sc_hdll"] > 1
    assert v["pass"] is False
    assert [e["library"] for e in v["cells"][CELL]["equal"]
            if e["kit_cell"] == KIT_CELL] == ["sky130_fd_sc_hdll", "sky130_fd_sc_hdll"]


@pytest.mark.fault("kit_xor", "tool_missing")
def test_klayout_module_missing_fails(build, tmp_path):
    """klayout.db not importable: the gate fails naming klayout. A package
    of that name placed first on PYTHONPATH stands in for a missing install."""
    plant(build)
    shadow = tmp_path / "shadow" / "klayout"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text(
        "# Deliberate test bug: this stand-in hides the installed klayout package,\n"
        "# so that importing klayout.db fails as it would without the install.\n"
        "raise ImportError('klayout hidden by a test stand-in')\n")
    cp = tools.run([sys.executable, "-m", "quorumcells.signoff.kitxor", CELL],
                   cwd=config.REPO, log=tmp_path / "kitxor.log",
                   env={"QC_BUILD": str(build),
                        "PYTHONPATH": f"{tmp_path / 'shadow'}:{config.REPO}"})
    assert cp.returncode != 0 and "Traceback" not in cp.stdout + cp.stderr, cp.stdout + cp.stderr
    v = json.loads((build / "cells" / CELL / "kitxor" / "kitxor.json").read_text())
    assert v["pass"] is False
    assert "ToolMissing" in v["error"] and "klayout" in v["error"], v


# ------------------------------------------------ libraries beside and below

@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
def test_case_c1_a_copy_of_an_hdll_cell_fails_naming_it(build, tmp_path):
    """Case c-1 (tests/fixtures/c-1-kit-hdll): make_case.py writes a cell
    qc12t__inv_1 whose diff, poly and met1 are the kit's
    sky130_fd_sc_hdll__inv_1, read from the hdll library beside the kit; put
    in place of inv_1's GDS, the gate fails naming that kit cell."""
    out = build / "cells" / CELL / f"{TOP}.gds"
    out.parent.mkdir(parents=True)
    cp = tools.run([sys.executable, str(FIXTURES / "c-1-kit-hdll" / "make_case.py"), str(out)],
                   cwd=tmp_path, log=tmp_path / "make_case.log", timeout=120)
    assert cp.returncode == 0, (tmp_path / "make_case.log").read_text()
    v = verdict_of(build)
    assert v["pass"] is False
    eq = {(e["kit_cell"], e["library"]) for e in v["cells"][CELL]["equal"]}
    assert ("sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll") in eq, v["cells"][CELL]
    assert "qc12t__inv_1 equals kit cell sky130_fd_sc_hdll__inv_1" in v["summary"], v["summary"]
    assert "sky130_fd_sc_hdll" in {x["library"] for x in v["kit"]["libraries"]}


def _one_cell_gds(path: Path, name: str, box=(0, 0, 460, 480)) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    c.shapes(ly.layer(*config.layer("met1"))).insert(kdb.Box(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.mark.parametrize("where", ["beside", "below", "below_gz"])
def test_a_kit_library_beside_or_below_the_kit_is_read(build, tmp_path, monkeypatch, where):
    """A sky130_fd_sc_* library found beside the kit under PDK_ROOT, or deeper
    (a source tree's per-cell GDS, also gzipped), is read: the planted copy of
    a kit cell is found in it, by its library's name; the kit's own libs.ref
    holds an unrelated cell only."""
    plant(build)
    real = kit_gds_with(KIT_CELL)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    root = kit.parent
    lib = "sky130_fd_sc_zz"
    if where == "beside":
        dst = root / lib / "gds" / f"{lib}.gds"
    else:
        dst = root / "src-tree" / "libraries" / lib / "latest" / "cells" / "inv" / "x.gds"
    dst.parent.mkdir(parents=True)
    src = kdb.Layout()
    src.read(str(real))
    keep = kdb.Layout()
    keep.dbu = src.dbu
    top = keep.create_cell(KIT_CELL)
    for li in src.layer_indexes():
        info = src.get_info(li)
        top.shapes(keep.layer(info.layer, info.datatype)).insert(
            kdb.Region(src.cell(KIT_CELL).begin_shapes_rec(li)))
    if where == "below_gz":
        dst = dst.with_name("x.gds.gz")
    keep.write(str(dst))
    v = verdict_of(build)
    libs = {x["library"]: x["cells"] for x in v["kit"]["libraries"]}
    assert libs == {"sky130_fd_sc_hd": 1, lib: 1}, libs
    assert v["pass"] is False
    assert {(e["kit_cell"], e["library"]) for e in v["cells"][CELL]["equal"]} == {
        (KIT_CELL, lib)}, v["cells"][CELL]


def test_a_kit_library_folder_without_gds_is_named(build, tmp_path, monkeypatch):
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    (kit.parent / "sky130_fd_sc_yy" / "lef").mkdir(parents=True)
    v = verdict_of(build)
    assert v["kit"]["libraries_without_gds"] == ["sky130_fd_sc_yy"], v["kit"]
