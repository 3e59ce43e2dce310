"""pex gate: extraction with parasitic capacitance, its port order, the
ngspice check, the kit's own cells read where they lie, and the gate's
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
from quorumcells.signoff import gds2mag, lvs, netlist, pex  # noqa: E402
from quorumcells.signoff.common import CheckFailed  # noqa: E402

CELL = "tst_inv"
TOP = config.full_name(CELL)
KIT = "sky130_fd_sc_hd__inv_1"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path))
    return tmp_path


@pytest.fixture
def cell(build):
    p = LY.write_cell(build, CELL, "inv")
    gds2mag.convert(CELL)
    return p


def verdict(build: Path) -> dict:
    return json.loads((build / "cells" / CELL / "pex" / "pex.json").read_text())


def fails(build: Path) -> dict:
    """The gate as the build runs it: exit code 1 and the verdict it wrote."""
    assert pex.main([CELL]) == 1
    v = verdict(build)
    assert v["pass"] is False
    return v


def test_pex_of_fixture(build, cell):
    assert pex.main([CELL]) == 0
    v = verdict(build)
    out = build / "cells" / CELL / "pex" / f"{TOP}.pex.spice"
    sc = netlist.read_subckt(out, TOP)
    assert sc.ports == LY.PORTS["inv"] == v["ports"]
    assert v["devices"] == 2 and v["capacitors"] > 0
    assert any(e.startswith("C") for e in sc.elements)
    assert any("sky130_fd_pr__nfet_01v8_lvt" in e and "w=0.42" in e for e in sc.elements)
    op = v["ngspice_op"]
    vdd = op["vdd_v"]
    # A is held at 0 V: the inverter's output sits at the supply
    assert op["volts"]["A"] < 0.1 * vdd and op["volts"]["Y"] > 0.9 * vdd


def test_pex_of_tap_keeps_every_port(build):
    LY.write_cell(build, "tap_1", "tap")
    gds2mag.convert("tap_1")
    v = pex.pex("tap_1")
    assert v["ports"] == LY.PORTS["tap"]
    assert sorted(map(sorted, v["joined_ports"])) == [["VGND", "VNB"], ["VPB", "VPWR"]]


def test_port_order_must_follow_cdl(build, cell):
    # deliberate test bug: a CDL copy with A and Y swapped in its .SUBCKT line
    t = cell["cdl"].read_text().replace(f".SUBCKT {TOP} A Y", f".SUBCKT {TOP} Y A")
    cell["cdl"].write_text(t)
    with pytest.raises(CheckFailed) as ei:
        pex.pex(CELL)
    v = ei.value.verdict
    assert v["port_faults"]["ports_out_of_order"] == [
        {"position": 1, "layout": "A", "schematic": "Y"},
        {"position": 2, "layout": "Y", "schematic": "A"}]
    assert v["problems"][:2] == ["port order at position 1: netlist A, CDL Y",
                                 "port order at position 2: netlist Y, CDL A"]


def test_no_capacitors_fails(build, cell, monkeypatch):
    """An extraction that keeps no capacitor fails by name (test_pex_of_fixture
    is its twin: the same cell with the kept script passes)."""
    from quorumcells.signoff import common
    tcl = build / "tcl"
    tcl.mkdir()
    for f in common.TCL_DIR.glob("*.tcl"):
        (tcl / f.name).write_text(f.read_text())
    src = (tcl / "extract.tcl").read_text()
    assert src.count("ext2spice cthresh 0") == 1
    (tcl / "extract.tcl").write_text(
        "# deliberate test bug: a copy of extract.tcl whose pex mode drops every capacitor\n"
        + src.replace("ext2spice cthresh 0", "ext2spice cthresh infinite"))
    monkeypatch.setattr(common, "TCL_DIR", tcl)
    v = fails(build)
    assert v["capacitors"] == 0 and v["devices"] == 2
    assert v["problems"] == ["no capacitors in the netlist: parasitics not extracted"]


@pytest.mark.fault("pex", "input_missing")
@pytest.mark.parametrize("what", ["mag", "cdl"])
def test_input_missing(build, cell, what):
    f = cell["dir"] / f"{TOP}.{what}"
    f.unlink()
    v = fails(build)
    assert not (build / "cells" / CELL / "pex" / f"{TOP}.pex.spice").exists()
    # the verdict names the missing file
    assert v["error"] == f"SignoffError: {'.mag' if what == 'mag' else 'netlist'} missing: {f}"


@pytest.mark.fault("pex", "input_garbled")
@pytest.mark.parametrize("what", ["mag", "cdl"])
def test_input_garbled(build, cell, what):
    f = cell["dir"] / f"{TOP}.{what}"
    t = f.read_text()
    f.write_text(t[: len(t) // 2])               # deliberate test bug: the file cut in half
    v = fails(build)
    want = (f"{f}: no '<< end >>' at its end: file cut short" if what == "mag"
            else f"{f}: .subckt {TOP} not closed by .ends")
    assert v["error"] == f"SignoffError: {want}"


@pytest.mark.fault("pex", "tool_missing")
@pytest.mark.parametrize("var", ["MAGIC", "NGSPICE"])
def test_tool_missing(build, cell, monkeypatch, var):
    monkeypatch.setenv(var, str(build / "no" / "such" / "tool"))
    v = fails(build)
    assert v["error"].startswith(f"ToolMissing: tool not found: {var.lower()} ")
    assert str(build / "no" / "such" / "tool") in v["error"] and f"set {var}" in v["error"]


def _fake(build: Path, name: str, body: str) -> Path:
    # deliberate test bug: a stand-in for a tool that exits 0 with a broken report
    f = build / name
    f.write_text("#!/bin/sh\n" + body + "\nexit 0\n")
    f.chmod(0o755)
    return f


def test_ngspice_report_garbled(build, cell, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(_fake(build, "ngspice", "echo 'v(a) = 0.0'")))
    v = fails(build)
    assert v["problems"] == [f"no operating point printed for {LY.PORTS['inv'][1:]}"]


def test_ngspice_errors_fail(build, cell, monkeypatch):
    body = "echo 'Error: could not find a valid modelname'; " + " ".join(
        f"echo 'v({p.lower()}) = 0.0';" for p in LY.PORTS["inv"])
    monkeypatch.setenv("NGSPICE", str(_fake(build, "ngspice", body)))
    v = fails(build)
    assert v["problems"] == ["ngspice errors: ['Error: could not find a valid modelname']"]


def test_ngspice_value_outside_rails_fails(build, cell, monkeypatch):
    body = " ".join(f"echo 'v({p.lower()}) = 7.0';" for p in LY.PORTS["inv"])
    monkeypatch.setenv("NGSPICE", str(_fake(build, "ngspice", body)))
    v = fails(build)
    vdd = v["ngspice_op"]["vdd_v"]
    assert v["problems"] == [f"v({p}) = 7.0 outside the rails 0 .. {vdd} V"
                             for p in LY.PORTS["inv"]]


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("past", [True, False], ids=["1mV-past-fails", "at-slack-passes"])
def test_ngspice_value_at_the_rail_slack(build, cell, monkeypatch, side, past):
    """A port voltage 1 mV beyond a rail's slack (pex.RAIL_SLACK_V) fails,
    naming the port and its value; one exactly at the slack passes."""
    from quorumcells.signoff.pex import RAIL_SLACK_V, supply_v
    _, vdd = supply_v()
    step = 0.001 if past else 0.0
    bad = vdd + RAIL_SLACK_V + step if side == "high" else -RAIL_SLACK_V - step
    # deliberate test bug: the stand-in prints Y beyond (or at) the rail's slack
    volts = {p: (vdd if p in ("VPWR", "VPB") else 0.0) for p in LY.PORTS["inv"]}
    volts["Y"] = bad
    body = " ".join(f"echo 'v({p.lower()}) = {v!r}';" for p, v in volts.items())
    monkeypatch.setenv("NGSPICE", str(_fake(build, "ngspice", body)))
    if not past:
        assert pex.main([CELL]) == 0, verdict(build)["summary"]
        return
    v = fails(build)
    assert v["problems"] == [f"v(Y) = {bad!r} outside the rails 0 .. {vdd} V"]


# ------------------------------------------------------------- kit

def _tree(d: Path) -> dict:
    return {p.name: p.stat().st_mtime_ns for p in d.iterdir()} | {".": d.stat().st_mtime_ns}


def test_kit_cell_extracted_where_it_lies(build):
    mag_dir = config.kit_sc_hd("mag")
    before = _tree(mag_dir)
    assert pex.main(["--kit", KIT]) == 0
    assert _tree(mag_dir) == before                    # nothing written under $PDK_ROOT
    out = build / "kit" / KIT / f"{KIT}.pex.spice"
    sc = netlist.read_subckt(out, KIT)
    kit_cdl = netlist.read_subckt(config.kit_sc_hd("cdl", "sky130_fd_sc_hd.cdl"), KIT)
    assert sc.ports == kit_cdl.ports
    assert any("sky130_fd_pr__nfet_01v8 " in e and "w=0.65" in e for e in sc.elements)
    v = json.loads((build / "kit" / KIT / "pex.json").read_text())
    assert v["pass"] and v["ngspice_op"]["volts"]["Y"] > 0.9 * v["ngspice_op"]["vdd_v"]
    assert not any(p.suffix in (".gds", ".mag") for p in (build / "kit" / KIT).iterdir())


def test_kit_cell_lvs_against_small_cdl(build):
    """The kit's inv_1, extracted for LVS, against a CDL written here with X
    lines and full model names."""
    d = build / "kitlvs"
    d.mkdir()
    layout, ext, _ = lvs.extract_lvs(config.kit_sc_hd("mag", f"{KIT}.mag"), KIT, d)
    ports = netlist.read_subckt(layout, KIT).ports
    cdl = d / "ref.cdl"
    cdl.write_text(f"* {KIT}: test CDL\n.SUBCKT {KIT} {' '.join(ports)}\n"
                   "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ENDS\n")
    r = lvs.run_netgen(layout, cdl, KIT, d)
    assert r["unique_match"] and not r["property_errors"] and r["json"]["match"]
    # deliberate test bug: the pfet's W one step past the tolerance in a CDL copy
    cdl.write_text(cdl.read_text().replace("w=1 l", "w=1.0102 l"))
    r = lvs.run_netgen(layout, cdl, KIT, d)
    assert r["property_errors"]
    (pm,) = lvs.diagnose(r["json"], r["property_lines"])["property_mismatches"]
    assert (pm["property"], pm["model"], pm["schematic"]) == (
        "w", "sky130_fd_pr__pfet_01v8_hvt", "1.0102")
    assert pm["schematic_device"] == "sky130_fd_pr__pfet_01v8_hvt:1"


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__no_such_cell_1", "../etc", ""])
def test_kit_cell_unknown(build, name, capsys):
    assert pex.main(["--kit", name]) == 1
    line = capsys.readouterr().out
    if name.startswith("sky130_fd_sc_hd__"):
        v = json.loads((build / "kit" / name / "pex.json").read_text())
        assert v["pass"] is False and f"{name}.mag" in v["error"], v["error"]
    else:
        assert f"not a kit cell name: {name!r}" in line, line


def test_canonical_order_is_one_order(tmp_path):
    """Two orders of the same extracted elements come out as one netlist."""
    from quorumcells.signoff.pex import canonical_order
    head = ["* x", "", ".subckt c A B VPWR VGND"]
    els = ["X0 A B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
           "X1 A B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
           "C0 A VGND 0.1f", "C1 VPWR B 0.2f $ **FLOATING", "R0 VPWR VGND 0"]
    outs = []
    for k, order in enumerate((els, list(reversed(els)))):
        p = tmp_path / f"n{k}.spice"
        p.write_text("\n".join(head + order + [".ends"]) + "\n")
        canonical_order(p)
        outs.append(p.read_text())
    assert outs[0] == outs[1]
    assert "C1 B VPWR 0.2f $ **FLOATING" in outs[0]


def test_canonical_order_refuses_a_stray_line(tmp_path):
    from quorumcells.signoff.common import SignoffError
    from quorumcells.signoff.pex import canonical_order
    p = tmp_path / "n.spice"
    p.write_text(".subckt c A\nQ1 A A A npn\n.ends\n")
    with pytest.raises(SignoffError, match="unexpected line"):
        canonical_order(p)
