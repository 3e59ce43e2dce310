"""Read each view back with the tools that use it (quorumcells library
specification, §8) and judge their output, not their exit code.

- Liberty: OpenSTA (read_liberty, report_lib_cell of every cell; a netlist
  inv_1 -> C-element -> inv_1 per C-element, whose paths through A and B,
  Q rising and falling, must report the Liberty's table values at a point
  of the table grid) and Yosys `read_liberty -lib`.
- LEF: OpenROAD read_lef after the kit's sky130hd tech LEF; the masters,
  sizes, sites and pins it reports must be those of the LEF.
- Verilog: Icarus Verilog (compile, and simulate every cell through the
  covering walk of its family's state graph against the family's next-state
  function) and
  Yosys (read_verilog -specify, hierarchy, proc, check -assert).

Any error or warning line is a failure, save one named exception: Yosys'
"Latch inferred" for the state node of each C-element model, which must
appear (it shows that Yosys sees the held state). Each runner returns what
it measured and raises ReadbackError on any problem; a missing tool raises
quorumcells.tools.ToolMissing.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from .. import config, tools
from . import ViewError
from .. import stategraph
from . import lefcheck
from ..cards import family_of

BAD = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
DONE = "QC_READBACK_DONE"


class ReadbackError(ViewError):
    pass


def _run(tool: str, args: list[str], workdir: Path, logname: str):
    exe = tools.which(tool)
    workdir.mkdir(parents=True, exist_ok=True)
    try:    # bounded by the tool's bound (quorumcells.tools.BOUNDS): a failure by name
        cp = tools.run([exe] + args, cwd=workdir, log=workdir / logname, tool=tool)
    except tools.ToolTimeout as e:
        raise ReadbackError(str(e)) from e
    return cp, cp.stdout + "\n" + cp.stderr


def _bad_lines(text: str, allowed: list[re.Pattern] = ()) -> list[str]:
    out = []
    for ln in text.splitlines():
        if BAD.search(ln) and not any(a.search(ln) for a in allowed):
            out.append(ln.strip())
    return out


def flow_tech_lef() -> Path:
    """The kit's sky130hd tech LEF in OpenROAD-flow-scripts ($FLOW_HOME)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ReadbackError("FLOW_HOME is not set (the sky130hd tech LEF lies under it)")
    d = Path(home) / "platforms" / "sky130hd" / "lef"
    found = sorted(d.glob("*.tlef")) + sorted(d.glob("*tech*.lef"))
    if len(found) != 1:
        raise ReadbackError(f"expected one tech LEF under {d}, found {[p.name for p in found]}")
    return found[0]


# ------------------------------------------------------------------ Liberty

def _parse_lib(path: Path):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as e:
        raise ReadbackError(f"liberty-parser: {path}: {type(e).__name__}: {e}") from e


def _name(g) -> str:
    return str(g.args[0]).strip('"')


def _vals(g, key) -> list[list[float]]:
    v = g.get_attributes(key)[0]
    rows = v if isinstance(v, list) else [v]
    return [[float(x) for x in str(getattr(r, "value", r)).replace("\\", "").split(",")] for r in rows]


def _lib_cells(lib) -> dict:
    """cell name -> {inputs: {pin: caps}, arcs: {(rel, out): {table: (idx1, idx2, values)}}}."""
    try:
        return _lib_cells_unchecked(lib)
    except (IndexError, KeyError, ValueError, TypeError, AttributeError) as e:
        raise ReadbackError(f"Liberty lacks what the read-back reads: {type(e).__name__}: {e}") from e


def _lib_cells_unchecked(lib) -> dict:
    out = {}
    for c in lib.get_groups("cell"):
        cd = {"inputs": {}, "arcs": {}, "outputs": []}
        for p in c.get_groups("pin"):
            pn = _name(p)
            d = str(p.get("direction", "")).strip('"')
            if d == "input":
                cd["inputs"][pn] = {k: [float(x) for x in p.get_attributes(k)[0]]
                                    for k in ("rise_capacitance_range", "fall_capacitance_range")
                                    if p.get_attributes(k)}
            elif d == "output":
                cd["outputs"].append(pn)
                for t in p.get_groups("timing"):
                    rel = str(t["related_pin"]).strip('"')
                    tabs = {}
                    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        g = t.get_groups(k)[0]
                        tabs[k] = (_vals(g, "index_1")[0], _vals(g, "index_2")[0], _vals(g, "values"))
                    cd["arcs"][(rel, pn)] = tabs
        out[_name(c)] = cd
    return out


