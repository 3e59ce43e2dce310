"""LEF writer, LEF gate (quorumcells library specification, §3, §12) and the
OpenROAD read-back, on layouts drawn with gdstk in a tmp build folder.

Every fault below is a deliberate test bug planted in a copy of a view or
of its inputs inside the test's tmp folder.
"""
import json
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import tools  # noqa: E402
from quorumcells.views import ViewError, lef, lefcheck, readback  # noqa: E402
from quorumcells.views.__main__ import main as views_main  # noqa: E402
from quorumcells.views.region import Region, components  # noqa: E402

CELLS = ["c2_vanberkel_1", "inv_1", "tap_1"]
NAMES = [f"qc12t__{c}" for c in CELLS]


build = viewfix.build   # the shared fixture of tests/cases/views/viewfix.py


@pytest.fixture
def good_lef(build, tmp_path):
    p, _ = lef.write(CELLS, tmp_path / "views" / "qc12t.lef")
    return p


def gate_text(text: str, tmp_path: Path, name="mut.lef") -> list[str]:
    p = tmp_path / name
    p.write_text(text)
    return lefcheck.check(p, NAMES)


# ------------------------------------------------------------- regions

def test_region_l_shape_rects_minus_covers():
    ell = Region([[(0, 0), (100, 0), (100, 50), (50, 50), (50, 100), (0, 100)]])
    assert ell.rects() == [(0, 0, 100, 50), (0, 50, 50, 100)]
    assert ell.area() == 7500
    assert ell.covers((0, 0, 50, 100)) and not ell.covers((0, 0, 60, 60))
    cut = ell.minus(Region.from_rects([(20, 20, 30, 120)]))
    assert cut.area() == 7500 - 10 * 80
    assert Region.from_rects([(0, 0, 10, 10), (10, 0, 20, 10)]).same_as(Region.from_rects([(0, 0, 20, 10)]))
    assert len(components([(0, 0, 10, 10), (10, 0, 20, 10), (20, 10, 30, 20)])) == 2   # corner touch apart


def test_region_rejects_a_diagonal_edge():
    from quorumcells.views.region import RegionError
    with pytest.raises(RegionError):
        Region([[(0, 0), (10, 0), (0, 10), (0, 5)]]).rects()


# ------------------------------------------------------------- the writer

def test_lef_from_fixture_layout(good_lef):
    text = good_lef.read_text()
    lf = lefcheck.parse(text)
    assert list(lf.sites) == ["qc12t"]
    assert text.index("SITE qc12t\n") < text.index("MACRO ")
    assert sorted(lf.macros) == sorted(NAMES)
    inv = lf.macros["qc12t__inv_1"]
    assert inv.size == (1380, 4080) and inv.site == "qc12t" and inv.cls == "CORE"
    assert lf.macros["qc12t__tap_1"].cls == "CORE WELLTAP"
    assert inv.pins["A"].ports == [("li1", (145, 1445, 315, 1955))]
    assert (inv.pins["A"].direction, inv.pins["A"].use) == ("INPUT", "SIGNAL")
    assert (inv.pins["Y"].direction, inv.pins["VGND"].use, inv.pins["VPB"].use) == ("OUTPUT", "GROUND", "POWER")
    assert inv.pins["VPWR"].ports == [("met1", (0, 3840, 1380, 4320))]
    assert inv.pins["VPB"].ports == [("nwell", (-190, 2040, 1570, 4270))]
    assert inv.pins["VNB"].ports == [("pwell", (0, 0, 1380, 2040))]
    # the L-shaped pin Q comes out as its region, and OBS holds the li1 and met1 that is no pin
    c2 = lf.macros["qc12t__c2_vanberkel_1"]
    qreg = Region.from_rects([r for _, r in c2.pins["Q"].ports])
    assert qreg.same_as(Region.from_rects([(2445, 765, 2615, 3315), (2100, 765, 2445, 935)]))
    obs_li = [r for lay, r in c2.obs if lay == "li1"]
    assert (1000, 300, 1170, 1000) in obs_li and (0, -85, 2760, 85) in obs_li
    assert [r for lay, r in c2.obs if lay == "met1"] == [(1000, 1800, 1800, 1940)]
    assert lefcheck.check(good_lef, NAMES) == []


