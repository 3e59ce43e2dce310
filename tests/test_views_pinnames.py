"""Pin names agree across the LEF, the Liberty of each corner, the Verilog, the
CDL and the GDS labels of every cell (quorumcells library specification, §4;
§12, committed views: a pin renamed in one view).

The views are written from build/ (as `make` writes them) into the test's tmp
folder. Every fault below is a deliberate test bug planted in a copy of one
view inside the test's tmp folder.
"""
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from quorumcells import cards, config
from quorumcells.cards import family_of
from quorumcells.views import cdllib, lef, liberty, pinnames, verilog

CELLS = cards.cells()
CORNERS = cards.liberty_corners()
SIGNAL_CELLS = [c for c in CELLS if family_of(c).kind != "tap"]
TAP = [c for c in CELLS if family_of(c).kind == "tap"]


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    lef.write(CELLS, out / "qc12t.lef")
    for k in CORNERS:
        liberty.write(k, CELLS, out / f"qc12t__{k}.lib")
    verilog.write(CELLS, out / "qc12t.v", lib_dir=out)
    cdllib.write(CELLS, out / "qc12t.cdl")
    return out


def copy_views(views: Path, tmp_path: Path) -> dict:
    d = tmp_path / "v"
    shutil.copytree(views, d)
    kw = pinnames.view_paths(d, CORNERS, CELLS)
    gd = tmp_path / "gds"
    gd.mkdir()
    gds = []
    for g in kw["gds"]:
        gds.append(Path(shutil.copy(g, gd / g.name)))
    kw["gds"] = gds
    return kw


def edit(path: Path, fn):
    """Deliberate test bug: `fn` changes the copy of a view."""
    t = path.read_text()
    new = fn(t)
    assert new != t, path
    path.write_text(new)


def block(text: str, start: str, end_re: str) -> tuple[int, int]:
    a = text.index(start)
    m = re.compile(end_re).search(text, a)
    return a, m.end()


def rename_in(text: str, a: int, b: int, old: str, new: str) -> str:
    return text[:a] + re.sub(rf"\b{old}\b", new, text[a:b]) + text[b:]


def liberty_cell_span(text: str, name: str) -> tuple[int, int]:
    a = text.index(f'cell ("{name}")')
    depth, i = 0, text.index("{", a)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return a, i + 1
        i += 1


def rename(kw: dict, view: str, cell: str, old: str, new: str) -> str:
    """Rename pin `old` of `cell` to `new` in one view (throughout the cell there);
    returns the view's name as the verdict gives it."""
    name = config.full_name(cell)
    if view == "LEF":
        edit(kw["lef"], lambda t: rename_in(t, *block(t, f"MACRO {name}\n", rf"END {name}\n"), old, new))
        return "LEF"
    if view.startswith("Liberty"):
        p = kw["libs"][CORNERS.index(view.split()[1])]
        edit(p, lambda t: rename_in(t, *liberty_cell_span(t, name), old, new))
        return f"Liberty {p.name}"
    if view == "Verilog":
        edit(kw["verilog"], lambda t: rename_in(t, *block(t, f"// {name}:", r"endmodule\n"), old, new))
        return "Verilog"
    if view == "CDL":
        edit(kw["cdl"], lambda t: rename_in(t, *block(t, f".SUBCKT {name} ", r"\.ENDS[^\n]*\n"), old, new))
        return "CDL"
    assert view == "GDS"
    p = [g for g in kw["gds"] if g.name == f"{name}.gds"][0]
    lib = gdstk.read_gds(str(p))
    top = [c for c in lib.cells if c.name == name][0]
    n = 0
    for lb in top.labels:
        if lb.text == old:
            lb.text = new
            n += 1
    assert n
    lib.write_gds(str(p))
    return "GDS"


VIEWS = ["LEF"] + [f"Liberty {k}" for k in CORNERS] + ["Verilog", "CDL", "GDS"]


def test_pin_names_agree(views, tmp_path):
    assert pinnames.check(**copy_views(views, tmp_path)) == []


@pytest.mark.fault("views", "pin_renamed_in_one_view")
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("cell", SIGNAL_CELLS)
def test_fault_pin_renamed_in_one_view(views, tmp_path, view, cell):
    kw = copy_views(views, tmp_path)
    name = config.full_name(cell)
    pin = family_of(cell).inputs[0]
    vname = rename(kw, view, cell, pin, pin + "X")
    probs = pinnames.check(**kw)
    assert len(probs) == 2, probs
    assert probs[0].startswith(f"{name}: pin {pin} is in the ") and probs[0].endswith(f", not in the {vname}"), probs
    assert probs[1].startswith(f"{name}: pin {pin}X is in the {vname}, not in the "), probs


