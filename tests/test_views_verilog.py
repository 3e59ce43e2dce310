"""Verilog and CDL writers, the Verilog specify delays, and the Verilog
read-backs by Icarus Verilog and Yosys (quorumcells library specification,
§4, §8).

The specify delays are recomputed here from the Liberty files with code of
this file's own (a regex reader, numpy interpolation along each index in
turn, and the FO4 fixed point iterated as one composed map), not the
writer's. The Liberty files are synthetic ones written by this file
(synth_lib: unequal corners, rise and fall, arcs) and the committed
build/lib/qc12t__tt_025C_0v50.lib (the build's).

Every fault below is a deliberate test bug planted in a copy of a view or
of its inputs inside the test's tmp folder.
"""
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "views"))
import viewfix  # noqa: E402

from quorumcells import cards, config, tools  # noqa: E402
from quorumcells.views import ViewError, cdllib, readback, verilog  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
# the build's Liberty (build/lib/), named before a test moves QC_BUILD
BUILT_LIB = config.views_dir() / "qc12t__tt_025C_0v50.lib"
CELLS = ["c2_vanberkel_1", "inv_1", "tap_1"]
ROLES = ("min", "typ", "max")
C2_BODY = re.compile(r"    reg IQ;\n    always @\(A or B\)\n        if \(A == B\)\n            IQ = A;\n")
PATH = re.compile(r"^\s*\((\w+) ([+-]?)=> (\w+)\) = \((\d+):(\d+):(\d+), (\d+):(\d+):(\d+)\);\s*$", re.M)


build = viewfix.build   # the shared fixture of tests/cases/views/viewfix.py


def corners():
    """role -> corner, from the spec's verilog_delays."""
    vd = config.spec()["verilog_delays"]
    return {r: vd[r] for r in ROLES}


# ------------------------------------------------------------- synthetic Liberty

I1 = [5, 12, 30, 80, 200, 500, 1200]                      # ns, times the corner's scale
I2 = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]    # pF
# the time scale of each role's synthetic corner: ff fast, ss slow
SCALE = {"min": 0.3, "typ": 1.0, "max": 5.0}


def _table(kind, i1, fn):
    rows = ", \\\n".join('"' + ", ".join(f"{fn(s, c):.7g}" for c in I2) + '"' for s in i1)
    return (f"            {kind} (\"t7\") {{\n"
            f"                index_1 (\"{', '.join(f'{s:.7g}' for s in i1)}\");\n"
            f"                index_2 (\"{', '.join(f'{c:.7g}' for c in I2)}\");\n"
            f"                values ({rows});\n            }}\n")


def _timing(rel, sense, k, i1, coef, tr=None):
    """One timing group: delays a + b*s + g*c + curvature, all times k."""
    a, b, g = coef
    out = f"          timing () {{\n            related_pin : \"{rel}\";\n            timing_sense : \"{sense}\";\n"
    out += _table("cell_rise", i1, lambda s, c: k * a + b * s + k * g * 1e4 * c + 2e-4 * s * s / k
                  + 3 * k * np.sqrt(c * 1e3))
    out += _table("cell_fall", i1, lambda s, c: k * a * 0.9 + 0.8 * b * s + k * g * 0.8e4 * c
                  + 1e-4 * s * s / k + 2 * k * np.sqrt(c * 1e3))
    rt, ft = tr or ((lambda s, c: k * (15 + 15000 * c) + 0.10 * s),
                    (lambda s, c: k * (12 + 12000 * c) + 0.06 * s))
    out += _table("rise_transition", i1, rt)
    out += _table("fall_transition", i1, ft)
    return out + "          }\n"


