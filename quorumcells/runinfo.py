"""Which source a run was made from: the commit, marked when the tracked
sources differ from it (lib/ and docs/, which make itself writes, aside)."""
from __future__ import annotations

import subprocess

from . import config


def _git(*args: str) -> subprocess.CompletedProcess | None:
    try:
        return subprocess.run(["git", "-C", str(config.REPO), *args], capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None


def commit() -> str:
    """'<hash>' or '<hash>+uncommitted changes'; 'unknown' outside a git checkout."""
    head = _git("rev-parse", "HEAD")
    if head is None or head.returncode != 0 or not head.stdout.strip():
        return "unknown"
    st = _git("status", "--porcelain", "--untracked-files=no", "--", ".",
              ":(exclude)lib", ":(exclude)docs")
    dirty = st is None or st.returncode != 0 or bool(st.stdout.strip())
    return head.stdout.strip()[:12] + ("+uncommitted changes" if dirty else "")