def test_lef_writer_refuses_sidecar_that_disagrees_with_gds(build, tmp_path):
    side = build / "cells" / "inv_1" / "qc12t__inv_1.pins.json"
    d = json.loads(side.read_text())
    d["pins"]["A"]["rects_um"] = [[0.150, 1.445, 0.315, 1.955]]   # deliberate test bug: 5 nm off the GDS
    side.write_text(json.dumps(d))
    with pytest.raises(ViewError, match="differ"):
        lef.write(CELLS, tmp_path / "x.lef")


def test_lef_writer_refuses_unlabelled_pin_shape(build, tmp_path):
    gds = build / "cells" / "inv_1" / "qc12t__inv_1.gds"
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == "qc12t__inv_1"][0]
    # deliberate test bug: a li1 pin shape that no label names
    top.add(gdstk.rectangle((0.6, 2.5), (0.77, 3.0), layer=67, datatype=16))
    top.add(gdstk.rectangle((0.6, 2.5), (0.77, 3.0), layer=67, datatype=20))
    lib.write_gds(str(gds))
    with pytest.raises(ViewError, match="no label"):
        lef.write(CELLS, tmp_path / "x.lef")


def test_lef_writer_refuses_width_off_the_site_grid(build, tmp_path):
    # deliberate test bug: an inverter 5 nm wider than three sites
    w = viewfix.CELLS["inv_1"]
    viewfix.CELLS["inv_1"] = (1.385,) + w[1:]
    try:
        viewfix.draw("inv_1", build)
    finally:
        viewfix.CELLS["inv_1"] = w
    with pytest.raises(ViewError, match="whole number"):
        lef.write(CELLS, tmp_path / "x.lef")


@pytest.mark.parametrize("what", ["gds", "pins"])
def test_lef_writer_input_missing(build, tmp_path, what):
    ext = {"gds": ".gds", "pins": ".pins.json"}[what]
    (build / "cells" / "inv_1" / f"qc12t__inv_1{ext}").unlink()
    with pytest.raises(ViewError, match="missing"):
        lef.write(CELLS, tmp_path / "x.lef")


