"""LVS gate: the LVS faults of the quorumcells library specification, §12,
each planted in a copy (a CDL copy or a GDS copy in a tmp build folder), the
device-less cell's connectivity check, and the gate's own failure modes.

The fixture cell is the sign-off test inverter (signoff_layouts.inv):
nfet_01v8_lvt W 0.42 L 0.15 and pfet_01v8 W 1.0 L 0.15, with its CDL.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

import gdstk
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "signoff"))

import signoff_layouts as LY    # noqa: E402
from quorumcells import config  # noqa: E402
from quorumcells.signoff import gds2mag, lvs, netlist  # noqa: E402
from quorumcells.signoff.common import CheckFailed, SignoffError  # noqa: E402

CELL = "tst_inv"
TOP = config.full_name(CELL)
CDL_STEP = 1e-5        # the smallest W/L step (um) a CDL value carries here


def setup_tolerance() -> tuple[float, float]:
    """(w, l) tolerance the kit's netgen setup gives the core MOS devices."""
    text = config.netgen_setup().read_text()
    block = text[text.index("(MOS) transistors"):]
    m = re.search(r"tolerance \{w ([\d.]+)\} \{l ([\d.]+)\}", block)
    assert m, "no MOS tolerance in the netgen setup"
    return float(m.group(1)), float(m.group(2))


def edges(a: float, tol: float) -> tuple[float, float]:
    """Values b with |a - b| / ((a + b) / 2) == tol, below and above a."""
    return a * (1 - tol / 2) / (1 + tol / 2), a * (1 + tol / 2) / (1 - tol / 2)


def grid(v: float, up: bool) -> float:
    n = v / CDL_STEP
    return round((math.ceil(n) if up else math.floor(n)) * CDL_STEP, 5)


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path))
    return tmp_path


def make(build: Path, mutate=None, cell=CELL, kind="inv", sites=3, ports=None) -> dict:
    paths = LY.write_cell(build, cell, kind, sites=sites, mutate=mutate, ports=ports)
    gds2mag.convert(cell)
    return paths


def schematic(build: Path, text: str, name="sch.cdl") -> Path:
    p = build / name
    p.write_text(text)
    return p


def verdict(build: Path, cell=CELL) -> dict:
    return json.loads((build / "cells" / cell / "lvs" / "lvs.json").read_text())


def fails(cell=CELL, sch=None) -> dict:
    with pytest.raises(CheckFailed) as ei:
        lvs.lvs(cell, sch)
    return ei.value.verdict


def fails_cli(build: Path, cell=CELL) -> dict:
    """The gate run as the build runs it: exit code 1 and the verdict it wrote."""
    assert lvs.main([cell]) == 1
    v = verdict(build, cell)
    assert v["pass"] is False
    return v


NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


# ---------------------------------------------------------------- clean

def test_clean_cell_passes(build):
    make(build)
    assert lvs.main([CELL]) == 0
    v = verdict(build)
    assert v["pass"] is True and v["mode"] == "netgen"
    assert v["ports"]["layout"] == v["ports"]["schematic"] == LY.PORTS["inv"]
    assert v["netgen"]["unique_match"] and not v["netgen"]["property_errors"]
    assert v["substrate_node"] == "VNB"
    assert v["seconds"]["magic_extract"] > 0


def test_schematic_option(build):
    """LVS against another schematic writes its verdict to lvs/schematic/,
    leaving the cell's own verdict (against its CDL) as it stands."""
    p = make(build)
    assert lvs.main([CELL]) == 0
    own = verdict(build)
    other = schematic(build, p["cdl"].read_text(), "elsewhere.cdl")
    assert lvs.main([CELL, "--schematic", str(other)]) == 0
    got = json.loads((build / "cells" / CELL / "lvs" / "schematic" / "lvs.json").read_text())
    assert got["schematic"] == str(other.resolve())
    assert verdict(build) == own


# ------------------------------------------------- W and L at tolerance

@pytest.mark.parametrize("prop,base,side", [
    pytest.param(p, b, s, id=f"{p}-{s}",
                 marks=pytest.mark.fault("lvs", f"{p}_past_tolerance"))
    for p, b in (("w", 0.42), ("l", 0.15)) for s in ("below", "above")])
