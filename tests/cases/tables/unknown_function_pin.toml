# ----------------------------------------------------------------------------
# unknown_function_pin.toml: function naming an unknown pin
# ----------------------------------------------------------------------------

name    = "boxa_bad_1"
summary = "Two-input test cell"
drive   = 1
ports   = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]

[pin.A]
direction = "input"

[pin.B]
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

[pin.X]
direction = "output"
function  = "A ^ D"
