"""gds2mag gate: GDS -> .mag with the pins sidecar's port order, and its
failure modes (quorumcells library specification, §12, every gate)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "signoff"))

import signoff_layouts as LY    # noqa: E402
from quorumcells import config  # noqa: E402
from quorumcells.signoff import gds2mag  # noqa: E402
from quorumcells.signoff.common import SignoffError  # noqa: E402

CELL = "tst_inv"
TOP = config.full_name(CELL)


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path))
    return tmp_path


def verdict(build: Path) -> dict:
    return json.loads((build / "cells" / CELL / "gds2mag" / "gds2mag.json").read_text())


def fails(build: Path) -> dict:
    """The gate as the build runs it: exit code 1, no .mag, and the verdict."""
    assert gds2mag.main([CELL]) == 1
    v = verdict(build)
    assert v["pass"] is False
    return v


@pytest.mark.parametrize("ports", [
    ["A", "Y", "VPWR", "VGND", "VPB", "VNB"],
    ["VNB", "VPB", "VGND", "VPWR", "Y", "A"],
    ["Y", "VPWR", "A", "VNB", "VGND", "VPB"],
])
def test_port_order_follows_pins(build, ports):
    LY.write_cell(build, CELL, "inv", ports=ports)
    assert gds2mag.main([CELL]) == 0
    v = verdict(build)
    assert v["subckt_ports"] == v["ext_port_order"] == ports
    got = gds2mag.mag_ports(build / "cells" / CELL / f"{TOP}.mag")
    assert got == {p: {i} for i, p in enumerate(ports, 1)}


def test_label_without_pin_shape_becomes_port(build):
    def no_pins(c):
        # the VNB and VPB pin shapes left out: their labels must still become ports
        for name in ("pwell.pin", "nwell.pin"):
            lay, dt = config.layer(name)
            for p in [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)]:
                c.remove(p)
    LY.write_cell(build, CELL, "inv", mutate=no_pins)
    assert gds2mag.main([CELL]) == 0
    assert verdict(build)["subckt_ports"] == LY.PORTS["inv"]


def test_declared_port_absent_from_layout(build):
    # deliberate test bug: the sidecar declares a port B the layout does not have
    LY.write_cell(build, CELL, "inv", ports=LY.PORTS["inv"] + ["B"])
    v = fails(build)
    assert v["ports_missing"] == ["B"]
    assert v["summary"] == "declared port B has no label in the GDS"


def test_layout_port_not_declared(build):
    def extra_pin(c):
        # deliberate test bug: a pin the sidecar does not declare
        LY.rect(c, "li1", 0.1, 2.3, 0.3, 2.6)
        LY.rect(c, "li1.pin", 0.1, 2.3, 0.3, 2.6)
        LY.label(c, "li1.label", "X", 0.2, 2.45)
    LY.write_cell(build, CELL, "inv", mutate=extra_pin)
    v = fails(build)
    assert v["ports_not_declared"] == ["X"] and v["ports_missing"] == []
    assert v["problems"][0] == "layout port X is not declared in the pins sidecar"
    assert ".subckt has ports not declared: ['X']" in v["problems"]


@pytest.mark.fault("gds2mag", "input_missing")
@pytest.mark.parametrize("what", ["gds", "pins.json"])
def test_input_missing(build, what):
    LY.write_cell(build, CELL, "inv")
    f = build / "cells" / CELL / f"{TOP}.{what}"
    f.unlink()
    v = fails(build)
    assert not (build / "cells" / CELL / f"{TOP}.mag").exists()
    what_name = "GDS" if what == "gds" else "pins sidecar"
    assert v["error"] == f"SignoffError: {what_name} missing: {f}"


@pytest.mark.fault("gds2mag", "input_garbled")
@pytest.mark.parametrize("what", ["gds-half", "gds-text", "pins-json", "pins-no-ports", "pins-twice"])
def test_input_garbled(build, what):
    p = LY.write_cell(build, CELL, "inv")
    # deliberate test bugs in copies of the inputs
    if what == "gds-half":
        b = p["gds"].read_bytes()
        p["gds"].write_bytes(b[: len(b) // 2])
        want = f"SignoffError: cannot read GDS {p['gds']}: "
    elif what == "gds-text":
        p["gds"].write_text("not a GDS file\n")
        want = f"SignoffError: cannot read GDS {p['gds']}: "
    elif what == "pins-json":
        p["pins"].write_text(p["pins"].read_text()[:40])
        want = f"SignoffError: pins sidecar not valid JSON: {p['pins']}: "
    elif what == "pins-no-ports":
        d = json.loads(p["pins"].read_text())
        del d["ports"]
        p["pins"].write_text(json.dumps(d))
        want = f"SignoffError: pins sidecar has no 'ports' list: {p['pins']}"
    else:
        d = json.loads(p["pins"].read_text())
        d["ports"] = d["ports"] + ["A"]
        p["pins"].write_text(json.dumps(d))
        want = f"SignoffError: pins sidecar: a port is listed twice: {d['ports']}: {p['pins']}"
    v = fails(build)
    assert v["error"].startswith(want), v["error"]
    assert not (build / "cells" / CELL / f"{TOP}.mag").exists()


@pytest.mark.fault("gds2mag", "tool_missing")
def test_tool_missing(build, monkeypatch):
    LY.write_cell(build, CELL, "inv")
    monkeypatch.setenv("MAGIC", str(build / "no" / "magic"))
    v = fails(build)
    assert v["error"].startswith("ToolMissing: tool not found: magic ")
    assert str(build / "no" / "magic") in v["error"] and "set MAGIC" in v["error"]


def test_tool_report_garbled(build, monkeypatch):
    LY.write_cell(build, CELL, "inv")
    # deliberate test bug: a Magic stand-in that says it is done and writes nothing
    fake = build / "magic"
    fake.write_text("#!/bin/sh\necho QC_DONE\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("MAGIC", str(fake))
    v = fails(build)
    assert v["error"] == f"SignoffError: .mag missing: {build / 'cells' / CELL / f'{TOP}.mag'}"


def test_mag_cut_short_is_refused(tmp_path):
    m = tmp_path / "x.mag"
    m.write_text("magic\ntech sky130A\n<< labels >>\nflabel locali s 0 0 1 1 0 FreeSans 1 0 0 0 A\nport 1 nsew\n")
    with pytest.raises(SignoffError, match="no '<< end >>' at its end: file cut short"):
        gds2mag.mag_ports(m)
    m.write_text(m.read_text() + "<< end >>\n")
    assert gds2mag.mag_ports(m) == {"A": {1}}