def test_tolerance_edge(build, prop, base, side):
    """One CDL step past netgen's tolerance fails, one step inside passes."""
    p = make(build)
    tol = dict(zip("wl", setup_tolerance()))[prop]
    lo, hi = edges(base, tol)
    edge = lo if side == "below" else hi
    past = grid(edge, up=(side == "above"))
    inside = grid(edge, up=(side == "below"))
    assert abs(past - inside) <= CDL_STEP + 1e-12
    text = p["cdl"].read_text()
    old = "w=0.42 l=0.15"
    assert old in text

    def cdl(v):
        # deliberate test bug: the nfet's W or L moved to v in a CDL copy
        new = f"w={v} l=0.15" if prop == "w" else f"w=0.42 l={v}"
        return schematic(build, text.replace(old, new), f"{prop}_{v}.cdl")
    v = fails(CELL, cdl(past))
    assert v["netgen"]["property_errors"] and v["netgen"]["unique_match"]
    # the verdict names the property, the device and both values
    (pm,) = v["faults"]["property_mismatches"]
    assert (pm["property"], pm["model"]) == (prop, NFET)
    assert pm["layout_device"].startswith(NFET + ":") and pm["schematic_device"] == f"{NFET}:mn"
    assert float(pm["layout"]) == base and float(pm["schematic"]) == pytest.approx(past, abs=1e-9)
    assert pm["delta_pct"] >= pm["cutoff_pct"]        # netgen prints both rounded
    assert f"property {prop} of {NFET}" in v["summary"]
    assert f"schematic {pm['schematic']}" in v["summary"]
    assert lvs.lvs(CELL, cdl(inside))["pass"] is True


# -------------------------------------------------------------- ports

@pytest.mark.fault("lvs", "ports_swapped")
def test_ports_swapped_in_subckt_line(build):
    p = make(build)
    # deliberate test bug: A and Y swapped in the .SUBCKT line of a CDL copy
    text = p["cdl"].read_text().replace(f".SUBCKT {TOP} A Y ", f".SUBCKT {TOP} Y A ")
    v = fails(CELL, schematic(build, text))
    assert v["netgen"]["unique_match"] is True          # netgen matches pins by name
    assert v["faults"]["ports_out_of_order"] == [
        {"position": 1, "layout": "A", "schematic": "Y"},
        {"position": 2, "layout": "Y", "schematic": "A"}]
    assert "port order at position 1: layout A, schematic Y" in v["summary"]
    assert "port order at position 2: layout Y, schematic A" in v["summary"]


def test_layout_port_order_follows_pins_not_cdl(build):
    """The .mag takes its port order from the pins sidecar: a layout that
    declares Y before A fails against the CDL's A Y."""
    make(build, ports=["Y", "A", "VPWR", "VGND", "VPB", "VNB"])
    v = fails()
    assert v["ports"]["layout"][:2] == ["Y", "A"]
    assert "port order at position 1: layout Y, schematic A" in v["summary"]


# ------------------------------------------------------------ devices

def _remove(c: gdstk.Cell, layer: str, box) -> int:
    lay, dt = config.layer(layer)
    gone = [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)
            and p.bounding_box()[0][0] >= box[0] - 1e-9 and p.bounding_box()[0][1] >= box[1] - 1e-9
            and p.bounding_box()[1][0] <= box[2] + 1e-9 and p.bounding_box()[1][1] <= box[3] + 1e-9]
    for p in gone:
        c.remove(p)
    return len(gone)


@pytest.mark.fault("lvs", "device_missing")
def test_device_missing(build):
    def no_pfet(c):
        # deliberate test bug: the pfet's diffusion and its contacts left out
        assert _remove(c, "diff", (0.3, 2.7, 1.1, 3.8)) == 1
        assert _remove(c, "licon1", (0.3, 2.7, 1.1, 3.8)) == 4
    make(build, no_pfet)
    v = fails_cli(build)
    assert not v["netgen"]["unique_match"]
    assert v["faults"]["devices_missing"] == [
        {"model": PFET, "count": 1, "schematic_devices": [f"{PFET}:mp"]}]
    assert v["faults"]["devices_extra"] == [] and v["faults"]["model_mismatches"] == []
    assert f"device missing from the layout: 1 x {PFET} (schematic {PFET}:mp)" in v["summary"]


@pytest.mark.fault("lvs", "device_extra")
def test_device_extra(build):
    def one_more(c):
        # deliberate test bug: a second lvt nfet (diffusion and gate) in free room
        LY.rect(c, "diff", 1.75, 0.34, 2.47, 0.76)
        LY.rect(c, "poly", 2.035, 0.21, 2.185, 0.89)
    make(build, one_more, sites=6)
    v = fails_cli(build)
    assert not v["netgen"]["unique_match"]
    assert v["netgen"]["json"]["devices"][0] != v["netgen"]["json"]["devices"][1]
    (ex,) = v["faults"]["devices_extra"]
    assert (ex["model"], ex["count"], len(ex["layout_devices"])) == (NFET, 1, 1)
    assert v["faults"]["devices_missing"] == []
    assert f"extra device in the layout: 1 x {NFET} (layout {ex['layout_devices'][0]})" \
        in v["summary"]


