# ----------------------------------------------------------------------------
# schematic.py: boxa_fa_1 LVS schematic in Hdl21
# ----------------------------------------------------------------------------

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

# ----------------------------------------------------------------------------
# Widths (um)
# ----------------------------------------------------------------------------

LENGTH = 0.15

WIDTHS = {
    "mp_an":  0.42,
    "mn_an":   0.42,
    "mp_bn":  0.42,
    "mn_bn":   0.42,
    "mp_bb":  0.42,
    "mn_bb":   0.42,
    "mp_cn":   0.42,
    "mn_cn":   0.42,
    "mp_xr1":  0.42,
    "mn_xr1":  0.42,
    "mp_xr0":  0.42,
    "mn_xr0":  0.42,
    "mp_xnr":  0.42,
    "mn_xnr":  0.42,
    "mp_s1":   0.42,
    "mn_s1":   0.42,
    "mp_s0":   0.42,
    "mn_s0":   0.42,
    "mp_c1":   0.42,
    "mn_c1":   0.42,
    "mp_c0":   0.42,
    "mn_c0":   0.42,
    "mp_sum":  0.42,
    "mn_sum":  0.42,
    "mp_cout": 0.42,
    "mn_cout": 0.42,
}


def pfet(name):
    return PMOS_1p8V_HIGH(sky130.MosParams(w=WIDTHS[name], l=LENGTH))


def nfet(name):
    return NMOS_1p8V_STD(sky130.MosParams(w=WIDTHS[name], l=LENGTH))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@h.module
class boxa_fa_1:
    A, B, CIN = h.Inputs(3)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    COUT, SUM = h.Outputs(2)

    an, bn, bb, cn, xr, xnr, sumn, coutn = h.Signals(8)

    # Input inverters and B buffer
    mp_an = pfet("mp_an")(g=A, d=an, s=VPWR, b=VPB)
    mn_an = nfet("mn_an")(g=A, d=an, s=VGND, b=VNB)
    mp_bn = pfet("mp_bn")(g=B, d=bn, s=VPWR, b=VPB)
    mn_bn = nfet("mn_bn")(g=B, d=bn, s=VGND, b=VNB)
    mp_bb = pfet("mp_bb")(g=bn, d=bb, s=VPWR, b=VPB)
    mn_bb = nfet("mn_bb")(g=bn, d=bb, s=VGND, b=VNB)
    mp_cn = pfet("mp_cn")(g=CIN, d=cn, s=VPWR, b=VPB)
    mn_cn = nfet("mn_cn")(g=CIN, d=cn, s=VGND, b=VNB)

    # XOR/XNOR stage: xr = A ? bn : bb, xnr by an inverter
    mp_xr1 = pfet("mp_xr1")(g=A, d=xr, s=bb, b=VPB)
    mn_xr1 = nfet("mn_xr1")(g=A, d=xr, s=bn, b=VNB)
    mp_xr0 = pfet("mp_xr0")(g=an, d=xr, s=bn, b=VPB)
    mn_xr0 = nfet("mn_xr0")(g=an, d=xr, s=bb, b=VNB)
    mp_xnr = pfet("mp_xnr")(g=xr, d=xnr, s=VPWR, b=VPB)
    mn_xnr = nfet("mn_xnr")(g=xr, d=xnr, s=VGND, b=VNB)

    # Sum stage: sumn = CIN ? xr : xnr
    mp_s1 = pfet("mp_s1")(g=CIN, d=sumn, s=xnr, b=VPB)
    mn_s1 = nfet("mn_s1")(g=CIN, d=sumn, s=xr, b=VNB)
    mp_s0 = pfet("mp_s0")(g=cn, d=sumn, s=xr, b=VPB)
    mn_s0 = nfet("mn_s0")(g=cn, d=sumn, s=xnr, b=VNB)

    # Carry stage: coutn = xr ? cn : an
    mp_c1 = pfet("mp_c1")(g=xr, d=coutn, s=an, b=VPB)
    mn_c1 = nfet("mn_c1")(g=xr, d=coutn, s=cn, b=VNB)
    mp_c0 = pfet("mp_c0")(g=xnr, d=coutn, s=cn, b=VPB)
    mn_c0 = nfet("mn_c0")(g=xnr, d=coutn, s=an, b=VNB)

    # Output inverters
    mp_sum = pfet("mp_sum")(g=sumn, d=SUM, s=VPWR, b=VPB)
    mn_sum = nfet("mn_sum")(g=sumn, d=SUM, s=VGND, b=VNB)
    mp_cout = pfet("mp_cout")(g=coutn, d=COUT, s=VPWR, b=VPB)
    mn_cout = nfet("mn_cout")(g=coutn, d=COUT, s=VGND, b=VNB)
