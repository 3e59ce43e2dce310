"""python -m quorumcells.views <command>

  all [--corner C]          write build/lib/ (LEF, the Liberty of every Liberty corner of
                            the spec, or of C alone, Verilog, CDL), then run the LEF and
                            Liberty gates and every read-back
  lef | verilog | cdl       write one view (into build/lib/)
  liberty --corner C        write the Liberty of corner C (into build/lib/)
  check-lef [FILE]          the LEF gate (default build/lib/qc12t.lef, cells of the registry)
  check-liberty [FILE]      the Liberty structural gate (default build/lib/qc12t__<corner>.lib)
  readback [--corner C]     OpenSTA, Yosys, OpenROAD and Icarus read build/lib/ back
  committed [...]           the committed views lib/ against build/lib/
                            (python -m quorumcells.views.committed --help)

The build writes its views into its run folder, build/lib/ (QC_BUILD/lib), never
over lib/: lib/ holds the committed views, copied from build/lib/ by `make lib`
alone (quorumcells library specification, §8, committed views).
--cells a,b,c picks cells (default: the registry, cells/<cell>/cell.yaml);
--out names the output file (one view) or folder (all). Exit status 0: written
and every check passed; 1: a gate or read-back found a problem; 2: an input,
a tool or a setting is missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import cards, config, tools
from . import (ViewError, antenna, cdllib, committed, lef, lefcheck, libcheck, liberty, pinnames,
               readback, verilog)

DEFAULT_CORNER = "tt_025C_0v50"


def _cells(arg: str | None) -> list[str]:
    cells = [c for c in arg.split(",") if c] if arg else cards.cells()
    if not cells:
        raise ViewError("no cells: the registry (cells/<cell>/cell.yaml) is empty")
    return cells


def _gate(name: str, problems: list[str]) -> bool:
    if problems:
        print(f"{name}: FAIL, {len(problems)} problem(s)")
        for p in problems:
            print(f"  {p}")
        return False
    print(f"{name}: pass")
    return True


def run_readbacks(lib_dir: Path, corners: list[str], work: Path) -> bool:
    site = config.template()["site"]["name"]
    ok = True
    steps = []
    for corner in corners:
        lib = lib_dir / f"{site}__{corner}.lib"
        steps += [
            (f"OpenSTA read_liberty + C-element paths ({corner})",
             lambda lib=lib, corner=corner: readback.sta_liberty(lib, work / "sta" / corner)),
            (f"Yosys read_liberty -lib ({corner})",
             lambda lib=lib, corner=corner: readback.yosys_liberty(lib, work / "yosys" / corner)),
        ]
    steps += [
        ("OpenROAD read_lef", lambda: readback.openroad_lef(lib_dir / f"{site}.lef", work / "openroad")),
        ("Icarus Verilog compile + simulate", lambda: readback.icarus_verilog(
            lib_dir / f"{site}.v", work / "iverilog")),
        ("Yosys read_verilog", lambda: readback.yosys_verilog(lib_dir / f"{site}.v", work / "yosys")),
    ]
    for name, fn in steps:
        try:
            res = fn()
        except (ViewError, tools.ToolMissing, config.ConfigError) as e:
            print(f"{name}: FAIL: {e}")
            ok = False
            continue
        if name.startswith("OpenSTA"):
            for cel, recs in res.items():
                if cel == "lib_cells":
                    continue
                for r in recs:
                    if r["path_delay"] == "max":
                        print(f"  {cel} {r['pin']}->Q {r['edge']}: delay {r['delay']} ns at slew "
                              f"{r['slew_in']} ns, load {r['cap']} pF (table {r['want_delay']:.7g})")
        print(f"{name}: pass")
    return ok


def _view(name: str) -> Path:
    """A view in the build's views folder, build/lib/."""
    return config.views_dir() / name


