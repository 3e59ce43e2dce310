"""The Makefile's corners and its run settings against the spec's numbers."""
import re

from quorumcells import config


def _mk_vars():
    text = (config.REPO / "mk" / "paths.mk").read_text()
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(?:export\s+)?(\w+)\s*[:?]?=\s*(.*)$", ln)
        if m:
            out[m.group(1)] = m.group(2).strip()
    return out


def test_corner_is_the_spec_target():
    assert _mk_vars()["CORNER"] == config.spec()["vmin"]["target_corner"]


def test_vmin_listed_corners_are_the_specs():
    assert _mk_vars()["VMIN_LISTED"].split() == config.spec()["vmin"]["listed_corners"]


def test_corners_exist_in_spec():
    names = {c["name"] for c in config.spec()["corners"]}
    v = _mk_vars()
    assert {v["CORNER"], *v["VMIN_LISTED"].split()} <= names


def test_one_thread_per_run():
    assert _mk_vars()["OMP_NUM_THREADS"] == "1"
