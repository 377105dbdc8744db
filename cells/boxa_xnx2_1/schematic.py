# ----------------------------------------------------------------------------
# schematic.py: boxa_xnx2_1 LVS schematic in Hdl21
# ----------------------------------------------------------------------------

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

# ----------------------------------------------------------------------------
# Widths (um)
# ----------------------------------------------------------------------------

LENGTH = 0.15

WIDTHS = {
    "mp_an":   0.80,
    "mn_an":   0.42,
    "mp_bn":   0.80,
    "mn_bn":   0.42,
    "mp_bb":   0.80,
    "mn_bb":   0.42,
    "mp_xr1":  0.42,
    "mn_xr1":  0.42,
    "mp_xr0":  0.42,
    "mn_xr0":  0.42,
    "mp_xnr":  0.42,
    "mn_xnr":  0.42,
    "mp_x":    0.65,
    "mn_x":    0.42,
    "mp_xn":   0.42,
    "mn_xn":   0.42,
}


def pfet(name):
    return PMOS_1p8V_HIGH(sky130.MosParams(w=WIDTHS[name], l=LENGTH))


def nfet(name):
    return NMOS_1p8V_STD(sky130.MosParams(w=WIDTHS[name], l=LENGTH))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@h.module
class boxa_xnx2_1:
    A, B = h.Inputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    X, XN = h.Outputs(2)

    an, bn, bb, xr, xnr = h.Signals(5)

    # A inverter, B inverter and buffer
    mp_an = pfet("mp_an")(g=A, d=an, s=VPWR, b=VPB)
    mn_an = nfet("mn_an")(g=A, d=an, s=VGND, b=VNB)
    mp_bn = pfet("mp_bn")(g=B, d=bn, s=VPWR, b=VPB)
    mn_bn = nfet("mn_bn")(g=B, d=bn, s=VGND, b=VNB)
    mp_bb = pfet("mp_bb")(g=bn, d=bb, s=VPWR, b=VPB)
    mn_bb = nfet("mn_bb")(g=bn, d=bb, s=VGND, b=VNB)

    # Two GDI cells on xr: gates A and an, so xr = A ? bn : bb at full swing
    mp_xr1 = pfet("mp_xr1")(g=A, d=xr, s=bb, b=VPB)
    mn_xr1 = nfet("mn_xr1")(g=A, d=xr, s=bn, b=VNB)
    mp_xr0 = pfet("mp_xr0")(g=an, d=xr, s=bn, b=VPB)
    mn_xr0 = nfet("mn_xr0")(g=an, d=xr, s=bb, b=VNB)

    # xnr inverter and output inverters
    mp_xnr = pfet("mp_xnr")(g=xr, d=xnr, s=VPWR, b=VPB)
    mn_xnr = nfet("mn_xnr")(g=xr, d=xnr, s=VGND, b=VNB)
    mp_x = pfet("mp_x")(g=xnr, d=X, s=VPWR, b=VPB)
    mn_x = nfet("mn_x")(g=xnr, d=X, s=VGND, b=VNB)
    mp_xn = pfet("mp_xn")(g=xr, d=XN, s=VPWR, b=VPB)
    mn_xn = nfet("mn_xn")(g=xr, d=XN, s=VGND, b=VNB)
