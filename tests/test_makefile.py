"""The Makefile's corners, cell lists and run settings against the spec's
numbers and the cells' cards."""
import re
import subprocess

from quorumcells import cards, config


def _vars(text: str) -> dict:
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(?:export\s+)?(\w+)\s*[:?]?=\s*(.*)$", ln)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def _mk_vars():
    return _vars((config.REPO / "mk" / "paths.mk").read_text())


def _include_vars():
    return _vars(cards.make_include())


def test_corner_is_the_spec_target():
    assert _mk_vars()["CORNER"] == config.spec()["vmin"]["target_corner"]


def test_generated_corners_are_the_specs():
    v, sp = _include_vars(), config.spec()
    assert v["VMIN_TARGET"] == sp["vmin"]["target_corner"]
    assert v["VMIN_LISTED"].split() == sp["vmin"]["listed_corners"]
    assert v["LIBERTY_CORNERS"].split() == [c["name"] for c in sp["corners"]
                                            if "liberty" in c["use"]]
    assert v["LIBERTY_CORNERS"].split() == ["tt_025C_0v50", "ss_n40C_0v50", "ff_125C_0v50",
                                            "tt_025C_1v80"]


def test_generated_cell_lists_are_the_cards():
    v = _include_vars()
    cs = cards.cards()
    assert v["CELLS"].split() == [c.cell for c in cs]
    assert v["CHARCELLS"].split() == [c.cell for c in cs if c.characterise]
    assert v["VMINCELLS"].split() == [c.cell for c in cs if c.vmin]
    assert "tap_1" in v["CELLS"].split() and "tap_1" not in v["CHARCELLS"].split()


def test_make_reads_the_generated_lists():
    """make itself prints the lists it read from build/cells.mk."""
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-",
                        "qc_print"], cwd=config.REPO, capture_output=True, text=True,
                       input="qc_print:\n\t@echo CELLS=$(CELLS)\n\t@echo CORNERS=$(LIBERTY_CORNERS)\n",
                       timeout=600)
    assert r.returncode == 0, r.stderr
    got = _vars(r.stdout)
    assert got["CELLS"].split() == cards.cells()
    assert got["CORNERS"].split() == cards.liberty_corners()


def test_one_thread_per_run():
    assert _mk_vars()["OMP_NUM_THREADS"] == "1"
