"""Each PCell: its own Magic DRC test (drc(full), with the taps that the
latch-up rules ask for beside it) and its own extraction test (Magic extracts
the device, W, L and finger count asked for); and its parameter checks."""
import json
import re

import gdstk
import pytest

from quorumcells.pcells import PCellError, Shapes, mcon_stack, mos_strip, nfet, pfet, poly_contact, tap, to_cell
from quorumcells.signoff import drc, gds2mag
from quorumcells.signoff.common import run_magic

MODEL = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8"}


def _with_taps(dev: Shapes, kind: str) -> Shapes:
    """The device beside a substrate tap (and, for a pfet, an n-well tap in
    its well), as any cell stands beside tap_1."""
    s = Shapes()
    s.merge(dev)
    x1, y1, x2, y2 = dev.bbox(["diff"])
    if kind == "nfet":
        s.merge(tap("ptap", x=x1 - 0.9, y1=y1, y2=max(y2, y1 + 0.45), implants=True))
    else:
        s.merge(tap("ptap", x=x1 - 1.9, y1=y1, y2=y1 + 0.45, implants=True))
        s.merge(tap("ntap", x=x2 + 0.7, y1=y1, y2=max(y2, y1 + 0.45), implants=False))
        s.add("nsdm", x2 + 0.7 - 0.21, y1 - 0.125, x2 + 0.7 + 0.21, max(y2, y1 + 0.45) + 0.125)
        s.add("nwell", x1 - 0.5, y1 - 0.5, x2 + 1.2, y2 + 0.5)
    return s


def _write(s: Shapes, name: str, tmp_path, label_at=None):
    top = f"qc12t__{name}"
    if label_at:
        x1, y1, x2, y2 = label_at
        s.add("li1.pin", x1, y1, x2, y2)
        s.label("li1.label", "T", (x1 + x2) / 2, (y1 + y2) / 2)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(to_cell(s, top))
    gds = tmp_path / f"{top}.gds"
    lib.write_gds(str(gds))
    bb = s.bbox()
    side = tmp_path / f"{top}.pins.json"
    side.write_text(json.dumps({"name": top, "width_um": bb[2] - bb[0], "height_um": bb[3] - bb[1],
                                "ports": ["T"], "pins": {"T": {"direction": "inout", "use": "signal",
                                                               "layer": "li1", "rects_um": [list(label_at)]}}}))
    return gds, side, top


def _magic_drc(gds, top, tmp_path):
    r = drc.run_magic_drc(gds, top, tmp_path)
    return r.count, r.by_rule()


def _extract(name, gds, side, top, tmp_path):
    mag = tmp_path / f"{top}.mag"
    gds2mag.convert(name, gds=gds, pins=side, mag=mag, rundir=tmp_path)
    out = tmp_path / f"{top}.spice"
    run_magic("extract", {"mag": mag, "top": top, "dir": tmp_path, "mode": "lvs", "out": out},
              tmp_path, "extract")
    devs = []
    for ln in out.read_text().splitlines():
        if ln.startswith("X"):
            toks = ln.split()
            params = dict(t.split("=", 1) for t in toks if "=" in t)
            model = [t for t in toks if t.startswith("sky130_fd_pr__")][0]
            devs.append((model, float(params["w"]), float(params["l"])))
    return devs


@pytest.mark.parametrize("kind,w,nf", [("nfet", 0.42, 1), ("nfet", 0.84, 3), ("pfet", 0.42, 1),
                                       ("pfet", 1.0, 2)])
def test_mos_drc_and_extraction(kind, w, nf, tmp_path):
    dev = (nfet if kind == "nfet" else pfet)(w=w, nf=nf, implants=True)
    s = _with_taps(dev, kind)
    name = f"pcell_{kind}_{int(w * 100)}_{nf}"
    gds, side, top = _write(s, name, tmp_path, label_at=dev.meta["contact_li"][0])
    count, rules = _magic_drc(gds, top, tmp_path)
    assert count == 0, rules
    devs = _extract(name, gds, side, top, tmp_path)
    assert len(devs) == nf, devs
    for model, dw, dl in devs:
        assert model == MODEL[kind]
        assert dw == pytest.approx(w, abs=1e-6)
        assert dl == pytest.approx(0.15, abs=1e-6)


def test_series_strip_extraction(tmp_path):
    """A strip with an uncontacted node (c|-|c): two devices in series."""
    dev = mos_strip("nfet", 0.42, 0.15, "c|-|c", implants=True)
    s = _with_taps(dev, "nfet")
    gds, side, top = _write(s, "pcell_series", tmp_path, label_at=dev.meta["contact_li"][0])
    assert _magic_drc(gds, top, tmp_path)[0] == 0
    devs = _extract("pcell_series", gds, side, top, tmp_path)
    assert [d[0] for d in devs] == [MODEL["nfet"]] * 2


def test_poly_contact_drc_and_extraction(tmp_path):
    """A poly contact on the gate of an nfet: DRC clean; the gate net reaches li1."""
    dev = nfet(w=0.42, nf=1, implants=True)
    s = _with_taps(dev, "nfet")
    gx1, gy1, gx2, gy2 = dev.meta["gate_poly"][1]
    xc = (gx1 + gx2) / 2
    pc = poly_contact(xc, gy2 + 0.4)
    s.merge(pc)
    s.add("poly", gx1, gy2 - 0.01, gx2, gy2 + 0.4)
    gds, side, top = _write(s, "pcell_pc", tmp_path, label_at=pc.meta["li1"])
    count, rules = _magic_drc(gds, top, tmp_path)
    assert count == 0, rules
    mag = tmp_path / f"{top}.mag"
    gds2mag.convert("pcell_pc", gds=gds, pins=side, mag=mag, rundir=tmp_path)
    out = tmp_path / "x.spice"
    run_magic("extract", {"mag": mag, "top": top, "dir": tmp_path, "mode": "lvs", "out": out},
              tmp_path, "extract")
    line = [ln for ln in out.read_text().splitlines() if ln.startswith("X")][0]
    assert line.split()[2] == "T", line   # gate terminal on the labelled li1 net


