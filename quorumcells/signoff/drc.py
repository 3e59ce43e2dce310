"""DRC of a cell in its abutment contexts: Magic drc(full) and KLayout.

    python -m quorumcells.signoff.drc <cell>
    python -m quorumcells.signoff.drc --library

The context GDS (see contexts.py) goes through both tools; both counts must
be zero (quorumcells library specification, §8):
- Magic, style drc(full): `select top cell; drc check; drc catchup;
  drc list count total; drc listall why` (boxes in top-cell coordinates).
- KLayout with the kit's sky130A_mr.drc, feol=1 beol=1 offgrid=1, absolute
  report path; the <item> elements of the lyrdb counted by category. The
  deck runs hierarchically: an error inside a cell is one item in that
  cell's coordinates however often the cell is placed.
Verdict: build/cells/<cell>/drc/drc.json (library: build/library/drc/drc.json)
  {magic: {count, by_rule, seconds, report, errors, errors_left_off},
   klayout: {...}, boundary: {...}, problems, pass, summary}.
Each error names its rule (Magic's rule in the parentheses of its message,
KLayout's lyrdb category, <layer>.boundary), the tool's message, the cell
whose coordinates its box is in and the box in um; `problems` has one line
per tool and rule with its count and its first error's place.
The raw reports stay beside it: magic.magic.log (with the error list),
klayout.lyrdb, klayout.log.

A third count, `boundary`, is measured on each cell's own GDS: shapes beyond
the cell box by more than the template lets a layer reach (the n-well and
implant overhangs, half a rail, half an li1 strap). A shape 5 nm over the
boundary breaks abutment whatever stands next to it; Magic and KLayout see
it only where a neighbour in the context has something there.
"""
from __future__ import annotations

import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from quorumcells import config, tools
from quorumcells.signoff import contexts
from quorumcells.signoff.common import CheckFailed, SignoffError
from quorumcells.signoff.common import cell_gds as cell_gds_path
from quorumcells.signoff.common import clear, cli, require_file, run_magic, run_tool

STEP = "drc"
MAGIC_STYLE = "drc(full)"
# a report from a deck run with feol, beol and offgrid on has these categories
KLAYOUT_NEEDS = ("poly.1a", "difftap.1", "m1.1", "li.1", "poly_OFFGRID")
MAX_LISTED = 5000            # errors listed in the verdict per tool (all are counted)


@dataclass
class Error:
    rule: str
    message: str
    cell: str                       # cell whose coordinates `box` is in
    box: tuple[float, float, float, float]   # um


@dataclass
class DrcResult:
    tool: str
    count: int
    errors: list[Error] = field(default_factory=list)
    seconds: float = 0.0
    report: str = ""

    def by_rule(self) -> dict[str, int]:
        return dict(sorted(Counter(e.rule for e in self.errors).items()))

    def summary(self, most: int = MAX_LISTED) -> dict:
        """The tool's count, its errors by rule, and each error (rule, the
        tool's message, the cell whose coordinates the box is in, the box in
        um); beyond `most` errors the rest are counted in errors_left_off."""
        return {"count": self.count, "by_rule": self.by_rule(),
                "seconds": round(self.seconds, 2), "report": self.report,
                "errors": [{"rule": e.rule, "message": e.message, "cell": e.cell,
                            "box_um": list(e.box)} for e in self.errors[:most]],
                "errors_left_off": max(0, len(self.errors) - most)}

    def lines(self) -> list[str]:
        """One line per rule: the tool, the rule, its count, its message and
        where its first error lies."""
        out = []
        for rule, n in self.by_rule().items():
            e = next(x for x in self.errors if x.rule == rule)
            x1, y1, x2, y2 = e.box
            out.append(f"{self.tool} {rule}: {n} error(s), first at ({x1:g}, {y1:g}) .. "
                       f"({x2:g}, {y2:g}) um in {e.cell}: {e.message}")
        return out


def _rule_of(message: str) -> str:
    m = re.search(r"\(([^()]*)\)\s*$", message)
    return m.group(1).strip() if m else message.strip()


# ---------------------------------------------------------------- Magic

