"""Contact check (quorumcells library specification, §8, contacts; §12, rows
contacts and compiler).

Each cell is compiled by the stick compiler into a tmp build folder (GDS,
pins and contacts sidecars); every fault is a change to a COPY there:
- a cut taken out of the copied GDS with gdstk (rail mcon, one licon of a
  multi-licon diffusion contact, the only contact of a node, which LVS must
  see too), or a cut added;
- the sidecar or the GDS missing or garbled;
- the compiler fault: a patch (tests/cases/patches/compiler_drop_poly_contact.patch)
  applied to a copy of quorumcells/stick/compiler.py, which then compiles
  inv_1; LVS and the contact check must fail, naming the contact.
Each failing verdict must name what was planted: the rail and site, or the
contact's row and column and node, with meant and found counts.
"""
from __future__ import annotations

import importlib.util
import inspect
import json
import shutil
from pathlib import Path

import gdstk
import pytest

from quorumcells import cards, config, tools
from quorumcells.signoff import contacts, gds2mag, lvs
from quorumcells.signoff.common import CheckFailed
from quorumcells.stick import build as compile_cell

HERE = Path(__file__).resolve().parent
PATCHES = HERE / "cases" / "patches"
REPO_BUILD = config.REPO / "build" / "cells"


@pytest.fixture
def qcbuild(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def make(cell: str) -> Path:
    """Compile the cell with the product compiler into the tmp build."""
    out = config.run_dir(cell)
    compile_cell(cell, out_dir=out)
    return out


def gds_of(cell: str) -> Path:
    return config.run_dir(cell) / f"{config.full_name(cell)}.gds"


def side_of(cell: str) -> dict:
    return json.loads(contacts.sidecar_path(cell).read_text())


def verdict(cell: str) -> dict:
    return json.loads((config.run_dir(cell, "contacts") / "contacts.json").read_text())


def fails(cell: str) -> dict:
    assert contacts.main([cell]) == 1
    v = verdict(cell)
    assert v["pass"] is False
    return v


def centre(p: gdstk.Polygon) -> tuple[float, float]:
    (x1, y1), (x2, y2) = p.bounding_box()
    return round((x1 + x2) / 2, 4), round((y1 + y2) / 2, 4)


def edit_cuts(gds: Path, layer: str, drop=(), add=()) -> None:
    """Deliberate test bug: in the GDS copy `gds`, remove the `layer` cut
    centred at each (x, y) of `drop`, and add a cut of the layer's size
    centred at each (x, y) of `add`."""
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == gds.stem][0]
    ln, dt = config.layer(layer)
    for (x, y) in drop:
        hit = [p for p in top.polygons if (p.layer, p.datatype) == (ln, dt)
               and abs(centre(p)[0] - x) < 1e-4 and abs(centre(p)[1] - y) < 1e-4]
        assert len(hit) == 1, f"no single {layer} cut at ({x}, {y}) in {gds}"
        top.remove(hit[0])
    h = config.rule("licon_size" if layer == "licon1" else "mcon_size") / 2
    for (x, y) in add:
        top.add(gdstk.rectangle((x - h, y - h), (x + h, y + h), layer=ln, datatype=dt))
    lib.write_gds(str(gds))


def contact(side: dict, cid: str) -> dict:
    return [c for c in side["contacts"] if c["id"] == cid][0]


# ---------------------------------------------------------------- clean

@pytest.mark.parametrize("cell", cards.cells())
def test_compiled_cell_passes(qcbuild, cell):
    """Each cell as compiled: every cut meant, every meant cut there; each
    rail an mcon at every site."""
    make(cell)
    assert contacts.main([cell]) == 0
    v = verdict(cell)
    side = side_of(cell)
    assert v["pass"] is True and v["counted"] == v["meant"] == side["meant"]
    assert v["counted"]["licon1"] > 0 and not v["faults"]
    sites = side["width_um"] / config.template()["site"]["width_um"]
    for rail in ("VPWR", "VGND"):
        assert sorted(r["site"] for r in side["rails"] if r["rail"] == rail) == list(range(round(sites)))