@pytest.mark.parametrize("what", ["gds", "pins"])
def test_lef_writer_input_garbled(build, tmp_path, what):
    ext = {"gds": ".gds", "pins": ".pins.json"}[what]
    p = build / "cells" / "inv_1" / f"qc12t__inv_1{ext}"
    p.write_bytes(p.read_bytes()[: len(p.read_bytes()) // 2])     # deliberate test bug: cut in half
    with pytest.raises(ViewError):
        lef.write(CELLS, tmp_path / "x.lef")


def test_lef_writer_no_cells():
    with pytest.raises(ViewError, match="no cells"):
        lef.lef_text([])


# ------------------------------------------------------------- the gate: pin grid

def _inv_pin(text, rects):
    return viewfix.lef_edit_macro(text, "qc12t__inv_1",
                                  lambda m: viewfix.lef_set_pin_rects(m, "A", "li1", rects))


def test_gate_pin_exact_square_on_grid_passes_5nm_off_fails(good_lef, tmp_path):
    t = good_lef.read_text()
    sq = (0.23 - 0.085, 1.53 - 0.085, 0.23 + 0.085, 1.53 + 0.085)
    assert gate_text(_inv_pin(t, [sq]), tmp_path) == []                  # enclosure 0: at the limit
    for dx, dy in ((0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)):    # one grid step past it
        r = (sq[0] + dx, sq[1] + dy, sq[2] + dx, sq[3] + dy)
        probs = gate_text(_inv_pin(t, [r]), tmp_path)
        assert len(probs) == 1 and "pin A" in probs[0] and "access point" in probs[0], (dx, dy, probs)


def test_gate_pin_with_one_step_of_slack(good_lef, tmp_path):
    t = good_lef.read_text()
    wide = (0.23 - 0.090, 1.53 - 0.085, 0.23 + 0.085, 1.53 + 0.085)      # 5 nm spare on the left
    moved = (wide[0] - 0.005, wide[1], wide[2] - 0.005, wide[3])        # 5 nm left: the right edge 5 nm short
    assert gate_text(_inv_pin(t, [wide]), tmp_path) == []
    probs = gate_text(_inv_pin(t, [moved]), tmp_path)
    assert len(probs) == 1 and "qc12t__inv_1: pin A shape" in probs[0] and "access point" in probs[0], probs
    right = (wide[0] + 0.005, wide[1], wide[2] + 0.005, wide[3])         # 5 nm right: inside the limit
    assert gate_text(_inv_pin(t, [right]), tmp_path) == []
    right2 = (wide[0] + 0.010, wide[1], wide[2] + 0.010, wide[3])        # 10 nm right: one step past
    probs = gate_text(_inv_pin(t, [right2]), tmp_path)
    assert len(probs) == 1 and "qc12t__inv_1: pin A shape" in probs[0] and "access point" in probs[0], probs


def test_gate_pin_square_split_over_two_rects_counts(good_lef, tmp_path):
    t = good_lef.read_text()
    halves = [(0.145, 1.445, 0.23, 1.615), (0.23, 1.445, 0.315, 1.615)]
    assert gate_text(_inv_pin(t, halves), tmp_path) == []


def test_gate_signal_pin_on_met1_fails(good_lef, tmp_path):
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1",
                               lambda m: viewfix.lef_set_pin_rects(m, "A", "met1",
                                                                   [(0.145, 1.445, 0.315, 1.615)]))
    assert any("qc12t__inv_1: signal pin A has shapes on ['met1'], not only li1" in p
               for p in gate_text(t, tmp_path))


def test_gate_pin_shape_apart_from_the_rest_needs_its_own_point(good_lef, tmp_path):
    t = good_lef.read_text()
    on = (0.145, 1.445, 0.315, 1.615)
    off = (0.60, 2.50, 0.77, 2.60)         # a second, separate shape with no access point
    probs = gate_text(_inv_pin(t, [on, off]), tmp_path)
    assert probs == [p for p in probs if "qc12t__inv_1: pin A shape at (0.600, 2.500)-(0.770, 2.600)" in p] != [], probs


# ------------------------------------------------------------- the gate: SIZE, SITE, rails

@pytest.mark.parametrize("width,ok", [("1.380", True), ("1.385", False), ("1.375", False), ("0.000", False)])
def test_gate_size_whole_sites(good_lef, tmp_path, width, ok):
    t = good_lef.read_text().replace("SIZE 1.380 BY 4.080", f"SIZE {width} BY 4.080")
    probs = gate_text(t, tmp_path)
    assert (not any(f"qc12t__inv_1: SIZE width {width} is not a whole number" in p for p in probs)) == ok, probs


def test_gate_size_height(good_lef, tmp_path):
    t = good_lef.read_text().replace("SIZE 1.380 BY 4.080", "SIZE 1.380 BY 4.085")
    assert any("qc12t__inv_1: SIZE height 4.085" in p for p in gate_text(t, tmp_path))


def test_gate_wrong_site_name(good_lef, tmp_path):
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1",
                               lambda m: m.replace("SITE qc12t ;", "SITE unithd ;"))
    probs = gate_text(t, tmp_path)
    assert probs and all("SITE 'unithd'" in p for p in probs)


def test_gate_site_definition_renamed(good_lef, tmp_path):
    t = good_lef.read_text().replace("SITE qc12t\n", "SITE nokit\n").replace("END qc12t\n", "END nokit\n")
    assert any("no SITE qc12t" in p for p in gate_text(t, tmp_path))


def test_gate_site_size(good_lef, tmp_path):
    t = good_lef.read_text().replace("SIZE 0.460 BY 4.080", "SIZE 0.465 BY 4.080", 1)
    assert any("SITE qc12t: SIZE (465, 4080)" in p for p in gate_text(t, tmp_path))


