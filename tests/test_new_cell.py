"""A new cell of a known family is three files in its folder and nothing else.

The test copies the repository's tracked files (as they stand in this work
tree) into a throw-away folder without cells/c2_vanberkel_1/, adds
cells/c2_copy_1/ made of c2_vanberkel_1's three files alone (its Hdl21
module, stick file and card, with the cell's name changed and nothing
else), and runs the pipeline there with make: layout, CDL, DRC in its
abutment contexts and in the library row, LVS, extraction, Vmin at the
target corner, characterisation at every Liberty corner, the views with
their gates and read-backs, and the independent bench at the target corner
(against the Liberty and the datasheet writer's rows of the copy's results:
the copy's build has no kit comparison, so no whole docs/datasheet.md). Each
step's verdict is read from its run folder.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import yaml

from quorumcells import cards, config, datasheet

NEW = "c2_copy_1"
SRC = "c2_vanberkel_1"
# a guard far above the usual time (about 5 minutes on two cores); reaching
# it fails the test by name
MAKE_GUARD_S = 3600


def _tracked() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=config.REPO, capture_output=True,
                         check=True).stdout.decode()
    return [f for f in out.split("\0") if f]


def _copy_repo(dst: Path) -> None:
    for f in _tracked():
        if f.startswith(f"cells/{SRC}/"):
            continue
        src = config.REPO / f
        if not src.is_file():          # deleted in this work tree, not yet committed
            continue
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / f)
    d = dst / "cells" / NEW
    d.mkdir(parents=True)
    for src_name, dst_name in ((f"{SRC}.py", f"{NEW}.py"), (f"{SRC}.stick", f"{NEW}.stick"),
                               ("cell.yaml", "cell.yaml")):
        text = (config.CELLS_DIR / SRC / src_name).read_text()
        (d / dst_name).write_text(text.replace(SRC, NEW))


def _characterised(repo: Path) -> list[str]:
    """The cells of the copy whose card asks for characterisation (every
    cell the copy's Liberty holds, the new one among them)."""
    out = []
    for card in sorted((repo / "cells").glob("*/cell.yaml")):
        if yaml.safe_load(card.read_text()).get("characterise") is True:
            out.append(card.parent.name)
    assert NEW in out, out
    return out


def _make(repo: Path, targets: list[str], log: Path) -> None:
    env = dict(os.environ, QC_SHARED=str(config.shared_dir()), OMP_NUM_THREADS="1")
    env.pop("QC_BUILD", None)
    venvs = [f"VENV_PY={config.REPO / '.venv' / 'py'}", f"VENV_HDL={config.REPO / '.venv' / 'hdl'}"]
    try:
        r = subprocess.run(["make", "-j2", "--output-sync=target", *venvs, *targets], cwd=repo,
                           env=env, capture_output=True, text=True, timeout=MAKE_GUARD_S)
    except subprocess.TimeoutExpired as e:
        log.write_text(str(e.stdout or "") + str(e.stderr or ""))
        raise AssertionError(f"make {' '.join(targets)} reached its guard of {MAKE_GUARD_S} s; "
                             f"see {log}") from e
    log.write_text(r.stdout + "\n--- stderr\n" + r.stderr)
    assert r.returncode == 0, f"make {' '.join(targets)} failed; see {log}:\n{r.stderr[-2000:]}"


def _verdict(p: Path) -> dict:
    assert p.is_file(), f"no verdict {p}"
    return json.loads(p.read_text())


def test_a_copy_of_the_c2_goes_through_the_pipeline_from_its_three_files(tmp_path):
    repo = tmp_path / "main"
    _copy_repo(repo)
    # the copy's folder holds its three files and nothing else
    assert sorted(p.name for p in (repo / "cells" / NEW).iterdir()) == \
        sorted(["cell.yaml", f"{NEW}.py", f"{NEW}.stick"])
    B = "build/cells"
    corners = cards.liberty_corners()
    target = config.spec()["vmin"]["target_corner"]
    _make(repo, [f"{B}/{NEW}/lvs.done", f"{B}/{NEW}/drc.done", f"{B}/library-drc.done",
                 f"{B}/{NEW}/vmin.{target}.done"]
          + [f"{B}/{c}/char.{k}.done" for c in _characterised(repo) for k in corners]
          + [f"{B}/views.done"], tmp_path / "make.log")
    build = repo / B
    # the generated include lists the new cell from its card
    inc = (repo / "build" / "cells.mk").read_text()
    assert f" {NEW}" in inc.split("CHARCELLS :=")[1].splitlines()[0]
    for step in ("drc", "lvs"):
        assert _verdict(build / NEW / step / f"{step}.json")["pass"] is True
    v = _verdict(build / NEW / "vmin" / "vmin.json")
    assert v["agree"] and v["stepped"]["vmin_v"] <= config.spec()["vmin"]["target_v"]
    for k in corners:
        ch = _verdict(build / NEW / "char" / f"{k}.json")
        assert ch["cell"] == NEW and ch["corner"] == k
        lib = (repo / "build" / "lib" / f"qc12t__{k}.lib").read_text()
        assert f'cell ("qc12t__{NEW}")' in lib
    for view in ("qc12t.lef", "qc12t.v", "qc12t.cdl"):
        assert f"qc12t__{NEW}" in (repo / "build" / "lib" / view).read_text()
    # the independent bench at the target corner, from the card's point, against
    # the Liberty and the datasheet rows the datasheet writer makes of the
    # copy's results (the copy's build has no kit comparison, so no whole
    # docs/datasheet.md)
    runs: list[str] = []
    chars = _characterised(repo)
    rows = [datasheet.row(c, build / c, target, {NEW}, runs) for c in chars]
    src = datasheet.source_line(target, datasheet.source_edges(
        [(c, build / c / "char" / f"{target}.json") for c in chars], target))
    ds = tmp_path / "datasheet.md"
    ds.write_text("\n".join([datasheet.HEADER, "|---|---|---|---|---|---|---|---|"] + rows
                            + [""] + src) + "\n")
    env = dict(os.environ, QC_SHARED=str(config.shared_dir()), PYTHONPATH=str(repo))
    env.pop("QC_BUILD", None)
    r = subprocess.run([str(config.REPO / ".venv" / "py" / "bin" / "python"), "-m", "bench",
                        f"build/lib/qc12t__{target}.lib", "--corner", target, "--datasheet", str(ds),
                        "--report", str(tmp_path / "bench.txt"), "--jobs", "2"], cwd=repo,
                       env=env, capture_output=True, text=True, timeout=MAKE_GUARD_S)
    report = (tmp_path / "bench.txt").read_text() if (tmp_path / "bench.txt").is_file() else ""
    assert r.returncode == 0 and "RESULT: PASS" in report, report[-3000:] + r.stderr[-2000:]
    assert NEW in report
