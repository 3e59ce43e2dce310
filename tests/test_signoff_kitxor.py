"""Not a kit cell (quorumcells library specification, §8, §12): the KLayout
XOR of diff, poly and met1 against every kit cell whose layout is on this
machine, below the folder holding the kit (PDK_ROOT) and the OpenROAD flow's
home (FLOW_HOME).

The planted copies are made at run time from the kit's own GDS, read where
the kit keeps it, and written into a tmp build folder under a library cell's
name (nothing of the kit is committed). A kit cell copied as it is, and the
same copy moved off the origin, must fail naming the kit cell; the copy with
one layer grown by one 5 nm grid step must pass (the step inside).
"""
from __future__ import annotations

import gzip
import json
import os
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
    files, _ = kitxor.kit_layout_files(kitxor.kit_roots())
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
          layers=None, src_gds: Path | None = None) -> tuple[Path, float]:
    """Copy kit_cell, flattened, with all its layers (or only `layers`, tech
    names), into build/cells/<CELL>/qc12t__<CELL>.gds as cell TOP, moved by
    shift_nm; with `grow`, that layer's largest polygon gets a strip one grid
    step wide along the right side of its box; read from src_gds, else from
    the first kit file holding it. Returns (GDS, strip area in um^2)."""
    src = kdb.Layout()
    src.read(str(src_gds or kit_gds_with(kit_cell)))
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
    libs = {lib["library"] for lib in v["kit"]["libraries"]}
    assert {"sky130_fd_sc_hd", "sky130_fd_sc_hdll", "sky130_fd_sc_hs"} <= libs, libs
    assert v["kit"]["roots"] == [str(config.pdk_root()), os.environ["FLOW_HOME"]]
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
    assert {e["alignment"] for e in hit} == {"bbox"}, v["cells"][CELL]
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
    """A kit folder of the configured name under a tmp PDK_ROOT, without GDS,
    and an empty tmp FLOW_HOME."""
    name = config.pdk_name()
    kit = tmp_path / "pdk" / name
    (kit / "libs.tech").mkdir(parents=True)
    (kit / "libs.ref" / "sky130_fd_sc_hd" / "lef").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("QC_PDK", name)
    (tmp_path / "flow").mkdir()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return kit


def test_no_kit_library_gds_fails(build, tmp_path, monkeypatch):
    """No kit cell's layout under PDK_ROOT or FLOW_HOME: the check cannot run,
    so it fails, naming both folders."""
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    v = verdict_of(build)
    assert v["pass"] is False
    assert "no kit cell's layout found" in v["error"], v
    assert str(kit.parent) in v["error"] and str(tmp_path / "flow") in v["error"], v


@pytest.mark.parametrize("where", ["library", "flow_gz"])
def test_kit_gds_garbled_fails(build, tmp_path, monkeypatch, where):
    """A kit layout file that cannot be read fails the check naming it: a GDS
    of the kit's hd library cut after its header, or a gzipped file under the
    flow's home that is not gzip."""
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    if where == "library":
        bad = kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
        bad.parent.mkdir()
        bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    else:
        _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                      "sky130_fd_sc_hd__other")
        bad = tmp_path / "flow" / "platforms" / "p" / "gds" / "cells.gds.gz"
        bad.parent.mkdir(parents=True)
        bad.write_bytes(b"not gzip at all")
    v = verdict_of(build)
    assert v["pass"] is False
    assert "kit layout not readable" in v["error"] and str(bad) in v["error"], v


