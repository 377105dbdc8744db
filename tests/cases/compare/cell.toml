# ----------------------------------------------------------------------------
# cell.toml: made-up cell with two kit counterparts
# ----------------------------------------------------------------------------

name    = "boxa_case_2"
summary = "XOR and XNOR of A and B, for the comparison bench tests"
drive   = 1
ports   = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "XN"]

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
function  = "A ^ B"

[pin.XN]
direction = "output"
function  = "!(A ^ B)"

[[counterpart]]
cell = "case__xor2_1"
pins = { A = "A", B = "B", X = "X" }

[[counterpart]]
cell = "case__xnor2_1"
pins = { A = "A", B = "B", Y = "XN" }

[aim]
delay_ratio  = 2.0
energy_ratio = 1.0
sites        = 10
