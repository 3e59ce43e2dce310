"""The list of unmet figures (quorumcells.unmet): every fault key of the
spec's fault list is on it until a test marked with it passes; every gate of
the project carries the every-gate faults; no row leaves because a folder or a
cell exists, only when its figures or verdicts do."""
import copy
import json

import pytest

from quorumcells import config, unmet


def test_every_fault_key_of_the_spec_is_expected():
    spec = config.spec()
    want = unmet.expected_faults(spec)
    for key, ids in spec["faults"].items():
        if not isinstance(ids, list):
            continue
        if key == "every_gate":
            for gate in unmet.GATES:
                for x in ids:
                    if x in unmet.TOOL_FAULTS and unmet.GATES[gate] not in unmet.TOOL_FAULTS[x]:
                        continue
                    assert (gate, x) in want, (gate, x)
        else:
            for x in ids:
                assert (key, x) in want, (key, x)


def test_a_new_fault_key_in_the_spec_shows_up():
    spec = copy.deepcopy(config.spec())
    spec["faults"]["nokit_row"] = ["made_up_fault"]
    assert ("nokit_row", "made_up_fault") in unmet.expected_faults(spec)


def test_every_gate_is_listed():
    for gate in ("cdl", "datasheet", "kit", "library_drc", "contacts", "function",
                 "kit_xor", "committed_views"):
        assert gate in unmet.GATES
        assert (gate, "input_missing") in unmet.expected_faults(config.spec())
        assert (gate, "test_skipped") in unmet.expected_faults(config.spec())