def test_every_kit_library_gds_is_read(build, tmp_path, monkeypatch):
    """Two sky130_fd_sc_* libraries under the kit: both are read (found, not
    named), and the planted copy is found in the second one's file."""
    plant(build)
    real = kit_gds_with(KIT_CELL)
    kit = _kit_copy(tmp_path, monkeypatch)
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        d = kit / "libs.ref" / lib / "gds"
        d.mkdir(parents=True)
    copy = kit / "libs.ref" / "sky130_fd_sc_hdll" / "gds" / "copy.gds"
    shutil.copy(real, copy)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    v = verdict_of(build)
    files = {x["gds"]: x["cells"] for x in v["kit"]["files"]}
    assert files[str(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds")] == 1
    assert files[str(copy)] > 1
    assert v["pass"] is False
    assert [e["gds"] for e in v["cells"][CELL]["equal"]
            if e["kit_cell"] == KIT_CELL] == [str(copy), str(copy)]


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
@pytest.mark.parametrize("case,kit_cell,where", [
    ("c-1-kit-hdll", "sky130_fd_sc_hdll__inv_1", "PDK_ROOT"),
    ("c-3-kit-hs", "sky130_fd_sc_hs__inv_1", "FLOW_HOME")])
def test_shared_case_a_copy_of_a_kit_cell_fails_naming_it(build, tmp_path, case, kit_cell,
                                                         where):
    """Cases c-1 and c-3 (tests/fixtures/<case>): make_case.py writes a cell
    qc12t__inv_1 whose diff, poly and met1 are the kit cell's, read from the
    hdll library beside the kit (c-1) or from the copy of the hs library that
    the flow's sky130hs platform carries (c-3); put in place of inv_1's GDS,
    the gate fails naming that kit cell and a file below where it lies."""
    out = build / "cells" / CELL / f"{TOP}.gds"
    out.parent.mkdir(parents=True)
    cp = tools.run([sys.executable, str(FIXTURES / case / "make_case.py"), str(out)],
                   cwd=tmp_path, log=tmp_path / "make_case.log", timeout=120)
    assert cp.returncode == 0, (tmp_path / "make_case.log").read_text()
    v = verdict_of(build)
    assert v["pass"] is False
    lib = kit_cell.split("__")[0]
    eq = {(e["kit_cell"], e["library"]) for e in v["cells"][CELL]["equal"]}
    assert (kit_cell, lib) in eq, v["cells"][CELL]
    assert f"qc12t__inv_1 equals kit cell {kit_cell}" in v["summary"], v["summary"]
    assert lib in {x["library"] for x in v["kit"]["libraries"]}
    assert any(e["gds"].startswith(os.environ[where]) for e in v["cells"][CELL]["equal"])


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
    a kit cell is found in its file, under the library its name gives; the
    kit's own libs.ref holds an unrelated cell only."""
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
    files = {x["gds"]: x["cells"] for x in v["kit"]["files"]}
    assert files == {str(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"): 1,
                     str(dst): 1}, files
    assert v["pass"] is False
    assert {(e["kit_cell"], e["library"], e["gds"]) for e in v["cells"][CELL]["equal"]} == {
        (KIT_CELL, "sky130_fd_sc_hd", str(dst))}, v["cells"][CELL]


def test_a_kit_library_folder_without_gds_is_named(build, tmp_path, monkeypatch):
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    (kit.parent / "sky130_fd_sc_yy" / "lef").mkdir(parents=True)
    v = verdict_of(build)
    assert v["kit"]["libraries_without_gds"] == ["sky130_fd_sc_yy"], v["kit"]


# ------------------------------------------------ kit copies found by what they hold

@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hs__nand2_1", "sky130_fd_sc_hs__dfxtp_1"])
def test_a_moved_copy_of_a_flow_platform_cell_fails(build, kit_cell):
    """Other cells of the flow's hs copy, moved off the origin: each fails,
    naming the kit cell (bbox alignment)."""
    plant(build, kit_cell=kit_cell, shift_nm=(2305, 135))
    v = verdict_of(build)
    assert v["pass"] is False
    assert [e["alignment"] for e in v["cells"][CELL]["equal"]
            if e["kit_cell"] == kit_cell] == ["bbox"], v["cells"][CELL]
    assert f"{TOP} equals kit cell {kit_cell}" in v["summary"], v["summary"]


@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
def test_a_cell_drawn_otherwise_in_the_flow_copy_fails(build):
    """sky130_fd_sc_hd__buf_16 as the flow's sky130hd platform carries it
    differs in poly from the kit's own (libs.ref) drawing; a copy of the
    flow's drawing fails, naming the kit cell in the flow's file alone."""
    flow_hd = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "gds" / "sky130_fd_sc_hd.gds"
    kit_hd = config.pdk_dir() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    name = "sky130_fd_sc_hd__buf_16"
    plant(build, kit_cell=name, src_gds=flow_hd)
    v = verdict_of(build)
    assert v["pass"] is False
    hit = {e["gds"] for e in v["cells"][CELL]["equal"] if e["kit_cell"] == name}
    assert hit == {str(flow_hd)}, v["cells"][CELL]["equal"]
    assert str(kit_hd) in {x["gds"] for x in v["kit"]["files"]}


@pytest.mark.parametrize("layer", kitxor.LAYERS)
def test_an_hs_copy_one_step_more_passes(build, layer):
    """Just past the limit on the hs side: sky130_fd_sc_hs__inv_1 with one
    polygon of one layer grown by one 5 nm step is no longer equal to it."""
    _, strip_um2 = plant(build, kit_cell="sky130_fd_sc_hs__inv_1", grow=layer)
    v = kitxor.check([CELL])
    r = v["cells"][CELL]
    assert v["pass"] is True and r["equal"] == []
    assert r["nearest"]["kit_cell"] == "sky130_fd_sc_hs__inv_1"
    assert r["nearest"]["by_layer_um2"][layer] == pytest.approx(strip_um2, abs=1e-6), r


def _kit_named_gds(path: Path, real: Path, kit_cell: str, others: tuple[str, ...] = ()) -> Path:
    """A layout file at `path` holding kit_cell (its layers in the kit GDS
    `real`, flattened) and, beside it, cells of other names holding the
    same shapes."""
    src = kdb.Layout()
    src.read(str(real))
    out = kdb.Layout()
    out.dbu = src.dbu
    for name in (kit_cell, *others):
        top = out.create_cell(name)
        for li in src.layer_indexes():
            info = src.get_info(li)
            top.shapes(out.layer(info.layer, info.datatype)).insert(
                kdb.Region(src.cell(kit_cell).begin_shapes_rec(li)))
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(path))
    return path


@pytest.mark.fault("kit_xor", "kit_cell_under_library_name")
@pytest.mark.parametrize("where", ["flow.gds", "flow.gds.gz", "flow.gds2", "pdk.GDS",
                                   "flow.oas"])
def test_a_kit_cell_in_a_file_of_any_name_is_read(build, tmp_path, monkeypatch, where):
    """A kit cell's layout in a file whose name and folders say nothing of the
    kit (a flow platform's merged GDS, gzipped, another suffix, upper case,
    OASIS), under FLOW_HOME or PDK_ROOT, is found by the cell's name: the
    planted copy fails naming it. A cell of another name in the same file
    (a macro beside the kit's cells) is not a kit cell."""
    plant(build)
    real = kit_gds_with(KIT_CELL)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    root, name = where.split(".", 1)
    base = tmp_path / "flow" / "platforms" / "plat" / "gds" if root == "flow" else kit.parent / "x"
    dst = base / f"cells.{name}"
    if name == "gds.gz":
        plain = _kit_named_gds(tmp_path / "plain.gds", real, KIT_CELL, ("macro_top",))
        base.mkdir(parents=True)
        with gzip.open(dst, "wb") as f:
            f.write(plain.read_bytes())
    else:
        _kit_named_gds(dst, real, KIT_CELL, ("macro_top",))
    v = verdict_of(build)
    files = {x["gds"]: x for x in v["kit"]["files"]}
    assert files[str(dst)]["cells"] == 1, files
    assert files[str(dst)]["libraries"] == {"sky130_fd_sc_hd": 1}
    assert v["pass"] is False
    assert {(e["kit_cell"], e["gds"]) for e in v["cells"][CELL]["equal"]} == {
        (KIT_CELL, str(dst))}, v["cells"][CELL]


def test_a_gds_without_kit_cells_is_not_read(build, tmp_path, monkeypatch):
    """A GDS under FLOW_HOME holding no kit cell's name (another kit's cells,
    say) outside any sky130_fd_sc_* folder adds no kit cell."""
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    other = _one_cell_gds(tmp_path / "flow" / "platforms" / "nokit" / "gds" / "nokit.gds",
                          "nokit_inv_1")
    v = verdict_of(build)
    assert [x["gds"] for x in v["kit"]["files"]] == [
        str(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds")]
    assert str(other) not in json.dumps(v)
    assert v["kit"]["cells"] == 1


@pytest.mark.parametrize("how", ["unset", "not_a_folder"])
def test_flow_home_missing_fails_naming_it(build, tmp_path, monkeypatch, how):
    """The flow's platforms carry kit libraries (hs): without FLOW_HOME the
    check cannot look there, so it fails, naming FLOW_HOME."""
    plant(build)
    if how == "unset":
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    v = verdict_of(build)
    assert v["pass"] is False
    assert "FLOW_HOME" in v["error"], v


@pytest.mark.parametrize("cut", range(1, 13))
def test_a_kit_name_across_a_read_block_is_found(tmp_path, monkeypatch, cut):
    """The search for a kit cell's name reads a file in blocks: a name cut by
    a block's end at any place is still found; a file without one is not."""
    monkeypatch.setattr(kitxor, "CHUNK", 16)
    mark = kitxor.KIT_MARKS[0]
    f = tmp_path / "x.gds"
    f.write_bytes(b"\x00" * (16 - cut) + mark + b"hs__inv_1" + b"\x00" * 40)
    assert kitxor._holds_kit_name(f)
    f.write_bytes(b"\x00" * (16 - cut) + mark[:-1] + b"Xhs__inv_1" + b"\x00" * 40)
    assert not kitxor._holds_kit_name(f)


def test_an_unreadable_folder_under_the_roots_fails(build, tmp_path, monkeypatch):
    """A folder below FLOW_HOME that cannot be listed may hold kit cells: the
    check fails naming it, never passes over it."""
    plant(build)
    kit = _kit_copy(tmp_path, monkeypatch)
    _one_cell_gds(kit / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
                  "sky130_fd_sc_hd__other")
    shut = tmp_path / "flow" / "platforms" / "shut"
    shut.mkdir(parents=True)
    real = os.scandir

    def scandir(path="."):                          # deliberate test bug: one folder unlistable
        if Path(path) == shut:
            raise PermissionError(13, "Permission denied", str(path))
        return real(path)
    monkeypatch.setattr(os, "scandir", scandir)
    v = verdict_of(build)
    assert v["pass"] is False
    assert "kit folder not readable" in v["error"] and str(shut) in v["error"], v
