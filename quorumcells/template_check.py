"""Compare the project's template file with the spec's numbers (§3), and
check the y values the project fixes against the rules they must keep.

    python -m quorumcells.template_check      # exit 1 on any difference
"""
from __future__ import annotations

import sys

import yaml

from . import config

SPEC_KEYS = ("height_um", "tracks", "met1_pitch_um", "site", "rail", "pin_layer",
             "pin_grid", "boundary_layer", "tap")


def _diff(path, a, b, out):
    if isinstance(b, dict):
        if not isinstance(a, dict):
            out.append(f"{path}: template has {a!r}, spec has a mapping")
            return
        for k in b:
            if k not in a:
                out.append(f"{path}.{k}: missing in the template")
            else:
                _diff(f"{path}.{k}", a[k], b[k], out)
        for k in a:
            if k not in b:
                out.append(f"{path}.{k}: in the template, not in the spec")
    elif isinstance(b, (int, float)) and not isinstance(b, bool):
        if not isinstance(a, (int, float)) or abs(a - b) > 1e-9:
            out.append(f"{path}: template {a!r} != spec {b!r}")
    elif a != b:
        out.append(f"{path}: template {a!r} != spec {b!r}")


def compare(template: dict, spec: dict) -> list[str]:
    """Every §3 value of the spec, equal in the template; the fixed y values
    consistent with the rules. Returns the differences (empty: none)."""
    out: list[str] = []
    st = spec["template"]
    for k in SPEC_KEYS:
        if k not in st:
            out.append(f"{k}: not in the spec's template section")
        elif k not in template:
            out.append(f"{k}: missing in the template")
        else:
            _diff(k, template[k], st[k], out)
    if out:
        return out
    h, n, p = template["height_um"], template["tracks"], template["met1_pitch_um"]
    if abs(h - n * p) > 1e-9:
        out.append(f"height {h} != tracks {n} x met1 pitch {p}")
    if abs(template["site"]["height_um"] - h) > 1e-9:
        out.append("site height != cell height")
    r = config.rule
    nw = template["nwell"]["lower_y_um"]
    d = template["diffusion"]
    if nw - r("nwell_spacing") / 2 < -1e-9:
        out.append(f"n-well lower edge {nw} < nwell.2a / 2: rows flipped on VGND would break nwell.2a")
    if d["pdiff_top_y_um"] + r("nwell_encl_pdiff") > h + template["nwell"]["overhang_um"] + 1e-9:
        out.append("pdiff top too near the n-well's top (diff/tap.8)")
    if d["edge_keepout_um"] * 2 < r("diff_spacing") - 1e-9:
        out.append("edge keep-out below half of diff/tap.3")
    if template["implant"]["boundary_y_um"] > nw + 1e-9:
        out.append("nsdm/psdm boundary above the n-well's lower edge")
    return out


def main() -> int:
    try:
        problems = compare(config.template(), config.spec())
    except (config.ConfigError, yaml.YAMLError) as e:      # missing or garbled: named
        print(f"template: FAILED: {e}")
        return 1
    for p in problems:
        print(f"template: {p}")
    if problems:
        return 1
    print("template: equal to the spec's §3 values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
