"""DRC gate: planted faults (quorumcells library specification, §12), the
gate's own failure modes, and the abutment contexts.

The fault table is signoff_drc_faults.FAULTS (tests/cases/signoff/): one
row per planted fault with the rule each tool is meant to report, or None and
the reason the tool has no such rule. All faults and their twins (the same
shapes exactly at the rule) stand far apart in one GDS, which Magic and
KLayout check once through the gate's own check (drc.check, the body of
`python -m quorumcells.signoff.drc`); each fault's own region must be
flagged in the gate's verdict (drc.json, read back from disk) at the fault's
location, with the rule named in the table, and each twin's region must be
clean.
"""
from __future__ import annotations

import sys
from pathlib import Path

import json

import gdstk
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "cases" / "signoff"))

import signoff_drc_faults as DF    # noqa: E402
import signoff_layouts as LY       # noqa: E402
from quorumcells import config  # noqa: E402
from quorumcells.signoff import contexts, drc  # noqa: E402
from quorumcells.signoff.common import SignoffError, write_json  # noqa: E402

TOOLS = ("magic", "klayout")

# ------------------------------------------------------------ the table
# One row per planted fault: the §12 fault id, the cell it is planted in,
# the rule value it steps past (tech/sky130a.yaml name), the planter, and the
# rule each tool is meant to report -- None where the tool has no such rule,
# with the reason. A §12 fault with no row here is not yet planted
# (test_fault_table_covers_every_layer fails); a tool with None for a fault
# leaves that (tool, fault) on the list of unmet figures.

