"""Device PCells in gdstk: fingered nfet/pfet with shared diffusion, poly
contact, li1-met1 contact stack (mcon), substrate and well taps. Of the
parts list (PARTS) the guard ring and the li1-met1-met2 via stack are not
built: no PCell draws them (the mcon stack stops at met1), and the list of
unmet figures names each.

Every PCell takes its sizes in um, checks them against the rule values of
tech/sky130a.yaml first, and returns a `Shapes` (rectangles by layer name)
placed with its origin where the caller asks. `to_cell` turns shapes into a
gdstk cell; the stick compiler merges shapes of many PCells into one cell.
"""
from .shapes import Shapes, to_cell, PCellError  # noqa: F401
from .mos import mos_strip, nfet, pfet, pfet_lvt, MosStrip, licons_per_contact  # noqa: F401
from .contacts import poly_contact, mcon_stack, POLY_CONTACT_LICONS, MCON_STACK_MCONS  # noqa: F401
from .taps import tap, tap_licons  # noqa: F401


# The parts list of the quorumcells PCells (the project's brief; quorumcells
# library specification, §9, first release: "The PCells of the parts list"):
# each part, in the brief's words, with the PCells of this package that draw
# it (empty: not built). Each built part has its own Magic DRC and extraction
# test (quorumcells/unmet.py names them); the list of unmet figures reads
# this table.
PARTS = {
    "mos": ("fingered nfet/pfet with shared diffusion", ("nfet", "pfet", "mos_strip")),
    "tap": ("well and substrate tap", ("tap",)),
    "guard_ring": ("guard ring", ()),
    "via_stack": ("li1-met1-met2 via stack", ()),
    "poly_contact": ("poly contact", ("poly_contact",)),
}
