"""The stick compiler: stick file -> GDS (via the PCells) + pins sidecar."""
from .parser import StickError, parse  # noqa: F401
from .compiler import build, compile_stick  # noqa: F401