FAULTS: list[DF.Fault] = [
    DF.Fault("nwell.width", "inv", "nwell_width", DF.nwell_width, "nwell.1", "nwell.1"),
    DF.Fault("nwell.spacing", "inv", "nwell_spacing", DF.nwell_spacing, "nwell.2a", "nwell.2a"),
    DF.Fault("diff.width", "inv", "diff_width", DF.width_bar("diff", "diff_width", DF.NB),
             "diff/tap.1", "difftap.1_a"),
    DF.Fault("diff.spacing", "inv", "diff_spacing", DF.spacing_bars("diff", "diff_spacing", DF.NB),
             "diff/tap.3", "difftap.3"),
    DF.Fault("tap.width", "tap", "diff_width", DF.tap_width, "diff/tap.1", "difftap.1_c"),
    DF.Fault("tap.spacing", "tap", "diff_spacing", DF.tap_spacing, "diff/tap.3", "difftap.3"),
    DF.Fault("poly.width", "inv", "poly_width", DF.width_bar("poly", "poly_width", DF.NB),
             "poly.1a", "poly.1a"),
    DF.Fault("poly.spacing", "inv", "poly_spacing", DF.spacing_bars("poly", "poly_spacing", DF.NB),
             "poly.2", "poly.2"),
    DF.Fault("licon1.width", "inv", "licon_size", DF.licon_width, "licon.1", "licon.3"),
    DF.Fault("licon1.spacing", "inv", "licon_spacing", DF.licon_spacing, "licon.2", "licon.2"),
    DF.Fault("npc.width", "inv", "npc_width", DF.width_bar("npc", "npc_width", DF.NB), None, "npc.1",
             why_none=DF.NO_IMPLANT.format("npc")),
    DF.Fault("npc.spacing", "inv", "npc_spacing", DF.spacing_bars("npc", "npc_spacing", DF.NB, 0.4),
             None, "npc.2", why_none=DF.NO_IMPLANT.format("npc")),
    DF.Fault("li1.width", "inv", "li1_width", DF.width_bar("li1", "li1_width", DF.NB), "li.1", "li.1"),
    DF.Fault("li1.spacing", "inv", "li1_spacing", DF.spacing_bars("li1", "li1_spacing", DF.NB),
             "li.3", "li.3"),
    DF.Fault("mcon.width", "inv", "mcon_size", DF.mcon_width, "mcon.1", "ct.1_a"),
    DF.Fault("mcon.spacing", "inv", "mcon_spacing", DF.mcon_spacing, "mcon.2", "ct.2"),
    DF.Fault("met1.width", "inv", "met1_width", DF.width_bar("met1", "met1_width", DF.NB),
             "met1.1", "m1.1"),
    DF.Fault("met1.spacing", "inv", "met1_spacing", DF.spacing_bars("met1", "met1_spacing", DF.NB),
             "met1.2", "m1.2"),
    DF.Fault("nsdm.width", "inv", "implant_width", DF.implant_width("nsdm", "implant_width", DF.IMP0),
             None, "nsdm.2", why_none=DF.NO_IMPLANT.format("nsdm")),
    DF.Fault("nsdm.spacing", "inv", "implant_spacing",
             DF.implant_spacing("nsdm", "implant_spacing", (0.5, 1.2)),
             None, "nsdm.1", why_none=DF.NO_IMPLANT.format("nsdm")),
    DF.Fault("psdm.width", "inv", "implant_width", DF.implant_width("psdm", "implant_width", DF.YB),
             None, "psdm.2", why_none=DF.NO_IMPLANT.format("psdm")),
    DF.Fault("psdm.spacing", "inv", "implant_spacing",
             DF.implant_spacing("psdm", "implant_spacing", (2.6, 3.2)),
             None, "psdm.1", why_none=DF.NO_IMPLANT.format("psdm")),
    DF.Fault("lvtn.width", "inv", "lvtn_width", DF.implant_width("lvtn", "lvtn_width", DF.LV0),
             None, "lvtn.1a", why_none=DF.NO_IMPLANT.format("lvtn")),
    DF.Fault("lvtn.spacing", "inv", "lvtn_spacing",
             DF.implant_spacing("lvtn", "lvtn_spacing", (0.5, 1.2)),
             None, "lvtn.2", why_none=DF.NO_IMPLANT.format("lvtn")),
    DF.Fault("licon1.enclosure", "inv", "li1_encl_licon_one", DF.li_encl_licon, "li.5", "li.5",
             note="li1 over a poly licon: 0.075 (0.08) above and below, 0 beside"),
    DF.Fault("licon1.enclosure", "inv", "poly_encl_licon", DF.poly_encl_licon, "licon.8", None,
             why_none="the deck has no poly (or diff) enclosure rule for licon",
             note="poly over a licon: 0.045 (0.05) on the left"),
    DF.Fault("mcon.enclosure", "inv", "met1_encl_mcon", DF.m1_encl_mcon, "met1.4", "791_m1.4",
             note="met1 over an mcon: 0.025 (0.03) on the left, 0.06 and more elsewhere"),
    DF.Fault("edge_abutment", "inv", "edge_keepout_um", DF.diff_edge, "diff/tap.3", "difftap.3",
             note="n-diffusion 5 nm over its keepout at the right edge; with its "
                  "mirrored neighbour 10 nm short of diff/tap.3"),
    DF.Fault("edge_abutment", "inv", "boundary", DF.met1_over_edge, None, None,
             boundary="met1.boundary",
             why_none="a met1 shape over the edge merges with its mirrored neighbour's: "
                      "no spacing or width rule sees it; the boundary check does",
             note="met1 5 nm over the right edge at mid height"),
]


# ------------------------------------------------------------ the run

def verdict_errors(v: dict, tool: str) -> list[drc.Error]:
    """The errors one tool's part of a DRC verdict lists (all of them: none
    left off). Magic's count (`drc list count total`) is not its number of
    error boxes; KLayout's and the boundary check's are."""
    part = v[tool]
    assert part["errors_left_off"] == 0, tool
    if tool != "magic":
        assert len(part["errors"]) == part["count"], tool
    return [drc.Error(e["rule"], e["message"], e["cell"], tuple(e["box_um"]))
            for e in part["errors"]]


