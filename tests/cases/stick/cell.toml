# ----------------------------------------------------------------------------
# cell.toml: inverter table for the stick converter tests
# ----------------------------------------------------------------------------

name    = "boxa_case_inv"
summary = "Inverter drawn from small stick grids"
drive   = 1
ports   = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# Pins

[pin.A]
direction = "input"

[pin.VGND]
direction = "inout"
use       = "ground"

[pin.VNB]
direction = "inout"
use       = "ground"

[pin.VPB]
direction = "inout"
use       = "power"

[pin.VPWR]
direction = "inout"
use       = "power"

[pin.Y]
direction = "output"
function  = "!A"
