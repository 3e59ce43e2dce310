"""The kit comparison's gate (python -m quorumcells.char.kit): its input
compare/kit_cells.yaml, the kit's files it reads (the kit cell's netlist,
the kit's LEF) and its tools (ngspice, and Magic through the sign-off's
extract_kit). Each fault fails by name: the file, the kit cell, the field,
the line or the tool (quorumcells library specification, §12, every gate).

Every fault is a deliberate test bug planted in a copy in the test's tmp
folder; the run folders go to a tmp build folder (QC_BUILD). No simulator
runs here: each case stops before ngspice would start, or at its start.
"""
import json
from pathlib import Path

import pytest
import yaml

from quorumcells import config
from quorumcells.char import kit as K
from quorumcells.char import vmin as V

FIX = Path(__file__).parent / "cases" / "char"
INV = FIX / "qc12t__inv_1.spice"
CORNER = config.spec()["vmin"]["target_corner"]
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_MAJ = "sky130_fd_sc_hd__maj3_1"


@pytest.fixture
def tmp_repo(tmp_path, monkeypatch):
    """The kit list read from <tmp>/compare/kit_cells.yaml (a copy of the
    project's unless a test writes another), the build folder a tmp one."""
    monkeypatch.setenv("QC_SHARED", str(config.shared_dir()))
    monkeypatch.setenv("QC_BUILD", str(tmp_path / "build"))
    src = config.REPO / "compare" / "kit_cells.yaml"
    (tmp_path / "compare").mkdir()
    (tmp_path / "compare" / "kit_cells.yaml").write_text(src.read_text())
    monkeypatch.setattr(config, "REPO", tmp_path)
    monkeypatch.setattr(K.KIT_CELLS, "_data", None)      # read the copy when first used
    config._load_yaml.cache_clear()
    yield tmp_path / "compare" / "kit_cells.yaml"
    config._load_yaml.cache_clear()


def kit_inv_netlist(dst: Path) -> Path:
    """The fixture's inv_1 under the kit inverter's name and port order: a
    stand-in netlist for the gate's netlist input (not the kit's layout)."""
    dst.write_text(INV.read_text().replace(".SUBCKT qc12t__inv_1 A Y VPWR VGND VPB VNB",
                                           f".SUBCKT {KIT_INV} A VGND VNB VPB VPWR Y"))
    return dst


def test_the_kit_list_reads():
    cells = K.load_kit_cells()
    assert list(cells) == [KIT_INV, KIT_MAJ]
    assert cells[KIT_MAJ]["func"].name == "c2" and cells[KIT_MAJ]["pin_ports"] == {"Q": ["X", "C"]}
    assert cells[KIT_INV]["compare"] == "inv_1"
    assert cells[KIT_MAJ]["own_inv"] == KIT_INV and cells[KIT_INV]["own_inv"] == KIT_INV


def test_an_unchanged_copy_of_the_list_reads(tmp_repo):
    assert list(K.load_kit_cells()) == [KIT_INV, KIT_MAJ]


# ---------------------------------------------------------------- input missing