def synth_lib(role, k=None, inv_tr=None):
    """A small Liberty of the three cells: times scaled by k (default the
    role's SCALE), inv_1 A capacitances unequal for rise and fall."""
    k = SCALE[role] if k is None else k
    corner = corners()[role]
    i1 = [s * k for s in I1]
    cr, cf = 0.00170 * (1 + 0.01 * k), 0.00185 * (1 + 0.01 * k)
    return f"""/* synthetic Liberty for tests/test_views_verilog.py, corner {corner} */
library ("qc12t__{corner}") {{
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_voltage : 0.5;
    nom_temperature : 25;
    lu_table_template ("t7") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }}
    cell ("qc12t__c2_vanberkel_1") {{
        area : 18.768;
        pin ("A") {{
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0032;
        }}
        pin ("B") {{
            direction : "input";
            capacitance : 0.0033;
            rise_capacitance : 0.0033;
            fall_capacitance : 0.0034;
        }}
        pin ("Q") {{
          direction : "output";
{_timing("A", "positive_unate", k, i1, (60, 0.35, 0.9))}{_timing("B", "positive_unate", k, i1, (64, 0.30, 1.0))}        }}
    }}
    cell ("qc12t__inv_1") {{
        area : 5.6304;
        pin ("A") {{
            direction : "input";
            capacitance : {(cr + cf) / 2:.7g};
            rise_capacitance : {cr:.7g};
            fall_capacitance : {cf:.7g};
        }}
        pin ("Y") {{
          direction : "output";
          function : "!A";
{_timing("A", "negative_unate", k, i1, (15, 0.45, 0.7), inv_tr)}        }}
    }}
    cell ("qc12t__tap_1") {{
        area : 1.8768;
    }}
}}
"""


@pytest.fixture
def libs(tmp_path):
    """lib folder with the three synthetic Liberty files of verilog_delays."""
    d = tmp_path / "libs"
    d.mkdir()
    for role, corner in corners().items():
        (d / f"qc12t__{corner}.lib").write_text(synth_lib(role))
    return d


def lib_file(d, role):
    return d / f"qc12t__{corners()[role]}.lib"


# ------------------------------------------------------------- the test's own reader

def _num_list(s):
    return [float(x) for x in s.replace("\\", "").replace('"', "").replace("\n", " ").split(",") if x.strip()]


def _groups(text, head):
    """Texts of every group whose header is `head` as a whole word (so that
    'pin (' is not 'pg_pin ('), each up to its matching closing brace."""
    out = []
    for m in re.finditer(rf"(?<![\w]){re.escape(head)}", text):
        depth, i = 0, text.index("{", m.start())
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        out.append(text[m.start():i + 1])
    return out


def read_lib(path):
    """cell -> {'caps': {pin: (rise, fall)}, 'arcs': {(rel, out): (sense, {table: (i1, i2, v)})}}."""
    text = Path(path).read_text()
    unit = re.search(r'time_unit\s*:\s*"1(ns|ps)"', text)
    assert unit, f"{path}: time unit"
    to_ps = {"ns": 1000.0, "ps": 1.0}[unit[1]]
    templates = {re.match(r'lu_table_template \("([^"]+)"\)', g)[1]: g
                 for g in _groups(text, "lu_table_template (")}

    def index(group, k):
        m = re.search(rf"{k}\s*\(([^)]*)\)", group)
        if m is None:                                     # the index of the table's template
            m = re.search(rf"{k}\s*\(([^)]*)\)", templates[re.match(r'\w+ \("([^"]+)"\)', group)[1]])
        return _num_list(m[1])
    cells = {}
    for cg in _groups(text, "cell ("):
        name = re.match(r'cell \("([^"]+)"\)', cg)[1]
        caps, arcs = {}, {}
        for pg in _groups(cg, "pin ("):
            pin = re.match(r'pin \("([^"]+)"\)', pg)[1]
            if re.search(r'direction\s*:\s*"input"', pg):
                r = re.search(r"\brise_capacitance\s*:\s*([0-9.eE+-]+)\s*;", pg)
                f = re.search(r"\bfall_capacitance\s*:\s*([0-9.eE+-]+)\s*;", pg)
                caps[pin] = (float(r[1]), float(f[1]))
            for tg in _groups(pg, "timing ("):
                rel = re.search(r'related_pin\s*:\s*"(\w+)"', tg)[1]
                sense = re.search(r'timing_sense\s*:\s*"(\w+)"', tg)[1]
                tabs = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    g = _groups(tg, kind + " (")
                    if g:
                        i1, i2 = index(g[0], "index_1"), index(g[0], "index_2")
                        v = np.array(_num_list(re.search(r"values\s*\(([^)]*)\)", g[0], re.S)[1]))
                        tabs[kind] = (np.array(i1), np.array(i2), v.reshape(len(i1), len(i2)))
                arcs[(rel, pin)] = (sense, tabs)
        cells[name] = {"caps": caps, "arcs": arcs}
    return cells, to_ps