@pytest.mark.fault("lvs", "nets_shorted")
def test_nets_shorted(build):
    def bridge(c):
        # deliberate test bug: li1 joining the A pad to the Y column
        LY.rect(c, "li1", 0.6, 1.2, 0.85, 1.37)
    make(build, bridge)
    v = fails_cli(build)
    assert not v["netgen"]["unique_match"]
    assert v["faults"]["shorted_ports"] == [["A", "Y"]]
    assert v["faults"]["shorted_nets"] == [{"layout_net": "Y", "schematic_nets": ["A", "Y"]}]
    assert "ports shorted in the layout: A and Y are one net" in v["summary"]
    assert "layout net Y joins schematic nets A and Y" in v["summary"]


@pytest.mark.fault("lvs", "wrong_vt_nfet")
def test_wrong_vt_in_layout(build):
    def no_lvtn(c):
        # deliberate test bug: the lvtn band left out, the nfet is an nfet_01v8
        assert _remove(c, "lvtn", (-1, -1, 9, 9)) == 1
    make(build, no_lvtn)
    v = fails_cli(build)
    assert not v["netgen"]["unique_match"]
    assert "sky130_fd_pr__nfet_01v8 " in (build / "cells" / CELL / "lvs" / f"{TOP}.spice").read_text()
    (mm,) = v["faults"]["model_mismatches"]
    assert (mm["layout_model"], mm["schematic_model"]) == ("sky130_fd_pr__nfet_01v8", NFET)
    assert mm["schematic_device"] == f"{NFET}:mn"
    assert v["faults"]["devices_missing"] == v["faults"]["devices_extra"] == []
    assert f"device model: layout sky130_fd_pr__nfet_01v8 ({mm['layout_device']}) where the " \
           f"schematic has {NFET} ({NFET}:mn)" in v["summary"]


@pytest.mark.fault("lvs", "wrong_vt_nfet")
def test_wrong_vt_in_schematic(build):
    p = make(build)
    # deliberate test bug: nfet_01v8 in place of nfet_01v8_lvt in a CDL copy
    text = p["cdl"].read_text().replace("nfet_01v8_lvt", "nfet_01v8")
    v = fails(CELL, schematic(build, text))
    assert not v["netgen"]["unique_match"]
    (mm,) = v["faults"]["model_mismatches"]
    assert (mm["layout_model"], mm["schematic_model"]) == (NFET, "sky130_fd_pr__nfet_01v8")
    assert mm["schematic_device"] == "sky130_fd_pr__nfet_01v8:mn"
    assert f"device model: layout {NFET} ({mm['layout_device']}) where the " \
           f"schematic has sky130_fd_pr__nfet_01v8 (sky130_fd_pr__nfet_01v8:mn)" in v["summary"]


# ------------------------------------------------- the device-less cell

TAP = "tap_1"


def test_tap_connectivity_passes(build):
    make(build, cell=TAP, kind="tap")
    v = lvs.lvs(TAP)
    assert v["mode"].startswith("no devices")
    assert v["netgen"]["not_checked"] is True           # netgen alone would give no verdict
    assert sorted(map(sorted, v["nets"])) == [["VGND", "VNB"], ["VPB", "VPWR"]]
    assert v["substrate_node"] == "VNB"                 # the pwell label 64/59 names the substrate
    assert v["ports"]["layout_ext_order"] == LY.PORTS["tap"]


def test_tap_without_ntap_fails(build):
    def no_ntap(c):
        # deliberate test bug: the n-tap and its licon left out (VPB not tied to VPWR)
        assert _remove(c, "tap", (0, 3.0, 0.5, 3.9)) == 1
        assert _remove(c, "licon1", (0, 3.0, 0.5, 3.9)) == 1
    make(build, no_ntap, cell=TAP, kind="tap")
    v = fails(TAP)
    assert "VPB and VPWR are not one net" in v["problems"]


