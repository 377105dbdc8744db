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
    "mp_bn":   1.00,
    "mn_bn":   0.42,
    "mp_bb":   1.00,
    "mn_bb":   0.42,
    "mp_xr":   1.00,
    "mn_xr":   0.42,
    "mp_xnr":  1.00,
    "mn_xnr":  0.42,
    "mp_kxnr": 0.42,
    "mn_kxnr": 0.42,
    "mp_kxr":  0.42,
    "mn_kxr":  0.42,
    "mp_x":    0.42,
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

    bn, bb, xr, xnr = h.Signals(4)

    # B inverter and buffer
    mp_bn = pfet("mp_bn")(g=B, d=bn, s=VPWR, b=VPB)
    mn_bn = nfet("mn_bn")(g=B, d=bn, s=VGND, b=VNB)
    mp_bb = pfet("mp_bb")(g=bn, d=bb, s=VPWR, b=VPB)
    mn_bb = nfet("mn_bb")(g=bn, d=bb, s=VGND, b=VNB)

    # GDI XOR and XNOR
    mp_xr = pfet("mp_xr")(g=A, d=xr, s=bb, b=VPB)
    mn_xr = nfet("mn_xr")(g=A, d=xr, s=bn, b=VNB)
    mp_xnr = pfet("mp_xnr")(g=A, d=xnr, s=bn, b=VPB)
    mn_xnr = nfet("mn_xnr")(g=A, d=xnr, s=bb, b=VNB)

    # Restorer
    mp_kxnr = pfet("mp_kxnr")(g=xr, d=xnr, s=VPWR, b=VPB)
    mn_kxnr = nfet("mn_kxnr")(g=xr, d=xnr, s=VGND, b=VNB)
    mp_kxr = pfet("mp_kxr")(g=xnr, d=xr, s=VPWR, b=VPB)
    mn_kxr = nfet("mn_kxr")(g=xnr, d=xr, s=VGND, b=VNB)

    # Output inverters
    mp_x = pfet("mp_x")(g=xnr, d=X, s=VPWR, b=VPB)
    mn_x = nfet("mn_x")(g=xnr, d=X, s=VGND, b=VNB)
    mp_xn = pfet("mp_xn")(g=xr, d=XN, s=VPWR, b=VPB)
    mn_xn = nfet("mn_xn")(g=xr, d=XN, s=VGND, b=VNB)