def test_mcon_stack_drc_and_extraction(tmp_path):
    """An mcon stack on an nfet's contact strap: DRC clean; the device's
    terminal is the met1 label's net, so li1 and met1 are joined."""
    dev = nfet(w=0.42, nf=1, implants=True)
    s = _with_taps(dev, "nfet")
    x1, y1, x2, y2 = dev.meta["contact_li"][2]
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    s.merge(mcon_stack(xc, yc, "v"))
    # the label stands on met1 only: the port is a met1 port
    s.add("met1.pin", xc - 0.07, yc - 0.07, xc + 0.07, yc + 0.07)
    s.label("met1.label", "T", xc, yc)
    top = "qc12t__pcell_mcon"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(to_cell(s, top))
    gds = tmp_path / f"{top}.gds"
    lib.write_gds(str(gds))
    side = tmp_path / f"{top}.pins.json"
    side.write_text(json.dumps({"name": top, "width_um": 3.0, "height_um": 2.0, "ports": ["T"],
                                "pins": {"T": {"direction": "inout", "use": "signal", "layer": "met1",
                                               "rects_um": [[xc - 0.07, yc - 0.07, xc + 0.07, yc + 0.07]]}}}))
    count, rules = _magic_drc(gds, top, tmp_path)
    assert count == 0, rules
    mag = tmp_path / f"{top}.mag"
    gds2mag.convert("pcell_mcon", gds=gds, pins=side, mag=mag, rundir=tmp_path)
    out = tmp_path / "x.spice"
    run_magic("extract", {"mag": mag, "top": top, "dir": tmp_path, "mode": "lvs", "out": out},
              tmp_path, "extract")
    line = [ln for ln in out.read_text().splitlines() if ln.startswith("X")][0]
    assert "T" in line.split()[1:4:2], line   # drain or source on the met1 net


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_extraction(kind, tmp_path):
    """A tap ties the body of a device beside it: the extracted device's body
    terminal is the tap's labelled li1 net (substrate for a ptap, n-well for
    an ntap)."""
    fet = "nfet" if kind == "ptap" else "pfet"
    dev = (nfet if fet == "nfet" else pfet)(w=0.42, nf=1, implants=True)
    s = Shapes()
    s.merge(dev)
    x1, y1, x2, y2 = dev.bbox(["diff"])
    t = tap(kind, x=x2 + 0.7, y1=y1, y2=y1 + 0.45, implants=True)
    s.merge(t)
    if kind == "ntap":
        s.add("nwell", x1 - 0.5, y1 - 0.5, x2 + 1.2, y2 + 0.5)
    gds, side, top = _write(s, f"pcell_{kind}_x", tmp_path, label_at=t.meta["li1"])
    assert _magic_drc(gds, top, tmp_path)[0] == 0
    mag = tmp_path / f"{top}.mag"
    gds2mag.convert(f"pcell_{kind}_x", gds=gds, pins=side, mag=mag, rundir=tmp_path)
    out = tmp_path / "x.spice"
    run_magic("extract", {"mag": mag, "top": top, "dir": tmp_path, "mode": "lvs", "out": out},
              tmp_path, "extract")
    line = [ln for ln in out.read_text().splitlines() if ln.startswith("X")][0]
    assert line.split()[4] == "T", line      # body terminal on the tap's net
    assert MODEL[fet] in line


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_drc(kind, tmp_path):
    s = Shapes()
    t = tap(kind, 0.0, 0.0, 0.6, implants=True)
    s.merge(t)
    gds, side, top = _write(s, f"pcell_{kind}", tmp_path, label_at=t.meta["li1"])
    count, rules = _magic_drc(gds, top, tmp_path)
    assert count == 0, rules


@pytest.mark.parametrize("call,match", [
    (lambda: nfet(w=0.415), r"w=0.415 < 0.42"),
    (lambda: pfet(w=0.40), r"w=0.4 < 0.42"),
    (lambda: nfet(l=0.18), r"l=0.18 must be 0.15"),
    (lambda: nfet(nf=0), r"nf=0"),
    (lambda: mos_strip("nfet", 0.42, 0.15, "c||c"), r"adjacent gates"),
    (lambda: mos_strip("nfet", 0.42, 0.15, "|c"), r"start and end with a contact"),
    (lambda: mos_strip("nfet", 0.42, 0.15, "cc"), r"no gate"),
    (lambda: mos_strip("nokit", 0.42, 0.15, "c|c"), r"unknown device kind"),
    (lambda: nfet(w=0.4225), r"grid"),
    (lambda: tap("ptap", 0, 0, 0.40), r"licon.7"),
    (lambda: tap("ptap", 0, 0, 0.41), r"nsd.10b"),
    (lambda: poly_contact(0, 0, orient="d"), r"orient"),
])
def test_pcell_rejects(call, match):
    with pytest.raises(PCellError, match=match):
        call()
