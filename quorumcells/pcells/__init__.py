"""Device PCells in gdstk: fingered nfet/pfet with shared diffusion, poly
contact, li1-met1 contact stack (mcon), substrate and well taps.

Every PCell takes its sizes in um, checks them against the rule values of
tech/sky130a.yaml first, and returns a `Shapes` (rectangles by layer name)
placed with its origin where the caller asks. `to_cell` turns shapes into a
gdstk cell; the stick compiler merges shapes of many PCells into one cell.
"""
from .shapes import Shapes, to_cell, PCellError  # noqa: F401
from .mos import mos_strip, nfet, pfet, pfet_lvt, MosStrip, licons_per_contact  # noqa: F401
from .contacts import poly_contact, mcon_stack, POLY_CONTACT_LICONS, MCON_STACK_MCONS  # noqa: F401
from .taps import tap, tap_licons  # noqa: F401