def test_tap_with_stray_net_fails(build):
    def stray(c):
        # deliberate test bug: a floating li1 piece (a net that is no port)
        LY.rect(c, "li1", 0.1, 1.5, 0.36, 2.0)
    make(build, stray, cell=TAP, kind="tap")
    v = fails(TAP)
    stray = [x for x in v["problems"] if "holds names that are no port" in x]
    assert len(stray) == 1 and stray[0].startswith("net [")


def test_tap_port_order_checked(build):
    make(build, cell=TAP, kind="tap")
    # deliberate test bug: VPWR and VGND swapped in a CDL copy
    text = LY.cdl_text(config.full_name(TAP), "tap").replace("VPWR VGND", "VGND VPWR")
    v = fails(TAP, schematic(build, text))
    assert (f"port order {LY.PORTS['tap']} != schematic ['VGND', 'VPWR', 'VPB', 'VNB']"
            in v["problems"])


def test_devices_in_a_cell_without_devices_fail(build):
    make(build)
    # a schematic without devices for a layout with two
    v = fails(CELL, schematic(build, f"* no devices\n.SUBCKT {TOP} A Y VPWR VGND VPB VNB\n.ENDS\n"))
    assert "2 devices extracted in a cell without devices" in v["problems"]


# ------------------------------------------------------ every gate

@pytest.mark.fault("lvs", "input_missing")
@pytest.mark.parametrize("what", ["mag", "cdl"])
def test_input_missing(build, what):
    p = make(build)
    f = p["dir"] / f"{TOP}.{what}"
    f.unlink()
    v = fails_cli(build)
    # the verdict names the missing file
    assert v["error"] == (f"SignoffError: {'.mag' if what == 'mag' else 'netlist'} missing: "
                          f"{f.resolve()}")


