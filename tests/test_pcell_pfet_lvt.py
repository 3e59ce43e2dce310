"""The pfet_01v8_lvt PCell (quorumcells library specification, §2: the
pull-up by exception, L >= 0.35 um, W >= 0.42 um).

- DRC: the device alone beside its taps, and a p-strip holding lvt and
  ordinary gates, clean in Magic (drc(full)) and KLayout (sky130A_mr.drc);
  a test cell built by the stick compiler with an lvt pull-up
  (tests/cases/pfet_lvt/tst_lvtinv.stick) clean in the abutment contexts of
  the DRC gate (tap_1 | cell | cell MY | tap_1, and the row flipped MX).
- DRC must-fail cases, each with its twin one 5 nm step inside the rule:
  the planted copy must fail Magic DRC with the rule named; the twin must
  be clean in Magic and KLayout (the toolchain notes say KLayout's deck
  misses poly.1b and licon.11, so the must-fail side is asserted on Magic
  alone): the lvt gate 5 nm short of poly.1b; the lvt device's W 5 nm under
  diff/tap.2; a diffusion contact 5 nm inside licon.11 of an lvt gate; an
  ordinary gate 5 nm inside lvtn.3b of an lvt gate along S/D.
- Extraction: Magic extracts sky130_fd_pr__pfet_01v8_lvt with the drawn W
  and L (and both models from a mixed strip); LVS of the test cell against
  a CDL with that device passes, and against a CDL with pfet_01v8 in its
  place fails with the model named.
- The PCell's own checks refuse what the rules refuse.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import gdstk
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import test_pcells as TP  # noqa: E402
from quorumcells import config  # noqa: E402
from quorumcells.pcells import PCellError, Shapes, mos_strip, pfet_lvt  # noqa: E402
from quorumcells.signoff import contexts, drc, gds2mag, lvs  # noqa: E402
from quorumcells.signoff.common import CheckFailed  # noqa: E402
from quorumcells.stick import StickError, build  # noqa: E402

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
STEP = 0.005          # one manufacturing grid step (§12 "just past")
CASES = HERE / "cases" / "pfet_lvt"
CELL = "tst_lvtinv"


def _drc_both(s: Shapes, name: str, d: Path, label_at) -> tuple[drc.DrcResult, drc.DrcResult]:
    d.mkdir(parents=True, exist_ok=True)
    gds, side, top = TP._write(s, name, d, label_at=label_at)
    return drc.run_magic_drc(gds, top, d), drc.run_klayout_drc(gds, top, d)


# ------------------------------------------------------------ clean devices

@pytest.mark.parametrize("w,l,nf", [(0.42, 0.35, 1), (0.84, 0.50, 2), (1.26, 0.35, 1)])
def test_pfet_lvt_drc_and_extraction(w, l, nf, tmp_path):
    dev = pfet_lvt(w=w, l=l, nf=nf, implants=True)
    assert dev.meta["lvtn"], "no lvtn drawn over the lvt gates"
    s = TP._with_taps(dev, "pfet")
    name = f"pcell_pfet_lvt_{int(w * 100)}_{int(l * 100)}_{nf}"
    mg, kl = _drc_both(s, name, tmp_path, dev.meta["contact_li"][0])
    assert mg.count == 0 and not mg.errors, mg.by_rule()
    assert kl.count == 0, kl.by_rule()
    gds = tmp_path / f"qc12t__{name}.gds"
    devs = TP._extract(name, gds, tmp_path / f"qc12t__{name}.pins.json", f"qc12t__{name}", tmp_path)
    assert len(devs) == nf, devs
    for model, dw, dl in devs:
        assert model == LVT
        assert dw == pytest.approx(w, abs=1e-6)
        assert dl == pytest.approx(l, abs=1e-6)


MIXED = ("c-|--|-c|c|c", [("pfet_lvt", 0.35), ("pfet_lvt", 0.35), ("pfet", 0.15), ("pfet", 0.15)])


def test_mixed_strip_drc_and_extraction(tmp_path):
    """Two lvt gates in series and two ordinary gates on one diffusion: the
    ordinary gate next to the lvt run 0.44 um from it along S/D (lvtn.3b
    0.415): clean; Magic extracts two of each model."""
    pattern, gates = MIXED
    dev = mos_strip("pfet", 0.84, 0.15, pattern, implants=True, gates=gates)
    s = TP._with_taps(dev, "pfet")
    mg, kl = _drc_both(s, "pcell_mixed", tmp_path, dev.meta["contact_li"][0])
    assert mg.count == 0 and not mg.errors, mg.by_rule()
    assert kl.count == 0, kl.by_rule()
    devs = TP._extract("pcell_mixed", tmp_path / "qc12t__pcell_mixed.gds",
                       tmp_path / "qc12t__pcell_mixed.pins.json", "qc12t__pcell_mixed", tmp_path)
    assert sorted(devs) == sorted([(LVT, 0.84, 0.35)] * 2 + [(PFET, 0.84, 0.15)] * 2), devs


STEPPED = ("c-|--|-c|-|c-|c", [("pfet_lvt", 0.35, 1.26), ("pfet_lvt", 0.35, 1.26),
                                 ("pfet", 0.15, 0.42), ("pfet", 0.15, 0.42), ("pfet", 0.15, 0.84)])


def test_stepped_strip_drc_and_extraction(tmp_path):
    """The p-strip of c2_martin_1: lvt gates at W 1.26, two ordinary gates at
    0.42, one at 0.84, each stretch hanging from one top edge; the contacts
    where W changes take the narrower W. Clean; Magic extracts each gate
    with its own model, W and L."""
    pattern, gates = STEPPED
    dev = mos_strip("pfet", 0.84, 0.15, pattern, implants=True, gates=gates, anchor="top")
    tops = {round(r[3], 4) for r in dev.rects["diff"]}
    assert tops == {0.84}, tops
    assert dev.meta["licons"] == {0: 3, 7: 1, 11: 1, 14: 2}
    s = TP._with_taps(dev, "pfet")
    mg, kl = _drc_both(s, "pcell_stepped", tmp_path, dev.meta["contact_li"][0])
    assert mg.count == 0 and not mg.errors, mg.by_rule()
    assert kl.count == 0, kl.by_rule()
    devs = TP._extract("pcell_stepped", tmp_path / "qc12t__pcell_stepped.gds",
                       tmp_path / "qc12t__pcell_stepped.pins.json", "qc12t__pcell_stepped", tmp_path)
    assert sorted(devs) == sorted([(LVT, 1.26, 0.35)] * 2 + [(PFET, 0.42, 0.15)] * 2
                                  + [(PFET, 0.84, 0.15)]), devs


# ------------------------------------------------- DRC: just past, just inside

def _moved(s: Shapes, layer: str, match, new) -> Shapes:
    """A copy of `s` with the one rectangle of `layer` that `match` picks
    replaced by new(rect)."""
    out = Shapes(rects={k: list(v) for k, v in s.rects.items()}, labels=list(s.labels),
                 meta=dict(s.meta))
    hits = [i for i, rc in enumerate(out.rects[layer]) if match(rc)]
    assert len(hits) == 1, (layer, hits)
    out.rects[layer][hits[0]] = new(out.rects[layer][hits[0]])
    return out


def _gate(dev: Shapes, i: int):
    return lambda rc: rc == dev.meta["gate_poly"][i]


def plant_short_gate(dev: Shapes, delta: float) -> Shapes:
    # deliberate test bug: the lvt gate's poly narrowed by `delta` on its right side
    return _moved(dev, "poly", _gate(dev, 2), lambda rc: (rc[0], rc[1], round(rc[2] - delta, 4), rc[3]))


def plant_narrow_diff(dev: Shapes, delta: float) -> Shapes:
    # deliberate test bug: the diffusion's top edge lowered by `delta`
    return _moved(dev, "diff", lambda rc: True, lambda rc: (rc[0], rc[1], rc[2], round(rc[3] - delta, 4)))


def plant_gate_to_contact(dev: Shapes, gap: float) -> Shapes:
    # deliberate test bug: the lvt gate (and its lvtn with it) moved left until the
    # gate stands `gap` from the left contact
    lx = dev.meta["contact_li"][0][2]            # li1 strap = licon column: right edge of the licon
    dx = round(lx + gap - dev.meta["gate_poly"][2][0], 4)
    out = _moved(dev, "poly", _gate(dev, 2), lambda rc: (round(rc[0] + dx, 4), rc[1], round(rc[2] + dx, 4), rc[3]))
    return _moved(out, "lvtn", lambda rc: rc == dev.meta["lvtn"][0],
                  lambda rc: (round(rc[0] + dx, 4), rc[1], round(rc[2] + dx, 4), rc[3]))


def plant_sd_gap(dev: Shapes, gap: float) -> Shapes:
    # deliberate test bug: the ordinary gate moved left until it stands `gap` from the lvt gate
    lvt_right = dev.meta["gate_poly"][2][2]
    return _moved(dev, "poly", _gate(dev, 5),
                  lambda rc: (round(lvt_right + gap, 4), rc[1],
                              round(lvt_right + gap + (rc[2] - rc[0]), 4), rc[3]))


def _lvt_dev():
    return mos_strip("pfet_lvt", 0.42, 0.35, "c-|-c", implants=True)


def _sd_dev():
    # an lvt gate at column 2 and an ordinary one at column 5 on one diffusion: 0.44 apart
    return mos_strip("pfet", 0.42, 0.15, "c-|--|c", implants=True,
                     gates=[("pfet_lvt", 0.35), ("pfet", 0.15)])


FAULTS = [
    # id, device, planter, value just past, value just inside, Magic rule named
    pytest.param("poly.1b", _lvt_dev, plant_short_gate, STEP, 0.0, "poly.1b",
                 marks=pytest.mark.fault("drc.magic", "poly.width"), id="lvt_gate_length"),
    pytest.param("diff/tap.2", _lvt_dev, plant_narrow_diff, STEP, 0.0, "diff/tap.2",
                 marks=pytest.mark.fault("drc.magic", "diff.width"), id="lvt_width"),
    pytest.param("licon.11", _lvt_dev, plant_gate_to_contact, 0.055 - STEP, 0.055, "licon.11",
                 marks=pytest.mark.fault("drc.magic", "licon1.spacing"), id="lvt_contact_to_gate"),
    pytest.param("lvtn.3b", _sd_dev, plant_sd_gap, 0.415 - STEP, 0.415, "lvtn.3b",
                 id="lvt_to_ordinary_gate_sd"),
]


@pytest.mark.parametrize("rule_id,make_dev,plant,past,inside,rule", FAULTS)
def test_lvt_rule_just_past_and_inside(rule_id, make_dev, plant, past, inside, rule, tmp_path):
    """The planted copy one step past the rule fails Magic DRC with the rule
    named at the planted place; the twin one step inside (at the rule) is
    clean."""
    dev = make_dev()
    assert rule_id == rule
    bad = TP._with_taps(plant(dev, past), "pfet")
    mg, _ = _drc_both(bad, "lvt_past", tmp_path / "past", dev.meta["contact_li"][0])
    assert mg.count > 0, f"{rule} just past: Magic found nothing"
    named = [e for e in mg.errors if e.rule == rule]
    assert named, f"{rule} not named; Magic said {mg.by_rule()}"
    x1, y1, x2, y2 = dev.meta["diff"]
    assert any(e.box[0] <= x2 + 0.5 and e.box[2] >= x1 - 0.5 for e in named), named
    good = TP._with_taps(plant(dev, inside), "pfet")
    mg2, kl2 = _drc_both(good, "lvt_inside", tmp_path / "inside", dev.meta["contact_li"][0])
    assert mg2.count == 0 and not mg2.errors, mg2.by_rule()
    assert kl2.count == 0, kl2.by_rule()


# ------------------------------------------- the test cell: contexts and LVS

@pytest.fixture(scope="module")
def lvt_cell(tmp_path_factory):
    """tst_lvtinv and tap_1 compiled into a tmp build folder."""
    d = tmp_path_factory.mktemp("lvtcell")
    out = d / "cells" / CELL
    gds = build(CELL, CASES / f"{CELL}.stick", out)
    tap_out = d / "cells" / "tap_1"
    tap_gds = build("tap_1", out_dir=tap_out)
    return {"dir": d, "gds": gds, "pins": out / f"{config.full_name(CELL)}.pins.json",
            "tap": tap_gds}


def test_stick_cell_devices(lvt_cell):
    side = json.loads(lvt_cell["pins"].read_text())
    p = [x for x in side["devices"] if x["row"] == "P"]
    assert p == [{"model": LVT, "w": 0.84, "nf": 1, "row": "P", "columns": [2, 6],
                  "gates": [{"column": 4, "model": LVT, "l": 0.35, "w": 0.84}]}]
    lib = gdstk.read_gds(str(lvt_cell["gds"]))
    top = [c for c in lib.cells if c.name == config.full_name(CELL)][0]
    ln, dt = config.layer("lvtn")
    lv = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (ln, dt)]
    h = config.template()["height_um"]
    # the P lvtn: lvtn.2 / 2 below the top edge
    assert any(abs(b[1][1] - (h - config.rule("lvtn_spacing") / 2)) < 1e-6 for b in lv), lv


def test_stick_cell_drc_in_contexts(lvt_cell, tmp_path):
    gds_of = {CELL: lvt_cell["gds"], "tap_1": lvt_cell["tap"]}
    ctx = tmp_path / f"{config.full_name(CELL)}__ctx.gds"
    contexts.cell_context(CELL, ctx, gds_of=lambda n: gds_of[n])
    v = drc.check(ctx, f"{config.full_name(CELL)}__ctx", tmp_path,
                  {CELL: (lvt_cell["gds"], config.full_name(CELL))})
    assert v["pass"], v["summary"]


CDL = """* tst_lvtinv: the schematic of tests/test_pcell_pfet_lvt.py
.subckt qc12t__tst_lvtinv A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
X1 Y A VPWR VPB {model} w=0.84 l=0.35 nf=1
.ends
"""


@pytest.fixture
def lvt_mag(lvt_cell, tmp_path):
    mag = tmp_path / f"{config.full_name(CELL)}.mag"
    gds2mag.convert(CELL, gds=lvt_cell["gds"], pins=lvt_cell["pins"], mag=mag, rundir=tmp_path / "g2m")
    return mag


def test_stick_cell_lvs_passes(lvt_mag, tmp_path):
    sch = tmp_path / "good.cdl"
    sch.write_text(CDL.format(model=LVT))
    v = lvs.lvs(CELL, schematic=sch, mag=lvt_mag, rundir=tmp_path / "lvs")
    assert v["pass"] and v["netgen"]["unique_match"], v["summary"]
    text = Path(v["layout_netlist"]).read_text()
    assert f"{LVT} " in text and "w=0.84 l=0.35" in text, text


def test_stick_cell_lvs_wrong_model_fails(lvt_mag, tmp_path):
    sch = tmp_path / "bad.cdl"
    # deliberate test bug: pfet_01v8 in place of pfet_01v8_lvt in the schematic
    sch.write_text(CDL.format(model=PFET))
    with pytest.raises(CheckFailed) as ei:
        lvs.lvs(CELL, schematic=sch, mag=lvt_mag, rundir=tmp_path / "lvs")
    v = ei.value.verdict
    assert not v["netgen"]["unique_match"]
    (mm,) = v["faults"]["model_mismatches"]
    assert (mm["layout_model"], mm["schematic_model"]) == (LVT, PFET)
    assert f"device model: layout {LVT}" in v["summary"] and f"schematic has {PFET}" in v["summary"]


# ----------------------------------------------------- the PCell's own checks

@pytest.mark.parametrize("call,match", [
    (lambda: pfet_lvt(l=0.345), r"l=0.345 < 0.35 um \(poly.1b"),
    (lambda: pfet_lvt(w=0.415), r"w=0.415 < 0.42"),
    (lambda: mos_strip("pfet_lvt", 0.42, 0.35, "c|c"), r"licon.11"),
    (lambda: mos_strip("pfet_lvt", 0.42, 0.35, "c-|-|-c"), r"poly.2"),
    (lambda: mos_strip("pfet", 0.42, 0.15, "c-|-|c", gates=[("pfet_lvt", 0.35), ("pfet", 0.15)]),
     r"lvtn.3b"),
    (lambda: mos_strip("nfet", 0.42, 0.15, "c-|-c", gates=[("pfet_lvt", 0.35)]),
     r"pfet_lvt on the diffusion of a nfet strip"),
    (lambda: mos_strip("pfet", 0.42, 0.15, "c|c|c", gates=[("pfet", 0.15)]), r"has 2 gates"),
    (lambda: mos_strip("pfet", 0.84, 0.15, "c|-|c|c",
                       gates=[("pfet", 0.15, 0.42), ("pfet", 0.15, 0.42), ("pfet", 0.15, 0.84)]),
     r"W changes at contact 4; the narrower stretch's gate 0.030 from the wider diffusion "
     r"< 0.075 \(poly.4\)"),
    (lambda: mos_strip("pfet", 0.84, 0.15, "c|-|c", gates=[("pfet", 0.15, 0.42), ("pfet", 0.15, 0.84)]),
     r"one W between two contacts"),
])
def test_pfet_lvt_rejects(call, match):
    with pytest.raises(PCellError, match=match):
        call()


@pytest.mark.parametrize("edit,match", [
    (lambda s: s.replace("fet   P 4 pfet_lvt 0.35", "fet   P 3 pfet_lvt 0.35"), r"column 3 \('-'\) is not a gate"),
    (lambda s: s.replace("fet   P 4 pfet_lvt 0.35", "fet   P 4 nfet 0.15"), r"nfet is not a device of row P"),
    (lambda s: s.replace("fet   P 4 pfet_lvt 0.35", "fet   P 4 nokit 0.35"), r"unknown device kind 'nokit'"),
    (lambda s: s.replace("fet   P 4 pfet_lvt 0.35", "fet   P 4 pfet_lvt 0.345"), r"poly.1b"),
    (lambda s: s.replace("fet   P 4 pfet_lvt 0.35", "fet   P 4 pfet_lvt 0.35\nfet   P * pfet 0.15"),
     r"also given on line"),
])
def test_fet_line_errors(edit, match, tmp_path):
    bad = tmp_path / f"{CELL}.stick"
    bad.write_text(edit((CASES / f"{CELL}.stick").read_text()))
    with pytest.raises(StickError, match=match) as ei:
        build(CELL, bad, tmp_path / "out")
    assert str(bad) in str(ei.value) and ei.value.line >= 1
