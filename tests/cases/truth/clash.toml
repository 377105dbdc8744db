# ----------------------------------------------------------------------------
# clash.toml: two inputs whose names differ only in case
# ----------------------------------------------------------------------------

name    = "boxa_clash_1"
summary = "Test cell whose input names fold together in SPICE"
drive   = 1
ports   = ["A", "a", "VGND", "VNB", "VPB", "VPWR", "X"]

[pin.A]
direction = "input"

[pin.a]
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
function  = "A & a"