def _interp(idx2: list[float], row: list[float], c: float) -> float:
    """Linear interpolation (or extrapolation from the end segments) along index_2."""
    for i in range(len(idx2) - 1):
        if c <= idx2[i + 1] or i == len(idx2) - 2:
            t = (c - idx2[i]) / (idx2[i + 1] - idx2[i])
            return row[i] + t * (row[i + 1] - row[i])
    raise ReadbackError("empty index")


_PATH_LINE = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def _paths(text: str) -> list[list[tuple]]:
    """Each reported path as its pin lines (cap, slew, delay, time, edge, pin, cell)."""
    out, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("Startpoint:"):
            cur = []
            out.append(cur)
        elif cur is not None:
            m = _PATH_LINE.match(ln)
            if m:
                cur.append((float(m[1]), float(m[2]), float(m[3]), float(m[4]), m[5], m[6], m[7]))
    return out


def _close(a: float, b: float, rel: float = 2e-5, abs_: float = 2e-6) -> bool:
    return abs(a - b) <= max(abs_, rel * max(abs(a), abs(b)))


def sta_liberty(lib_path: Path, workdir: Path) -> dict:
    """OpenSTA reads the Liberty; paths through each C-element match its tables."""
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise ReadbackError(f"Liberty missing: {lib_path}")
    lib = _parse_lib(lib_path)
    cells = _lib_cells(lib)
    inv = config.full_name("inv_1")
    cels = sorted(n for n in cells if family_of(n[len(config.prefix()):]).kind == "celement")
    if inv not in cells or not cels:
        raise ReadbackError(f"{lib_path}: the read-back netlist needs {inv} and a C-element; "
                            f"cells are {sorted(cells)}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    results = {}
    script = [f"read_liberty {lib_path}"]
    for n in sorted(cells):
        script.append(f"report_lib_cell {n}")
    script.append(f"puts {DONE}")
    (workdir / "lib_cells.tcl").write_text("\n".join(script) + "\n")
    cp, text = _run("sta", ["-no_init", "-no_splash", "-exit", "lib_cells.tcl"], workdir, "lib_cells.log")
    bad = _bad_lines(text)
    if bad or DONE not in text or cp.returncode != 0:
        raise ReadbackError(f"OpenSTA read_liberty {lib_path}: rc {cp.returncode}; {bad[:5] or text[-400:]}")
    # every arc of the Liberty is an arc of OpenSTA
    for n, cd in cells.items():
        block = text.split(f"Cell {n}\n", 1)
        if len(block) != 2:
            raise ReadbackError(f"OpenSTA report_lib_cell printed nothing for {n}")
        body = block[1].split("\nCell ", 1)[0]
        for rel, o in cd["arcs"]:
            if not re.search(rf"^\s*{re.escape(rel)} -> {re.escape(o)}\s*$", body, re.M):
                raise ReadbackError(f"OpenSTA shows no arc {rel} -> {o} in {n}")
    results["lib_cells"] = sorted(cells)

    ic = cells[inv]["inputs"].get("A", {})
    if set(ic) != {"rise_capacitance_range", "fall_capacitance_range"}:
        raise ReadbackError(f"{inv} pin A: no rise/fall capacitance ranges in the Liberty")
    for cel in cels:
        cd = cells[cel]
        if set(cd["arcs"]) != {("A", "Q"), ("B", "Q")}:
            raise ReadbackError(f"{cel}: Liberty arcs {sorted(cd['arcs'])}, expected A->Q and B->Q")
        tabs_a = cd["arcs"][("A", "Q")]
        idx1, idx2, _ = tabs_a["cell_rise"]
        k = len(idx1) // 2
        cap_r, cap_f = ic["rise_capacitance_range"], ic["fall_capacitance_range"]
        m = next((j for j in range(len(idx2) // 2, len(idx2)) if idx2[j] > max(cap_r[1], cap_f[1])), None)
        if m is None:
            raise ReadbackError(f"{cel}: no load point above the inv_1 input capacitance")
        slew, load = idx1[k], idx2[m]
        wire = {"rise": load - cap_r[1], "fall": load - cap_f[1]}
        net = (f"module qc_readback (a, b, y);\n  input a, b;\n  output y;\n  wire an, bn, q;\n"
               f"  {inv} ua (.A(a), .Y(an));\n  {inv} ub (.A(b), .Y(bn));\n"
               f"  {cel} uc (.A(an), .B(bn), .Q(q));\n  {inv} uo (.A(q), .Y(y));\nendmodule\n")
        (workdir / f"{cel}.v").write_text(net)
        s = [f"read_liberty {lib_path}", f"read_verilog {cel}.v", "link_design qc_readback",
             "create_clock -name vclk -period 1000000",
             "set_input_delay 0 -clock vclk [all_inputs]",
             "set_output_delay 0 -clock vclk [all_outputs]",
             f"set_input_transition {idx1[0]} [all_inputs]",
             f"set_assigned_transition -rise -fall {slew} [get_pins {{uc/A uc/B}}]"]
        order = []
        for edge in ("rise", "fall"):
            s.append(f"set_load {wire[edge]:.9g} [get_nets q]")
            for pin in ("A", "B"):
                for pd in ("max", "min"):
                    s.append(f"report_checks -path_delay {pd} -through [get_pins uc/{pin}] "
                             f"-{edge}_through [get_pins uc/Q] -fields {{slew cap}} -digits 6")
                    order.append((edge, pin, pd))
        s.append(f"puts {DONE}")
        (workdir / f"{cel}.tcl").write_text("\n".join(s) + "\n")
        cp, text = _run("sta", ["-no_init", "-no_splash", "-exit", f"{cel}.tcl"], workdir, f"{cel}.log")
        bad = _bad_lines(text)
        if bad or DONE not in text or cp.returncode != 0:
            raise ReadbackError(f"OpenSTA {cel} paths: rc {cp.returncode}; {bad[:5] or text[-400:]}")
        paths = _paths(text)
        if len(paths) != len(order):
            raise ReadbackError(f"OpenSTA {cel}: {len(paths)} paths reported, {len(order)} asked "
                                f"(a C-element arc that is no timing path?)")
        got = []
        for (edge, pin, pd), path in zip(order, paths):
            q = [i for i, r in enumerate(path) if r[5] == "uc/Q"]
            if len(q) != 1 or q[0] == 0:
                raise ReadbackError(f"OpenSTA {cel}: path {edge} through {pin} ({pd}) has no uc/Q step")
            cap, qslew, delay = path[q[0]][0], path[q[0]][1], path[q[0]][2]
            prev = path[q[0] - 1][5]
            want_prev = {"A": "ua/Y", "B": "ub/Y"}[pin]
            want_edge = "^" if edge == "rise" else "v"
            if prev != want_prev or path[q[0]][4] != want_edge:
                raise ReadbackError(f"OpenSTA {cel}: path {edge} through {pin}: reached uc/Q "
                                    f"{path[q[0]][4]} from {prev}")
            tabs = cd["arcs"][(pin, "Q")]
            slot = 1 if pd == "max" else 0
            cpin = (cap_r if edge == "rise" else cap_f)[slot]
            want_cap = wire[edge] + cpin
            d_i1, d_i2, d_v = tabs[f"cell_{edge}"]
            t_i1, t_i2, t_v = tabs[f"{edge}_transition"]
            if d_i1[k] != slew or t_i1[k] != slew:
                raise ReadbackError(f"{cel}: arc {pin}->Q has another index_1 than arc A->Q")
            want_delay = _interp(d_i2, d_v[k], want_cap)
            # OpenSTA keeps one slew per pin and edge: the greatest (max) or least (min)
            # over the arcs into it, here the arcs from A and from B at the same input slew
            arc_slews = [_interp(cd["arcs"][a][f"{edge}_transition"][1],
                                 cd["arcs"][a][f"{edge}_transition"][2][k], want_cap)
                         for a in cd["arcs"] if a[1] == "Q"]
            want_slew = max(arc_slews) if pd == "max" else min(arc_slews)
            rec = {"cell": cel, "edge": edge, "pin": pin, "path_delay": pd, "slew_in": slew,
                   "cap": cap, "want_cap": want_cap, "delay": delay, "want_delay": want_delay,
                   "slew": qslew, "want_slew": want_slew,
                   "on_grid": pd == "max"}
            got.append(rec)
            if not _close(cap, want_cap):
                raise ReadbackError(f"OpenSTA {cel} {edge} {pin} {pd}: load {cap} pF, expected "
                                    f"{want_cap} (wire + inv_1 A {'max' if slot else 'min'} slot)")
            if not _close(delay, want_delay) or not _close(qslew, want_slew):
                raise ReadbackError(f"OpenSTA {cel} {edge} {pin} {pd}: delay {delay} / slew {qslew}, "
                                    f"the Liberty tables give {want_delay} / {want_slew}")
            if pd == "max" and not _close(want_delay, d_v[k][m]):
                raise ReadbackError(f"{cel}: the max point is not the table's grid point [{k}][{m}]")
        results[cel] = got
    return results


def yosys_liberty(lib_path: Path, workdir: Path) -> dict:
    """Yosys read_liberty -lib: the blackboxes it makes must be the Liberty's cells with
    their input and output pins, with no warning."""
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise ReadbackError(f"Liberty missing: {lib_path}")
    cells = _lib_cells(_parse_lib(lib_path))
    workdir = Path(workdir)
    bb = workdir / "yosys_liberty_bb.v"
    if bb.exists():
        bb.unlink()
    cp, text = _run("yosys", ["-p", f"read_liberty -lib {lib_path}; write_verilog -blackboxes {bb}"],
                    workdir, "yosys_liberty.log")
    bad = _bad_lines(text)
    if bad or cp.returncode != 0:
        raise ReadbackError(f"Yosys read_liberty -lib {lib_path}: rc {cp.returncode}; {bad[:5] or text[-400:]}")
    m = re.search(r"Imported (\d+) cell types from liberty file", text)
    if not m or int(m[1]) != len(cells) or not bb.is_file():
        raise ReadbackError(f"Yosys imported {m[1] if m else 'no'} cell types, the Liberty has {len(cells)}")
    mods = {}
    for mm in re.finditer(r"^module (\S+)\((.*?)\);(.*?)^endmodule", bb.read_text(), re.M | re.S):
        ins = sorted(re.findall(r"^\s*input (\S+);", mm[3], re.M))
        outs = sorted(re.findall(r"^\s*output (\S+);", mm[3], re.M))
        mods[mm[1]] = (ins, outs)
    want = {n: (sorted(cd["inputs"]), sorted(cd["outputs"])) for n, cd in cells.items()}
    if mods != want:
        raise ReadbackError(f"Yosys read_liberty -lib made {mods}, the Liberty has {want}")
    return mods


def _yosys_ls(text: str) -> list[str]:
    m = re.search(r"^(\d+) modules:[ \t]*\n((?:[ \t]+\S+[ \t]*\n)+)", text, re.M)
    if not m:
        raise ReadbackError("Yosys printed no module list")
    mods = sorted(l.strip() for l in m[2].splitlines() if l.strip())
    if len(mods) != int(m[1]):
        raise ReadbackError(f"Yosys module list: {m[1]} announced, {len(mods)} read")
    return mods


# ---------------------------------------------------------------------- LEF

def openroad_lef(lef_path: Path, workdir: Path, tech_lef: Path | None = None) -> dict:
    """OpenROAD reads the tech LEF, then the cell LEF; what it built must match the LEF."""
    lef_path = Path(lef_path).resolve()
    if not lef_path.is_file():
        raise ReadbackError(f"LEF missing: {lef_path}")
    try:
        lef = lefcheck.parse(lef_path.read_text())
    except (lefcheck.LefParseError, UnicodeDecodeError) as e:
        raise ReadbackError(f"LEF does not parse: {e}") from e
    tech = Path(tech_lef or flow_tech_lef()).resolve()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = f"""read_lef {tech}
read_lef {lef_path}
set db [ord::get_db]
foreach lib [$db getLibs] {{
  foreach m [$lib getMasters] {{
    set s [$m getSite]
    set sn [expr {{$s eq "NULL" ? "-" : [$s getName]}}]
    puts "QC_MASTER [$m getName] [$m getWidth] [$m getHeight] $sn [$m getType]"
    foreach mt [$m getMTerms] {{
      set n 0
      foreach mp [$mt getMPins] {{ foreach b [$mp getGeometry] {{ incr n }} }}
      puts "QC_MTERM [$m getName] [$mt getName] [$mt getIoType] [$mt getSigType] $n"
    }}
  }}
}}
puts {DONE}
exit
"""
    (workdir / "read_lef.tcl").write_text(tcl)
    cp, text = _run("openroad", ["-no_init", "-no_splash", "-exit", "read_lef.tcl"], workdir, "read_lef.log")
    bad = [l for l in text.splitlines() if re.search(r"\[(ERROR|WARNING|CRITICAL)", l) or BAD.search(l)]
    if bad or DONE not in text or cp.returncode != 0:
        raise ReadbackError(f"OpenROAD read_lef: rc {cp.returncode}; {bad[:5] or text[-400:]}")
    m = re.search(rf"LEF file: {re.escape(str(lef_path))}, created (\d+) library cells", text)
    if not m or int(m[1]) != len(lef.macros):
        raise ReadbackError(f"OpenROAD made {m[1] if m else 'no'} library cells, the LEF has {len(lef.macros)}")
    masters, mterms = {}, {}
    for l in text.splitlines():
        t = l.split()
        if t[:1] == ["QC_MASTER"]:
            masters[t[1]] = (int(t[2]), int(t[3]), t[4], t[5])
        elif t[:1] == ["QC_MTERM"]:
            mterms[(t[1], t[2])] = (t[3], t[4], int(t[5]))
    dbu = 1000                          # the tech LEF's DATABASE MICRONS, as the LEF's nm
    for name, mac in lef.macros.items():
        if name not in masters:
            raise ReadbackError(f"OpenROAD has no master {name}")
        w, h, site, typ = masters[name]
        if (w, h) != tuple(v * dbu // 1000 for v in mac.size) or site != mac.site:
            raise ReadbackError(f"OpenROAD {name}: {w}x{h} on {site}, the LEF {mac.size} on {mac.site}")
        want_typ = mac.cls.replace(" ", "_")
        if typ != want_typ:
            raise ReadbackError(f"OpenROAD {name}: type {typ}, the LEF's CLASS {mac.cls}")
        for pn, p in mac.pins.items():
            got = mterms.get((name, pn))
            if got is None:
                raise ReadbackError(f"OpenROAD {name}: no pin {pn}")
            if got[0] != p.direction or got[1] != p.use or got[2] != len(p.ports):
                raise ReadbackError(f"OpenROAD {name} pin {pn}: {got}, the LEF "
                                    f"{(p.direction, p.use, len(p.ports))}")
    return {"masters": masters, "tech_lef": str(tech)}


# ------------------------------------------------------------------ Verilog

def _module_cells(v_path: Path) -> list[str]:
    pre = config.prefix()
    names = sorted(set(re.findall(rf"^\s*module\s+({re.escape(pre)}\w+)", Path(v_path).read_text(), re.M)))
    return [n[len(pre):] for n in names]


def _testbench(cells: list[str]) -> tuple[str, int]:
    """A testbench that drives every cell and prints one QC_CHECK line per check."""
    lines = ["`timescale 1ns / 1ps", "module qc_tb;"]
    body, n = [], 0
    for c in cells:
        m = family_of(c)
        if m.kind == "tap":
            lines.append(f"  {config.full_name(c)} u_{c} ();")
            continue
        for p in m.inputs:
            lines.append(f"  reg {c}_{p};")
        for p in m.outputs:
            lines.append(f"  wire {c}_{p};")
        conns = ", ".join(f".{p}({c}_{p})" for p in m.inputs + m.outputs)
        lines.append(f"  {config.full_name(c)} u_{c} ({conns});")
        # the family's covering walk (every arc of its state graph), from the
        # initial state: the model must give the next-state function's outputs
        ins0, outs0 = stategraph.initial_state(m)
        steps = [(dict(zip(m.inputs, ins0)), dict(zip(m.outputs, outs0)))]
        for arc in stategraph.covering_walk(m):
            steps.append((dict(zip(m.inputs, arc.dst[0])), dict(zip(m.outputs, arc.dst[1]))))
        for env, want in steps:
            body.append("    " + " ".join(f"{c}_{p} = 1'b{v};" for p, v in env.items()) + " #10;")
            for o, v in want.items():
                n += 1
                ins_txt = " ".join(f"{p}={v2}" for p, v2 in env.items())
                body.append(f"    if ({c}_{o} === 1'b{v}) $display(\"QC_CHECK PASS {c} {ins_txt} {o}=%b\", {c}_{o});"
                            f" else $display(\"QC_CHECK FAIL {c} {ins_txt} {o}=%b want {v}\", {c}_{o});")
    lines.append("  initial begin")
    lines += body
    lines.append(f'    $display("{DONE}");')
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", n


def icarus_verilog(v_path: Path, workdir: Path) -> dict:
    """Icarus compiles the library (with and without USE_POWER_PINS) and simulates every cell."""
    v_path = Path(v_path).resolve()
    if not v_path.is_file():
        raise ReadbackError(f"Verilog missing: {v_path}")
    cells = _module_cells(v_path)
    if not cells:
        raise ReadbackError(f"{v_path}: no qc12t module")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb, n = _testbench(cells)
    (workdir / "qc_tb.v").write_text(tb)
    # -Ttyp: the specify delays are (min:typ:max); the typical ones are simulated
    cp, text = _run("iverilog", ["-Ttyp", "-DUSE_POWER_PINS", "-o", "pp.vvp", str(v_path)], workdir, "iverilog_pp.log")
    bad = _bad_lines(text)
    if bad or cp.returncode != 0:
        raise ReadbackError(f"iverilog -DUSE_POWER_PINS: rc {cp.returncode}; {bad[:5] or text[-400:]}")
    cp, text = _run("iverilog", ["-Ttyp", "-o", "tb.vvp", "-s", "qc_tb", str(v_path), "qc_tb.v"], workdir, "iverilog.log")
    bad = _bad_lines(text)
    if bad or cp.returncode != 0:
        raise ReadbackError(f"iverilog: rc {cp.returncode}; {bad[:5] or text[-400:]}")
    cp, text = _run("vvp", ["-n", "tb.vvp"], workdir, "vvp.log")
    checks = [l for l in text.splitlines() if l.startswith("QC_CHECK ")]
    fails = [l for l in checks if not l.startswith("QC_CHECK PASS ")]
    bad = _bad_lines(text)
    if fails or bad or DONE not in text or len(checks) != n or cp.returncode != 0:
        raise ReadbackError(f"vvp: rc {cp.returncode}; {len(checks)} of {n} checks printed; "
                            f"{(fails + bad)[:5] or text[-400:]}")
    return {"cells": cells, "checks": len(checks)}


def yosys_verilog(v_path: Path, workdir: Path) -> dict:
    """Yosys reads the models (specify blocks parsed); a latch for each C-element's node."""
    v_path = Path(v_path).resolve()
    if not v_path.is_file():
        raise ReadbackError(f"Verilog missing: {v_path}")
    cells = _module_cells(v_path)
    if not cells:
        raise ReadbackError(f"{v_path}: no qc12t module")
    want = sorted(config.full_name(c) for c in cells)
    latches = {config.full_name(c): family_of(c).node for c in cells if family_of(c).kind == "celement"}
    out = {}
    for tag, define in (("plain", ""), ("pp", " -DUSE_POWER_PINS")):
        cp, text = _run("yosys", ["-p", f"read_verilog -noblackbox -specify{define} {v_path}; hierarchy; proc; "
                                  f"check -assert; ls"], Path(workdir), f"yosys_verilog_{tag}.log")
        allowed = [re.compile(rf"Latch inferred for signal `\\{re.escape(c)}\.\\{re.escape(nd)}'")
                   for c, nd in latches.items()]
        allowed.append(re.compile(r"^Warnings: (\d+) unique messages, (\d+) total$"))
        bad = _bad_lines(text, allowed)
        seen = {c for c, nd in latches.items()
                if re.search(rf"Latch inferred for signal `\\{re.escape(c)}\.\\{re.escape(nd)}'", text)}
        if bad or cp.returncode != 0:
            raise ReadbackError(f"Yosys read_verilog{define}: rc {cp.returncode}; {bad[:5] or text[-400:]}")
        if seen != set(latches):
            raise ReadbackError(f"Yosys read_verilog{define}: held state (latch) seen in {sorted(seen)}, "
                                f"expected in {sorted(latches)}")
        n_warn = re.search(r"^Warnings: (\d+) unique messages, (\d+) total$", text, re.M)
        if n_warn and int(n_warn[2]) != len(latches):
            raise ReadbackError(f"Yosys read_verilog{define}: {n_warn[2]} warnings, "
                                f"{len(latches)} latch notices expected")
        mods = _yosys_ls(text)
        if mods != want:
            raise ReadbackError(f"Yosys read_verilog{define}: modules {mods}, expected {want}")
        out[tag] = mods
    return out
