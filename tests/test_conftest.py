"""The test-run bookkeeping of tests/conftest.py (quorumcells library
specification, §8 "Bounds": a test that is skipped or never runs is a failure
of its gate; §12, every gate, test_skipped).

Each test runs an inner pytest session (pytest's pytester) on a copy of
tests/conftest.py laid out as in the repository (<dir>/tests/conftest.py,
results in <dir>/build through QC_BUILD), with test files written here. Every
skip the inner files contain is a deliberate test bug planted to be caught.
"""
from __future__ import annotations

import json
import textwrap
from pathlib import Path

import pytest

from quorumcells import unmet

pytest_plugins = ["pytester"]

CONFTEST = Path(__file__).resolve().parent / "conftest.py"

# the gates of the project (quorumcells library specification, §12; the issue's
# list), and any other the list of unmet figures knows
GATES = ["stick", "template", "gds2mag", "drc", "library_drc", "lvs", "pex", "cdl", "contacts",
         "function", "vmin", "edges", "char", "liberty", "lef", "verilog", "committed_views",
         "bench", "correlation", "cards", "datasheet", "kit", "kit_xor", "report"]
GATES += sorted(set(getattr(unmet, "GATES", {})) - set(GATES))

# the ways a test can be skipped; each planted test carries the gate's marker
PLANTED = '''\
"""Deliberate test bugs: every test here but test_runs is skipped one way or another."""
import pytest

GATE = "{gate}"
FAULT = pytest.mark.fault(GATE, "input_missing")


@pytest.fixture
def skipping_fixture():
    pytest.skip("deliberate test bug: a fixture that skips")


@FAULT
def test_skip_call():
    pytest.skip("deliberate test bug: pytest.skip in the test")


@FAULT
@pytest.mark.skipif(True, reason="deliberate test bug: skipif")
def test_skipif():
    pass


@FAULT
@pytest.mark.xfail(reason="deliberate test bug: xfail that fails")
def test_xfail():
    assert False


@FAULT
@pytest.mark.xfail(reason="deliberate test bug: xfail that passes")
def test_xpass():
    pass


@FAULT
@pytest.mark.parametrize("x", [])
def test_empty_parametrisation(x):
    pass


@FAULT
def test_skip_setup(skipping_fixture):
    pass


@pytest.mark.fault(GATE, "tool_missing")
def test_runs():
    pass
'''
SKIPPED = ["test_skip_call", "test_skipif", "test_xfail", "test_xpass",
           "test_empty_parametrisation", "test_skip_setup"]


def inner(pytester, monkeypatch, files: dict[str, str], misses: str | None = None,
          args: tuple = ()):
    """Run the inner session; return (result, results JSON)."""
    tests = pytester.path / "tests"
    tests.mkdir(exist_ok=True)
    (tests / "conftest.py").write_text(CONFTEST.read_text())
    if misses is not None:
        (tests / "listed_misses.yaml").write_text(misses)
    for name, text in files.items():
        (tests / name).write_text(textwrap.dedent(text))
    build = pytester.path / "build"
    monkeypatch.setenv("QC_BUILD", str(build))
    monkeypatch.delenv("QC_RESULTS_MERGE", raising=False)
    res = pytester.runpytest("-p", "no:cacheprovider", "tests", *args)
    out = build / "test-results.json"
    assert out.is_file(), res.stdout.str()
    return res, json.loads(out.read_text())


def caught(data: dict) -> set[tuple[str, str]]:
    """Faults counted caught, by the rule of quorumcells.unmet: a marked test that passed."""
    return {tuple(m[:2]) for v in data.values() if v.get("outcome") == "passed"
            for m in v.get("faults", [])}


@pytest.mark.parametrize("gate", [pytest.param(g, marks=pytest.mark.fault(g, "test_skipped"))
                                  for g in GATES])
