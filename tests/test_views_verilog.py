"""Verilog and CDL writers and the Verilog read-backs by Icarus Verilog and
Yosys (quorumcells library specification, §4, §8).

Every fault below is a deliberate test bug planted in a copy of a view or
of its inputs inside the test's tmp folder.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "fixtures" / "views"))
import viewfix  # noqa: E402

from quorumcells import tools  # noqa: E402
from quorumcells.views import ViewError, cdllib, readback, verilog  # noqa: E402

CELLS = ["c2_vanberkel_1", "inv_1", "tap_1"]

C2_BODY = re.compile(r"    reg IQ;\n    always @\(A or B\)\n        if \(A == B\)\n            IQ = A;\n")


build = viewfix.build   # the shared fixture of tests/fixtures/views/viewfix.py


@pytest.fixture
def good_v(build, tmp_path):
    return verilog.write(CELLS, tmp_path / "views" / "qc12t.v")


def planted(good_v, tmp_path, old, new, name="bad.v"):
    t = good_v.read_text()
    assert old in t if isinstance(old, str) else old.search(t)
    p = tmp_path / name
    p.write_text(t.replace(old, new, 1) if isinstance(old, str) else old.sub(new, t, count=1))
    return p


# ------------------------------------------------------------- writers

def test_verilog_models(good_v):
    t = good_v.read_text()
    assert "module qc12t__inv_1 (A, Y, VPWR, VGND, VPB, VNB);" in t
    assert "module qc12t__inv_1 (A, Y);" in t
    assert "assign Y = ~A;" in t and "(A -=> Y) = (0, 0);" in t
    assert C2_BODY.search(t)
    assert "(A +=> Q) = (0, 0);" in t and "(B +=> Q) = (0, 0);" in t
    assert "module qc12t__tap_1 ();" in t and "module qc12t__tap_1 (VPWR, VGND, VPB, VNB);" in t
    assert t.count("`celldefine") == 3


def test_verilog_port_order_follows_the_cdl(build, tmp_path):
    cdl = build / "cells" / "inv_1" / "qc12t__inv_1.cdl"
    cdl.write_text(cdl.read_text().replace(".SUBCKT qc12t__inv_1 A Y VPWR VGND VPB VNB",
                                           ".SUBCKT qc12t__inv_1 VGND VNB VPB VPWR Y A"))
    t = verilog.write(CELLS, tmp_path / "x.v").read_text()
    assert "module qc12t__inv_1 (VGND, VNB, VPB, VPWR, Y, A);" in t
    assert "module qc12t__inv_1 (Y, A);" in t


def test_verilog_refuses_cdl_ports_unlike_the_model(build, tmp_path):
    cdl = build / "cells" / "c2_vanberkel_1" / "qc12t__c2_vanberkel_1.cdl"
    cdl.write_text(cdl.read_text().replace(" A B Q ", " A Q "))      # deliberate test bug: B gone
    with pytest.raises(ViewError, match="CDL ports"):
        verilog.write(CELLS, tmp_path / "x.v")


def test_cdl_missing_or_garbled(build, tmp_path):
    cdl = build / "cells" / "inv_1" / "qc12t__inv_1.cdl"
    cdl.write_text(cdl.read_text().replace(".ENDS\n", ""))          # deliberate test bug: no .ENDS
    with pytest.raises(ViewError, match=".ENDS"):
        cdllib.write(CELLS, tmp_path / "x.cdl")
    cdl.write_text("* nothing\n")
    with pytest.raises(ViewError, match="no .SUBCKT"):
        verilog.write(CELLS, tmp_path / "x.v")
    cdl.unlink()
    with pytest.raises(ViewError, match="CDL missing"):
        cdllib.write(CELLS, tmp_path / "x.cdl")


def test_cdl_library(build, tmp_path):
    t = cdllib.write(CELLS, tmp_path / "qc12t.cdl").read_text()
    for c in CELLS:
        assert t.count(f".SUBCKT qc12t__{c} ") == 1
    assert t.count(".ENDS") == 3


def test_cdl_library_refuses_a_subckt_twice(build, tmp_path):
    cdl = build / "cells" / "tap_1" / "qc12t__tap_1.cdl"
    cdl.write_text(cdl.read_text() + viewfix.CDL["inv_1"])          # deliberate test bug
    with pytest.raises(ViewError, match="qc12t__inv_1"):
        cdllib.write(CELLS, tmp_path / "x.cdl")


# ------------------------------------------------------------- Icarus Verilog

def test_icarus_simulates_every_cell(good_v, tmp_path):
    res = readback.icarus_verilog(good_v, tmp_path / "iv")
    # the covering walks of the families' state graphs, from the initial state:
    # the C-element 16 arcs, the inverter 2, each after its initial state
    assert res["checks"] == (16 + 1) + (2 + 1)
    log = (tmp_path / "iv" / "vvp.log").read_text()
    # follows on A == B, holds on A != B, from both stored values
    for line in ("c2_vanberkel_1 A=1 B=0 Q=0", "c2_vanberkel_1 A=1 B=1 Q=1",
                 "c2_vanberkel_1 A=0 B=1 Q=1", "c2_vanberkel_1 A=0 B=1 Q=0",
                 "c2_vanberkel_1 A=1 B=0 Q=1", "c2_vanberkel_1 A=0 B=0 Q=0",
                 "inv_1 A=0 Y=1", "inv_1 A=1 Y=0"):
        assert f"QC_CHECK PASS {line}" in log


def test_icarus_catches_a_c_element_that_does_not_hold(good_v, tmp_path):
    bad = planted(good_v, tmp_path, C2_BODY, "    reg IQ;\n    always @(A or B)\n        IQ = A;\n")
    with pytest.raises(readback.ReadbackError, match="QC_CHECK FAIL c2_vanberkel_1"):
        readback.icarus_verilog(bad, tmp_path / "iv")


def test_icarus_catches_a_wrong_inverter(good_v, tmp_path):
    bad = planted(good_v, tmp_path, "assign Y = ~A;", "assign Y = A;")
    with pytest.raises(readback.ReadbackError, match="QC_CHECK FAIL inv_1"):
        readback.icarus_verilog(bad, tmp_path / "iv")


def test_icarus_syntax_error(good_v, tmp_path):
    bad = planted(good_v, tmp_path, "    output Y;\n", "    output Y\n")
    with pytest.raises(readback.ReadbackError, match="iverilog"):
        readback.icarus_verilog(bad, tmp_path / "iv")


def test_icarus_missing_file(tmp_path):
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.icarus_verilog(tmp_path / "none.v", tmp_path / "iv")


@pytest.mark.parametrize("var", ["IVERILOG", "VVP"])
def test_icarus_tool_missing(good_v, tmp_path, monkeypatch, var):
    monkeypatch.setenv(var, str(tmp_path / "no" / var.lower()))
    with pytest.raises(tools.ToolMissing):
        readback.icarus_verilog(good_v, tmp_path / "iv")


# ------------------------------------------------------------- Yosys

def test_yosys_reads_the_models(good_v, tmp_path):
    res = readback.yosys_verilog(good_v, tmp_path / "ys")
    assert res["plain"] == res["pp"] == sorted(f"qc12t__{c}" for c in CELLS)


def test_yosys_sees_no_held_state_in_a_combinational_c_element(good_v, tmp_path):
    bad = planted(good_v, tmp_path, C2_BODY, "    wire IQ = A & B;\n")
    with pytest.raises(readback.ReadbackError, match="held state"):
        readback.yosys_verilog(bad, tmp_path / "ys")


def test_yosys_syntax_error(good_v, tmp_path):
    bad = planted(good_v, tmp_path, "endspecify\n", "endspecfy\n")
    with pytest.raises(readback.ReadbackError, match="Yosys"):
        readback.yosys_verilog(bad, tmp_path / "ys")


def test_yosys_other_warning_fails(good_v, tmp_path):
    # deliberate test bug: an output that nothing drives (Yosys warns on it in check)
    bad = planted(good_v, tmp_path, "    assign Y = ~A;\n", "")
    with pytest.raises(readback.ReadbackError):
        readback.yosys_verilog(bad, tmp_path / "ys")


def test_yosys_missing_file(tmp_path):
    with pytest.raises(readback.ReadbackError, match="missing"):
        readback.yosys_verilog(tmp_path / "none.v", tmp_path / "ys")


def test_yosys_verilog_tool_missing(good_v, tmp_path, monkeypatch):
    monkeypatch.setenv("YOSYS", str(tmp_path / "no" / "yosys"))
    with pytest.raises(tools.ToolMissing):
        readback.yosys_verilog(good_v, tmp_path / "ys")