@pytest.fixture(scope="module")
def faults(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_faults")
    gds = d / "faults.gds"
    regions, top = DF.build(gds, FAULTS)
    cells = {}
    for r in regions:
        cells[r.inv_name] = (gds, r.inv_name)
        cells[r.tap_name] = (gds, r.tap_name)
    v = json.loads(write_json(d / "drc.json", drc.check(gds, top, d, cells)).read_text())
    assert v["pass"] is False
    return {"regions": regions, "verdict": v,
            **{t: verdict_errors(v, t) for t in TOOLS + ("boundary",)}}


def region_errors(run, tool: str, r: DF.Region):
    if tool == "magic":
        return [e for e in run["magic"] if DF.near(e.box, r.bbox, 0.0)]
    return [e for e in run[tool] if e.cell.endswith(f"__r{r.k:02d}")]


def at_marker(tool: str, e: drc.Error, r: DF.Region) -> bool:
    """Is error e at one of the region's planted markers?"""
    for m in r.markers:
        if tool == "klayout" and e.cell == r.planted_in:
            if DF.near(e.box, m):
                return True
            continue
        for x, w, o in r.placements:
            b = DF.transform(m, x, w, o)
            if tool == "klayout" and e.cell == r.ctx_name and DF.near(e.box, b):
                return True
            if tool == "magic":
                ox, oy = r.origin
                if DF.near(e.box, (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)):
                    return True
    return False


def pair(run, i: int):
    """(fault region, twin region) of FAULTS[i]."""
    rs = run["regions"]
    return rs[1 + 2 * i], rs[2 + 2 * i]


# ----------------------------------------------------------- the table

def test_fault_table_covers_every_layer():
    """Every layer a PCell draws has a width and a spacing fault, and the
    via enclosures and the abutment edge have theirs (the list of unmet
    figures counts the same ids)."""
    from quorumcells.unmet import DRC_LAYERS
    have = {f.fid for f in FAULTS}
    want = {f"{lay}.{k}" for lay in DRC_LAYERS for k in ("width", "spacing")}
    want |= {"licon1.enclosure", "mcon.enclosure", "edge_abutment"}
    assert want <= have, f"faults not yet planted: {sorted(want - have)}"
    for f in FAULTS:
        for tool in TOOLS:
            if getattr(f, tool) is None and f.boundary is None:
                assert f.why_none, f"{f.fid}: {tool} has no rule and no reason given"


def test_base_region_is_clean(faults):
    base = faults["regions"][0]
    for tool in TOOLS + ("boundary",):
        assert region_errors(faults, tool, base) == [], tool


CASES = [(i, tool) for i, f in enumerate(FAULTS) for tool in TOOLS if getattr(f, tool)]


@pytest.mark.parametrize(
    "i,tool",
    [pytest.param(i, t, id=f"{t}-{DF.fault_key(i, FAULTS[i])}",
                  marks=pytest.mark.fault(f"drc.{t}", FAULTS[i].fid)) for i, t in CASES])
def test_fault_flagged_and_twin_clean(faults, i, tool):
    f = FAULTS[i]
    want = getattr(f, tool)
    bad, twin = pair(faults, i)
    errs = region_errors(faults, tool, bad)
    rules = sorted({e.rule for e in errs})
    assert want in rules, f"{tool} did not report {want} for {f.fid} ({f.rule}); got {rules}"
    assert any(e.rule == want and at_marker(tool, e, bad) for e in errs), \
        f"{tool}: {want} reported away from the planted shape"
    assert region_errors(faults, tool, twin) == [], \
        f"{tool}: the twin at the rule ({f.rule}) is flagged: {region_errors(faults, tool, twin)}"


# (fault, tool) pairs whose tool has no rule for the fault and no other row
# of the same fault id that it catches: planted all the same, they fail today
# and stand in tests/listed_misses.yaml with the tool's reason.
UNCAUGHT = [(i, tool) for i, f in enumerate(FAULTS) for tool in TOOLS
            if getattr(f, tool) is None and f.boundary is None
            and not any(g.fid == f.fid and getattr(g, tool) for g in FAULTS)]


@pytest.mark.parametrize(
    "i,tool",
    [pytest.param(i, t, id=f"{t}-{DF.fault_key(i, FAULTS[i])}",
                  marks=pytest.mark.fault(f"drc.{t}", FAULTS[i].fid)) for i, t in UNCAUGHT])
def test_fault_flagged_by_tool_without_rule(faults, i, tool):
    """The tool itself flags the planted fault by a rule of its layer, at the
    planted shape (a tool without the rule cannot; another error in the
    region is no catch)."""
    f = FAULTS[i]
    layer = f.fid.split(".")[0]
    bad, _ = pair(faults, i)
    hits = [e for e in region_errors(faults, tool, bad)
            if at_marker(tool, e, bad) and layer in (e.rule + " " + e.message).lower()]
    assert hits, f"{tool}: {f.why_none}"


@pytest.mark.parametrize("i", [i for i, f in enumerate(FAULTS) if f.boundary],
                         ids=lambda i: DF.fault_key(i, FAULTS[i]))
def test_boundary_fault_flagged_and_twin_clean(faults, i):
    f = FAULTS[i]
    bad, twin = pair(faults, i)
    errs = region_errors(faults, "boundary", bad)
    assert [e.rule for e in errs] == [f.boundary]
    assert errs[0].message.startswith(f"shape on {f.boundary.split('.')[0]} 5.0 nm beyond "
                                      f"the cell box")
    assert region_errors(faults, "boundary", twin) == []


@pytest.mark.parametrize("i", range(len(FAULTS)), ids=lambda i: DF.fault_key(i, FAULTS[i]))
def test_gate_fails_fault_passes_twin(faults, i):
    """The gate (Magic, KLayout and the boundary check together) fails on
    every planted fault by the rule of the table, at the planted shape, and
    passes its twin."""
    f = FAULTS[i]
    bad, twin = pair(faults, i)
    named = [(t, getattr(f, t)) for t in TOOLS if getattr(f, t)]
    if f.boundary:
        named.append(("boundary", f.boundary))
    assert named, f"{f.fid}: no tool is meant to name it"
    assert any(e.rule == rule and (tool == "boundary" or at_marker(tool, e, bad))
               for tool, rule in named for e in region_errors(faults, tool, bad)), \
        f"{f.fid}: none of {named} reported at the planted shape"
    # and the verdict's problem lines name the rule
    assert any(ln.startswith(f"{tool} {rule}: ") for tool, rule in named
               for ln in faults["verdict"]["problems"])
    assert sum(len(region_errors(faults, t, twin)) for t in TOOLS + ("boundary",)) == 0


# ------------------------------------------------------ the whole gate

@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path))
    LY.write_cell(tmp_path, "tap_1", "tap")
    LY.write_cell(tmp_path, "tst_inv", "inv")
    return tmp_path