def lookup(tab, s, c):
    """Interpolate along index_2 in every row, then along index_1: inside the
    grid this is the bilinear value of the cell holding (s, c)."""
    i1, i2, v = tab
    assert i1[0] <= s <= i1[-1] and i2[0] <= c <= i2[-1], "reference point outside the table"
    col = np.array([np.interp(c, i2, row) for row in v])
    return float(np.interp(s, i1, col))


def expected_delays(lib_path):
    """(module, from, to) -> {'rise': ps, 'fall': ps} for every arc of the file."""
    cells, to_ps = read_lib(lib_path)
    inv = cells["qc12t__inv_1"]
    cr, cf = inv["caps"]["A"]
    lr, lf = 4 * cr, 4 * cf
    sense, t = inv["arcs"][("A", "Y")]
    assert sense == "negative_unate"
    # inv_1 chain at FO4: a falling input edge makes the rising output edge;
    # iterate the composed map S_rise -> S_fall -> S_rise to its fixed point
    s_r = min(tab[0][0] for c in cells.values() for _, tabs in c["arcs"].values() for tab in tabs.values())
    for _ in range(200):
        s_f = lookup(t["fall_transition"], s_r, lf)
        new = lookup(t["rise_transition"], s_f, lr)
        if abs(new - s_r) < 1e-12 * new:
            break
        s_r = new
    else:
        raise AssertionError("FO4 fixed point")
    s_r = new
    s_f = lookup(t["fall_transition"], s_r, lf)
    out = {}
    for name, c in cells.items():
        for (rel, pin), (sense, tabs) in c["arcs"].items():
            pos = sense == "positive_unate"
            out[(name, rel, pin)] = {
                "rise": to_ps * lookup(tabs["cell_rise"], s_r if pos else s_f, lr),
                "fall": to_ps * lookup(tabs["cell_fall"], s_f if pos else s_r, lf)}
    return out


def check_delays(v_path, lib_dir):
    """Every specify path of the Verilog against the delays recomputed from
    the three Liberty files: a printed whole ps must lie within 0.5 ps of the
    recomputed value. Returns the problems, each naming module, arc, edge and
    role."""
    want = {role: expected_delays(lib_file(lib_dir, role)) for role in ROLES}
    text = Path(v_path).read_text()
    problems, seen = [], set()
    for mod in re.finditer(r"^module (\S+) \(.*?\);\n(.*?)^endmodule", text, re.M | re.S):
        for m in PATH.finditer(mod[2]):
            key = (mod[1], m[1], m[3])
            seen.add(key)
            for edge, vals in (("rise", m.group(4, 5, 6)), ("fall", m.group(7, 8, 9))):
                for role, printed in zip(ROLES, vals):
                    exact = want[role][key][edge]
                    if int(printed) <= 0:
                        problems.append(f"{key} {edge} {role}: {printed} ps is not a delay")
                    if abs(int(printed) - exact) > 0.5 + 1e-9:
                        problems.append(f"{key} {edge} {role}: printed {printed} ps, "
                                        f"the Liberty gives {exact:.4f}")
    missing = set(want["typ"]) - seen
    if missing:
        problems.append(f"arcs without a specify path: {sorted(missing)}")
    return problems


def write_v(lib_dir, tmp_path, name="qc12t.v"):
    return verilog.write(CELLS, tmp_path / "views" / name, lib_dir=lib_dir)


@pytest.fixture
def good_v(build, libs, tmp_path):
    return write_v(libs, tmp_path)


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
    assert "assign Y = ~A;" in t and re.search(r"\(A -=> Y\) = \(\d+:\d+:\d+, \d+:\d+:\d+\);", t)
    assert C2_BODY.search(t)
    assert re.search(r"\(A \+=> Q\) = \(\d+:\d+:\d+, \d+:\d+:\d+\);", t)
    assert re.search(r"\(B \+=> Q\) = \(\d+:\d+:\d+, \d+:\d+:\d+\);", t)
    assert "module qc12t__tap_1 ();" in t and "module qc12t__tap_1 (VPWR, VGND, VPB, VNB);" in t
    assert t.count("`celldefine") == 3
    assert "`timescale 1ps / 1ps" in t


def test_verilog_port_order_follows_the_cdl(build, libs, tmp_path):
    cdl = build / "cells" / "inv_1" / "qc12t__inv_1.cdl"
    cdl.write_text(cdl.read_text().replace(".SUBCKT qc12t__inv_1 A Y VPWR VGND VPB VNB",
                                           ".SUBCKT qc12t__inv_1 VGND VNB VPB VPWR Y A"))
    t = write_v(libs, tmp_path, "x.v").read_text()
    assert "module qc12t__inv_1 (VGND, VNB, VPB, VPWR, Y, A);" in t
    assert "module qc12t__inv_1 (Y, A);" in t