@pytest.mark.parametrize("rect,ok", [
    ("0.000 3.840 1.380 4.320", True),
    ("0.000 3.835 1.380 4.320", False),     # 0.485 um
    ("0.000 3.845 1.380 4.320", False),     # 0.475 um
    ("0.000 3.835 1.380 4.325", False),     # 0.49 um, still centred
    ("0.005 3.840 1.380 4.320", False),     # short of the full width
    ("0.000 3.845 1.380 4.325", False),     # 0.48 um but 5 nm off y = 4.08
])
def test_gate_rail(good_lef, tmp_path, rect, ok):
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1",
                               lambda m: m.replace("RECT 0.000 3.840 1.380 4.320", f"RECT {rect}"))
    probs = gate_text(t, tmp_path)
    assert (not probs) == ok, probs
    if not ok:
        assert all("VPWR" in p for p in probs)


def test_gate_rail_widened_by_a_second_rect(good_lef, tmp_path):
    t = viewfix.lef_edit_macro(
        good_lef.read_text(), "qc12t__inv_1",
        lambda m: m.replace("RECT 0.000 -0.240 1.380 0.240 ;",
                            "RECT 0.000 -0.240 1.380 0.240 ;\n        RECT 0.000 0.240 1.380 0.245 ;"))
    assert any("qc12t__inv_1: VGND: other met1" in p and "touches the rail" in p for p in gate_text(t, tmp_path))


# ------------------------------------------------------------- the gate: input missing / garbled

def test_gate_lef_missing(tmp_path):
    assert lefcheck.check(tmp_path / "none.lef") == [f"LEF missing: {tmp_path / 'none.lef'}"]