def parse_magic(text: str, top: str) -> DrcResult:
    """Parse the QC_ lines drc.tcl prints. Anything missing is an error."""
    style = re.search(r"^QC_STYLE (.*)$", text, re.M)
    if not style or style.group(1).strip() != MAGIC_STYLE:
        raise SignoffError(f"Magic DRC style is {style.group(1) if style else 'unknown'!r}, "
                           f"not {MAGIC_STYLE}")
    scale = re.search(r"^QC_SCALE ([0-9.eE+-]+)\s*$", text, re.M)
    if not scale or not (0 < float(scale.group(1)) < 1):
        raise SignoffError("Magic DRC: no unit scale in the report")
    um = float(scale.group(1))
    count = re.findall(r"^QC_COUNT (.*)$", text, re.M)
    if len(count) != 1 or not re.fullmatch(r"\d+", count[0].strip()):
        raise SignoffError(f"Magic DRC: no count in the report ({count!r})")
    if not re.search(r"^QC_DONE\s*$", text, re.M):
        raise SignoffError("Magic DRC: report cut short (no QC_DONE)")
    errors = []
    for line in text.splitlines():
        if not line.startswith("QC_ERR"):
            continue
        m = re.match(r"^QC_ERR (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.+)$", line)
        if not m:
            raise SignoffError(f"Magic DRC: unparsed error line {line!r}")
        x1, y1, x2, y2 = (int(v) * um for v in m.groups()[:4])
        msg = m.group(5).strip()
        errors.append(Error(_rule_of(msg), msg, top,
                            (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))))
    n = int(count[0])
    if (n == 0) != (not errors):
        raise SignoffError(f"Magic DRC: count {n} but {len(errors)} error boxes listed")
    return DrcResult("magic", n, errors)


def run_magic_drc(gds: Path, top: str, rundir: Path) -> DrcResult:
    gds = require_file(Path(gds).resolve(), "context GDS")
    r = run_magic("drc", {"gds": gds, "top": top}, Path(rundir).resolve(), "magic")
    res = parse_magic(r.stdout, top)
    res.seconds = r.seconds
    res.report = str(r.log)
    return res


# -------------------------------------------------------------- KLayout

def _bbox_of_value(v: str) -> tuple[float, float, float, float] | None:
    nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", v.split(":", 1)[-1])]
    if len(nums) < 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(path: Path, top: str | None = None) -> DrcResult:
    """Count the <item> elements of a KLayout report database, by category."""
    p = require_file(path, "KLayout report")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as exc:
        raise SignoffError(f"KLayout report not readable: {p}: {exc}") from exc
    if root.tag != "report-database":
        raise SignoffError(f"{p}: not a KLayout report database")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise SignoffError(f"{p}: report has no categories or no items section")
    names = {c.findtext("name") for c in cats.findall("category")}
    missing = [c for c in KLAYOUT_NEEDS if c not in names]
    if missing:
        raise SignoffError(f"{p}: rule categories {missing} absent: the deck did not run "
                           f"its feol/beol/offgrid checks")
    if top is not None and root.findtext("top-cell") != top:
        raise SignoffError(f"{p}: top cell {root.findtext('top-cell')!r}, not {top!r}")
    errors = []
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        if not cat:
            raise SignoffError(f"{p}: item without category")
        vals = [v.text or "" for v in it.iter("value")]
        box = None
        for v in vals:
            box = _bbox_of_value(v)
            if box:
                break
        errors.append(Error(cat, vals[0] if vals else "", cell, box or (0, 0, 0, 0)))
    return DrcResult("klayout", len(errors), errors)


def run_klayout_drc(gds: Path, top: str, rundir: Path, threads: int = 2) -> DrcResult:
    klayout = tools.which("klayout")
    deck = config.klayout_drc_deck()
    gds = require_file(Path(gds).resolve(), "context GDS")
    rundir = Path(rundir).resolve()
    report = rundir / "klayout.lyrdb"        # absolute: a relative one lands beside the GDS
    clear([report])
    r = run_tool([klayout, "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                  "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
                  "-rd", "offgrid=1", "-rd", f"thr={threads}"],
                 rundir, rundir / "klayout.log")
    if r.returncode != 0:
        raise SignoffError(f"KLayout DRC exited {r.returncode} (log {r.log})")
    res = parse_lyrdb(report, top)
    res.seconds = r.seconds
    res.report = str(report)
    return res


# ------------------------------------------------------------- boundary

def overhangs() -> dict[tuple[int, int], tuple[float, float, float, float]]:
    """How far each layer may reach beyond the cell box (left, bottom, right,
    top), in um, from the template: the n-well overhang, the implant
    overhang below (nsdm) and above (psdm), the lvtn band's lower edge, half
    the met1 rail and half the li1 strap above and below. Any other layer must
    stay inside the box."""
    t = config.template()
    nw = float(t["nwell"]["overhang_um"])
    imp = float(t["implant"]["overhang_um"])
    rail = float(t["rail"]["width_um"]) / 2
    strap = float(t["li1_rail"]["width_um"]) / 2
    lv = max(0.0, -float(t["lvtn"]["bottom_y_um"]))
    by_name = {
        "nwell": (nw, 0, nw, nw), "nwell.pin": (nw, 0, nw, nw), "nwell.label": (nw, 0, nw, nw),
        "nsdm": (0, imp, 0, 0), "psdm": (0, 0, 0, imp), "lvtn": (0, lv, 0, 0),
        "met1": (0, rail, 0, rail), "met1.pin": (0, rail, 0, rail), "met1.label": (0, rail, 0, rail),
        "li1": (0, strap, 0, strap), "li1.pin": (0, strap, 0, strap),
        "li1.label": (0, strap, 0, strap), "mcon": (0, strap, 0, strap),
        "pwell.pin": (0, strap, 0, strap), "pwell.label": (0, strap, 0, strap),
    }
    return {config.layer(n): v for n, v in by_name.items()}