def _rows(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_BUILD", str(tmp_path / "build"))
    return [f"[{r['section']}] {r['item']}: {r['reason']}" for r in unmet.collect()]


def test_rows_stay_when_only_folders_exist(tmp_path, monkeypatch):
    """§7, §9 and §11 rows leave only when their figures exist: empty folders
    where the figures would be leave every row in place."""
    b = tmp_path / "build"
    for d in ("cells/dff_tspc_1/retention", "blocks/pipeline4", "report", "kitxor",
              "committed"):
        (b / d).mkdir(parents=True)
    rows = "\n".join(_rows(tmp_path, monkeypatch))
    assert "[§7] TSPC flip-flop retention" in rows
    assert "[§9] block pipeline4" in rows
    assert "[§11] three 2-input C-element topologies" in rows
    assert "[§8] not a kit cell" in rows
    assert "[§8] committed views" in rows


def test_a_failing_verdict_keeps_its_row(tmp_path, monkeypatch):
    b = tmp_path / "build"
    (b / "kitxor").mkdir(parents=True)
    (b / "kitxor" / "kitxor.json").write_text(json.dumps({"pass": False}))
    assert any(r.startswith("[§8] not a kit cell") for r in _rows(tmp_path, monkeypatch))
    (b / "kitxor" / "kitxor.json").write_text(json.dumps({"pass": True}))
    assert not any(r.startswith("[§8] not a kit cell") for r in _rows(tmp_path, monkeypatch))


def test_no_results_file_is_a_row(tmp_path, monkeypatch):
    rows = _rows(tmp_path, monkeypatch)
    assert any("no build/test-results.json" in r for r in rows)


def test_a_skipped_or_failed_test_does_not_catch_its_fault(tmp_path, monkeypatch):
    b = tmp_path / "build"
    b.mkdir()
    res = {"t::a": {"outcome": "failed", "faults": [["contacts", "rail_mcon_removed"]]},
           "t::b": {"outcome": "skipped", "faults": [["contacts", "one_licon_removed"]]},
           "t::c": {"outcome": "passed", "faults": [["contacts", "only_contact_removed"]]}}
    (b / "test-results.json").write_text(json.dumps(res))
    rows = "\n".join(_rows(tmp_path, monkeypatch))
    assert "fault contacts: rail_mcon_removed" in rows
    assert "fault contacts: one_licon_removed" in rows
    assert "fault contacts: only_contact_removed" not in rows
    assert "[failed] t::a" in rows
    assert "[failed] t::b: test skipped" in rows


def test_vmin_resimulation_row_leaves_only_with_a_passing_report(tmp_path, monkeypatch):
    """The independent bench's Vmin check at each Vmin corner: a row until its
    report says PASS (a failing or missing report keeps it)."""
    vm = config.spec()["vmin"]
    corners = [vm["target_corner"]] + list(vm["listed_corners"])
    b = tmp_path / "build" / "bench"
    b.mkdir(parents=True)
    rows = "\n".join(_rows(tmp_path, monkeypatch))
    for k in corners:
        assert f"[§5.2] Vmin re-simulated at {k}" in rows
    (b / f"vmin.{corners[0]}.txt").write_text("RESULT: FAIL (1 misses) at x\n  MISS y\n")
    (b / f"vmin.{corners[1]}.txt").write_text("RESULT: PASS (6 claims at 2 cells and rows agree)\n")
    rows = "\n".join(_rows(tmp_path, monkeypatch))
    assert f"[§5.2] Vmin re-simulated at {corners[0]}" in rows
    assert f"[§5.2] Vmin re-simulated at {corners[1]}" not in rows
    assert f"[§5.2] Vmin re-simulated at {corners[2]}" in rows


def _pcell_rows(res):
    rows = []
    unmet.pcell_rows(res, lambda sec, item, why: rows.append(f"[{sec}] {item}: {why}"))
    return rows


def test_parts_without_a_pcell_are_rows_whatever_the_tests_say():
    """The guard ring and the li1-met1-met2 via stack have no PCell: each is a
    row with its Magic DRC and extraction tests, even when every named test
    passed."""
    res = {tid: {"outcome": "passed"} for t in unmet.PCELL_TESTS.values() for tid in t.values()}
    rows = "\n".join(_pcell_rows(res))
    assert "[§9] PCell guard ring: not built" in rows
    assert "[§9] PCell li1-met1-met2 via stack: not built" in rows
    assert "Magic DRC and extraction tests are not built" in rows
    assert rows.count("[§9] PCell") == 2, rows


def test_a_built_part_leaves_only_when_its_tests_passed():
    ok = {"tests/test_pcells.py::test_tap_drc[ptap]": {"outcome": "passed"},
          "tests/test_pcells.py::test_tap_drc[ntap]": {"outcome": "passed"},
          "tests/test_pcells.py::test_tap_extraction[ptap]": {"outcome": "passed"},
          "tests/test_pcells.py::test_tap_extraction[ntap]": {"outcome": "failed"}}
    rows = "\n".join(_pcell_rows(ok))
    assert "PCell well and substrate tap: Magic DRC test" not in rows
    assert "PCell well and substrate tap: extraction test: tests/test_pcells.py::" \
           "test_tap_extraction did not pass in this run" in rows
    rows = "\n".join(_pcell_rows(None))
    assert "PCell poly contact: Magic DRC test" in rows and "(not run)" in rows


def test_a_part_whose_pcell_is_gone_is_a_row(monkeypatch):
    from quorumcells import pcells
    monkeypatch.setitem(pcells.PARTS, "poly_contact", ("poly contact", ("no_such_pcell",)))
    rows = "\n".join(_pcell_rows({}))
    assert "[§9] PCell poly contact: not built: no PCell in quorumcells/pcells/ draws it " \
           "(no_such_pcell missing)" in rows


def test_every_part_of_the_parts_list_is_listed():
    from quorumcells import pcells
    assert [w for w, _ in pcells.PARTS.values()] == [
        "fingered nfet/pfet with shared diffusion", "well and substrate tap", "guard ring",
        "li1-met1-met2 via stack", "poly contact"]
    for key, (_, names) in pcells.PARTS.items():
        assert not names or key in unmet.PCELL_TESTS, key
