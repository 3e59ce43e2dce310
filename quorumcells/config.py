"""Paths, the spec's numbers, the template and the rule values: one place.

Site paths come from PDK_ROOT (the kit) and from the repository's own
folders. Nothing here runs a tool or writes a file at import time.
"""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
CELLS_DIR = REPO / "cells"
TECH_DIR = REPO / "tech"
LIB_DIR = REPO / "lib"
DOCS_DIR = REPO / "docs"


class ConfigError(RuntimeError):
    """A file, folder or setting the project needs is missing."""


def build_dir() -> Path:
    """Root of all run folders (never committed)."""
    return Path(os.environ.get("QC_BUILD") or REPO / "build").resolve()


def views_dir() -> Path:
    """The views a build writes (LEF, Liberty, Verilog, CDL): a run folder.
    lib/ (LIB_DIR) holds the committed views, copied there by `make lib` only
    (quorumcells library specification, §8, committed views)."""
    return build_dir() / "lib"


def shared_dir() -> Path:
    """../shared beside the clone: the spec, the papers, the notes."""
    d = Path(os.environ.get("QC_SHARED") or REPO.parent / "shared").resolve()
    if not (d / "spec" / "library-spec.yaml").is_file():
        raise ConfigError(f"spec numbers not found under {d} (set QC_SHARED)")
    return d


@functools.lru_cache(maxsize=None)
def _load_yaml(path: str) -> dict:
    p = Path(path)
    if not p.is_file():
        raise ConfigError(f"missing file: {p}")
    with open(p) as f:
        data = yaml.safe_load(f)
    if not isinstance(data, dict):
        raise ConfigError(f"not a YAML mapping: {p}")
    return data


def spec() -> dict:
    """The numbers of the quorumcells library specification."""
    return _load_yaml(str(shared_dir() / "spec" / "library-spec.yaml"))


def template() -> dict:
    """The project's template file (spec §3 values plus the fixed y values)."""
    return _load_yaml(str(TECH_DIR / "template.yaml"))


def tech() -> dict:
    """Layers and rule values (with the kit's rule names)."""
    return _load_yaml(str(TECH_DIR / "sky130a.yaml"))


def rule(name: str) -> float:
    return float(tech()["rules"][name]["value"])


def layer(name: str) -> tuple[int, int]:
    ld = tech()["layers"][name]
    return int(ld[0]), int(ld[1])


# --- the kit ------------------------------------------------------------------

def pdk_root() -> Path:
    """The folder that holds the process kits (env PDK_ROOT)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set: no folder to look for the process kit in")
    p = Path(root)
    if not p.is_dir():
        raise ConfigError(f"PDK_ROOT={root} is not a folder: no process kit can be found there")
    return p


def _pdk_name_source() -> tuple[str, str]:
    """(kit name, where the name came from): env QC_PDK, else the spec's process.pdk."""
    name = os.environ.get("QC_PDK")
    if name:
        return name, "QC_PDK"
    return spec()["process"]["pdk"], "the spec's process.pdk"


def pdk_name() -> str:
    """The process kit's name, a folder under PDK_ROOT."""
    name, src = _pdk_name_source()
    if not isinstance(name, str) or name in (".", "..") or not name.strip() \
            or "/" in name or os.sep in name:
        raise ConfigError(f"process kit name {name!r} (from {src}) is not a folder name")
    return name


def pdk_dir() -> Path:
    """The process kit's folder, PDK_ROOT/<kit name>, with its libs.tech and libs.ref."""
    name, src = _pdk_name_source()
    root = pdk_root()
    d = root / pdk_name()
    if not d.is_dir() or not (d / "libs.tech").is_dir() or not (d / "libs.ref").is_dir():
        found = sorted(p.name for p in root.iterdir()
                       if (p / "libs.tech").is_dir() and (p / "libs.ref").is_dir())
        what = "no such folder" if not d.is_dir() else "no libs.tech and libs.ref in it"
        raise ConfigError(f"process kit {name!r} (from {src}) not found: looked for {d} "
                          f"({what}); kits under PDK_ROOT={root}: "
                          f"{', '.join(found) or 'none'}")
    return d


def pdk_file(*parts: str) -> Path:
    """A file or folder of the kit; ConfigError naming the kit when it is absent."""
    d = pdk_dir()
    p = d.joinpath(*parts)
    if not p.exists():
        raise ConfigError(f"kit file not found: {p} (process kit {pdk_name()!r} at {d})")
    return p


def magicrc() -> Path:
    return pdk_file("libs.tech", "magic", f"{pdk_name()}.magicrc")


def netgen_setup() -> Path:
    return pdk_file("libs.tech", "netgen", f"{pdk_name()}_setup.tcl")


def klayout_drc_deck() -> Path:
    return pdk_file("libs.tech", "klayout", "drc", f"{pdk_name()}_mr.drc")


def models_lib() -> Path:
    return pdk_file(*spec()["process"]["models"].split("/"))


def kit_compare() -> dict:
    """The kit's cells the datasheet compares with (compare/kit_cells.yaml)."""
    return _load_yaml(str(REPO / "compare" / "kit_cells.yaml"))


def kit_sc_hd(*parts: str) -> Path:
    return pdk_file("libs.ref", "sky130_fd_sc_hd", *parts)


# --- cells --------------------------------------------------------------------

def prefix() -> str:
    return spec()["naming"]["cell_prefix"]


def full_name(cell: str) -> str:
    """qc12t__<cell>: the name in every view."""
    return prefix() + cell


def cell_src(cell: str) -> Path:
    d = CELLS_DIR / cell
    if not d.is_dir():
        raise ConfigError(f"no such cell: {cell}")
    return d


def run_dir(cell: str, *parts: str) -> Path:
    """The cell's own run folder under build/cells/<cell>/..."""
    d = build_dir() / "cells" / cell
    d = d.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def corner(name: str) -> dict:
    for c in spec()["corners"]:
        if c["name"] == name:
            return c
    raise ConfigError(f"no corner {name!r} in the spec")