@pytest.mark.parametrize("how", ["half", "letters", "junk_line", "empty", "binary", "no_end"])
def test_gate_lef_garbled(good_lef, tmp_path, how):
    t = good_lef.read_text()
    bad = {"half": t[: len(t) // 2],
           "letters": t.replace("RECT 0.145 1.445 0.315 1.955", "RECT 0.145 1.445 O.315 1.955", 1),
           "junk_line": t.replace("  SYMMETRY X Y ;\n", "  SYMMETRY X Y ;\n  WIBBLE 3 ;\n", 1),
           "empty": "",
           "binary": None,
           "no_end": t.replace("END LIBRARY", "")}[how]
    p = tmp_path / "bad.lef"
    if bad is None:
        p.write_bytes(bytes(range(256)) * 4)
    else:
        p.write_text(bad)
    probs = lefcheck.check(p, NAMES)
    assert probs and ("does not parse" in probs[0] or "not text" in probs[0]), probs


def test_gate_cli_exit_codes(good_lef, tmp_path):
    assert views_main(["check-lef", str(good_lef)]) == 0
    bad = tmp_path / "bad.lef"
    bad.write_text(good_lef.read_text().replace("SIZE 1.380 BY", "SIZE 1.385 BY"))
    assert views_main(["check-lef", str(bad)]) == 1
    assert views_main(["check-lef", str(tmp_path / "none.lef")]) == 1


def test_gate_expects_the_cells(good_lef):
    assert any("expected" in p and "qc12t__nocell_1" in p
               for p in lefcheck.check(good_lef, NAMES + ["qc12t__nocell_1"]))


# ------------------------------------------------------------- OpenROAD read-back

def test_openroad_reads_the_lef(good_lef, tmp_path):
    res = readback.openroad_lef(good_lef, tmp_path / "or")
    assert res["masters"]["qc12t__inv_1"] == (1380, 4080, "qc12t", "CORE")
    assert res["masters"]["qc12t__tap_1"][3] == "CORE_WELLTAP"
    log = (tmp_path / "or" / "read_lef.log").read_text()
    assert "created 3 library cells" in log


def test_openroad_tool_missing(good_lef, tmp_path, monkeypatch):
    monkeypatch.setenv("OPENROAD", str(tmp_path / "no" / "openroad"))
    with pytest.raises(tools.ToolMissing):
        readback.openroad_lef(good_lef, tmp_path / "or")


def test_openroad_lef_missing(tmp_path):
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.openroad_lef(tmp_path / "none.lef", tmp_path / "or")


def test_openroad_lef_garbled(good_lef, tmp_path):
    p = tmp_path / "bad.lef"
    p.write_text(good_lef.read_text()[:3000])
    with pytest.raises(readback.ReadbackError):
        readback.openroad_lef(p, tmp_path / "or")


def test_openroad_refuses_a_layer_the_tech_lef_lacks(good_lef, tmp_path):
    # deliberate test bug: a pin on a layer the sky130hd tech LEF does not define
    p = tmp_path / "bad.lef"
    t = good_lef.read_text()
    p.write_text(t.replace("      LAYER li1 ;\n        RECT 0.145 1.445 0.315 1.955",
                           "      LAYER li2 ;\n        RECT 0.145 1.445 0.315 1.955", 1))
    assert p.read_text() != t
    with pytest.raises(readback.ReadbackError, match="OpenROAD"):
        readback.openroad_lef(p, tmp_path / "or")


def test_openroad_tech_lef_needs_flow_home(good_lef, tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(readback.ReadbackError, match="FLOW_HOME"):
        readback.openroad_lef(good_lef, tmp_path / "or")


# ------------------------------------------------------------- the gate: antenna data present

def test_writer_antenna_areas_of_the_fixture_devices(good_lef):
    lf = lefcheck.parse(good_lef.read_text())
    gate, _ = viewfix.device_rects("input", 0, 0)[1:]
    diff = viewfix.device_rects("output", 0, 0)[2]
    inv = lf.macros["qc12t__inv_1"]
    assert inv.pins["A"].antenna == {"ANTENNAGATEAREA": pytest.approx(gate, abs=1e-9)}
    assert inv.pins["Y"].antenna == {"ANTENNADIFFAREA": pytest.approx(diff, abs=1e-9)}
    assert all(not p.antenna for p in lf.macros["qc12t__tap_1"].pins.values())
    text = good_lef.read_text()
    pin_a = text[text.index("  PIN A\n", text.index("MACRO qc12t__inv_1")):]
    assert pin_a.startswith("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.040000 ;\n")


def test_writer_refuses_an_input_on_no_gate(build, tmp_path):
    gds = build / "cells" / "inv_1" / "qc12t__inv_1.gds"
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == "qc12t__inv_1"][0]
    # deliberate test bug: the input's licon1 taken out, so pin A reaches no poly
    top.filter([(66, 44)], remove=True)
    lib.write_gds(str(gds))
    with pytest.raises(ViewError, match="qc12t__inv_1: input pin A: its net reaches no gate"):
        lef.write(CELLS, tmp_path / "x.lef")


def _pin_edit(text, macro, pin, fn):
    def mac(m):
        a, b = viewfix.lef_pin_span(m, pin)
        return m[:a] + fn(m[a:b]) + m[b:]
    return viewfix.lef_edit_macro(text, macro, mac)


@pytest.mark.parametrize("macro,pin,key", [("qc12t__inv_1", "A", "ANTENNAGATEAREA"),
                                           ("qc12t__c2_vanberkel_1", "B", "ANTENNAGATEAREA"),
                                           ("qc12t__inv_1", "Y", "ANTENNADIFFAREA"),
                                           ("qc12t__c2_vanberkel_1", "Q", "ANTENNADIFFAREA")])
def test_gate_antenna_statement_missing_or_zero(good_lef, tmp_path, macro, pin, key):
    import re
    t = good_lef.read_text()
    gone = _pin_edit(t, macro, pin, lambda b: re.sub(rf"    {key} [\d.]+ ;\n", "", b))
    assert gone != t
    probs = gate_text(gone, tmp_path)
    kind = "input" if key == "ANTENNAGATEAREA" else "output"
    assert probs == [f"{macro}: {kind} pin {pin}: no {key}"], probs
    zero = _pin_edit(t, macro, pin, lambda b: re.sub(rf"{key} [\d.]+ ;", f"{key} 0.000000 ;", b))
    probs = gate_text(zero, tmp_path)
    assert probs == [f"{macro}: {kind} pin {pin}: {key} 0.000000, not above 0"], probs
    # the smallest area the LEF prints passes this gate (the value itself is the layout gate's)
    least = _pin_edit(t, macro, pin, lambda b: re.sub(rf"{key} [\d.]+ ;", f"{key} 0.000001 ;", b))
    assert gate_text(least, tmp_path) == []


@pytest.mark.parametrize("line", ["ANTENNAGATEAREA 0.040000 LAYER li1 ;", "ANTENNAGATEAREA abc ;",
                                  "ANTENNAGATEAREA -0.1 ;", "ANTENNAPARTIALMETALAREA 0.1 LAYER li1 ;",
                                  "ANTENNAGATEAREA nan ;"])
def test_gate_antenna_statement_not_understood(good_lef, tmp_path, line):
    t = good_lef.read_text()
    bad = _pin_edit(t, "qc12t__inv_1", "A", lambda b: b.replace("ANTENNAGATEAREA 0.040000 ;", line))
    assert bad != t
    probs = gate_text(bad, tmp_path)
    assert len(probs) == 1 and "does not parse" in probs[0] and "ANTENNA" in probs[0], probs


def test_gate_antenna_statement_twice(good_lef, tmp_path):
    t = good_lef.read_text()
    bad = _pin_edit(t, "qc12t__inv_1", "A", lambda b: b.replace(
        "ANTENNAGATEAREA 0.040000 ;", "ANTENNAGATEAREA 0.040000 ;\n    ANTENNAGATEAREA 0.040000 ;"))
    probs = gate_text(bad, tmp_path)
    assert len(probs) == 1 and "ANTENNAGATEAREA twice in pin A" in probs[0], probs


# ------------------------------------------------------------- LEF against layout (fixture layouts)

def _gds_of(build, cells=CELLS):
    return lefcheck.gds_paths(list(cells), build)


def _move(text, macro, pin, layer, dx, dy, idx=0):
    """Deliberate test bug: rectangle idx of the pin's PORT moved by dx, dy (um)."""
    def mac(m):
        rs = viewfix.lef_pin_rects(m, pin)
        x1, y1, x2, y2 = rs[idx]
        rs[idx] = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        return viewfix.lef_set_pin_rects(m, pin, layer, rs)
    return viewfix.lef_edit_macro(text, macro, mac)


def test_against_layout_fixture_passes(good_lef, build):
    assert lefcheck.check_against_layout(good_lef, _gds_of(build)) == []


def test_against_layout_fixture_pin_moved(good_lef, build, tmp_path):
    bad = tmp_path / "mut.lef"
    bad.write_text(_move(good_lef.read_text(), "qc12t__inv_1", "A", "li1", 0, 0.005))
    probs = lefcheck.check_against_layout(bad, _gds_of(build))
    assert probs == ["qc12t__inv_1: pin A on li1: the LEF and GDS shapes differ: in the LEF only "
                     "(0.145 1.955 0.315 1.960); in the GDS only (0.145 1.445 0.315 1.450) um"], probs
    assert lefcheck.check(bad, NAMES) == []          # the grid gate alone sees nothing wrong


def test_against_layout_pin_recut_passes(good_lef, build, tmp_path):
    """The comparison is of regions: the same pin cut into other rectangles passes."""
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1", lambda m: viewfix.lef_set_pin_rects(
        m, "A", "li1", [(0.145, 1.445, 0.315, 1.700), (0.145, 1.700, 0.315, 1.955), (0.145, 1.5, 0.3, 1.6)]))
    p = tmp_path / "recut.lef"
    p.write_text(t)
    assert lefcheck.check_against_layout(p, _gds_of(build)) == []


