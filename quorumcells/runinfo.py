"""Which source a run was made from: the commit, marked when the tracked
sources differ from it (lib/, written by `make lib`, and docs/, which make writes, aside)."""
from __future__ import annotations

import os
import subprocess

from . import config, tools


def _git(*args: str) -> subprocess.CompletedProcess | None:
    """One git command within git's bound (quorumcells.tools.BOUNDS): a git
    that reaches it raises tools.ToolTimeout; a git that cannot start gives
    None."""
    try:
        cp, _ = tools.run_bounded(["git", "-C", str(config.REPO), *args], env=dict(os.environ),
                                  stdin=subprocess.DEVNULL, tool="git")
    except OSError:
        return None
    return cp


def commit() -> str:
    """'<hash>' or '<hash>+uncommitted changes'; 'unknown' outside a git checkout
    or without git. Raises tools.ToolTimeout when git reaches its bound."""
    head = _git("rev-parse", "HEAD")
    if head is None or head.returncode != 0 or not head.stdout.strip():
        return "unknown"
    st = _git("status", "--porcelain", "--untracked-files=no", "--", ".",
              ":(exclude)lib", ":(exclude)docs")
    dirty = st is None or st.returncode != 0 or bool(st.stdout.strip())
    return head.stdout.strip()[:12] + ("+uncommitted changes" if dirty else "")