def boundary_check(gds: Path, top: str) -> DrcResult:
    """Shapes and labels of a cell beyond its box (areaid.standardc) by more
    than the template allows: a cell edge that breaks abutment. Measured on
    the cell alone, so the count does not depend on its neighbours."""
    lib, cell = contexts.read_cell(gds, top)
    w, h = contexts.cell_box(cell)
    allow = overhangs()
    names = {tuple(v): k for k, v in config.tech()["layers"].items()}
    eps = 1e-6
    errors = []

    def judge(key, x1, y1, x2, y2, what):
        l, b, r, t = allow.get(key, (0, 0, 0, 0))
        over = max(-l - x1, -b - y1, x2 - (w + r), y2 - (h + t))
        if over > eps:
            name = names.get(key, f"{key[0]}/{key[1]}")
            errors.append(Error(f"{name}.boundary",
                                f"{what} on {name} {over * 1000:.1f} nm beyond the cell box "
                                f"0 .. {w} x 0 .. {h} (allowed {l}, {b}, {r}, {t})",
                                top, (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))))

    for p in cell.get_polygons():
        (x1, y1), (x2, y2) = p.bounding_box()
        judge((p.layer, p.datatype), x1, y1, x2, y2, "shape")
    for lb in cell.get_labels():
        x, y = lb.origin
        judge((lb.layer, lb.texttype), x, y, x, y, f"label {lb.text!r}")
    return DrcResult("boundary", len(errors), errors)


# ----------------------------------------------------------------- gate

def check(gds: Path, top: str, rundir: Path, cell_gds: dict[str, tuple[Path, str]]) -> dict:
    """Magic and KLayout on the context `gds`; the boundary check on each
    cell of `cell_gds` (name -> (its own GDS, its top cell))."""
    rundir = Path(rundir)
    mg = run_magic_drc(gds, top, rundir)
    kl = run_klayout_drc(gds, top, rundir)
    bd = DrcResult("boundary", 0)
    for _, (g, t) in sorted(cell_gds.items()):
        r = boundary_check(g, t)
        bd.count += r.count
        bd.errors += r.errors
    ok = (mg.count == 0 and kl.count == 0 and bd.count == 0
          and not mg.errors and not kl.errors and not bd.errors)
    return {"magic": mg.summary(), "klayout": kl.summary(), "boundary": bd.summary(),
            "pass": ok, "problems": mg.lines() + kl.lines() + bd.lines(),
            "summary": (f"magic {mg.count} {mg.by_rule()}, klayout {kl.count} {kl.by_rule()}, "
                        f"boundary {bd.count} {bd.by_rule()}")}


def drc_cell(cell: str) -> dict:
    rundir = config.run_dir(cell, STEP)
    top = f"{config.full_name(cell)}__ctx"
    gds = rundir / f"{top}.gds"
    clear([gds, rundir / "klayout.lyrdb"])
    ctx = contexts.cell_context(cell, gds)
    v = {"cell": cell, "context": ctx,
         **check(gds, top, rundir, {cell: (cell_gds_path(cell), config.full_name(cell))})}
    if not v["pass"]:
        raise CheckFailed(v)
    return v


def drc_library() -> dict:
    rundir = contexts.library_dir(STEP)
    top = f"{config.prefix()}ctx__library"
    gds = rundir / f"{top}.gds"
    clear([gds, rundir / "klayout.lyrdb"])
    ctx = contexts.library_context(gds)
    if len(ctx.get("row", [])) > 200:        # keep the verdict short
        ctx["row"] = ctx["row"][:200] + [f"... {len(ctx['row']) - 200} more"]
    cells = {c: (cell_gds_path(c), config.full_name(c)) for c in ctx["cells"]}
    v = {"cell": "library", "context": ctx, **check(gds, top, rundir, cells)}
    if not v["pass"]:
        raise CheckFailed(v)
    return v


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv == ["--library"]:
        return cli(STEP, lambda: contexts.library_dir(STEP) / "drc.json", drc_library,
                   ["quorumcells.signoff.drc", "--library"])
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m quorumcells.signoff.drc <cell> | --library", file=sys.stderr)
        return 2
    cell = argv[0]
    return cli(STEP, lambda: config.run_dir(cell, STEP) / "drc.json", lambda: drc_cell(cell),
               ["quorumcells.signoff.drc", cell])


if __name__ == "__main__":
    sys.exit(main())