def test_against_layout_pin_on_another_layer(good_lef, build, tmp_path):
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1", lambda m: viewfix.lef_set_pin_rects(
        m, "A", "met1", [(0.145, 1.445, 0.315, 1.955)]))
    p = tmp_path / "m1.lef"
    p.write_text(t)
    probs = lefcheck.check_against_layout(p, _gds_of(build))
    assert "qc12t__inv_1: pin A: LEF shapes on met1, the GDS has pin A on li1" in probs, probs
    assert any(x.startswith("qc12t__inv_1: pin A on li1: the LEF and GDS shapes differ: in the GDS only")
               for x in probs), probs


def test_against_layout_obs_moved(good_lef, build, tmp_path):
    t = good_lef.read_text().replace("RECT 0.600 0.300 0.770 1.000 ;", "RECT 0.605 0.300 0.775 1.000 ;", 1)
    assert t != good_lef.read_text()
    p = tmp_path / "obs.lef"
    p.write_text(t)
    probs = lefcheck.check_against_layout(p, _gds_of(build))
    assert len(probs) == 1 and probs[0].startswith("qc12t__inv_1: OBS on li1: the LEF and GDS shapes differ"), probs


def test_against_layout_pin_renamed_in_the_lef(good_lef, build, tmp_path):
    t = viewfix.lef_edit_macro(good_lef.read_text(), "qc12t__inv_1",
                               lambda m: m.replace("  PIN A\n", "  PIN AX\n").replace("  END A\n", "  END AX\n"))
    p = tmp_path / "ren.lef"
    p.write_text(t)
    probs = lefcheck.check_against_layout(p, _gds_of(build))
    assert "qc12t__inv_1: pin A: labelled on li1 in the GDS, not in the LEF" in probs, probs
    assert any(x.startswith("qc12t__inv_1: pin AX: in the LEF, no label AX in the GDS") for x in probs), probs


