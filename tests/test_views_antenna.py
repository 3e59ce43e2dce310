"""Antenna data of the LEF (quorumcells library specification, §4: input pins
carry ANTENNAGATEAREA and output pins ANTENNADIFFAREA, measured on the
layout).

The LEF's values (written by quorumcells.views.lef with gdstk and the
project's own region code) are compared for every cell of the registry with
a measure made here apart from both the writer and the gate: KLayout region
operations on the cell's GDS, growing the pin's net from its li1 label
through mcon, met1, licon1, poly and source/drain (diff NOT poly) until it
stops changing, then the area of poly AND diff (gate) and of source/drain
(diffusion) on the net.

Tolerance: the LEF prints um^2 with 6 decimals (1 nm^2 steps) and both
measures are exact areas of the same shapes, so the values must agree at that
printed precision: within 0.0000005 um^2 (half a printed step).

Every fault below is a deliberate test bug planted in a copy of the LEF or of
a GDS inside the test's tmp folder.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import cards, config  # noqa: E402
from quorumcells.cards import family_of  # noqa: E402
from quorumcells.views import antenna, lef, lefcheck, readback  # noqa: E402
from quorumcells.views.layout import read_layout  # noqa: E402

TOL_UM2 = 0.0000005
CELLS = cards.cells()
NAMES = [config.full_name(c) for c in CELLS]
SIGNAL_PINS = [(config.full_name(c), pn, "ANTENNAGATEAREA" if pn in family_of(c).inputs else "ANTENNADIFFAREA")
               for c in CELLS for pn in family_of(c).inputs + family_of(c).outputs]


def klayout_net_areas(gds: Path, name: str) -> dict[str, tuple[float, float]]:
    """li1 label -> (gate area, source/drain area) in um^2, by KLayout region
    operations alone (no LayoutToNetlist, no project code but the layer table)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)

    def reg(lname):
        lay, dt = config.layer(lname)
        return db.Region(top.begin_shapes_rec(ly.layer(lay, dt))).merged()

    poly, diff, licon, li, mcon, m1 = (reg(n) for n in ("poly", "diff", "licon1", "li1", "mcon", "met1"))
    sd = diff - poly
    lay, tt = config.layer("li1.label")
    texts = db.Texts(top.begin_shapes_rec(ly.layer(lay, tt)))
    out = {}
    for t in texts.each():
        one = db.Texts()
        one.insert(t)
        net_li = li.interacting(one)
        assert not net_li.is_empty(), f"label {t.string} on no li1"
        net_m1, net_po, net_sd = db.Region(), db.Region(), db.Region()
        for _ in range(100):                     # a net of a cell settles in a few rounds
            size = (net_li.count(), net_m1.count(), net_po.count(), net_sd.count())
            net_m1 = m1.overlapping(mcon.overlapping(net_li))
            lic = licon.overlapping(net_li)
            net_po = poly.overlapping(lic)
            net_sd = sd.overlapping(lic)
            net_li = (li.overlapping(mcon.overlapping(net_m1))
                      + li.overlapping(licon.overlapping(net_po))
                      + li.overlapping(licon.overlapping(net_sd))
                      + li.interacting(one)).merged()
            if (net_li.count(), net_m1.count(), net_po.count(), net_sd.count()) == size:
                break
        else:
            raise AssertionError(f"{name} {t.string}: the net did not settle in 100 rounds")
        a = ly.dbu ** 2
        out[t.string] = ((net_po & diff).area() * a, net_sd.area() * a)
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = lefcheck.gds_paths(CELLS)
    for g in gds:
        assert g.is_file(), f"{g} not built (run make)"
    p, _ = lef.write(CELLS, tmp_path_factory.mktemp("antenna") / "qc12t.lef")
    return p, gds


def lef_value(lef_path: Path, macro: str, pin: str, key: str) -> float | None:
    return lefcheck.parse(lef_path.read_text()).macros[macro].pins[pin].antenna.get(key)


def copy_with(tmp_path, src: Path, macro: str, pin: str, fn, name="mut.lef") -> Path:
    """Deliberate test bug: `fn` changes the text of one pin in a copy of the LEF."""
    def mac(m):
        a, b = viewfix.lef_pin_span(m, pin)
        return m[:a] + fn(m[a:b]) + m[b:]
    dst = tmp_path / name
    t = src.read_text()
    dst.write_text(viewfix.lef_edit_macro(t, macro, mac))
    assert dst.read_text() != t
    return dst


# ------------------------------------------------------------- the LEF against the independent measure

@pytest.mark.parametrize("cell", CELLS)
def test_antenna_areas_match_klayout_region_measure(built, cell):
    name = config.full_name(cell)
    gds = lefcheck.gds_paths([cell])[0]
    meas = klayout_net_areas(gds, name)
    fam = family_of(cell)
    assert sorted(meas) == sorted(fam.inputs + fam.outputs)
    gate_meas = antenna.measure_klayout(gds, name)
    lay = read_layout(cell)
    writer = antenna.measure_layout(gds, name, {p: lay.pins[p].rects for p in meas})
    for pin, (gate, sd) in meas.items():
        key, want = ("ANTENNAGATEAREA", gate) if pin in fam.inputs else ("ANTENNADIFFAREA", sd)
        assert want > 0, (name, pin, key)
        got = lef_value(built[0], name, pin, key)
        assert got is not None and abs(got - want) <= TOL_UM2, (name, pin, key, got, want)
        # the gate's LayoutToNetlist measure and the writer's own agree with it too
        assert abs(gate_meas[pin][0] - gate) <= TOL_UM2 and abs(gate_meas[pin][1] - sd) <= TOL_UM2
        assert abs(writer[pin][0] / 1e6 - gate) <= TOL_UM2 and abs(writer[pin][1] / 1e6 - sd) <= TOL_UM2