def test_verilog_refuses_cdl_ports_unlike_the_model(build, libs, tmp_path):
    cdl = build / "cells" / "c2_vanberkel_1" / "qc12t__c2_vanberkel_1.cdl"
    cdl.write_text(cdl.read_text().replace(" A B Q ", " A Q "))      # deliberate test bug: B gone
    with pytest.raises(ViewError, match="CDL ports"):
        write_v(libs, tmp_path, "x.v")


def test_cdl_missing_or_garbled(build, libs, tmp_path):
    cdl = build / "cells" / "inv_1" / "qc12t__inv_1.cdl"
    cdl.write_text(cdl.read_text().replace(".ENDS\n", ""))          # deliberate test bug: no .ENDS
    with pytest.raises(ViewError, match=".ENDS"):
        cdllib.write(CELLS, tmp_path / "x.cdl")
    cdl.write_text("* nothing\n")
    with pytest.raises(ViewError, match="no .SUBCKT"):
        write_v(libs, tmp_path, "x.v")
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


# ------------------------------------------------------------- specify delays (§4)

def test_specify_delays_recomputed_from_the_liberty_files(good_v, libs):
    assert check_delays(good_v, libs) == []
    t = good_v.read_text()
    # every path has three unequal corners, min < typ < max, and no zero
    paths = PATH.findall(t)
    assert len(paths) == 3              # A -> Q, B -> Q, A -> Y
    for p in paths:
        r, f = [int(x) for x in p[3:6]], [int(x) for x in p[6:9]]
        assert 0 < r[0] < r[1] < r[2] and 0 < f[0] < f[1] < f[2]
    # the reference point of each corner is stated in the header
    for role, corner in corners().items():
        assert re.search(rf"^//   {role}: qc12t__{corner}\.lib: load ", t, re.M)


def test_specify_delays_from_the_committed_liberty(tmp_path):
    """The built Liberty of tt_025C_0v50 (real tables) under all three names,
    with every cell that has a card and the build's own CDLs (the library as
    it stands, whatever its cells): a specify path for each timing arc of
    that Liberty."""
    d = tmp_path / "reallibs"
    d.mkdir()
    for corner in corners().values():
        shutil.copy(BUILT_LIB, d / f"qc12t__{corner}.lib")
    v = verilog.write(cards.cells(), tmp_path / "views" / "qc12t.v", lib_dir=d)
    assert check_delays(v, d) == []
    arcs = expected_delays(BUILT_LIB)
    assert arcs and len(PATH.findall(v.read_text())) == len(arcs)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_check_catches_min_and_max_exchanged_in_a_path(good_v, libs, tmp_path, edge):
    """One path's min and max written in each other's places (a deliberate
    test bug in a copy): the check names the path, the edge, min and max;
    the unchanged copy passes."""
    assert check_delays(good_v, libs) == []
    t = good_v.read_text()
    m = re.search(r"\(A \+=> Q\) = \((\d+):(\d+):(\d+), (\d+):(\d+):(\d+)\);", t)
    v = list(m.groups())
    k = 0 if edge == "rise" else 3
    assert int(v[k]) < int(v[k + 2])                       # unequal, min below max
    v[k], v[k + 2] = v[k + 2], v[k]
    bad = tmp_path / "bad.v"
    bad.write_text(t.replace(m[0], f"(A +=> Q) = ({':'.join(v[:3])}, {':'.join(v[3:])});"))
    probs = check_delays(bad, libs)
    assert len(probs) == 2, probs
    assert f"('qc12t__c2_vanberkel_1', 'A', 'Q') {edge} min: printed {v[k]} ps" in probs[0]
    assert f"('qc12t__c2_vanberkel_1', 'A', 'Q') {edge} max: printed {v[k + 2]} ps" in probs[1]