def test_sidecar_counts(qcbuild):
    """The inverter's sidecar: what its stick file and PCells give (P row
    W 1.00: three licons per contact; N row W 0.42: one; the poly contact of
    A: one, and A's only contact)."""
    make("inv_1")
    side = contacts.read_sidecar(contacts.sidecar_path("inv_1"), "inv_1")
    assert contact(side, "P:c4")["licons"] == 3 and contact(side, "P:c4")["node"] == "Y"
    assert contact(side, "N:c4")["licons"] == 1 and contact(side, "N:c4")["node"] == "Y"
    a = contact(side, "t4:c2")
    assert (a["kind"], a["node"], a["licons"], a["contacts_on_node"]) == ("poly", "A", 1, 1)
    assert side["nodes"]["Y"] == ["P:c4", "N:c4"]
    assert len(side["rails"]) == 2 * 3


@pytest.mark.parametrize("w", [0.42, 0.59, 0.60, 0.84, 1.00, 1.26])
def test_pcell_counts_are_what_they_draw(w):
    """The counts the compiler takes from the PCells equal the cuts the
    PCells draw: a strip c|c|c of W w, a tap of height w + 0.12, a poly
    contact, an mcon stack."""
    from quorumcells.pcells import (MCON_STACK_MCONS, POLY_CONTACT_LICONS, licons_per_contact,
                                    mcon_stack, mos_strip, poly_contact, tap, tap_licons)
    s = mos_strip("nfet", w, 0.15, "c|c|c")
    assert len(s.rects["licon1"]) == 3 * licons_per_contact(w)
    h = round(w + 0.12, 4)
    assert len(tap("ptap", 0, 0, h).rects["licon1"]) == tap_licons(0, h)
    assert len(poly_contact().rects["licon1"]) == POLY_CONTACT_LICONS
    assert len(mcon_stack().rects["mcon"]) == MCON_STACK_MCONS


# ------------------------------------------------------------ §12 faults

@pytest.mark.fault("contacts", "rail_mcon_removed")
def test_rail_mcon_removed(qcbuild):
    make("inv_1")
    assert contacts.main(["inv_1"]) == 0            # the same copy, unchanged, passes
    site = [r for r in side_of("inv_1")["rails"] if r["rail"] == "VGND" and r["site"] == 1][0]
    edit_cuts(gds_of("inv_1"), "mcon", drop=[(site["x_um"], site["y_um"])])
    v = fails("inv_1")
    assert [(f["what"], f.get("rail"), f.get("site"), f["layer"], f["meant"], f["found"])
            for f in v["faults"]] == [("rail", "VGND", 1, "mcon", 1, 0)]
    assert "rail VGND site 1 of inv_1" in v["summary"] and "mcon meant 1, found 0" in v["summary"]


@pytest.mark.fault("contacts", "one_licon_removed")
@pytest.mark.parametrize("cell,cid,node,n", [("inv_1", "P:c4", "Y", 3),
                                             ("c2_vanberkel_1", "P:c12", "inner@P:c6", 2)])
def test_one_licon_removed(qcbuild, cell, cid, node, n):
    make(cell)
    assert contacts.main([cell]) == 0
    ct = contact(side_of(cell), cid)
    assert ct["kind"] == "diffusion" and ct["licons"] == n and ct["node"] == node
    lib = gdstk.read_gds(str(gds_of(cell)))
    x1, y1, x2, y2 = ct["region_um"]
    ys = sorted(centre(p)[1] for p in lib.top_level()[0].polygons
                if (p.layer, p.datatype) == config.layer("licon1")
                and x1 <= centre(p)[0] <= x2 and y1 <= centre(p)[1] <= y2)
    assert len(ys) == n
    edit_cuts(gds_of(cell), "licon1", drop=[(ct["x_um"], ys[-1])])
    v = fails(cell)
    assert [(f["what"], f.get("id"), f.get("node"), f["layer"], f["meant"], f["found"])
            for f in v["faults"]] == [("contact", cid, node, "licon1", n, n - 1)]
    assert (f"diffusion contact {cid} of {cell} (row {ct['row']}, column {ct['column']}"
            in v["summary"]) and f"licon1 meant {n}, found {n - 1}" in v["summary"]