def test_gate_passes_clean_cell(build):
    assert drc.main(["tst_inv"]) == 0
    v = drc_verdict(build, "tst_inv")
    assert v["pass"] is True and v["magic"]["count"] == 0 and v["klayout"]["count"] == 0
    assert v["problems"] == [] and v["magic"]["errors"] == [] == v["klayout"]["errors"]
    assert v["context"]["row"] == ["tap_1:R0", "tst_inv:R0", "tst_inv:MY", "tap_1:R0"]
    assert v["magic"]["seconds"] > 0 and v["klayout"]["seconds"] > 0


def drc_verdict(build: Path, cell: str) -> dict:
    return json.loads((build / "cells" / cell / "drc" / "drc.json").read_text())


def fails_cli(build: Path, cell: str = "tst_inv") -> dict:
    """The gate as the build runs it: exit code 1 and the verdict it wrote."""
    assert drc.main([cell]) == 1
    v = drc_verdict(build, cell)
    assert v["pass"] is False
    return v


@pytest.mark.parametrize("past", [True, False], ids=["5nm-under-fails", "at-rule-passes"])
def test_gate_fails_planted_fault(build, past):
    """An li1 bar 5 nm under li.1 fails the gate, named by both tools at the
    bar; the same bar at the rule passes."""
    x0, y0, y1 = 1.8, 2.4, 3.4
    w = config.rule("li1_width") - (DF.STEP if past else 0.0)

    def narrow_li1(c):
        # deliberate test bug when past: an li1 bar 5 nm narrower than li.1
        LY.rect(c, "li1", x0, y0, x0 + w, y1)
    LY.write_cell(build, "tst_bad", "inv", sites=5, mutate=narrow_li1)
    if not past:
        assert drc.main(["tst_bad"]) == 0, drc_verdict(build, "tst_bad")["summary"]
        return
    v = fails_cli(build, "tst_bad")
    assert v["magic"]["by_rule"].get("li.1", 0) > 0 and v["klayout"]["by_rule"].get("li.1", 0) > 0
    assert set(v["magic"]["by_rule"]) == {"li.1"} and set(v["klayout"]["by_rule"]) == {"li.1"}
    assert any(ln.startswith("magic li.1: ") for ln in v["problems"])
    assert any(ln.startswith("klayout li.1: ") for ln in v["problems"])
    bar = (x0, y0, x0 + w, y1)
    # KLayout: in the cell's own coordinates; Magic: in the context's (the
    # cell R0 right of the tap, then MY, and the MX row above)
    assert any(e["rule"] == "li.1" and e["cell"] == "qc12t__tst_bad"
               and DF.near(tuple(e["box_um"]), bar, 0.01) for e in v["klayout"]["errors"])
    wt = 0.46
    placed = [DF.transform(bar, wt, 2.3, o) for o in ("R0", "MX")] + \
             [DF.transform(bar, wt + 2.3, 2.3, o) for o in ("MY", "R180")]
    for b in placed:
        assert any(e["rule"] == "li.1" and DF.near(tuple(e["box_um"]), b, 0.01)
                   for e in v["magic"]["errors"]), b