@pytest.mark.fault("views", "pin_renamed_in_one_view")
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("cell", TAP)
def test_fault_tap_power_pin_renamed(views, tmp_path, view, cell):
    kw = copy_views(views, tmp_path)
    name = config.full_name(cell)
    vname = rename(kw, view, cell, "VNB", "VNBX")
    probs = pinnames.check(**kw)
    # a renamed power pin also upsets the Verilog's two branches when it is the Verilog's
    named = [p for p in probs if p.startswith(f"{name}: pin VNB")]
    assert any(p == f"{name}: pin VNBX is in the {vname}, not in the " + p.split("not in the ", 1)[1]
               for p in named), probs
    assert any(p.startswith(f"{name}: pin VNB is in the ") and p.endswith(f"not in the {vname}")
               for p in named), probs


def test_verilog_port_order_against_the_cdl(views, tmp_path):
    kw = copy_views(views, tmp_path)
    cell = SIGNAL_CELLS[0]
    name = config.full_name(cell)
    ins, outs = family_of(cell).inputs, family_of(cell).outputs
    a, b = ins[0], outs[0]

    def swap(t):
        i, j = block(t, f"// {name}:", r"endmodule\n")
        body = re.sub(rf"module {name} \({a}, (.*?){b}", lambda m: f"module {name} ({b}, {m[1]}{a}", t[i:j])
        return t[:i] + body + t[j:]
    edit(kw["verilog"], swap)
    probs = pinnames.check(**kw)
    assert any(p.startswith(f"{name}: Verilog port order") for p in probs), probs


def test_verilog_branch_without_power_pins(views, tmp_path):
    kw = copy_views(views, tmp_path)
    name = config.full_name(SIGNAL_CELLS[0])
    pin = family_of(SIGNAL_CELLS[0]).inputs[0]
    edit(kw["verilog"], lambda t: t.replace(f"`else\nmodule {name} ({pin}, ", f"`else\nmodule {name} ({pin}X, ", 1))
    probs = pinnames.check(**kw)
    assert probs and all(p.startswith(f"{name}: Verilog: ports without USE_POWER_PINS") for p in probs), probs


# ------------------------------------------------------------- inputs missing, garbled

@pytest.mark.fault("pin_names", "input_missing")
@pytest.mark.parametrize("what", ["lef", "lib", "verilog", "cdl", "gds"])
def test_view_missing(views, tmp_path, what):
    kw = copy_views(views, tmp_path)
    p = {"lef": kw["lef"], "lib": kw["libs"][0], "verilog": kw["verilog"], "cdl": kw["cdl"],
         "gds": kw["gds"][0]}[what]
    p.unlink()
    probs = pinnames.check(**kw)
    assert probs and f"missing: {p}" in probs[0], probs


@pytest.mark.fault("pin_names", "input_garbled")
@pytest.mark.parametrize("what", ["lef", "lib", "verilog", "cdl", "gds"])
def test_view_garbled(views, tmp_path, what):
    kw = copy_views(views, tmp_path)
    p = {"lef": kw["lef"], "lib": kw["libs"][0], "verilog": kw["verilog"], "cdl": kw["cdl"],
         "gds": kw["gds"][0]}[what]
    if what == "gds":
        p.write_bytes(p.read_bytes()[:300])            # deliberate test bug: cut short
        want = f"GDS not readable: {p}"
    elif what == "verilog":
        edit(p, lambda t: t.replace("module ", "module (", 1))
        want = f"Verilog {p}: module header not understood"
    elif what == "cdl":
        edit(p, lambda t: re.sub(r"(?im)^\.subckt.*$", "* no subckt here", t))
        want = f"CDL {p}: no .SUBCKT"
    else:
        edit(p, lambda t: t[: len(t) // 2])
        want = {"lef": f"LEF does not parse: {p}", "lib": f"Liberty does not parse: {p}"}[what]
    probs = pinnames.check(**kw)
    assert probs and probs[0].startswith(want), probs


def test_cell_missing_from_one_view(views, tmp_path):
    kw = copy_views(views, tmp_path)
    name = config.full_name(CELLS[0])
    edit(kw["cdl"], lambda t: rename_in(t, 0, len(t), name, "qc12t__nocell_1"))
    probs = pinnames.check(**kw)
    assert f"{name}: no cell {name} in the CDL" in probs, probs
    assert any(p.startswith("qc12t__nocell_1: in the CDL, not one of the cells") for p in probs), probs


@pytest.mark.fault("pin_names", "tool_missing")
@pytest.mark.parametrize("module,want", [("klayout.db", "KLayout (klayout.db) cannot be loaded"),
                                         ("liberty.parser", "liberty-parser cannot be loaded")])
def test_tool_missing(views, tmp_path, monkeypatch, module, want):
    kw = copy_views(views, tmp_path)
    monkeypatch.setitem(__import__("sys").modules, module, None)     # importing it now fails
    probs = pinnames.check(**kw)
    assert probs and probs[0].startswith(want), probs