def _lvs_setup(cell: str) -> None:
    """The cell's CDL from the build (make writes it) beside the tmp GDS."""
    cdl = REPO_BUILD / cell / f"{config.full_name(cell)}.cdl"
    assert cdl.is_file(), f"{cdl} missing: build the cell's CDL first (make {cdl.relative_to(config.REPO).parent}/cdl.done)"
    shutil.copy(cdl, config.run_dir(cell) / cdl.name)


def _lvs_fails(cell: str) -> dict:
    gds2mag.convert(cell)
    with pytest.raises(CheckFailed) as ei:
        lvs.lvs(cell)
    return ei.value.verdict


def _assert_lvs_names_a(v: dict) -> None:
    """LVS of inv_1 with input A cut from its gate: no unique match; netgen
    pairs the schematic's pin A with no layout pin (the layout's A touches
    no device, the gates hang on an unnamed net) and its report calls A a
    disconnected node."""
    ng = v["netgen"]
    assert v["pass"] is False and not ng["unique_match"], v["summary"]
    assert "pin matching" in ng["final"], ng["final"]
    lay, sch = ng["json"]["pins"]
    assert ng["json"]["match"] is False
    assert "A" in sch and lay[sch.index("A")] == "(no matching pin)", (lay, sch)
    assert f"netgen: {ng['final']}" in v["summary"]
    assert "disconnected node: A" in Path(ng["report"]).read_text()


@pytest.mark.fault("contacts", "only_contact_removed")
def test_only_contact_removed(qcbuild):
    """inv_1's input A has one contact, the poly contact at row t4, column 2
    (one licon1). Without that licon A reaches no gate: the contact check
    and LVS both fail."""
    make("inv_1")
    _lvs_setup("inv_1")
    gds2mag.convert("inv_1")
    assert lvs.lvs("inv_1")["pass"] is True          # the same copy, unchanged, passes
    assert contacts.main(["inv_1"]) == 0
    a = contact(side_of("inv_1"), "t4:c2")
    assert a["contacts_on_node"] == 1 and a["node"] == "A"
    edit_cuts(gds_of("inv_1"), "licon1", drop=[(a["x_um"], a["y_um"])])
    v = fails("inv_1")
    assert [(f.get("id"), f.get("node"), f.get("contacts_on_node"), f["layer"], f["meant"], f["found"])
            for f in v["faults"]] == [("t4:c2", "A", 1, "licon1", 1, 0)]
    assert "poly contact t4:c2 of inv_1" in v["summary"] and "node A, its only contact" in v["summary"]
    _assert_lvs_names_a(_lvs_fails("inv_1"))


def test_extra_cuts_fail(qcbuild):
    """Cuts the compiler did not mean: an mcon in a diffusion contact that
    has none, and a licon1 in no contact's region."""
    make("inv_1")
    side = side_of("inv_1")
    pc2 = contact(side, "P:c2")
    assert pc2["mcons"] == 0
    edit_cuts(gds_of("inv_1"), "mcon", add=[(pc2["x_um"], pc2["y_um"])])
    edit_cuts(gds_of("inv_1"), "licon1", add=[(1.15, 2.04)])
    v = fails("inv_1")
    got = sorted((f["what"], f.get("id"), f["layer"], f["meant"], f["found"]) for f in v["faults"])
    assert got == [("contact", "P:c2", "mcon", 0, 1), ("cut not meant", None, "licon1", 0, 1)]
    assert "licon1 cut at x 1.15, y 2.04 um of inv_1" in v["summary"]
    assert "diffusion contact P:c2 of inv_1" in v["summary"]


# ------------------------------------------------------ inputs of the gate

@pytest.mark.fault("contacts", "input_missing")
@pytest.mark.parametrize("which", ["sidecar", "gds"])
def test_input_missing(qcbuild, which):
    make("inv_1")
    p = contacts.sidecar_path("inv_1") if which == "sidecar" else gds_of("inv_1")
    p.unlink()
    v = fails("inv_1")
    assert str(p) in v["error"] and "missing" in v["error"], v["error"]


