"""The kit the configuration names: a wrong kit name fails with a message
naming the kit and where it was looked for, in the functions of
quorumcells.config and in the sign-off CLIs (a verdict and a non-zero exit,
no traceback). The wrong name is the made-up nokit."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

from quorumcells import config, tools

WRONG = "nokit"


def test_pdk_dir_wrong_name(monkeypatch):
    monkeypatch.setenv("QC_PDK", WRONG)
    with pytest.raises(config.ConfigError) as e:
        config.pdk_dir()
    msg = str(e.value)
    assert f"'{WRONG}'" in msg and "QC_PDK" in msg
    assert str(config.pdk_root() / WRONG) in msg
    for f in (config.magicrc, config.netgen_setup, config.klayout_drc_deck, config.models_lib,
              lambda: config.kit_sc_hd("gds")):
        with pytest.raises(config.ConfigError, match=WRONG):
            f()


def test_pdk_dir_folder_without_kit(tmp_path, monkeypatch):
    """A folder of that name that holds no libs.tech and libs.ref is no kit."""
    (tmp_path / WRONG).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("QC_PDK", WRONG)
    with pytest.raises(config.ConfigError, match="no libs.tech and libs.ref"):
        config.pdk_dir()


def test_pdk_root_unset_or_not_a_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match="PDK_ROOT is not set"):
        config.pdk_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(config.ConfigError, match="is not a folder"):
        config.pdk_dir()


def test_pdk_name_is_a_folder_name(monkeypatch):
    monkeypatch.setenv("QC_PDK", "../" + WRONG)
    with pytest.raises(config.ConfigError, match="not a folder name"):
        config.pdk_dir()


def test_pdk_name_from_spec_when_unset(monkeypatch):
    for value in (None, ""):
        if value is None:
            monkeypatch.delenv("QC_PDK", raising=False)
        else:
            monkeypatch.setenv("QC_PDK", value)
        assert config.pdk_name() == config.spec()["process"]["pdk"]
        assert config.pdk_dir().is_dir()


def _cli(module: str, args: list[str], build: Path, log: Path):
    return tools.run([sys.executable, "-m", module, *args], cwd=config.REPO, log=log,
                     env={"QC_PDK": WRONG, "QC_BUILD": str(build),
                          "PYTHONPATH": str(config.REPO)})


@pytest.mark.fault("config", "wrong_kit_name")
@pytest.mark.parametrize("module,args,verdict", [
    ("quorumcells.signoff.kitxor", ["inv_1"], "cells/inv_1/kitxor/kitxor.json"),
    ("quorumcells.signoff.drc", ["inv_1"], "cells/inv_1/drc/drc.json"),
])
def test_cli_wrong_kit_name(tmp_path, module, args, verdict):
    """QC_PDK=nokit: the CLI fails by that name, in its printed line and its
    verdict, with a non-zero exit and no traceback. The cells' GDS are
    written first (the stick compiler runs no kit tool), so that the kit is
    the first thing the gate lacks."""
    build = tmp_path / "build"
    for cell in ("inv_1", "tap_1"):
        cp = tools.run([sys.executable, "-m", "quorumcells.stick", cell], cwd=config.REPO,
                       log=tmp_path / f"stick.{cell}.log",
                       env={"QC_BUILD": str(build), "PYTHONPATH": str(config.REPO)})
        assert cp.returncode == 0, cp.stderr
    cp = _cli(module, args, build, tmp_path / "cli.log")
    out = cp.stdout + cp.stderr
    assert cp.returncode != 0, out
    assert "Traceback" not in out, out
    assert "FAIL" in cp.stdout and f"process kit '{WRONG}'" in cp.stdout, out
    assert str(config.pdk_root() / WRONG) in cp.stdout, out
    v = json.loads((build / verdict).read_text())
    assert v["pass"] is False
    assert "ConfigError" in v["error"] and f"'{WRONG}'" in v["error"], v