@pytest.mark.parametrize("step", [+1, -1])
def test_check_catches_one_delay_one_digit_off(good_v, libs, tmp_path, step):
    t = good_v.read_text()
    m = re.search(r"\(B \+=> Q\) = \((\d+):(\d+):(\d+), (\d+):(\d+):(\d+)\);", t)
    old = m[0]
    vals = list(m.groups())
    vals[4] = str(int(vals[4]) + step)                   # deliberate test bug: fall typ one digit off
    new = f"(B +=> Q) = ({':'.join(vals[:3])}, {':'.join(vals[3:])});"
    bad = tmp_path / "bad.v"
    bad.write_text(t.replace(old, new))
    probs = check_delays(bad, libs)
    assert len(probs) == 1 and "('qc12t__c2_vanberkel_1', 'B', 'Q') fall typ" in probs[0]


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("off, ok", [(0.49, True), (0.51, False)])
def test_check_rounding_limit(good_v, libs, side, off, ok):
    """The Liberty moved after the Verilog was written, so that the exact
    delay lies `off` ps from the printed whole ps, on either side: within
    the printed rounding passes, just past it fails."""
    p = lib_file(libs, "typ")
    exact = expected_delays(p)[("qc12t__c2_vanberkel_1", "A", "Q")]["rise"]
    printed = int(PATH.search(good_v.read_text())[5])
    delta_ns = (printed + side * off - exact) / 1000.0
    text = p.read_text()

    def shift(group):                                     # deliberate test bug: every entry moved
        head, vals = group.split("values (", 1)
        body, tail = vals.split(");", 1)
        rows = ", \\\n".join('"' + ", ".join(f"{x + delta_ns:.12g}" for x in _num_list(r)) + '"'
                             for r in re.findall(r'"([^"]*)"', body))
        return f"{head}values ({rows});{tail}"
    p.write_text(viewfix.edit_group(text, "cell_rise (", shift, 0))
    probs = check_delays(good_v, libs)
    if ok:
        assert probs == []
    else:
        assert len(probs) == 1 and "('qc12t__c2_vanberkel_1', 'A', 'Q') rise typ" in probs[0]


def test_check_catches_a_writer_that_swaps_the_input_edges(build, libs, tmp_path, monkeypatch):
    # deliberate test bug: the writer feeds a rising output with the rising input's
    # transition whatever the sense (negative_unate arcs get the wrong edge, inv_1's
    # own chain among them, so the reference point moves for every arc)
    def swapped(self, sense, out_edge):
        return self.slew_rise if out_edge == "rise" else self.slew_fall
    monkeypatch.setattr(verilog.RefPoint, "slew_of_input", swapped)
    v = write_v(libs, tmp_path)
    probs = check_delays(v, libs)
    assert any("('qc12t__inv_1', 'A', 'Y') rise typ" in p for p in probs)
    assert any("('qc12t__inv_1', 'A', 'Y') fall typ" in p for p in probs)


@pytest.mark.parametrize("order, ok", [(("min", "typ", "max"), True), (("max", "typ", "min"), False)])
def test_min_and_max_in_both_orders(build, libs, tmp_path, order, ok):
    """The min file faster than the max file passes; the two files exchanged fail by name."""
    texts = {r: synth_lib(r) for r in ROLES}
    for role, src in zip(ROLES, order):
        lib_file(libs, role).write_text(texts[src])
    if ok:
        assert check_delays(write_v(libs, tmp_path), libs) == []
    else:
        with pytest.raises(ViewError, match=r"qc12t__c2_vanberkel_1 A -> Q rise delay min .* out of order"):
            write_v(libs, tmp_path)


@pytest.mark.parametrize("value_ns, ok", [(0.0004, False), (0.0006, True), (-0.01, False)])
def test_delay_never_zero(build, libs, tmp_path, value_ns, ok):
    p = lib_file(libs, "min")

    def flat(group):                                      # deliberate test bug: a flat tiny table
        head, vals = group.split("values (", 1)
        body, tail = vals.split(");", 1)
        rows = ", \\\n".join('"' + ", ".join(f"{value_ns:g}" for _ in I2) + '"' for _ in I1)
        return f"{head}values ({rows});{tail}"
    p.write_text(viewfix.edit_group(p.read_text(), "cell_fall (", flat, 0))
    if ok:
        v = write_v(libs, tmp_path)
        assert "(A +=> Q) = (" in v.read_text() and check_delays(v, libs) == []
    else:
        with pytest.raises(ViewError, match=r"qc12t__c2_vanberkel_1 A -> Q fall delay \(min, "
                                            r"ff_125C_0v50\) prints as -?\d+ ps"):
            write_v(libs, tmp_path)


