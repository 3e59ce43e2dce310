"""qc12t__inv_1: inverter A -> Y (quorumcells library specification, §2, §4)."""
import hdl21 as h
from sky130_hdl21 import primitives as P


@h.module
class qc12t__inv_1:
    A = h.Input()
    Y = h.Output()
    VPWR, VGND, VPB, VNB = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    mn = P.NMOS_1p8V_LOW(w=0.42, l=0.15, nf=1)(d=Y, g=A, s=VGND, b=VNB)
    mp = P.PMOS_1p8V_STD(w=1.0, l=0.15, nf=1)(d=Y, g=A, s=VPWR, b=VPB)


CELL = qc12t__inv_1
