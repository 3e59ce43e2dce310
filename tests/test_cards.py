"""Cell cards (cells/<cell>/cell.yaml) and the family table: a card with an
unknown family, a missing, unknown or mistyped field fails naming the file
and the field; the family table's Liberty form agrees with its next-state
function."""
import itertools
from pathlib import Path

import pytest
import yaml

from quorumcells import cards, config, logic, stategraph
from quorumcells.families import FAMILIES

CARD = yaml.safe_load((config.CELLS_DIR / "c2_vanberkel_1" / "cell.yaml").read_text())


def _write(tmp_path: Path, data) -> Path:
    p = tmp_path / "cell.yaml"
    p.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return p


def test_every_card_reads():
    cs = cards.cards()
    assert [c.cell for c in cs] == cards.cells()
    assert {"inv_1", "tap_1", "c2_vanberkel_1"} <= set(cards.cells())
    for c in cs:
        if c.characterise:
            assert set(c.bench) == set(cards.liberty_corners())


def test_a_good_copy_reads(tmp_path):
    c = cards.read("c2_copy_1", _write(tmp_path, CARD))
    assert c.family.name == "c2" and c.vmin
    assert c.bench["tt_025C_1v80"] == tuple(CARD["bench"]["tt_025C_1v80"])


@pytest.mark.parametrize("field", cards.FIELDS)
def test_missing_field_is_named(tmp_path, field):
    d = dict(CARD)
    del d[field]
    p = _write(tmp_path, d)
    with pytest.raises(cards.CardError, match=rf"{p}: field '{field}' missing"):
        cards.read("c2_copy_1", p)


def test_unknown_family_is_named(tmp_path):
    p = _write(tmp_path, {**CARD, "family": "nokit_c2"})
    with pytest.raises(cards.CardError, match=rf"{p}: field 'family': unknown family 'nokit_c2'"):
        cards.read("c2_copy_1", p)


def test_unknown_field_is_named(tmp_path):
    p = _write(tmp_path, {**CARD, "vmn": True})
    with pytest.raises(cards.CardError, match=rf"{p}: field 'vmn' unknown"):
        cards.read("c2_copy_1", p)


@pytest.mark.parametrize("field", cards.FLAGS)
def test_flag_not_a_boolean_is_named(tmp_path, field):
    p = _write(tmp_path, {**CARD, field: "yes"})
    with pytest.raises(cards.CardError, match=rf"{p}: field '{field}': true or false"):
        cards.read("c2_copy_1", p)


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "tt_025C_1v80"])
def test_bench_point_missing_at_a_corner_is_named(tmp_path, corner):
    d = {**CARD, "bench": {k: v for k, v in CARD["bench"].items() if k != corner}}
    p = _write(tmp_path, d)
    with pytest.raises(cards.CardError, match=rf"{p}: field 'bench' at {corner}"):
        cards.read("c2_copy_1", p)


@pytest.mark.parametrize("point", [[7, 0], [0, 7], [-1, 0], [0], [0.0, 0], [True, 0]])
def test_bench_point_outside_the_table_is_named(tmp_path, point):
    """7 is one past the last position of a 7x7 table; 6 is the last (passes)."""
    d = {**CARD, "bench": {**CARD["bench"], "ss_n40C_0v50": point}}
    p = _write(tmp_path, d)
    with pytest.raises(cards.CardError, match=rf"{p}: field 'bench' at ss_n40C_0v50"):
        cards.read("c2_copy_1", p)
    d["bench"]["ss_n40C_0v50"] = [6, 6]
    assert cards.read("c2_copy_1", _write(tmp_path, d)).bench["ss_n40C_0v50"] == (6, 6)


def test_bench_point_of_a_corner_that_is_not_liberty_is_named(tmp_path):
    p = _write(tmp_path, {**CARD, "bench": {**CARD["bench"], "ss_125C_0v50": [0, 0]}})
    with pytest.raises(cards.CardError, match=rf"{p}: field 'bench': 'ss_125C_0v50' is not a "
                                              "Liberty corner"):
        cards.read("c2_copy_1", p)


def test_tap_cell_cannot_be_characterised(tmp_path):
    p = _write(tmp_path, {"family": "tap", "vmin": False, "characterise": True,
                          "functional": False, "dc_test": True, "bench": CARD["bench"]})
    with pytest.raises(cards.CardError, match=rf"{p}: field 'characterise'"):
        cards.read("tap_9", p)


@pytest.mark.fault("cards", "input_garbled")
@pytest.mark.parametrize("text,what", [
    ("", ": not a mapping of fields"),
    ("family: [c2\n", ": not YAML: "),
    ("- c2\n", ": not a mapping of fields"),
], ids=["empty", "not_yaml", "a_list"])
def test_garbled_card_is_named(tmp_path, text, what):
    p = _write(tmp_path, text)
    with pytest.raises(cards.CardError) as ei:
        cards.read("c2_copy_1", p)
    assert str(ei.value).startswith(f"{p}{what}"), str(ei.value)
    if "YAML" in what:                # the parser's own mark: the line at fault
        assert "line 2" in str(ei.value), str(ei.value)