@pytest.mark.fault("kit", "input_missing")
def test_kit_list_missing_fails_naming_the_file(tmp_repo, capsys):
    tmp_repo.unlink()
    assert K.main(["--cell", KIT_INV]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {tmp_repo}: missing file: {tmp_repo}" in err, err


def test_vmin_of_a_kit_cell_without_the_list_fails_by_name(tmp_repo, capsys):
    tmp_repo.unlink()
    assert V.main(["--kit", KIT_INV, "--netlist", str(INV), "--driver", str(INV)]) == 1
    err = capsys.readouterr().err
    assert f"{KIT_INV} @ {CORNER}, arc (kit list): {tmp_repo}: missing file" in err, err


@pytest.mark.fault("kit", "input_missing")
def test_kit_netlist_missing_fails_naming_the_file(tmp_repo, tmp_path, capsys):
    none = tmp_path / "none.spice"
    assert K.main(["--cell", KIT_INV, "--netlist", str(none), "--driver", str(INV)]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): netlist missing: {none}" in err, err


@pytest.mark.fault("kit", "input_missing")
def test_kit_lef_missing_fails_naming_the_file(tmp_path):
    with pytest.raises(K.SimError) as ei:
        K.lef_area(KIT_INV, CORNER, tmp_path / "none.lef")
    assert str(ei.value) == (f"{KIT_INV} @ {CORNER}, arc (area): the kit's LEF missing: "
                             f"{tmp_path / 'none.lef'}")


@pytest.mark.fault("kit", "input_missing")
def test_kit_layout_missing_fails_naming_the_kit(tmp_repo, monkeypatch, capsys):
    """Without --netlist the kit cell's layout is read from the kit; a kit
    that is not on this machine (the made-up name nokit) fails by name."""
    monkeypatch.setenv("QC_PDK", "nokit")
    assert K.main(["--cell", KIT_INV, "--driver", str(INV)]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): extract_kit failed: " in err, err
    assert "nokit" in err and "not found" in err and str(config.pdk_root() / "nokit") in err, err


# ---------------------------------------------------------------- input garbled

@pytest.mark.fault("kit", "input_garbled")
@pytest.mark.parametrize("garble,msg", [
    # Deliberate test bugs in copies of compare/kit_cells.yaml
    (lambda t: t.replace("  family: c2\n", "  family: [c2\n"), ": not YAML: "),
    (lambda t: t.replace("  family: c2\n", ""), f": {KIT_MAJ}: field 'family' missing"),
    (lambda t: t.replace("  family: c2\n", "  family: nokit_c2\n"),
     f": {KIT_MAJ}: field 'family': "),
    (lambda t: t.replace("  pin_ports: {Q: [X, C]}\n", "  pin_ports: [X, C]\n"),
     f": {KIT_MAJ}: field 'pin_ports': a mapping, not ['X', 'C']"),
    (lambda t: t.replace("  note: \"the kit's inv_1\"\n", ""),
     f": {KIT_INV}: field 'note' missing"),
    (lambda t: "- " + KIT_INV + "\n", ": not a YAML mapping"),
    (lambda t: t[:t.rindex("  own_inv: ")] + t[t.rindex("  own_inv: "):].split("\n", 1)[1],
     f": {KIT_MAJ}: field 'own_inv' missing"),
    (lambda t: t[:t.rindex("  own_inv: ")] + f"  own_inv: {KIT_MAJ}\n",
     f": {KIT_MAJ}: field 'own_inv': '{KIT_MAJ}' is not an inverter (family inv) of this list"),
    (lambda t: t[:t.rindex("  own_inv: ")] + "  own_inv: nokit_inv_1\n",
     f": {KIT_MAJ}: field 'own_inv': 'nokit_inv_1' is not an inverter (family inv) of this "
     f"list"),
], ids=["not_yaml", "family_missing", "family_unknown", "pin_ports", "note_missing",
        "a_list", "own_inv_missing", "own_inv_not_an_inverter", "own_inv_unknown"])
def test_kit_list_garbled_fails_naming_file_cell_and_field(tmp_repo, capsys, garble, msg):
    t = tmp_repo.read_text()
    bad = garble(t)
    assert bad != t
    tmp_repo.write_text(bad)
    assert K.main(["--cell", KIT_INV]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {tmp_repo}{msg}" in err, err
    if "not YAML" in msg:            # the parser's mark names the file and the line
        n = bad.splitlines().index("  family: [c2") + 1
        assert f'in "{tmp_repo}", line {n + 1}' in err or f'in "{tmp_repo}", line {n}' in err, err


@pytest.mark.fault("kit", "input_garbled")
def test_kit_netlist_garbled_fails_naming_the_line(tmp_repo, tmp_path, capsys):
    p = kit_inv_netlist(tmp_path / "kit_inv.spice")
    p.write_text(p.read_text().replace(".ENDS", "<<< garbled >>>"))
    assert K.main(["--cell", KIT_INV, "--netlist", str(p), "--driver", str(INV)]) == 1
    n = p.read_text().splitlines().index("<<< garbled >>>") + 1
    err = capsys.readouterr().err
    assert (f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): {p}:{n}: not a netlist line: "
            f"'<<< garbled >>>'") in err, err


@pytest.mark.fault("kit", "input_garbled")
def test_kit_lef_without_the_cell_fails_naming_it(tmp_path):
    lef = tmp_path / "k.lef"
    lef.write_text(f"MACRO {KIT_INV}\n  CLASS CORE ;\nEND {KIT_INV}\n")
    with pytest.raises(K.SimError, match=rf"arc \(area\): MACRO {KIT_INV} has no SIZE in "):
        K.lef_area(KIT_INV, CORNER, lef)
    lef.write_text(f"MACRO {KIT_INV}\n  SIZE 1.38 BY 2.72 ;\nEND {KIT_INV}\n")
    assert K.lef_area(KIT_INV, CORNER, lef) == pytest.approx(1.38 * 2.72)


# ---------------------------------------------------------------- tools missing

@pytest.mark.fault("kit", "tool_missing")
def test_kit_without_ngspice_fails_naming_it(tmp_repo, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("NGSPICE", "/nonexistent/ngspice")
    p = kit_inv_netlist(tmp_path / "kit_inv.spice")
    assert K.main(["--cell", KIT_INV, "--netlist", str(p), "--driver", str(INV)]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (session start): " in err, err
    assert "tool not found: ngspice" in err, err
    assert not (tmp_path / "build" / "kit" / KIT_INV / "vmin" / "vmin.json").exists()


@pytest.mark.fault("kit", "tool_missing")
def test_kit_without_magic_fails_naming_it(tmp_repo, tmp_path, monkeypatch, capsys):
    """Without --netlist the kit cell is extracted by the sign-off's
    extract_kit, which runs Magic."""
    monkeypatch.setenv("MAGIC", "/nonexistent/magic")
    assert K.main(["--cell", KIT_INV, "--driver", str(INV)]) == 1
    err = capsys.readouterr().err
    assert f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): extract_kit failed: " in err, err
    assert "tool not found: magic" in err, err


# ------------------------------------------------- the agreement of its Vmin searches

@pytest.mark.parametrize("apart", [1, 2])
def test_kit_vmin_searches_one_step_apart_pass_two_fail(monkeypatch, capsys, apart):
    vp = config.spec()["vmin"]
    step, allowed = float(vp["step_v"]), int(vp["bisection_agreement_steps"])

    def fake(kc, corner, netlist, driver, out=None, env=K.EQUAL_LOAD, extracted=None):
        v = {"stepped": {"vmin_v": 0.30}, "bisection": {"vmin_v": 0.30 + apart * step},
             "steps_apart": apart}
        c = {"datasheet": {"delay_s": 1e-8, "energy_j": 1e-15, "leakage_w": 1e-12,
                           "area_um2": 3.75}}
        return v, c, apart <= allowed
    monkeypatch.setattr(K, "run_kit_cell", fake)
    rc = K.main(["--cell", KIT_INV])
    err = capsys.readouterr().err
    if apart <= allowed:
        assert rc == 0 and "FAILED" not in err
    else:
        assert rc == 1
        assert (f"kit: FAILED: {KIT_INV} @ {CORNER}: stepped Vmin 0.30 V and bisection Vmin "
                f"{0.30 + apart * step:.2f} V are {apart} step(s) of {step:g} V apart "
                f"(allowed {allowed}): disagree") in err, err


def test_yaml_of_the_list_is_the_one_read():
    """The list the gate reads is the project's compare/kit_cells.yaml."""
    data = yaml.safe_load((config.REPO / "compare" / "kit_cells.yaml").read_text())
    assert set(data) == set(K.load_kit_cells())


# ------------------------------------------- the two environments (issue 7 item 4)

def _fake_benches(monkeypatch, seen):
    """The Vmin and characterisation benches replaced by stand-ins that
    record the inverter they were given and write what the real ones write,
    with the records of the library's inv_1 (which the kit's own environment
    must rewrite)."""
    from quorumcells.char import common

    def vmin_run(dut, driver, corner, out_dir, note):
        seen.append(("vmin", dut.cell, driver.name, out_dir))
        res = {"cell": dut.cell, "bench": {"driver": "inv_1", "load": "FO4 inv_1"},
               "stepped": {"vmin_v": 0.28}, "bisection": {"vmin_v": 0.28}, "steps_apart": 0}
        common.write_json(out_dir / "vmin.json", res)
        return res, True

    def char(dut, driver, corner, out_dir, area, extra=None, edge=None):
        seen.append(("char", dut.cell, driver.name, out_dir))
        res = {"cell": dut.cell, "corner": corner,
               "datasheet": {"delay_s": 1e-6, "energy_j": 1e-15, "leakage_w": 1e-14,
                             "area_um2": area, "bench": "inv_1 driver, FO4 inv_1 load"},
               **{k: v for k, v in (extra or {}).items() if k != "tables"}}
        common.write_json(out_dir / f"{corner}.json", res)
        return res
    monkeypatch.setattr(K.V, "run", vmin_run)
    monkeypatch.setattr(K, "characterise", char)
    monkeypatch.setattr(K, "lef_area", lambda kc, corner, lef=None: 3.7536)


def test_each_environment_runs_its_own_inverter(tmp_repo, tmp_path, monkeypatch, capsys):
    """At equal load the library's inv_1 drives and loads the kit cell; in
    the kit's own environment the kit's inverter does; each writes its own
    folder, and the records name the inverter that ran."""
    seen = []
    _fake_benches(monkeypatch, seen)
    kit = kit_inv_netlist(tmp_path / "kit_inv.spice")
    assert K.main(["--cell", KIT_INV, "--netlist", str(kit), "--driver", str(INV),
                   "--own-driver", str(kit)]) == 0, capsys.readouterr().err
    b = tmp_path / "build" / "kit" / KIT_INV
    assert [(s[0], s[2], s[3]) for s in seen] == [
        ("vmin", "qc12t__inv_1", b / "vmin"), ("char", "qc12t__inv_1", b / "char"),
        ("vmin", KIT_INV, b / "own_env" / "vmin"), ("char", KIT_INV, b / "own_env" / "char")]
    own_c = json.loads((b / "own_env" / "char" / f"{CORNER}.json").read_text())
    own_v = json.loads((b / "own_env" / "vmin" / "vmin.json").read_text())
    eq_c = json.loads((b / "char" / f"{CORNER}.json").read_text())
    assert own_c["datasheet"]["bench"] == f"{KIT_INV} driver, FO4 {KIT_INV} load"
    assert own_v["bench"] == {"driver": KIT_INV, "load": f"FO4 {KIT_INV}"}
    assert own_c["kit"]["environment"] == own_v["kit"]["environment"] == "own_env"
    assert own_c["kit"]["environment_label"] == "in the kit's own environment"
    assert eq_c["kit"]["environment"] == "equal_load"
    assert eq_c["datasheet"]["bench"] == "inv_1 driver, FO4 inv_1 load"
    out = capsys.readouterr().out
    assert f"kit {KIT_INV} @ {CORNER}, at equal load: " in out
    assert f"kit {KIT_INV} @ {CORNER}, in the kit's own environment: " in out


def test_own_environment_deck_drives_and_loads_with_the_kits_inverter(tmp_path):
    """The datasheet bench's deck in the kit's own environment: one kit
    inverter on each input, four of them on the output, none of the
    library's."""
    from quorumcells.char import decks
    kit = kit_inv_netlist(tmp_path / "kit_inv.spice")
    maj = tmp_path / "maj.spice"                       # a stand-in C-element under maj3's name
    maj.write_text(kit.read_text().replace(f".SUBCKT {KIT_INV} A VGND VNB VPB VPWR Y",
                                           f".SUBCKT {KIT_MAJ} A B C VGND VNB VPB VPWR X")
                   .replace(" Y ", " X "))
    dut = K.kit_dut(KIT_MAJ, CORNER, maj)
    drv = K.own_driver(KIT_MAJ, CORNER, kit)
    deck = decks.render(tmp_path / "run", dut, drv, config.corner(CORNER), ["ds"], [], 0.5)
    lines = deck.read_text().splitlines()
    drivers = [ln for ln in lines if ln.startswith("xd_drv_")]
    loads = [ln for ln in lines if ln.startswith("xd_ld_")]
    assert len(drivers) == 2 and len(loads) == 4
    assert all(ln.split()[-1] == KIT_INV for ln in drivers + loads), drivers + loads
    assert "qc12t__inv_1" not in deck.read_text()
    (x,) = [ln for ln in lines if ln.startswith("xd_dut")]
    assert x.split()[-1] == f"dut__{KIT_MAJ}"


@pytest.mark.fault("kit", "input_missing")
def test_own_inverter_netlist_missing_fails_naming_it(tmp_repo, tmp_path, capsys):
    kit = kit_inv_netlist(tmp_path / "kit_inv.spice")
    none = tmp_path / "none.spice"
    assert K.main(["--cell", KIT_INV, "--env", "own_env", "--netlist", str(kit),
                   "--own-driver", str(none)]) == 1
    err = capsys.readouterr().err
    assert (f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): netlist missing: {none} "
            f"(in the kit's own environment)") in err, err


@pytest.mark.fault("kit", "input_garbled")
def test_own_inverter_without_a_port_fails_naming_it(tmp_repo, tmp_path, capsys):
    kit = kit_inv_netlist(tmp_path / "kit_inv.spice")
    bad = tmp_path / "bad_inv.spice"
    # deliberate test bug: the inverter's VPB port renamed
    bad.write_text(kit.read_text().replace(f"{KIT_INV} A VGND VNB VPB VPWR Y",
                                           f"{KIT_INV} A VGND VNB NOPB VPWR Y")
                   .replace(" VPB ", " NOPB "))
    assert K.main(["--cell", KIT_INV, "--env", "own_env", "--netlist", str(kit),
                   "--own-driver", str(bad)]) == 1
    err = capsys.readouterr().err
    assert (f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (driver netlist): {bad}: {KIT_INV} has "
            f"no port VPB") in err, err


def test_environments_in_order_and_a_failure_stops_that_cells_next(monkeypatch, capsys):
    calls = []
    v = {"stepped": {"vmin_v": 0.30}, "bisection": {"vmin_v": 0.30}, "steps_apart": 0}
    c = {"datasheet": {"delay_s": 1e-8, "energy_j": 1e-15, "leakage_w": 1e-12,
                       "area_um2": 3.75}}

    def fake(kc, corner, netlist, driver, out=None, env=K.EQUAL_LOAD, extracted=None):
        calls.append((kc, env))
        if kc == KIT_INV and env == K.EQUAL_LOAD:      # deliberate test bug: a planted failure
            raise K.SimError(kc, corner, "(netlist)", "planted")
        return v, c, True
    monkeypatch.setattr(K, "run_kit_cell", fake)
    assert K.main([]) == 1
    assert calls == [(KIT_INV, "equal_load"), (KIT_MAJ, "equal_load"), (KIT_MAJ, "own_env")]
    err = capsys.readouterr().err
    assert f"kit: FAILED: {KIT_INV} @ {CORNER}, arc (netlist): planted (at equal load)" in err
    calls.clear()
    assert K.main(["--env", "own_env"]) == 0
    assert calls == [(KIT_INV, "own_env"), (KIT_MAJ, "own_env")]
