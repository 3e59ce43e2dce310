"""The jinja2 environment of the view templates (quorumcells/views/templates/)."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"


def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              autoescape=False)


def render(template_file: str, **ctx) -> str:
    return env().get_template(template_file).render(**ctx)


def write_whole(path: Path, text: str) -> Path:
    """Write the file whole or not at all (a temporary file renamed over it)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.name + ".", dir=str(path.parent))
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)          # mkstemp makes 0600; a view is an ordinary file
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path
