"""qc12t__tap_1: well and substrate tap; no devices. VPB is tied to VPWR and
VNB to VGND through the tap diffusions, which the extraction shows."""
import hdl21 as h


@h.module
class qc12t__tap_1:
    VPWR, VGND, VPB, VNB = h.Inout(), h.Inout(), h.Inout(), h.Inout()


CELL = qc12t__tap_1