@pytest.mark.fault("verilog", "input_missing")
def test_liberty_missing(build, libs, tmp_path):
    lib_file(libs, "max").unlink()
    with pytest.raises(ViewError, match=r"verilog_delays max: Liberty missing: .*qc12t__ss_n40C_0v50\.lib"):
        write_v(libs, tmp_path)


@pytest.mark.fault("verilog", "input_garbled")
def test_liberty_garbled(build, libs, tmp_path):
    p = lib_file(libs, "typ")
    p.write_text(p.read_text()[:2000])                   # deliberate test bug: cut short
    with pytest.raises(ViewError) as ei:
        write_v(libs, tmp_path)
    assert str(p) in str(ei.value), str(ei.value)


@pytest.mark.parametrize("head, nth, msg", [
    ("cell_fall (", 1, r"qc12t__c2_vanberkel_1 arc B -> Q has no cell_fall table"),
    ("cell_rise (", 2, r"qc12t__inv_1 arc A -> Y has no cell_rise table"),
    ("rise_transition (", 2, r"qc12t__inv_1 arc A -> Y has no rise_transition table"),
    ("timing (", 1, r"qc12t__c2_vanberkel_1 has no timing arc B -> Q"),
    ('cell ("qc12t__inv_1")', 0, r"no cell qc12t__inv_1"),
])
def test_liberty_lacking_a_table(build, libs, tmp_path, head, nth, msg):
    p = lib_file(libs, "typ")
    p.write_text(viewfix.drop_group(p.read_text(), head, nth))   # deliberate test bug
    with pytest.raises(ViewError, match=msg):
        write_v(libs, tmp_path)


@pytest.mark.parametrize("attr", ["rise_capacitance", "fall_capacitance"])
def test_liberty_lacking_the_inv_1_capacitance(build, libs, tmp_path, attr):
    p = lib_file(libs, "min")
    t = p.read_text()
    a = t.index('cell ("qc12t__inv_1")')
    t = t[:a] + re.sub(rf"\n\s*{attr} : [0-9.e-]+;", "", t[a:], count=1)   # deliberate test bug
    p.write_text(t)
    with pytest.raises(ViewError, match=f"qc12t__inv_1 pin A has no {attr}"):
        write_v(libs, tmp_path)


def test_liberty_sense_unlike_the_family(build, libs, tmp_path):
    p = lib_file(libs, "typ")
    t = p.read_text()
    p.write_text(t.replace('timing_sense : "positive_unate"', 'timing_sense : "negative_unate"', 1))
    with pytest.raises(ViewError, match=r"qc12t__c2_vanberkel_1 A -> Q has timing_sense negative_unate, "
                                        r"the family's arc is positive_unate"):
        write_v(libs, tmp_path)


def test_reference_point_outside_the_table(build, libs, tmp_path):
    p = lib_file(libs, "typ")
    t = p.read_text()
    # deliberate test bug: every load index starts above four inv_1 inputs (0.0068 pF)
    p.write_text(t.replace('index_2 ("0.001, 0.002, 0.004, ', 'index_2 ("0.0075, 0.0076, 0.0077, '))
    with pytest.raises(ViewError, match=r"index_2: 0\.00\d+ outside the index \[0\.0075, 0\.064\]"):
        write_v(libs, tmp_path)


@pytest.mark.parametrize("slope, steps", [(-0.80, 97), (-0.81, None)])
def test_fixed_point_step_bound(build, libs, tmp_path, slope, steps):
    """inv_1's transitions falling with the input transition (600 ns + slope
    times it, from the least index 5 ns): the chain's transitions swing about
    the fixed point and settle to the tolerance in 97 steps at slope -0.80,
    and in 103 at -0.81, past the bound of 100."""
    line = (lambda s, c: 600.0 + slope * s)
    lib_file(libs, "typ").write_text(synth_lib("typ", inv_tr=(line, line)))   # deliberate test bug
    if steps:
        t = write_v(libs, tmp_path).read_text()
        assert re.search(rf"^//   typ: .*, {steps} steps$", t, re.M)
    else:
        with pytest.raises(ViewError, match=r"qc12t__inv_1 A -> Y: the inv_1 FO4 input transition "
                                            r"did not settle in 100 steps"):
            write_v(libs, tmp_path)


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


