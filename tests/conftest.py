"""Test-run bookkeeping shared by every test.

- `@pytest.mark.fault(gate, fault_id)` names the fault of the quorumcells
  library specification, §12 (or of the issue's fault list) that a test plants;
  the list of unmet figures counts a fault as planted and caught only when a
  test marked with it passed in this run.
- tests/listed_misses.yaml names test cases that fail today and stay in, each
  with its reason: their failure does not fail the run, is printed at the end
  and goes on the list of unmet figures. A listed miss that passes fails the
  run, so that the list is mended at once.
- The outcome of every test goes to build/test-results.json, which
  `python -m quorumcells.unmet` reads.
"""
from __future__ import annotations

import json
import os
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


def pytest_configure(config):
    config.addinivalue_line("markers", "fault(gate, fault_id): the §12 fault this test plants")
    config._qc_misses = _misses()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    misses = item.config._qc_misses
    entry = _results.setdefault(item.nodeid, {
        "outcome": "passed", "faults": [list(m.args) for m in item.iter_markers("fault")]})
    if rep.failed:
        entry["outcome"] = "failed"
        entry["message"] = str(rep.longrepr)[-600:]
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


def pytest_sessionfinish(session, exitstatus):
    out = Path(os.environ.get("QC_BUILD") or REPO / "build") / "test-results.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    old = {}
    if out.is_file() and os.environ.get("QC_RESULTS_MERGE"):
        old = json.loads(out.read_text())
    old.update(_results)
    out.write_text(json.dumps(old, indent=1, sort_keys=True) + "\n")


def pytest_terminal_summary(terminalreporter):
    missed = [(k, v) for k, v in _results.items() if v["outcome"] == "listed_miss"]
    if missed:
        terminalreporter.section("listed misses (on the list of unmet figures)")
        for k, v in missed:
            terminalreporter.write_line(f"{k}: {v['reason']}")