def test_against_layout_macro_and_gds_sets(good_lef, build):
    probs = lefcheck.check_against_layout(good_lef, _gds_of(build, ["inv_1", "tap_1"]))
    assert probs == ["qc12t__c2_vanberkel_1: MACRO in the LEF, no GDS given for it"], probs


@pytest.mark.fault("lef", "input_missing")
def test_against_layout_gds_missing(good_lef, build):
    gds = build / "cells" / "inv_1" / "qc12t__inv_1.gds"
    gds.unlink()
    assert lefcheck.check_against_layout(good_lef, _gds_of(build)) == [f"GDS missing: {gds}"]
    from quorumcells.views import antenna
    assert antenna.check(good_lef, _gds_of(build)) == [f"GDS missing: {gds}"]


@pytest.mark.fault("lef", "input_missing")
def test_against_layout_lef_missing(build, tmp_path):
    assert lefcheck.check_against_layout(tmp_path / "none.lef", _gds_of(build)) == [
        f"LEF missing: {tmp_path / 'none.lef'}"]


@pytest.mark.fault("lef", "input_garbled")
@pytest.mark.parametrize("how", ["half", "empty", "text"])
def test_against_layout_gds_garbled(good_lef, build, how):
    gds = build / "cells" / "inv_1" / "qc12t__inv_1.gds"
    data = gds.read_bytes()
    # deliberate test bug: the GDS cut in half, emptied, or replaced by text
    gds.write_bytes({"half": data[: len(data) // 2], "empty": b"", "text": b"not a GDS stream\n" * 20}[how])
    probs = lefcheck.check_against_layout(good_lef, _gds_of(build))
    assert len(probs) == 1 and probs[0].startswith(f"GDS not readable: {gds}"), probs


def test_against_layout_gds_of_another_cell(good_lef, build):
    gds = build / "cells" / "inv_1" / "qc12t__inv_1.gds"
    # deliberate test bug: the tap cell's GDS under the inverter's file name
    gds.write_bytes((build / "cells" / "tap_1" / "qc12t__tap_1.gds").read_bytes())
    probs = lefcheck.check_against_layout(good_lef, _gds_of(build))
    assert probs == [f"GDS {gds} has no cell qc12t__inv_1"], probs


@pytest.mark.fault("lef", "tool_missing")
def test_against_layout_klayout_missing(good_lef, build, monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout.db", None)       # import klayout.db now fails
    probs = lefcheck.check_against_layout(good_lef, _gds_of(build))
    assert probs and all("KLayout (klayout.db) cannot be loaded" in p for p in probs), probs


# ------------------------------------------------------------- LEF against layout: the cells as built (§12, committed views)

from quorumcells import cards, config  # noqa: E402
from quorumcells.cards import family_of  # noqa: E402

BUILT = cards.cells()
BUILT_NAMES = [config.full_name(c) for c in BUILT]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The LEF the writer makes from build/cells/ now (as `make` builds the
    views), in a tmp folder, and the cells' GDS in build/cells/."""
    gds = lefcheck.gds_paths(BUILT)
    for g in gds:
        assert g.is_file(), f"{g} not built (run make)"
    p, _ = lef.write(BUILT, tmp_path_factory.mktemp("built") / "qc12t.lef")
    return p, gds


def _built_pins():
    """(macro, pin, layer) of every signal pin of the registry's cells (§4: signal pins on li1)."""
    return [(config.full_name(c), pn, "li1") for c in BUILT
            for pn in family_of(c).inputs + family_of(c).outputs]


def _built_gate(built, tmp_path, text):
    p = tmp_path / "mut.lef"
    p.write_text(text)
    return lefcheck.check_against_layout(p, built[1])


def test_built_lef_against_layout_passes(built):
    assert lefcheck.check_against_layout(built[0], built[1]) == []
    assert lefcheck.check(built[0], BUILT_NAMES) == []


@pytest.mark.fault("views", "lef_pin_off_shape_0p1um")
@pytest.mark.parametrize("macro,pin,layer", _built_pins())
def test_fault_built_pin_off_shape_0p1um(built, tmp_path, macro, pin, layer):
    t = built[0].read_text()
    assert _built_gate(built, tmp_path, t) == []
    for dx, dy in ((0.1, 0), (-0.1, 0), (0, 0.1), (0, -0.1)):
        probs = _built_gate(built, tmp_path, _move(t, macro, pin, layer, dx, dy))
        assert probs and all(p.startswith(f"{macro}: pin {pin} on {layer}: the LEF and GDS shapes differ")
                             for p in probs), (dx, dy, probs)


@pytest.mark.fault("views", "lef_pin_off_shape_5nm")
@pytest.mark.parametrize("macro,pin,layer", _built_pins())
def test_fault_built_pin_off_shape_5nm(built, tmp_path, macro, pin, layer):
    t = built[0].read_text()
    n = len(viewfix.lef_pin_rects(t[slice(*viewfix.lef_macro_span(t, macro))], pin))
    assert _built_gate(built, tmp_path, t) == []           # the same copy unmoved passes
    for idx in range(n):
        for dx, dy in ((0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)):
            probs = _built_gate(built, tmp_path, _move(t, macro, pin, layer, dx, dy, idx))
            assert probs and all(p.startswith(f"{macro}: pin {pin} on {layer}: the LEF and GDS shapes differ")
                                 for p in probs), (idx, dx, dy, probs)


@pytest.mark.fault("views", "body_pin_shape_moved")
@pytest.mark.parametrize("macro", BUILT_NAMES)
@pytest.mark.parametrize("pin,layer", [("VPB", "nwell"), ("VNB", "pwell")])
def test_fault_built_body_pin_moved(built, tmp_path, macro, pin, layer):
    t = built[0].read_text()
    n = len(viewfix.lef_pin_rects(t[slice(*viewfix.lef_macro_span(t, macro))], pin))
    assert n >= 1
    for idx in range(n):
        for dx, dy in ((0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)):
            probs = _built_gate(built, tmp_path, _move(t, macro, pin, layer, dx, dy, idx))
            assert probs and all(p.startswith(f"{macro}: pin {pin} on {layer}: the LEF and GDS shapes differ")
                                 for p in probs), (idx, dx, dy, probs)


@pytest.mark.parametrize("macro", BUILT_NAMES)
@pytest.mark.parametrize("pin", ["VPWR", "VGND"])
def test_built_rail_moved(built, tmp_path, macro, pin):
    probs = _built_gate(built, tmp_path, _move(built[0].read_text(), macro, pin, "met1", 0, 0.005))
    assert probs and all(p.startswith(f"{macro}: pin {pin} on met1: the LEF and GDS shapes differ")
                         for p in probs), probs