@pytest.mark.fault("drc", "input_missing")
def test_input_missing(build):
    g = build / "cells/tst_inv/qc12t__tst_inv.gds"
    g.unlink()
    assert fails_cli(build)["error"] == f"SignoffError: GDS missing: {g}"
    g.write_bytes(b"")
    assert fails_cli(build)["error"] == f"SignoffError: GDS is empty: {g}"


def test_tap_missing(build):
    g = build / "cells/tap_1/qc12t__tap_1.gds"
    g.unlink()
    assert fails_cli(build)["error"] == f"SignoffError: GDS missing: {g}"


@pytest.mark.fault("drc", "input_garbled")
def test_input_garbled(build):
    g = build / "cells/tst_inv/qc12t__tst_inv.gds"
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])          # deliberate test bug: GDS cut in half
    assert fails_cli(build)["error"].startswith(f"SignoffError: cannot read GDS {g}: ")


@pytest.mark.fault("drc", "tool_missing")
@pytest.mark.parametrize("var", ["MAGIC", "KLAYOUT"])
def test_tool_missing(build, monkeypatch, var):
    monkeypatch.setenv(var, str(build / "no" / "such" / "tool"))
    v = fails_cli(build)
    assert v["error"].startswith(f"ToolMissing: tool not found: {var.lower()} ")
    assert str(build / "no" / "such" / "tool") in v["error"] and f"set {var}" in v["error"]


# ------------------------------------------- the library row (--library)

@pytest.fixture
def library(build, monkeypatch):
    """A two-cell library (tap_1 and the test inverter) for `drc --library`."""
    from quorumcells import cards
    monkeypatch.setattr(cards, "cells", lambda: ["tap_1", "tst_inv"])
    return build


def library_fails(build: Path) -> dict:
    assert drc.main(["--library"]) == 1
    v = json.loads((build / "library" / "drc" / "drc.json").read_text())
    assert v["pass"] is False
    return v


@pytest.mark.fault("library_drc", "input_missing")
def test_library_input_missing(library):
    g = library / "cells/tst_inv/qc12t__tst_inv.gds"
    g.unlink()
    assert library_fails(library)["error"] == f"SignoffError: GDS missing: {g}"


