"""Test-run bookkeeping shared by every test.

- `@pytest.mark.fault(gate, fault_id)` names the fault of the quorumcells
  library specification, §12 (or of the issue's fault list) that a test plants;
  the list of unmet figures counts a fault as planted and caught only when a
  test marked with it passed in this run.
- tests/listed_misses.yaml names test cases that fail today and stay in, each
  with its reason: their failure does not fail the run, is printed at the end
  and goes on the list of unmet figures. A listed miss that passes fails the
  run, so that the list is mended at once.
- A test that is skipped (pytest.skip, a skipif or xfail mark, an empty
  parametrisation, a module skipped at collection) is a failure of its gate
  (quorumcells library specification, §8 "Bounds", §12 every gate,
  test_skipped): its report is turned into a failure naming the gate (its
  fault markers, else its module) and the test, it is recorded as failed,
  never passed, the run exits non-zero and the terminal summary lists it. A
  listed miss that is skipped is such a failure too, not a listed miss.
- The fixture `patched_copy` makes a copy of the project's package, cells
  and tech with one deliberate test bug of tests/cases/patches/ applied to
  one file of the copy (never to the product).
- The outcome of every test goes to build/test-results.json (QC_BUILD
  respected), which `python -m quorumcells.unmet` reads; a test that did not
  run (deselected) has no entry, so its faults do not count as caught.
"""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path

import pytest
import yaml

REPO = Path(__file__).resolve().parents[1]
MISSES_FILE = REPO / "tests" / "listed_misses.yaml"
_results: dict[str, dict] = {}


def _misses() -> dict[str, str]:
    if not MISSES_FILE.is_file():
        return {}
    data = yaml.safe_load(MISSES_FILE.read_text()) or {}
    if not isinstance(data, dict):
        raise pytest.UsageError(f"{MISSES_FILE}: not a mapping of test id -> reason")
    for k, v in data.items():
        if not isinstance(v, str) or not v.strip():
            raise pytest.UsageError(f"{MISSES_FILE}: {k} has no reason")
    return data


@pytest.fixture
def patched_copy(tmp_path):
    """make(target, patch): a copy of quorumcells/, cells/ and tech/ in
    tmp_path/copy with the deliberate test bug `patch` (a file of
    tests/cases/patches/) applied to the copy's `target` (a path below the
    copy); returns the copy's root, to run with PYTHONPATH set to it."""
    from quorumcells import tools

    def make(target: str, patch: Path) -> Path:
        work = tmp_path / "copy"
        shutil.copytree(REPO / "quorumcells", work / "quorumcells",
                        ignore=shutil.ignore_patterns("__pycache__"))
        for d in ("cells", "tech"):
            shutil.copytree(REPO / d, work / d)
        cp = tools.run([tools.which("patch"), "--no-backup-if-mismatch", "-i", str(patch),
                        str(work / target)], cwd=work, log=work / "patch.log", timeout=60)
        assert cp.returncode == 0, (work / "patch.log").read_text()
        return work
    return make


def pytest_configure(config):
    config.addinivalue_line("markers", "fault(gate, fault_id): the §12 fault this test plants")
    config._qc_misses = _misses()


def _gates(item) -> list[str]:
    """The gates a test belongs to: those of its fault markers, else its module."""
    gates = [str(m.args[0]) for m in item.iter_markers("fault") if m.args]
    return sorted(set(gates)) or [f"(no fault marker; module {item.nodeid.split('::')[0]})"]


def _skip_reason(rep) -> str:
    if hasattr(rep, "wasxfail"):
        return f"xfail ({'passed' if rep.passed else 'failed'}): {rep.wasxfail or 'no reason'}"
    lr = rep.longrepr
    if isinstance(lr, tuple) and len(lr) == 3:
        return str(lr[2])
    return str(lr)


def _skipped_message(nodeid: str, gates: list[str], reason: str) -> str:
    return (f"test skipped, a failure of gate {', '.join(gates)} (quorumcells library "
            f"specification, §12, test_skipped): {nodeid}: {reason}")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    misses = item.config._qc_misses
    entry = _results.setdefault(item.nodeid, {
        "outcome": "passed", "faults": [list(m.args) for m in item.iter_markers("fault")]})
    if rep.skipped or hasattr(rep, "wasxfail"):
        # a skip is never a pass: the report becomes a failure (and the
        # session counts it, which it does not while wasxfail is set)
        gates = _gates(item)
        msg = _skipped_message(item.nodeid, gates, _skip_reason(rep))
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail
        rep.outcome = "failed"
        rep.longrepr = msg
        entry.update(outcome="failed", skipped=True, gates=gates, message=msg)
        return
    if rep.failed and not entry.get("skipped"):
        entry["outcome"] = "failed"
        entry["message"] = str(rep.longrepr)[-600:]
    if entry.get("skipped"):
        return                      # a skipped listed miss stays a failure
    if rep.when == "teardown" and item.nodeid in misses:
        if entry["outcome"] == "failed":
            entry["outcome"] = "listed_miss"
            entry["reason"] = misses[item.nodeid]
        else:
            entry["outcome"] = "failed"
            entry["message"] = "listed miss passed: take it off tests/listed_misses.yaml"
            rep.outcome = "failed"
            rep.longrepr = entry["message"]
            return
    if item.nodeid in misses and rep.failed:
        rep.outcome = "passed"
        rep.sections.append(("listed miss", misses[item.nodeid]))


def pytest_collectreport(report):
    """A module or class skipped at collection (pytest.skip(allow_module_level=True),
    importorskip): none of its tests runs, a failure of its gate. Recorded and
    the run's exit status made non-zero at its end (a collection error would
    stop every other test)."""
    if report.skipped:
        gates = [f"(module {report.nodeid})"]
        msg = _skipped_message(report.nodeid, gates, _skip_reason(report))
        _results[report.nodeid] = {"outcome": "failed", "faults": [], "skipped": True,
                                   "gates": gates, "message": msg}


def pytest_sessionfinish(session, exitstatus):
    if any(v.get("skipped") for v in _results.values()) and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    out = Path(os.environ.get("QC_BUILD") or REPO / "build") / "test-results.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    old = {}
    if out.is_file() and os.environ.get("QC_RESULTS_MERGE"):
        old = json.loads(out.read_text())
    old.update(_results)
    out.write_text(json.dumps(old, indent=1, sort_keys=True) + "\n")


def pytest_terminal_summary(terminalreporter):
    skipped = [(k, v) for k, v in _results.items() if v.get("skipped")]
    if skipped:
        terminalreporter.section("skipped tests: failures of their gates (§12 test_skipped)",
                                 red=True)
        for k, v in skipped:
            terminalreporter.write_line(v["message"])
    missed = [(k, v) for k, v in _results.items() if v["outcome"] == "listed_miss"]
    if missed:
        terminalreporter.section("listed misses (on the list of unmet figures)")
        for k, v in missed:
            terminalreporter.write_line(f"{k}: {v['reason']}")