@pytest.mark.fault("lvs", "input_garbled")
@pytest.mark.parametrize("what", ["mag", "cdl", "cdl-no-ends", "cdl-binary"])
def test_input_garbled(build, what):
    p = make(build)
    # deliberate test bugs in copies of the inputs
    if what == "mag":
        f = p["dir"] / f"{TOP}.mag"
        t = f.read_text()
        f.write_text(t[: len(t) // 2])         # .mag cut in half
        want = f"{f.resolve()}: no '<< end >>' at its end: file cut short"
    elif what == "cdl":
        t = p["cdl"].read_text()
        p["cdl"].write_text(t[: len(t) // 2])  # CDL cut in half
        want = f"{p['cdl'].resolve()}: .subckt {TOP} not closed by .ends"
    elif what == "cdl-no-ends":
        p["cdl"].write_text(p["cdl"].read_text().replace(".ENDS", ""))
        want = f"{p['cdl'].resolve()}: .subckt {TOP} not closed by .ends"
    else:
        p["cdl"].write_bytes(bytes(range(256)) * 4)
        want = f"netlist not text: {p['cdl'].resolve()}"
    v = fails_cli(build)
    assert want in v["error"], v["error"]


@pytest.mark.fault("lvs", "tool_missing")
@pytest.mark.parametrize("var", ["MAGIC", "NETGEN"])
def test_tool_missing(build, monkeypatch, var):
    make(build)
    monkeypatch.setenv(var, str(build / "no" / "such" / "tool"))
    v = fails_cli(build)
    assert v["error"].startswith(f"ToolMissing: tool not found: {var.lower()} ")
    assert str(build / "no" / "such" / "tool") in v["error"] and f"set {var}" in v["error"]


def test_netgen_report_garbled(build, monkeypatch):
    make(build)
    # deliberate test bug: a netgen stand-in that writes a report cut short
    fake = build / "netgen"
    fake.write_text("#!/bin/sh\nprintf 'Circuit 1 contains 2 devices\\n' > out.txt\n"
                    "printf '[{\"name\": ' > out.json\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("NETGEN", str(fake))
    v = fails_cli(build)
    out = build / "cells" / CELL / "lvs" / "out.txt"
    assert v["error"] == (f"SignoffError: {out}: no 'Final result:' line (report cut short "
                          f"or netgen failed)")


OUT_OK = "Subcircuit summary:\n...\nFinal result: Circuits match uniquely.\n.\n"


def test_parse_out_txt(tmp_path):
    p = tmp_path / "out.txt"
    p.write_text(OUT_OK)
    assert lvs.parse_out_txt(p)["unique_match"] is True
    p.write_text("Final result: Circuits match uniquely.\nProperty errors were found.\n")
    r = lvs.parse_out_txt(p)
    assert r["unique_match"] and r["property_errors"]
    p.write_text("Final result: Netlists do not match.\n")
    assert lvs.parse_out_txt(p)["unique_match"] is False
    p.write_text("")
    with pytest.raises(SignoffError, match="netgen report is empty"):
        lvs.parse_out_txt(p)
    for bad in ("Subcircuit summary:\n", OUT_OK[:20]):
        p.write_text(bad)
        with pytest.raises(SignoffError, match="no 'Final result:' line"):
            lvs.parse_out_txt(p)


def test_parse_out_json(tmp_path):
    good = [{"name": [TOP, TOP], "devices": [[["n", 1]], [["n", 1]]], "nets": [3, 3],
             "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}]
    p = tmp_path / "out.json"
    p.write_text(json.dumps(good))
    assert lvs.parse_out_json(p, TOP)["match"] is True
    for k, v in (("nets", [3, 4]), ("badnets", [1]), ("properties", [["w"]]),
                 ("devices", [[["n", 1]], [["n", 2]]])):
        p.write_text(json.dumps([{**good[0], k: v}]))
        assert lvs.parse_out_json(p, TOP)["match"] is False, k
    p.write_text(json.dumps(good)[:30])
    with pytest.raises(SignoffError, match="not valid JSON"):
        lvs.parse_out_json(p, TOP)
    p.write_text(json.dumps([{**good[0], "name": ["x", "x"]}]))
    with pytest.raises(SignoffError, match=f"0 comparisons of {TOP}, expected one"):
        lvs.parse_out_json(p, TOP)


def test_parse_property_lines(tmp_path):
    p = tmp_path / "out.txt"
    p.write_text("Netlists match uniquely with property errors.\n"
                 f"{NFET}:1 vs. {NFET}:mn:\n"
                 " w circuit1: 0.42   circuit2: 0.4   (delta=4.88%, cutoff=1%)\n"
                 " l circuit1: 0.15   circuit2: 0.16   (delta=6.45%, cutoff=1%)\n"
                 "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    r = lvs.parse_out_txt(p)
    assert [(x["property"], x["layout"], x["schematic"], x["delta_pct"]) for x in
            r["property_lines"]] == [("w", "0.42", "0.4", 4.88), ("l", "0.15", "0.16", 6.45)]


def _net(name, *fan):
    return [name, [list(f) for f in fan]]


def test_diagnose_names_shorts_and_opens():
    """A layout net with the fanout of two schematic nets is a short; a
    schematic net with the fanout of two layout nets is an open."""
    n, pf = (NFET, "1|3", 1), (PFET, "1|3", 1)
    g_n, g_p = (NFET, "2", 1), (PFET, "2", 1)
    short = {"nets": [5, 6], "badnets": [[[_net("Y", n, pf, g_n, g_p), _net("(no matching net)")],
                                           [_net("Y", n, pf), _net("A", g_n, g_p)]]]}
    js = {**short, "badnets_list": short["badnets"]}
    f = lvs.diagnose(js, [])
    assert f["shorted_nets"] == [{"layout_net": "Y", "schematic_nets": ["A", "Y"]}]
    assert f["split_nets"] == [] and f["net_count"] == {"layout": 5, "schematic": 6}
    opened = {"nets": [7, 6], "badnets_list": [[[_net("a_1_2#", n), _net("a_3_4#", pf)],
                                                [_net("Y", n, pf), _net("(no matching net)")]]]}
    f = lvs.diagnose(opened, [])
    assert f["split_nets"] == [{"schematic_net": "Y", "layout_nets": ["a_1_2#", "a_3_4#"]}]
    assert "net open in the layout: schematic net Y is layout nets a_1_2# and a_3_4#" \
        in lvs.fault_texts(f)
    with pytest.raises(SignoffError):
        lvs.diagnose({"badnets_list": [["only one side"]]}, [])


def test_read_ext_garbled(tmp_path):
    p = tmp_path / "c.ext"
    p.write_text('timestamp 1\nversion 8.3\ntech sky130A\nport "A" 1 0 0 1 1 li\nnode "A" 1 1 0 0 li\n')
    e = netlist.read_ext(p)
    assert e.ports == {"A": 1} and e.nodes == ["A"]
    p.write_text('port "A" 1 0 0 1 1 li\n')                      # no header
    with pytest.raises(SignoffError, match="no 'tech' line"):
        netlist.read_ext(p)
    p.write_text('tech sky130A\nport "A"\n')                     # cut short
    with pytest.raises(SignoffError, match=r":2: unparsed port line 'port \"A\"'"):
        netlist.read_ext(p)
    p.write_text('tech sky130A\nwhatever "A"\n')                 # unknown line
    with pytest.raises(SignoffError, match=r":2: unknown .ext line 'whatever \"A\"'"):
        netlist.read_ext(p)


def test_read_subckt_continuation_and_errors(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text("* x\n.subckt c A B\n+ C D\nX1 A B n w=1 l=1\n.ends\n")
    sc = netlist.read_subckt(p, "c")
    assert sc.ports == ["A", "B", "C", "D"] and len(sc.elements) == 1
    p.write_text("* x\n.subckt c A A\n.ends\n")
    with pytest.raises(SignoffError, match=r"\.subckt c names a port twice"):
        netlist.read_subckt(p, "c")
    p.write_text("* x\n.subckt c A\n.ends\n.subckt c A\n.ends\n")
    with pytest.raises(SignoffError, match=r"\.subckt c defined 2 times"):
        netlist.read_subckt(p, "c")
    with pytest.raises(SignoffError, match=r"no \.subckt other"):
        netlist.read_subckt(p, "other")


# ---------------------------------------- copies of the library's own cells

def _device_cells() -> list[str]:
    from quorumcells import cards
    return [c.cell for c in cards.cards() if c.functional]


def _copy_cell(cell: str, build: Path) -> Path:
    """The built layout (GDS, .mag, pins sidecar) and CDL of a library cell,
    copied into a tmp build folder; LVS then runs on the copy alone."""
    import shutil
    src = config.REPO / "build" / "cells" / cell
    dst = build / "cells" / cell
    dst.mkdir(parents=True)
    name = config.full_name(cell)
    for suffix in (".gds", ".mag", ".pins.json", ".cdl"):
        f = src / f"{name}{suffix}"
        assert f.is_file(), f"{f} not built (run make)"
        shutil.copy(f, dst / f.name)
    return dst / f"{name}.cdl"


@pytest.mark.parametrize("cell", _device_cells())
@pytest.mark.fault("lvs", "w_past_tolerance")
def test_library_cell_copy_w_just_past_tolerance(build, cell):
    """CI damages a copy of each library cell with devices: the output's nfet
    W one CDL step past netgen's tolerance fails LVS naming W, the device and
    both values; one step inside passes."""
    cdl = _copy_cell(cell, build)
    text = cdl.read_text()
    from quorumcells import cards
    out = cards.family_of(cell).outputs[0]
    line = next(ln for ln in text.splitlines()
                if ln.lower().startswith("x") and ln.split()[1] == out and NFET in ln)
    w = float(re.search(r"\bw=([\d.]+)", line)[1])
    tol = setup_tolerance()[0]
    _, hi = edges(w, tol)
    past, inside = grid(hi, up=True), grid(hi, up=False)

    def copy(v):
        # deliberate test bug: one device's W moved to v in a copy of the cell's CDL
        return schematic(build, text.replace(line, line.replace(f"w={w:g}", f"w={v}")),
                         f"w_{v}.cdl")
    v = fails(cell, copy(past))
    pms = [pm for pm in v["faults"]["property_mismatches"] if pm["property"] == "w"]
    assert pms and pms[0]["model"] == NFET, v["faults"]
    assert float(pms[0]["schematic"]) == pytest.approx(past, abs=1e-9)
    assert f"property w of {NFET}" in v["summary"]
    assert lvs.lvs(cell, copy(inside))["pass"] is True


@pytest.mark.parametrize("cell", _device_cells())
@pytest.mark.fault("lvs", "ports_swapped")
def test_library_cell_copy_ports_swapped(build, cell):
    """CI damages a copy of each library cell with devices: its first two
    ports swapped in the .SUBCKT line fails LVS naming both positions."""
    cdl = _copy_cell(cell, build)
    text = cdl.read_text()
    head = next(ln for ln in text.splitlines() if ln.upper().startswith(".SUBCKT"))
    w = head.split()
    a, b = w[2], w[3]
    # deliberate test bug: the first two ports swapped in a copy of the .SUBCKT line
    sw = " ".join(w[:2] + [b, a] + w[4:])
    v = fails(cell, schematic(build, text.replace(head, sw)))
    assert v["faults"]["ports_out_of_order"][:2] == [
        {"position": 1, "layout": a, "schematic": b},
        {"position": 2, "layout": b, "schematic": a}]
    assert f"port order at position 1: layout {a}, schematic {b}" in v["summary"]
    assert lvs.lvs(cell, schematic(build, text, "same.cdl"))["pass"] is True