def test_antenna_gate_passes_the_built_lef(built):
    assert antenna.check(built[0], built[1]) == []
    assert lefcheck.check(built[0], NAMES) == []


def test_antenna_areas_of_the_fixture_devices(tmp_path):
    b = viewfix.full_build(tmp_path / "build")
    for cell in ("inv_1", "c2_vanberkel_1"):
        name = f"qc12t__{cell}"
        meas = klayout_net_areas(b / "cells" / cell / f"{name}.gds", name)
        for pin, (direction, _, _) in viewfix.CELLS[cell][1].items():
            _, gate, sd = viewfix.device_rects(direction, 0, 0)
            assert meas[pin] == (pytest.approx(gate, abs=1e-9), pytest.approx(sd, abs=1e-9)), (cell, pin)


# ------------------------------------------------------------- faults in copies of the LEF

@pytest.mark.parametrize("macro,pin,key", SIGNAL_PINS)
def test_antenna_value_doubled_fails_naming_the_pin(built, tmp_path, macro, pin, key):
    v = lef_value(built[0], macro, pin, key)
    p = copy_with(tmp_path, built[0], macro, pin,
                  lambda b: b.replace(f"{key} {v:.6f} ;", f"{key} {2 * v:.6f} ;"))
    probs = antenna.check(p, built[1])
    assert len(probs) == 1 and probs[0].startswith(f"{macro}: pin {pin}: {key} {2 * v:.6f} um^2, "
                                                   f"the GDS measures {v:.6f}"), probs


@pytest.mark.parametrize("macro,pin,key", SIGNAL_PINS)
def test_antenna_value_one_printed_step_off(built, tmp_path, macro, pin, key):
    v = lef_value(built[0], macro, pin, key)
    for step in (0.000001, -0.000001):
        p = copy_with(tmp_path, built[0], macro, pin,
                      lambda b: b.replace(f"{key} {v:.6f} ;", f"{key} {v + step:.6f} ;"))
        probs = antenna.check(p, built[1])
        assert len(probs) == 1 and probs[0].startswith(f"{macro}: pin {pin}: {key}"), (step, probs)
    # the same value written with more digits (inside the tolerance) passes
    p = copy_with(tmp_path, built[0], macro, pin,
                  lambda b: b.replace(f"{key} {v:.6f} ;", f"{key} {v:.6f}0 ;"))
    assert antenna.check(p, built[1]) == []


@pytest.mark.parametrize("macro,pin,key", SIGNAL_PINS)
def test_antenna_value_missing_fails_naming_the_pin(built, tmp_path, macro, pin, key):
    p = copy_with(tmp_path, built[0], macro, pin, lambda b: re.sub(rf"    {key} [\d.]+ ;\n", "", b))
    assert any(x.startswith(f"{macro}: pin {pin}: no {key}") for x in antenna.check(p, built[1]))
    kind = "input" if key == "ANTENNAGATEAREA" else "output"
    assert lefcheck.check(p, NAMES) == [f"{macro}: {kind} pin {pin}: no {key}"]


def test_antenna_on_a_power_pin_fails(built, tmp_path):
    p = copy_with(tmp_path, built[0], NAMES[0], "VPWR",
                  lambda b: b.replace("    USE POWER ;\n", "    USE POWER ;\n    ANTENNADIFFAREA 1.000000 ;\n"))
    assert antenna.check(p, built[1]) == [f"{NAMES[0]}: pin VPWR (POWER) carries ANTENNADIFFAREA"]


# ------------------------------------------------------------- inputs missing, garbled; tool missing

@pytest.mark.fault("lef", "input_missing")
def test_antenna_check_gds_missing(built, tmp_path):
    gone = tmp_path / "cells" / NAMES[0] / f"{NAMES[0]}.gds"
    probs = antenna.check(built[0], [gone] + built[1][1:])
    assert probs == [f"GDS missing: {gone}"], probs
    assert antenna.check(tmp_path / "none.lef", built[1]) == [f"LEF missing: {tmp_path / 'none.lef'}"]


@pytest.mark.fault("lef", "input_garbled")
def test_antenna_check_gds_garbled(built, tmp_path):
    src = built[1][0]
    bad = tmp_path / src.name
    data = src.read_bytes()
    bad.write_bytes(data[: len(data) // 2])          # deliberate test bug: the GDS cut in half
    probs = antenna.check(built[0], [bad] + built[1][1:])
    assert len(probs) == 1 and probs[0].startswith(f"GDS not readable: {bad}"), probs


@pytest.mark.fault("lef", "tool_missing")
def test_antenna_check_klayout_missing(built, monkeypatch):
    monkeypatch.setitem(sys.modules, "klayout.db", None)       # import klayout.db now fails
    probs = antenna.check(built[0], built[1])
    assert probs and all("KLayout (klayout.db) cannot be loaded" in p for p in probs), probs


# ------------------------------------------------------------- OpenROAD reads the LEF with its antenna data

def test_openroad_reads_the_lef_with_antenna_data(built, tmp_path):
    assert "ANTENNAGATEAREA" in built[0].read_text() and "ANTENNADIFFAREA" in built[0].read_text()
    res = readback.openroad_lef(built[0], tmp_path / "or")
    assert sorted(res["masters"]) == sorted(NAMES)
