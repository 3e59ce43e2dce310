"""The template file against the spec's numbers (quorumcells library
specification, §3)."""
import copy

import pytest
import yaml

from quorumcells import config
from quorumcells.template_check import compare, main


def test_template_equals_spec():
    assert compare(config.template(), config.spec()) == []


STEP = 0.005   # one manufacturing grid step (quorumcells library specification, §12)


@pytest.mark.parametrize("path,value", [
    (("height_um",), 4.08 + STEP), (("height_um",), 4.08 - STEP),
    (("site", "width_um"), 0.46 + STEP), (("site", "width_um"), 0.46 - STEP),
    (("site", "name"), "nokit_site"),
    (("rail", "width_um"), 0.48 + STEP), (("rail", "width_um"), 0.48 - STEP),
    (("pin_grid", "x0_um"), 0.23 + STEP), (("pin_grid", "x0_um"), 0.23 - STEP),
    (("pin_grid", "dy_um"), 0.34 + STEP), (("pin_grid", "dy_um"), 0.34 - STEP),
    (("boundary_layer", "gds"), [81, 5]),
    (("tap", "max_distance_um"), 14.0 + STEP), (("tap", "max_distance_um"), 14.0 - STEP),
])
def test_template_one_value_off(path, value):
    # deliberate test bug: one value of a copy of the template just past the spec's
    t = copy.deepcopy(config.template())
    d = t
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    want = config.spec()["template"]
    for k in path:
        want = want[k]
    # the difference names the key and both values
    assert compare(t, config.spec()) == [f"{'.'.join(path)}: template {value!r} != spec {want!r}"]


def test_template_key_missing():
    t = copy.deepcopy(config.template())
    del t["pin_grid"]
    assert compare(t, config.spec()) == ["pin_grid: missing in the template"]


@pytest.mark.fault("template", "input_missing")
def test_template_file_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(config, "TECH_DIR", tmp_path)
    config._load_yaml.cache_clear()
    try:
        with pytest.raises(config.ConfigError) as ei:
            config.template()
        assert str(ei.value) == f"missing file: {tmp_path / 'template.yaml'}"
        # the gate's command: exit 1, naming the file
        assert main() == 1
        assert f"template: FAILED: missing file: {tmp_path / 'template.yaml'}" in \
            capsys.readouterr().out
    finally:
        config._load_yaml.cache_clear()


@pytest.mark.fault("template", "input_garbled")
def test_template_file_garbled(tmp_path, monkeypatch, capsys):
    p = tmp_path / "template.yaml"
    p.write_text("height_um: [4.08\n")
    monkeypatch.setattr(config, "TECH_DIR", tmp_path)
    config._load_yaml.cache_clear()
    try:
        with pytest.raises((config.ConfigError, yaml.YAMLError)) as ei:
            config.template()
        assert f'in "{p}", line 2' in str(ei.value), str(ei.value)
        # the gate's command: exit 1, naming the file and the line, not a crash
        assert main() == 1
        out = capsys.readouterr().out
        assert out.startswith("template: FAILED: ") and f'in "{p}", line 2' in out, out
    finally:
        config._load_yaml.cache_clear()


def test_spec_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(tmp_path))
    with pytest.raises(config.ConfigError, match=f"spec numbers not found under {tmp_path}"):
        config.spec()