def test_skipped_test_fails_its_gate(pytester, monkeypatch, gate):
    res, data = inner(pytester, monkeypatch, {"test_planted.py": PLANTED.format(gate=gate)})
    text = res.stdout.str()
    assert res.ret == pytest.ExitCode.TESTS_FAILED, text
    ids = {k.split("::")[-1].split("[")[0]: k for k in data}
    assert set(SKIPPED) | {"test_runs"} <= set(ids), sorted(data)
    for name in SKIPPED:
        e = data[ids[name]]
        assert e["outcome"] == "failed", (name, e)
        assert e["skipped"] is True and e["gates"] == [gate]
        assert f"a failure of gate {gate} " in e["message"] and name in e["message"], e
        # the terminal summary names it too
        assert f"failure of gate {gate} " in text and ids[name] in text
    assert data[ids["test_runs"]]["outcome"] == "passed"
    # no skipped test is counted: only the test that ran catches its fault
    assert caught(data) == {(gate, "tool_missing")}
    assert "skipped tests: failures of their gates" in text
    res.assert_outcomes(passed=1, failed=3, errors=3)   # skips in setup show as errors


def test_empty_parametrisation_alone_fails(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {"test_e.py": '''
        import pytest

        @pytest.mark.fault("lvs", "ports_swapped")
        @pytest.mark.parametrize("case", [])
        def test_cases(case):
            pass
        '''})
    assert res.ret == pytest.ExitCode.TESTS_FAILED
    (k, e), = data.items()
    assert e["outcome"] == "failed" and "got empty parameter set" in e["message"]
    assert "gate lvs" in e["message"] and "test_cases" in e["message"]
    assert caught(data) == set()


def test_module_skipped_at_collection_fails(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {
        "test_m.py": '''
        import pytest
        pytest.skip("deliberate test bug: a module skipped whole", allow_module_level=True)

        @pytest.mark.fault("drc", "input_missing")
        def test_never_runs():
            pass
        ''',
        "test_ok.py": "def test_ok():\n    pass\n"})
    assert res.ret == pytest.ExitCode.TESTS_FAILED, res.stdout.str()
    e = data["tests/test_m.py"]
    assert e["outcome"] == "failed" and "tests/test_m.py" in e["message"]
    assert "a module skipped whole" in e["message"]
    assert data["tests/test_ok.py::test_ok"]["outcome"] == "passed"
    assert caught(data) == set()


def test_unmarked_skip_names_its_module(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {"test_u.py": '''
        import pytest

        def test_u():
            pytest.skip("deliberate test bug")
        '''})
    assert res.ret == pytest.ExitCode.TESTS_FAILED
    e = data["tests/test_u.py::test_u"]
    assert e["outcome"] == "failed" and "no fault marker; module tests/test_u.py" in e["message"]


def test_all_pass_exits_zero(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {"test_p.py": '''
        import pytest

        @pytest.mark.fault("pex", "input_missing")
        def test_p():
            pass
        '''})
    assert res.ret == pytest.ExitCode.OK
    assert caught(data) == {("pex", "input_missing")}
    assert "skipped tests" not in res.stdout.str()


def test_deselected_fault_test_is_not_caught(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {"test_d.py": '''
        import pytest

        @pytest.mark.fault("bench", "input_missing")
        def test_planted():
            pass

        def test_other():
            pass
        '''}, args=("-k", "test_other"))
    assert res.ret == pytest.ExitCode.OK
    assert "tests/test_d.py::test_planted" not in data
    assert caught(data) == set()


MISSES_FILE = '''\
"tests/test_l.py::test_listed_fails": "a reason"
"tests/test_l.py::test_listed_passes": "another reason"
"tests/test_l.py::test_listed_skipped": "a third reason"
'''


def test_listed_misses_still_work(pytester, monkeypatch):
    res, data = inner(pytester, monkeypatch, {"test_l.py": '''
        import pytest

        @pytest.mark.fault("liberty", "nan")
        def test_listed_fails():
            assert False, "fails today"

        def test_listed_passes():
            pass

        @pytest.mark.fault("liberty", "table_missing")
        def test_listed_skipped():
            pytest.skip("deliberate test bug: a listed miss that is skipped")
        '''}, misses=MISSES_FILE)
    text = res.stdout.str()
    assert res.ret == pytest.ExitCode.TESTS_FAILED, text
    f = data["tests/test_l.py::test_listed_fails"]
    assert f["outcome"] == "listed_miss" and f["reason"] == "a reason"
    p = data["tests/test_l.py::test_listed_passes"]
    assert p["outcome"] == "failed" and "listed miss passed" in p["message"]
    s = data["tests/test_l.py::test_listed_skipped"]
    assert s["outcome"] == "failed" and s["skipped"] is True and "gate liberty" in s["message"]
    assert caught(data) == set()
    assert "listed misses (on the list of unmet figures)" in text
