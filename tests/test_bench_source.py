"""The source edges before the datasheet's drivers (issue 18): the datasheet
states them under each table (the library's edge shape and its 10-90 %
times, rising and falling), the independent bench reads that statement and
feeds its own datasheet drivers with it (bench/run.py, bench/kitrows.py).
A statement that is not what the figures ran with makes the bench's delays
part from the datasheet's: at tt_025C_1v80, 1 ns stated for the 35.67 ps
that ran moves inv_1's delay by about a third (the issue's runs); a missing
statement is a miss naming it.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from bench import dsread, run as bench_run, spice
from quorumcells import cards, config, datasheet

DATASHEET = config.DOCS_DIR / "datasheet.md"
TARGET = config.spec()["vmin"]["target_corner"]
FAST = "tt_025C_1v80"


def _char(cell: str, corner: str) -> dict:
    return json.loads((config.build_dir() / "cells" / cell / "char" / f"{corner}.json")
                      .read_text())


def test_the_datasheet_states_what_the_figures_ran_with():
    """Each Liberty corner's statement (and the kit rows') is the source the
    characterisation results of that table ran with, rising and falling in
    their places, to the 4 digits printed."""
    got = dsread.parse_sources(DATASHEET)
    for k in cards.liberty_corners():
        for c in (c.cell for c in cards.cards() if c.characterise):
            want = _char(c, k)["datasheet"]["source_10_90_s"]
            assert got[("cells", k)] == pytest.approx(tuple(want), rel=6e-4), (c, k)
    kit = yaml_kit()
    for kc in kit:
        for sub in ("", "own_env"):
            p = config.build_dir() / "kit" / kc / sub / "char" / f"{TARGET}.json"
            want = json.loads(p.read_text())["datasheet"]["source_10_90_s"]
            assert got[("kit", TARGET)] == pytest.approx(tuple(want), rel=6e-4), (kc, sub)
    assert set(got) == {("cells", k) for k in cards.liberty_corners()} | {("kit", TARGET)}


def yaml_kit() -> dict:
    import yaml
    return yaml.safe_load((config.REPO / "compare" / "kit_cells.yaml").read_text())


def _copy_with(tmp_path: Path, old_re: str, new: str) -> Path:
    """A copy of the datasheet whose one paragraph matching old_re (its lines
    joined: the statement wraps anywhere) is rewritten by re.sub."""
    paras = DATASHEET.read_text().split("\n\n")
    hits = [k for k, para in enumerate(paras) if re.search(old_re, " ".join(para.split()))]
    assert len(hits) == 1, (old_re, hits)
    k = hits[0]
    paras[k] = re.sub(old_re, new, " ".join(paras[k].split()))
    p = tmp_path / "datasheet.md"
    p.write_text("\n\n".join(paras))
    return p


@pytest.mark.fault("bench", "source_edge_misstated")
def test_a_slower_stated_source_fails_the_delays(tmp_path):
    """The statement at tt_025C_1v80 says 1 ns where 35.67 ps and 28.95 ps ran:
    the bench, fed what is stated, finds each cell's delay past its
    tolerance, and names the row and the figure."""
    p = _copy_with(tmp_path, rf"(Source edges before the drivers at {FAST}: .*?10-90 % )"
                             r"[0-9.]+ \w+ rising and [0-9.]+ \w+ falling",
                   r"\g<1>1 ns rising and 1 ns falling")
    assert dsread.parse_sources(p)[("cells", FAST)] == (1e-9, 1e-9)
    res, report = bench_run.evaluate(config.views_dir() / f"qc12t__{FAST}.lib", p, FAST,
                                     run_root=tmp_path / "runs", jobs=2)
    (tmp_path / "report.txt").write_text(report)
    for c in (c.cell for c in cards.cards() if c.characterise):
        hit = [m for m in res.misses if m.startswith(f"{c}: datasheet delay (datasheet.md)")]
        assert hit, report[-3000:]
    inv = [r for r in res.rows if r.cell == "inv_1" and r.what.startswith("datasheet delay")]
    assert len(inv) == 1 and inv[0].rel() < -0.2, inv     # the datasheet's delay is short


class _NoRun:
    """A runner that runs nothing: every deck's output is empty (its results
    are then not measured, a miss of their own)."""
    def __call__(self, text, run_dir, where):
        return ""


def _without_statement(tmp_path, who: str, corner: str):
    """The bench at `corner` on a copy of the datasheet whose statement of the
    source edges before the drivers{who} there is gone; nothing simulated."""
    p = _copy_with(tmp_path, rf"Source edges before the drivers{who} at {corner}: .*?10-90 % "
                             r"[0-9.]+ \w+ rising and [0-9.]+ \w+ falling", "Sources not stated")
    return bench_run.evaluate(config.views_dir() / f"qc12t__{corner}.lib", p, corner,
                              run_root=tmp_path / "runs", runner=_NoRun())


@pytest.mark.fault("bench", "input_missing")
def test_the_statement_missing_fails_naming_it(tmp_path):
    res, report = _without_statement(tmp_path, "", FAST)
    assert any(f"no 'Source edges before the drivers at {FAST}' statement" in m
               for m in res.misses), report[-2000:]


@pytest.mark.fault("bench", "input_missing")
def test_the_kit_rows_statement_missing_fails_naming_each_row(tmp_path):
    res, report = _without_statement(tmp_path, " of the kit's rows", TARGET)
    for kc in yaml_kit():
        for env in ("at equal load", "in the kit's own environment"):
            assert any(m.startswith(f"{kc}, {env}: ") and "no 'Source edges before the drivers "
                       f"of the kit's rows at {TARGET}' statement" in m for m in res.misses), \
                report[-2000:]


@pytest.mark.fault("bench", "input_garbled")
def test_a_corner_stated_twice_fails(tmp_path):
    text = " ".join(DATASHEET.read_text().split())
    m = re.search(rf"Source edges before the drivers at {FAST}: .*?falling", text)
    p = tmp_path / "d.md"
    p.write_text(text + "\n\n" + m[0] + ".\n")
    with pytest.raises(spice.BenchError, match=f"at {FAST} stated twice"):
        dsread.parse_sources(p)


def test_time_text_units_read_back():
    for t in (2.5e-12, 3.5666e-11, 3.1934e-8, 7.884e-6, 1.2e-3):
        text = datasheet.time_text(t)
        v, unit = text.split()
        assert float(v) * dsread._UNIT[unit] == pytest.approx(t, rel=6e-4), text