def _garble_truncate(p: Path) -> None:
    # deliberate test bug: the sidecar cut short
    p.write_text(p.read_text()[: len(p.read_text()) // 2])


def _garble_licons(p: Path) -> None:
    # deliberate test bug: the compiler's count for P:c4 one below its PCell's
    d = json.loads(p.read_text())
    contact(d, "P:c4")["licons"] -= 1
    d["meant"]["licon1"] -= 1
    p.write_text(json.dumps(d))


def _garble_rail(p: Path) -> None:
    # deliberate test bug: the record of rail VPWR's site 2 left out
    d = json.loads(p.read_text())
    d["rails"] = [r for r in d["rails"] if (r["rail"], r["site"]) != ("VPWR", 2)]
    d["meant"]["mcon"] -= 1
    p.write_text(json.dumps(d))


def _garble_type(p: Path) -> None:
    # deliberate test bug: a count written as text
    d = json.loads(p.read_text())
    contact(d, "N:c2")["licons"] = "1"
    p.write_text(json.dumps(d))


@pytest.mark.fault("contacts", "input_garbled")
@pytest.mark.parametrize("garble,names", [
    pytest.param(_garble_truncate, "not valid JSON", id="truncated"),
    pytest.param(_garble_licons, "diffusion contact P:c4 means 2 licon1, its PCell draws 3",
                 id="count_not_pcell"),
    pytest.param(_garble_rail, "rail VPWR site 2 has no record", id="rail_site_left_out"),
    pytest.param(_garble_type, "('N:c2'): licons = '1'", id="count_as_text")])
def test_sidecar_garbled(qcbuild, garble, names):
    make("inv_1")
    p = contacts.sidecar_path("inv_1")
    garble(p)
    v = fails("inv_1")
    assert str(p) in v["error"] and names in v["error"], v["error"]


@pytest.mark.fault("contacts", "input_garbled")
def test_gds_garbled(qcbuild):
    make("inv_1")
    p = gds_of("inv_1")
    # deliberate test bug: the GDS copy cut short
    p.write_bytes(p.read_bytes()[: p.stat().st_size // 2])
    v = fails("inv_1")
    assert str(p) in v["error"] and "GDS" in v["error"], v["error"]


# ------------------------------------------------------------- compiler

def patched_compiler(tmp_path: Path):
    """A copy of quorumcells/stick/compiler.py with the deliberate test bug
    of tests/cases/patches/compiler_drop_poly_contact.patch, imported as a
    module of its own beside the product's (its relative imports resolve to
    the product's parser and PCells)."""
    src = config.REPO / "quorumcells" / "stick" / "compiler.py"
    work = tmp_path / "patched"
    work.mkdir()
    copy = work / "compiler.py"
    shutil.copy(src, copy)
    patch = PATCHES / "compiler_drop_poly_contact.patch"
    # a bound on the run where quorumcells.tools.run takes one
    bound = {"timeout": 60} if "timeout" in inspect.signature(tools.run).parameters else {}
    cp = tools.run([tools.which("patch"), "--no-backup-if-mismatch", "-i", str(patch), str(copy)],
                   cwd=work, log=work / "patch.log", **bound)
    assert cp.returncode == 0, (work / "patch.log").read_text()
    assert copy.read_text() != src.read_text()
    spec = importlib.util.spec_from_file_location("quorumcells.stick._compiler_patched", copy)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.fault("compiler", "finger_only_poly_contact_dropped")
def test_compiler_drops_only_poly_contact(qcbuild, tmp_path):
    mod = patched_compiler(tmp_path)
    mod.build("inv_1", out_dir=config.run_dir("inv_1"))
    _lvs_setup("inv_1")
    _assert_lvs_names_a(_lvs_fails("inv_1"))
    v = fails("inv_1")
    got = [(f.get("id"), f.get("kind"), f.get("node"), f["layer"], f["meant"], f["found"])
           for f in v["faults"]]
    assert got == [("t4:c2", "poly", "A", "licon1", 1, 0)], got
    assert "poly contact t4:c2 of inv_1" in v["summary"]
