"""The template file against the spec's numbers (quorumcells library
specification, §3)."""
import copy

import pytest
import yaml

from quorumcells import config
from quorumcells.template_check import compare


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
    assert compare(t, config.spec())


def test_template_key_missing():
    t = copy.deepcopy(config.template())
    del t["pin_grid"]
    assert compare(t, config.spec()) == ["pin_grid: missing in the template"]


@pytest.mark.fault("template", "input_missing")
def test_template_file_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "TECH_DIR", tmp_path)
    config._load_yaml.cache_clear()
    with pytest.raises(config.ConfigError):
        config.template()
    config._load_yaml.cache_clear()


@pytest.mark.fault("template", "input_garbled")
def test_template_file_garbled(tmp_path, monkeypatch):
    (tmp_path / "template.yaml").write_text("height_um: [4.08\n")
    monkeypatch.setattr(config, "TECH_DIR", tmp_path)
    config._load_yaml.cache_clear()
    with pytest.raises((config.ConfigError, yaml.YAMLError)):
        config.template()
    config._load_yaml.cache_clear()


def test_spec_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("QC_SHARED", str(tmp_path))
    with pytest.raises(config.ConfigError):
        config.spec()
