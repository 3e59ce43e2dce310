"""qc12t__c2_vanberkel_1: van Berkel's 2-input C-element, A, B -> Q.

After "Voltage Scaling on C-Elements", section II, figure 2(c): the inner
node nd0 is pulled to the inverse of the majority of (A, B, Q) through two
parallel series paths (A then B, and B then A) joined in their middle by a
transistor whose gate is the output Q; Q is nd0 through an output inverter.
While the output switches, the Q-gated transistors of the opposite network
are off, so the state is never held against the switching path.
"""
import hdl21 as h
from sky130_hdl21 import primitives as P

WN, WP, L = 0.42, 0.84, 0.15


def _n(**kw):
    return P.NMOS_1p8V_LOW(w=WN, l=L, nf=1)(**kw)


def _p(**kw):
    return P.PMOS_1p8V_STD(w=WP, l=L, nf=1)(**kw)


@h.module
class qc12t__c2_vanberkel_1:
    A, B = h.Input(), h.Input()
    Q = h.Output()
    VPWR, VGND, VPB, VNB = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    nd0, xn, yn, xp, yp = h.Signal(), h.Signal(), h.Signal(), h.Signal(), h.Signal()

    # pull-down of nd0: A.B + Q.(A + B)
    mn_a1 = _n(d=nd0, g=A, s=xn, b=VNB)
    mn_b1 = _n(d=xn, g=B, s=VGND, b=VNB)
    mn_b2 = _n(d=nd0, g=B, s=yn, b=VNB)
    mn_a2 = _n(d=yn, g=A, s=VGND, b=VNB)
    mn_q = _n(d=xn, g=Q, s=yn, b=VNB)
    # pull-up of nd0: !A.!B + !Q.(!A + !B)
    mp_a1 = _p(d=nd0, g=A, s=xp, b=VPB)
    mp_b1 = _p(d=xp, g=B, s=VPWR, b=VPB)
    mp_b2 = _p(d=nd0, g=B, s=yp, b=VPB)
    mp_a2 = _p(d=yp, g=A, s=VPWR, b=VPB)
    mp_q = _p(d=xp, g=Q, s=yp, b=VPB)
    # output inverter
    mn_o = _n(d=Q, g=nd0, s=VGND, b=VNB)
    mp_o = _p(d=Q, g=nd0, s=VPWR, b=VPB)


CELL = qc12t__c2_vanberkel_1