@pytest.mark.fault("verilog", "input_garbled")
def test_icarus_syntax_error(good_v, tmp_path):
    bad = planted(good_v, tmp_path, "    output Y;\n", "    output Y\n")
    with pytest.raises(readback.ReadbackError) as ei:
        readback.icarus_verilog(bad, tmp_path / "iv")
    # iverilog's own message names the file and the planted line (or the one
    # where its parser stops, at most two lines on)
    n = bad.read_text().splitlines().index("    output Y") + 1
    lines = [int(x) for x in re.findall(r"bad\.v:(\d+):", str(ei.value))]
    assert "iverilog" in str(ei.value) and any(n <= x <= n + 2 for x in lines), str(ei.value)


@pytest.mark.fault("verilog", "input_missing")
def test_icarus_missing_file(tmp_path):
    with pytest.raises(readback.ReadbackError) as ei:
        readback.icarus_verilog(tmp_path / "none.v", tmp_path / "iv")
    assert str(ei.value) == f"Verilog missing: {tmp_path / 'none.v'}"


@pytest.mark.fault("verilog", "tool_missing")
@pytest.mark.parametrize("var", ["IVERILOG", "VVP"])
def test_icarus_tool_missing(good_v, tmp_path, monkeypatch, var):
    monkeypatch.setenv(var, str(tmp_path / "no" / var.lower()))
    with pytest.raises(tools.ToolMissing, match=rf"tool not found: {var.lower()} .*set {var}\)"):
        readback.icarus_verilog(good_v, tmp_path / "iv")


# ------------------------------------------------------------- Yosys

def test_yosys_reads_the_models(good_v, tmp_path):
    res = readback.yosys_verilog(good_v, tmp_path / "ys")
    assert res["plain"] == res["pp"] == sorted(f"qc12t__{c}" for c in CELLS)


def test_yosys_sees_no_held_state_in_a_combinational_c_element(good_v, tmp_path):
    bad = planted(good_v, tmp_path, C2_BODY, "    wire IQ = A & B;\n")
    with pytest.raises(readback.ReadbackError, match="held state"):
        readback.yosys_verilog(bad, tmp_path / "ys")


@pytest.mark.fault("verilog", "input_garbled")
def test_yosys_syntax_error(good_v, tmp_path):
    bad = planted(good_v, tmp_path, "endspecify\n", "endspecfy\n")
    with pytest.raises(readback.ReadbackError) as ei:
        readback.yosys_verilog(bad, tmp_path / "ys")
    n = next(i for i, ln in enumerate(bad.read_text().splitlines(), 1) if "endspecfy" in ln)
    lines = [int(x) for x in re.findall(r"bad\.v:(\d+):", str(ei.value))]
    assert "Yosys" in str(ei.value) and any(n <= x <= n + 2 for x in lines), str(ei.value)


def test_yosys_warns_on_a_decimal_delay(good_v, tmp_path):
    # deliberate test bug: one delay written in decimal ns, as Yosys turns into a string
    bad = planted(good_v, tmp_path, re.compile(r"\(A -=> Y\) = \((\d+):"), r"(A -=> Y) = (0.5:")
    with pytest.raises(readback.ReadbackError, match="floating point parameter"):
        readback.yosys_verilog(bad, tmp_path / "ys")


def test_yosys_other_warning_fails(good_v, tmp_path):
    # deliberate test bug: an output that nothing drives (Yosys warns on it in check)
    bad = planted(good_v, tmp_path, "    assign Y = ~A;\n", "")
    with pytest.raises(readback.ReadbackError) as ei:
        readback.yosys_verilog(bad, tmp_path / "ys")
    assert "Yosys" in str(ei.value) and "qc12t__inv_1" in str(ei.value), str(ei.value)


@pytest.mark.fault("verilog", "input_missing")
def test_yosys_missing_file(tmp_path):
    with pytest.raises(readback.ReadbackError) as ei:
        readback.yosys_verilog(tmp_path / "none.v", tmp_path / "ys")
    assert str(ei.value) == f"Verilog missing: {tmp_path / 'none.v'}"


@pytest.mark.fault("verilog", "tool_missing")
def test_yosys_verilog_tool_missing(good_v, tmp_path, monkeypatch):
    monkeypatch.setenv("YOSYS", str(tmp_path / "no" / "yosys"))
    with pytest.raises(tools.ToolMissing, match=r"tool not found: yosys .*set YOSYS\)"):
        readback.yosys_verilog(good_v, tmp_path / "ys")