@pytest.mark.fault("cards", "input_garbled")
def test_cards_gate_names_the_garbled_card(tmp_path, monkeypatch, capsys):
    """python -m quorumcells.cards check on a copy of cells/ with one card
    garbled (a deliberate test bug): exit 1, naming the file and the field;
    the unchanged copy passes."""
    import shutil
    d = tmp_path / "cells"
    shutil.copytree(config.CELLS_DIR, d, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(config, "CELLS_DIR", d)
    assert cards.main(["check"]) == 0
    capsys.readouterr()
    card = d / "inv_1" / "cell.yaml"
    card.write_text(card.read_text().replace("characterise: true", "characterise: yes please"))
    assert cards.main(["check"]) == 1
    err = capsys.readouterr().err
    assert f"cards: {card}: field 'characterise': true or false, not 'yes please'" in err, err


@pytest.mark.fault("cards", "input_missing")
def test_missing_card_is_named(tmp_path):
    with pytest.raises(cards.CardError) as ei:
        cards.read("c2_copy_1", tmp_path / "cell.yaml")
    assert str(ei.value) == f"{tmp_path / 'cell.yaml'}: no card (cells/<cell>/cell.yaml)"


def test_folder_without_its_card_fails_the_make_include(tmp_path, monkeypatch):
    d = tmp_path / "cells"
    for c in ("inv_1", "c2_vanberkel_1"):
        (d / c).mkdir(parents=True)
        for f in (config.CELLS_DIR / c).iterdir():
            if f.is_file():
                (d / c / f.name).write_text(f.read_text())
    (d / "c2_vanberkel_1" / "cell.yaml").unlink()
    monkeypatch.setattr(config, "CELLS_DIR", d)
    assert cards.cells() == ["inv_1"]
    with pytest.raises(cards.CardError, match="c2_vanberkel_1: a cell folder without its card"):
        cards.make_include()


def test_folder_without_its_stick_file_is_named(tmp_path, monkeypatch):
    d = tmp_path / "cells" / "inv_1"
    d.mkdir(parents=True)
    for f in ("inv_1.py", "cell.yaml"):
        (d / f).write_text((config.CELLS_DIR / "inv_1" / f).read_text())
    monkeypatch.setattr(config, "CELLS_DIR", tmp_path / "cells")
    with pytest.raises(cards.CardError, match="has no inv_1.stick"):
        cards.read("inv_1")


# ------------------------------------------------------------- families

def _form_mismatches(f) -> list:
    """(inputs, present outputs, Liberty form's next, next_state's) where the
    two differ, over every state."""
    out = []
    for ins in itertools.product((0, 1), repeat=len(f.inputs)):
        for outs in itertools.product((0, 1), repeat=len(f.outputs)):
            env = dict(zip(f.inputs, ins))
            if f.kind == "combinational":
                lib = tuple(logic.evaluate(f.functions[o], env) for o in f.outputs)
            else:
                t_in, rows = logic.parse_statetable(" ".join(f.inputs), f.table)
                (o,) = f.outputs
                node = logic.statetable_next(t_in, rows, env, outs[0])
                lib = (logic.evaluate(f.state_functions[o], {f.node: node}),)
            if lib != f.next(ins, outs):
                out.append((ins, outs, lib, f.next(ins, outs)))
    return out


@pytest.mark.parametrize("name", sorted(n for n, f in FAMILIES.items() if f.kind != "tap"))
def test_liberty_form_is_the_next_state_function(name):
    """Every (inputs, present outputs): the Liberty form's next outputs equal
    next_state's; the static states of both are the same."""
    f = FAMILIES[name]
    assert _form_mismatches(f) == []
    by_next = {ins + outs for ins, outs in stategraph.stable_states(f)}
    by_lib = {tuple(s[p] for p in f.inputs + f.outputs) for s in f.static_states()}
    assert by_next == by_lib


def test_c2_next_state_holds_and_follows():
    f = FAMILIES["c2"]
    assert f.next((1, 0), (0,)) == (0,) and f.next((1, 0), (1,)) == (1,)
    assert f.next((1, 1), (0,)) == (1,) and f.next((0, 0), (1,)) == (0,)


def test_a_c2_that_does_not_hold_is_seen_by_the_form_check():
    """A copy of the C2 family whose next-state function forgets to hold Q
    differs from its statetable in exactly the two held states with Q = 1."""
    import dataclasses
    f = dataclasses.replace(FAMILIES["c2"], next_state={"Q": "A&B"})
    assert sorted((m[0], m[1]) for m in _form_mismatches(f)) == [((0, 1), (1,)), ((1, 0), (1,))]
