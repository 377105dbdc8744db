# ----------------------------------------------------------------------------
# cell.toml: made-up half adder for the settle bench tests
# ----------------------------------------------------------------------------

name    = "boxa_case_3"
summary = "Carry and sum of A and B, for the settle bench tests"
drive   = 1
ports   = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "CO", "S"]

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

[pin.CO]
direction = "output"
function  = "A & B"

[pin.S]
direction = "output"
function  = "A ^ B"