@pytest.mark.fault("library_drc", "input_garbled")
def test_library_input_garbled(library):
    g = library / "cells/tst_inv/qc12t__tst_inv.gds"
    data = g.read_bytes()
    g.write_bytes(data[: len(data) // 2])          # deliberate test bug: GDS cut in half
    assert library_fails(library)["error"].startswith(f"SignoffError: cannot read GDS {g}: ")


@pytest.mark.fault("library_drc", "tool_missing")
@pytest.mark.parametrize("var", ["MAGIC", "KLAYOUT"])
def test_library_tool_missing(library, monkeypatch, var):
    monkeypatch.setenv(var, str(library / "no" / "such" / "tool"))
    v = library_fails(library)
    assert v["error"].startswith(f"ToolMissing: tool not found: {var.lower()} ")
    assert f"set {var}" in v["error"]


def _fake_tool(path: Path, body: str) -> Path:
    """A stand-in for a tool: a deliberate test bug, a script that writes a
    broken report and exits 0."""
    path.write_text("#!/bin/sh\n" + body + "\nexit 0\n")
    path.chmod(0o755)
    return path


def test_klayout_report_garbled(build, monkeypatch):
    # the stand-in writes half a report database where the deck would write it
    src = build / "half.lyrdb"
    src.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n')
    fake = _fake_tool(build / "klayout", f'for a in "$@"; do case "$a" in report=*) '
                                         f'cp {src} "${{a#report=}}";; esac; done')
    monkeypatch.setenv("KLAYOUT", str(fake))
    report = build / "cells/tst_inv/drc/klayout.lyrdb"
    assert fails_cli(build)["error"].startswith(
        f"SignoffError: KLayout report not readable: {report}: ")


def test_magic_report_garbled(build, monkeypatch):
    fake = _fake_tool(build / "magic", 'echo "QC_STYLE drc(full)"; echo "QC_DONE"')
    monkeypatch.setenv("MAGIC", str(fake))
    assert fails_cli(build)["error"] == "SignoffError: Magic DRC: no unit scale in the report"


# ------------------------------------------------------------ parsers

MAGIC_OK = """QC_STYLE drc(full)
QC_SCALE 0.005
QC_BOX 0 0 10 10
QC_COUNT 2
QC_ERR 10 20 30 40 Metal1 width < 0.14um (met1.1)
QC_ERR 50 60 70 80 Local interconnect spacing < 0.17um (li.3)
QC_DONE
"""


def test_parse_magic():
    r = drc.parse_magic(MAGIC_OK, "t")
    assert r.count == 2 and r.by_rule() == {"li.3": 1, "met1.1": 1}
    assert r.errors[0].box == (0.05, 0.1, 0.15, 0.2)


@pytest.mark.parametrize("cut,named", [
    (lambda t: t.replace("QC_DONE\n", ""), "report cut short (no QC_DONE)"),
    (lambda t: t.replace("QC_COUNT 2\n", ""), "no count in the report"),
    (lambda t: t.replace("QC_COUNT 2", "QC_COUNT 0"), "count 0 but 2 error boxes listed"),
    (lambda t: t.replace("drc(full)", "drc(fast)"), "Magic DRC style is 'drc(fast)'"),
    (lambda t: t.replace("QC_ERR 10 20 30 40", "QC_ERR 10 20"),
     "unparsed error line 'QC_ERR 10 20 Metal1 width < 0.14um (met1.1)'"),
    (lambda t: "", "Magic DRC style is 'unknown'"),
])
def test_parse_magic_garbled(cut, named):
    with pytest.raises(SignoffError) as ei:
        drc.parse_magic(cut(MAGIC_OK), "t")
    assert named in str(ei.value)


def _lyrdb(tmp_path, items: str, cats=drc.KLAYOUT_NEEDS, top="t") -> Path:
    c = "".join(f"<category><name>{n}</name></category>" for n in cats)
    p = tmp_path / "r.lyrdb"
    p.write_text(f'<?xml version="1.0" encoding="utf-8"?><report-database><top-cell>{top}'
                 f'</top-cell><categories>{c}</categories><items>{items}</items></report-database>')
    return p


ITEM = ("<item><category>'m1.1'</category><cell>c</cell><values>"
        "<value>edge-pair: (3.1,1.1;3.1,1)|(3,1;3,1.1)</value></values></item>")


def test_parse_lyrdb(tmp_path):
    r = drc.parse_lyrdb(_lyrdb(tmp_path, ITEM * 3), "t")
    assert r.count == 3 and r.by_rule() == {"m1.1": 3}
    assert drc.parse_lyrdb(_lyrdb(tmp_path, ""), "t").count == 0


@pytest.mark.parametrize("order", [ITEM,
                                   ITEM.replace("(3.1,1.1;3.1,1)|(3,1;3,1.1)",
                                                "(3,1;3,1.1)|(3.1,1.1;3.1,1)")])
def test_lyrdb_box_is_min_max(tmp_path, order):
    """The box of an edge pair is (least x, least y, greatest x, greatest y)
    whatever order its points come in."""
    r = drc.parse_lyrdb(_lyrdb(tmp_path, order), "t")
    assert r.errors[0].box == (3.0, 1.0, 3.1, 1.1)


def test_parse_lyrdb_garbled(tmp_path):
    p = _lyrdb(tmp_path, ITEM)
    p.write_text(p.read_text()[:-40])                     # cut short
    with pytest.raises(SignoffError, match="KLayout report not readable: "):
        drc.parse_lyrdb(p, "t")
    with pytest.raises(SignoffError, match=r"rule categories \['poly.1a'"):  # feol/beol did not run
        drc.parse_lyrdb(_lyrdb(tmp_path, "", cats=("m1.1",)), "t")
    with pytest.raises(SignoffError, match="top cell 'other', not 't'"):      # another top cell
        drc.parse_lyrdb(_lyrdb(tmp_path, "", top="other"), "t")
    with pytest.raises(SignoffError, match="KLayout report missing: .*none.lyrdb"):
        drc.parse_lyrdb(tmp_path / "none.lyrdb", "t")


# ----------------------------------------------------------- contexts

def test_cell_box_is_min_max():
    for pts in ([(0, 0), (1.38, 0), (1.38, 4.08), (0, 4.08)],
                [(1.38, 4.08), (0, 4.08), (0, 0), (1.38, 0)]):
        c = gdstk.Cell("b")
        c.add(gdstk.Polygon(pts, **LY.L("areaid.standardc")))
        assert contexts.cell_box(c) == (1.38, 4.08)


def test_cell_box_refuses_bad_boundary():
    c = gdstk.Cell("b")
    with pytest.raises(SignoffError, match=r"b: 0 shapes on 81/4 \(areaid.standardc\)"):
        contexts.cell_box(c)
    c.add(gdstk.rectangle((0.1, 0), (1, 4.08), **LY.L("areaid.standardc")))
    with pytest.raises(SignoffError,
                       match=r"areaid.standardc starts at \(0.1, 0.0\), not \(0, 0\)"):
        contexts.cell_box(c)


def test_context_geometry(build):
    ctx = contexts.cell_context("tst_inv", build / "ctx.gds")
    lib = gdstk.read_gds(str(build / "ctx.gds"))
    top = {c.name: c for c in lib.cells}[ctx["top"]]
    assert len(top.references) == 8 and not top.polygons        # referenced, not flattened
    (x0, y0), (x1, y1) = top.bounding_box()
    w = 2 * 0.46 + 2 * 1.38
    assert ctx["width_um"] == pytest.approx(w) and ctx["height_um"] == pytest.approx(2 * LY.H)
    # the upper row is the lower one mirrored about y = 4.08: the shapes match
    flat = top.copy("flat", deep_copy=True).flatten()
    lo = sorted((p.layer, tuple(p.bounding_box()[0]), tuple(p.bounding_box()[1]))
                for p in flat.polygons if p.bounding_box()[1][1] <= LY.H + 0.3)
    hi = sorted((p.layer, (p.bounding_box()[0][0], round(2 * LY.H - p.bounding_box()[1][1], 4)),
                 (p.bounding_box()[1][0], round(2 * LY.H - p.bounding_box()[0][1], 4)))
                for p in flat.polygons if p.bounding_box()[0][1] >= LY.H - 0.3)
    rnd = lambda s: sorted((a, tuple(round(v, 4) for v in b), tuple(round(v, 4) for v in c))  # noqa: E731
                           for a, b, c in s)
    assert rnd(lo) == rnd(hi)


def test_context_refuses_missing_subcell(build, recwarn):
    def dangling(c):
        # deliberate test bug: a reference to a cell the GDS does not hold
        c.add(gdstk.Reference("no_such_cell", (0, 0)))
    LY.write_cell(build, "tst_d", "inv", mutate=dangling)
    with pytest.raises(SignoffError, match="references a cell not in the file: 'no_such_cell'"):
        contexts.read_cell(build / "cells/tst_d/qc12t__tst_d.gds", "qc12t__tst_d")


def test_context_refuses_two_cells_one_name(build):
    def extra(c):
        # deliberate test bug: a subcell named like one in another GDS, with other shapes
        sub = gdstk.Cell("shared_sub")
        LY.rect(sub, "li1", 0.5, 2.0, 0.8, 2.5)
        c.add(gdstk.Reference(sub, (0, 0)))
    LY.write_cell(build, "tst_a", "inv", mutate=extra)
    lib = gdstk.read_gds(str(build / "cells/tst_a/qc12t__tst_a.gds"))
    cells = {c.name: c for c in lib.cells}
    other = gdstk.Cell("shared_sub")
    LY.rect(other, "li1", 0.5, 2.0, 0.9, 2.5)
    holder = gdstk.Cell("holder")
    holder.add(gdstk.Reference(other, (0, 0)))
    with pytest.raises(SignoffError, match="two different cells named shared_sub in the context"):
        contexts.merge_cells([cells["qc12t__tst_a"], holder])


def test_euler_circuit_uses_every_pair_once():
    nodes = [(c, o) for c in "abc" for o in ("R0", "MY")]
    seq = contexts.euler_circuit(nodes)
    edges = list(zip(seq, seq[1:]))
    assert len(edges) == len(nodes) ** 2 and len(set(edges)) == len(edges)


def test_library_row():
    widths = {"tap_1": 0.46, "inv_1": 1.38, "big": 6.44}
    row = contexts.library_row(["inv_1", "big"], widths)
    nodes = [(c, o) for c in sorted(widths) for o in ("R0", "MY")]
    assert {(a, b) for a in nodes for b in nodes} <= contexts.pairs(row)
    assert row[0][0] == "tap_1" and row[-1][0] == "tap_1"
    run, longest = 0.0, 0.0
    for name, _ in row:
        run = 0.0 if name == "tap_1" else run + widths[name]
        longest = max(longest, run)
    # between two taps at most the spacing, unless one pair alone is wider
    assert longest <= max(contexts.tap_spacing_um(), 2 * widths["big"]) + 1e-9


def test_library_context_gate(library):
    """--library on a two-cell library: clean, and every pair abutted (the
    twin of the library row's failure cases)."""
    assert drc.main(["--library"]) == 0
    v = json.loads((library / "library" / "drc" / "drc.json").read_text())
    assert v["pass"] is True and v["problems"] == [], v["summary"]
    assert v["context"]["cells"] == ["tap_1", "tst_inv"]
    nodes = [(c, o) for c in ("tap_1", "tst_inv") for o in ("R0", "MY")]
    row = [tuple(x.split(":")) for x in v["context"]["row"]]
    assert {(a, b) for a in nodes for b in nodes} <= contexts.pairs(row)


def test_contexts_cli(build):
    from quorumcells.signoff import contexts as C
    assert C.main(["tst_inv"]) == 0
    v = json.loads((build / "cells/tst_inv/contexts/contexts.json").read_text())
    assert v["pass"] is True and v["row"][1] == "tst_inv:R0"
    assert C.main(["no_such_cell"]) == 1
    v = json.loads((build / "cells/no_such_cell/contexts/contexts.json").read_text())
    assert v["error"] == ("SignoffError: GDS missing: "
                          f"{build / 'cells/no_such_cell/qc12t__no_such_cell.gds'}")


def test_no_errors_outside_the_regions(faults):
    """Every error lies in some region (none between regions or in the top
    cell), so that each is counted against its own fault."""
    rs = faults["regions"]
    for e in faults["magic"]:
        assert any(DF.near(e.box, r.bbox, 0.0) for r in rs), e
    for e in faults["klayout"]:
        assert any(e.cell.endswith(f"__r{r.k:02d}") for r in rs), e


@pytest.mark.parametrize("lo,hi", [(0.005, 0.020), (0.020, 0.005)])
def test_boundary_reports_the_greatest_overshoot(tmp_path, lo, hi):
    """A shape over two edges is reported with the larger overshoot, whichever
    edge it is."""
    c = LY.inv("qc12t__bd", 3)
    LY.rect(c, "poly", -lo, 2.3, 0.1, LY.H + hi)     # deliberate test bug: over the left and top edges
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(tmp_path / "bd.gds"))
    r = drc.boundary_check(tmp_path / "bd.gds", "qc12t__bd")
    assert r.count == 1 and r.errors[0].rule == "poly.boundary"
    assert f"{max(lo, hi) * 1000:.1f} nm beyond" in r.errors[0].message