def main(argv: list[str] | None = None) -> int:
    if argv is None:
        argv = sys.argv[1:]
    if argv and argv[0] == "committed":
        return committed.main(argv[1:])
    ap = argparse.ArgumentParser(prog="python -m quorumcells.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["all", "lef", "liberty", "verilog", "cdl",
                                        "check-lef", "check-liberty", "readback", "committed"])
    ap.add_argument("file", nargs="?", help="file to check (check-lef, check-liberty)")
    ap.add_argument("--corner", default=None,
                    help=f"a Liberty corner (default: all of them for `all`, {DEFAULT_CORNER} else)")
    ap.add_argument("--cells", default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    if a.command == "committed":
        return committed.main([])
    try:
        site = config.template()["site"]["name"]
        if a.command == "lef":
            p, notes = lef.write(_cells(a.cells), Path(a.out) if a.out else _view(f"{site}.lef"))
            for n in notes:
                print(f"note: {n}")
            print(f"wrote {p}")
            return 0
        corner = a.corner or DEFAULT_CORNER
        if a.command == "liberty":
            out = Path(a.out) if a.out else _view(f"{site}__{corner}.lib")
            print(f"wrote {liberty.write(corner, _cells(a.cells), out)}")
            return 0
        if a.command == "verilog":
            out = Path(a.out) if a.out else _view(f"{site}.v")
            print(f"wrote {verilog.write(_cells(a.cells), out, config.views_dir())}")
            return 0
        if a.command == "cdl":
            print(f"wrote {cdllib.write(_cells(a.cells), Path(a.out) if a.out else _view(f'{site}.cdl'))}")
            return 0
        if a.command == "check-lef":
            path = Path(a.file) if a.file else _view(f"{site}.lef")
            expect = None if a.file else [config.full_name(c) for c in _cells(a.cells)]
            return 0 if _gate(f"LEF gate {path}", lefcheck.check(path, expect)) else 1
        if a.command == "check-liberty":
            path = Path(a.file) if a.file else _view(f"{site}__{corner}.lib")
            expect = None if a.file else [config.full_name(c) for c in _cells(a.cells)]
            return 0 if _gate(f"Liberty gate {path}", libcheck.check(path, expect)) else 1
        if a.command == "readback":
            work = config.build_dir() / "views" / "readback"
            return 0 if run_readbacks(config.views_dir(), [corner], work) else 1
        # all
        cells = _cells(a.cells)
        out = Path(a.out) if a.out else config.views_dir()
        p, notes = lef.write(cells, out / f"{site}.lef")
        for n in notes:
            print(f"note: {n}")
        print(f"wrote {p}")
        corners = [a.corner] if a.corner else cards.liberty_corners()
        for k in corners:
            print(f"wrote {liberty.write(k, cells, out / f'{site}__{k}.lib')}")
        print(f"wrote {verilog.write(cells, out / f'{site}.v', lib_dir=out)}")
        print(f"wrote {cdllib.write(cells, out / f'{site}.cdl')}")
        names = [config.full_name(c) for c in cells]
        ok = _gate("LEF gate", lefcheck.check(out / f"{site}.lef", names))
        # each pin's LEF shapes against its GDS shapes, the antenna areas against
        # KLayout's measure, and the pin names across every view (§4)
        gds = lefcheck.gds_paths(cells)
        ok &= _gate("LEF against layout", lefcheck.check_against_layout(out / f"{site}.lef", gds))
        ok &= _gate("LEF antenna against layout", antenna.check(out / f"{site}.lef", gds))
        ok &= _gate("Pin names across views", pinnames.check(
            out / f"{site}.lef", [out / f"{site}__{k}.lib" for k in corners],
            out / f"{site}.v", out / f"{site}.cdl", gds, names))
        for k in corners:
            ok &= _gate(f"Liberty gate ({k})", libcheck.check(out / f"{site}__{k}.lib", names))
        ok &= run_readbacks(out, corners, config.build_dir() / "views" / "readback")
        return 0 if ok else 1
    except (ViewError, config.ConfigError, tools.ToolMissing, tools.ToolTimeout) as e:
        print(f"views {a.command}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
